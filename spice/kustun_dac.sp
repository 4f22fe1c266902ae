*-------------------------------------------------------------------------------
* kustun_dac.sp    4-bit Vcnt2 trim DAC with level shifters
*-------------------------------------------------------------------------------
.subckt kustun_dac VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 EN VCNT2 EN_HV ENB_HV

*---- retuning parameters
* string unit, about 8.5 ohm and 7.7 mV at typical
.param unit_w   = 20u
.param unit_l   = 0.675u
* code 0 sits n00 units above the foot: the tester's 1.0 V lands near
* code 7 at tt, 6 at ff and 10 at ss, and code 0 still starts everywhere
.param n00 = 21
* unit counts between adjacent taps, about 3% of amplitude a code at tt
.param n01 = 2   n02 = 2   n03 = 2   n04 = 2   n05 = 2
.param n06 = 3   n07 = 3   n08 = 3   n09 = 3   n10 = 4
.param n11 = 4   n12 = 4   n13 = 5   n14 = 5   n15 = 6
* string current as a multiple of the reference current, about 0.8 mA
.param ref_ratio = 42
* reference resistor, 45 kohm, carries one VGS (about 19 uA at typical)
.param ref_l    = 175u
* mirror degeneration, 7.3 kohm in each reference branch
.param deg_l    = 28u
* foot width as a fraction of the core's follower and pair widths
.param foot_ratio = 0.30

*---- reference core
xm1   Y     X     VSS   VSS   sg13_hv_nmos  w=10u  l=2u   ng=2
xm2   A     Y     X     VSS   sg13_hv_nmos  w=10u  l=1u   ng=2
xrref X     VSS   VSS         rppd          w=1u   l={ref_l}
xp1   A     A     P1S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xp2   Y     A     P2S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrp1  VDD   P1S   VDD         rppd          w=1u   l={deg_l}
xrp2  VDD   P2S   VDD         rppd          w=1u   l={deg_l}

*---- start-up
* The stack holds S high while X is at zero, so MS pulls A down and the
* loop starts. Once X carries a VGS, MD holds S near VSS and MS is off.
xmd   S     X     VSS   VSS   sg13_hv_nmos  w=2u   l=1u   ng=1
xpu1  N1    N1    VDD   VDD   sg13_hv_pmos  w=1u   l=20u  ng=1
xpu2  S     S     N1    N1    sg13_hv_pmos  w=1u   l=20u  ng=1
xms   A     S     VSS   VSS   sg13_hv_nmos  w=1u   l=4u   ng=1

*---- string current
* The string sees the mirror's noise times the tap resistance, so the mirror
* is degenerated and its gate filtered well below 1 MHz. The filter hangs on
* its own diode branch (M3, P4) to keep its slow charge out of the loop.
* M4 holds the drain of M3 off VDD, so that branch does not follow the supply.
xm3   C3    X     VSS   VSS   sg13_hv_nmos  w=10u  l=2u   ng=2
xm4   A2    Y     C3    VSS   sg13_hv_nmos  w=10u  l=1u   ng=2
xp4   A2    A2    P4S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrp4  VDD   P4S   VDD         rppd          w=1u   l={deg_l}
xrg   A2    AF    VDD         rppd          w=1u   l=770u
xcg1  VDD   AF                cap_cmim      w=95u  l=95u
xcg2  VDD   AF                cap_cmim      w=95u  l=95u
xcg3  VDD   AF                cap_cmim      w=95u  l=95u
xp3   T15   AF    P3S   VDD   sg13_hv_pmos  w={ref_ratio*80u}  l=2u  ng={ref_ratio*8}
xrp3  VDD   P3S   VDD         rppd          w={ref_ratio*1u}  l={deg_l}

*---- replica foot
* top copies the follower and its 20 ohm source resistor, bottom a pair
* device, both at the core's density for code 0
xft   FOOT  FOOT  FS    VSS   sg13_hv_nmos  w={foot_ratio*320u}  l=0.45u  ng=16
xrf   FS    FM    VSS         rppd          w=2u   l={2u*20/(260*foot_ratio)}
xfb   FM    FM    VSS   VSS   sg13_hv_nmos  w={foot_ratio*320u}  l=0.45u  ng=16

*---- tap string
xr00  FOOT  T00   VSS   rppd  w={unit_w}  l={n00*unit_l}
xr01  T00   T01   VSS   rppd  w={unit_w}  l={n01*unit_l}
xr02  T01   T02   VSS   rppd  w={unit_w}  l={n02*unit_l}
xr03  T02   T03   VSS   rppd  w={unit_w}  l={n03*unit_l}
xr04  T03   T04   VSS   rppd  w={unit_w}  l={n04*unit_l}
xr05  T04   T05   VSS   rppd  w={unit_w}  l={n05*unit_l}
xr06  T05   T06   VSS   rppd  w={unit_w}  l={n06*unit_l}
xr07  T06   T07   VSS   rppd  w={unit_w}  l={n07*unit_l}
xr08  T07   T08   VSS   rppd  w={unit_w}  l={n08*unit_l}
xr09  T08   T09   VSS   rppd  w={unit_w}  l={n09*unit_l}
xr10  T09   T10   VSS   rppd  w={unit_w}  l={n10*unit_l}
xr11  T10   T11   VSS   rppd  w={unit_w}  l={n11*unit_l}
xr12  T11   T12   VSS   rppd  w={unit_w}  l={n12*unit_l}
xr13  T12   T13   VSS   rppd  w={unit_w}  l={n13*unit_l}
xr14  T13   T14   VSS   rppd  w={unit_w}  l={n14*unit_l}
xr15  T14   T15   VSS   rppd  w={unit_w}  l={n15*unit_l}

*---- switch tree
* PMOS only, wells on T15 so no junction forward-biases and no gate sees
* more than 3.3 V. Gate low selects, so bit b drives the 0 side with B and
* the 1 side with its complement BB.
xs00  L100  B0    T00   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs01  L100  B0B   T01   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs02  L101  B0    T02   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs03  L101  B0B   T03   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs04  L102  B0    T04   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs05  L102  B0B   T05   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs06  L103  B0    T06   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs07  L103  B0B   T07   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs08  L104  B0    T08   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs09  L104  B0B   T09   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs10  L105  B0    T10   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs11  L105  B0B   T11   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs12  L106  B0    T12   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs13  L106  B0B   T13   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs14  L107  B0    T14   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs15  L107  B0B   T15   T15   sg13_hv_pmos  w=160u l=0.45u  ng=16

xs20  L200  B1    L100  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs21  L200  B1B   L101  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs22  L201  B1    L102  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs23  L201  B1B   L103  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs24  L202  B1    L104  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs25  L202  B1B   L105  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs26  L203  B1    L106  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs27  L203  B1B   L107  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16

xs30  L300  B2    L200  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs31  L300  B2B   L201  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs32  L301  B2    L202  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs33  L301  B2B   L203  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16

xs40  SEL   B3    L300  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16
xs41  SEL   B3B   L301  T15   sg13_hv_pmos  w=160u l=0.45u  ng=16

*---- output filter
* 300 pF is set by the 1 MHz noise of the foot and the string current, not
* by settling. Less than about 250 pF misses 4 nV/rtHz at ff_hot.
xrout SEL   VCNT2 VSS         rppd          w=8u   l=3u
xc1    VCNT2 VSS               cap_cmim      w=100u l=100u
xc2    VCNT2 VSS               cap_cmim      w=100u l=100u
xc3    VCNT2 VSS               cap_cmim      w=100u l=100u
xc4    VCNT2 VSS               cap_cmim      w=100u l=100u
xc5    VCNT2 VSS               cap_cmim      w=100u l=100u
xc6    VCNT2 VSS               cap_cmim      w=100u l=100u
xc7    VCNT2 VSS               cap_cmim      w=100u l=100u
xc8    VCNT2 VSS               cap_cmim      w=100u l=100u
xc9    VCNT2 VSS               cap_cmim      w=100u l=100u
xc10   VCNT2 VSS               cap_cmim      w=100u l=100u
xc11   VCNT2 VSS               cap_cmim      w=100u l=100u
xc12   VCNT2 VSS               cap_cmim      w=100u l=100u
xc13   VCNT2 VSS               cap_cmim      w=100u l=100u
xc14   VCNT2 VSS               cap_cmim      w=100u l=100u
xc15   VCNT2 VSS               cap_cmim      w=100u l=100u
xc16   VCNT2 VSS               cap_cmim      w=100u l=100u
xc17   VCNT2 VSS               cap_cmim      w=100u l=100u
xc18   VCNT2 VSS               cap_cmim      w=100u l=100u
xc19   VCNT2 VSS               cap_cmim      w=100u l=100u
xc20   VCNT2 VSS               cap_cmim      w=100u l=100u

*---- level shifters
* every device here swings VSS to VDD, so NMOS at 0.6 um and PMOS at 0.5 um
* input inverters run from VDDD
xi0p  TRIM0N TRIM0 VDDD VDDD  sg13_hv_pmos  w=2u   l=0.5u   ng=1
xi0n  TRIM0N TRIM0 VSS  VSS   sg13_hv_nmos  w=1u   l=0.6u   ng=1
xi1p  TRIM1N TRIM1 VDDD VDDD  sg13_hv_pmos  w=2u   l=0.5u   ng=1
xi1n  TRIM1N TRIM1 VSS  VSS   sg13_hv_nmos  w=1u   l=0.6u   ng=1
xi2p  TRIM2N TRIM2 VDDD VDDD  sg13_hv_pmos  w=2u   l=0.5u   ng=1
xi2n  TRIM2N TRIM2 VSS  VSS   sg13_hv_nmos  w=1u   l=0.6u   ng=1
xi3p  TRIM3N TRIM3 VDDD VDDD  sg13_hv_pmos  w=2u   l=0.5u   ng=1
xi3n  TRIM3N TRIM3 VSS  VSS   sg13_hv_nmos  w=1u   l=0.6u   ng=1
xiep  ENN    EN    VDDD VDDD  sg13_hv_pmos  w=2u   l=0.5u   ng=1
xien  ENN    EN    VSS  VSS   sg13_hv_nmos  w=1u   l=0.6u   ng=1

* cross-coupled latches, Q follows the input
xl0a  Q0B    TRIM0  VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl0b  Q0     TRIM0N VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl0c  Q0B    Q0     VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl0d  Q0     Q0B    VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl1a  Q1B    TRIM1  VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl1b  Q1     TRIM1N VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl1c  Q1B    Q1     VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl1d  Q1     Q1B    VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl2a  Q2B    TRIM2  VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl2b  Q2     TRIM2N VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl2c  Q2B    Q2     VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl2d  Q2     Q2B    VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl3a  Q3B    TRIM3  VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl3b  Q3     TRIM3N VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xl3c  Q3B    Q3     VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xl3d  Q3     Q3B    VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xlea  QEB    EN     VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xleb  QE     ENN    VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2
xlec  QEB    QE     VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1
xled  QE     QEB    VDD VDD   sg13_hv_pmos  w=1u   l=0.5u   ng=1

* output inverters, B is the buffered bit and BB its complement
xo0ap B0B    Q0     VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo0an B0B    Q0     VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo0bp B0     B0B    VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo0bn B0     B0B    VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo1ap B1B    Q1     VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo1an B1B    Q1     VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo1bp B1     B1B    VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo1bn B1     B1B    VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo2ap B2B    Q2     VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo2an B2B    Q2     VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo2bp B2     B2B    VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo2bn B2     B2B    VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo3ap B3B    Q3     VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo3an B3B    Q3     VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xo3bp B3     B3B    VDD VDD   sg13_hv_pmos  w=4u   l=0.5u   ng=1
xo3bn B3     B3B    VSS VSS   sg13_hv_nmos  w=2u   l=0.6u   ng=1
xoeap ENB_HV QE     VDD VDD   sg13_hv_pmos  w=8u   l=0.5u   ng=2
xoean ENB_HV QE     VSS VSS   sg13_hv_nmos  w=4u   l=0.6u   ng=1
xoebp EN_HV  ENB_HV VDD VDD   sg13_hv_pmos  w=16u  l=0.5u   ng=2
xoebn EN_HV  ENB_HV VSS VSS   sg13_hv_nmos  w=8u   l=0.6u   ng=2

.ends kustun_dac
