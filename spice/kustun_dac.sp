*-------------------------------------------------------------------------------
* kustun_dac.sp    4-bit Vcnt2 trim DAC with level shifters
*-------------------------------------------------------------------------------
.subckt kustun_dac VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 EN VCNT2 EN_HV ENB_HV

*---- retuning parameters
* string unit, about 9.3 ohm and 3.3 mV at typical
.param unit_w        = 20u
.param unit_l        = 0.718u
* code 0 sits n00 units above the foot
.param n00           = 36.3
* unit counts between adjacent taps
.param n01 = 4   n02 = 4   n03 = 4   n04 = 4   n05 = 4
.param n06 = 4   n07 = 4   n08 = 4   n09 = 4   n10 = 4
.param n11 = 4   n12 = 4   n13 = 4   n14 = 4   n15 = 4
* string mirror, 30 copies of a constant-gm copy (0.73 mA into T15)
.param string_ratio  = 30
.param string_gm_w   = 342u
* foot feed, 40 copies of its blend branch (0.37 mA)
.param feed_ratio    = 40
* foot feed blend in widths of VGS/R and constant-gm copies
.param feed_vgs_w    = 4.29u
.param feed_gm_w     = 16.41u
* supply sink resistor, 2.0 kohm of rppd and 2.4 kohm of rhigh in series
.param sink_l        = 17.2u
.param sink_high_l   = 3.84u
* supply sink outputs into the foot and the string's top, beside a 40 um diode
.param sink_foot_w   = 5.46u
.param sink_top_w    = 35.6u
* reference resistor, 45 kohm, carries one VGS (about 19 uA at typical)
.param ref_l         = 175u
* constant-gm resistor, 6.3 kohm (about 11 uA at typical)
.param gm_l          = 24u
* mirror degeneration, 7.3 kohm in each reference branch
.param deg_l         = 28u
* string mirror degeneration, 5.2 kohm a branch, for headroom at 3.0 V
.param string_deg_l  = 20u
* gate filters, 20 kohm then 80 kohm
.param filter1_l     = 77u
.param filter2_l     = 308u
.param sink_filter_l = 385u
* core widths that the foot copies, and the fraction it copies them at
.param follower_w    = 320u
.param pair_w        = 164u
.param foot_ratio    = 0.25

*---- VGS reference
xm1   Y     X     VSS   VSS   sg13_hv_nmos  w=10u  l=2u   ng=2
xm2   A     Y     X     VSS   sg13_hv_nmos  w=10u  l=1u   ng=2
xrref X     VSS   VSS         rppd          w=1u   l={ref_l}
xp1   A     A     P1S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xp2   Y     A     P2S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrp1  VDD   P1S   VDD         rppd          w=1u   l={deg_l}
xrp2  VDD   P2S   VDD         rppd          w=1u   l={deg_l}

*---- VGS reference start-up
* The stack holds S high while X is at zero, so MS pulls A down and the
* loop starts. Once X carries a VGS, MD holds S near VSS and MS is off.
xmd   S     X     VSS   VSS   sg13_hv_nmos  w=2u   l=1u   ng=1
xpu1  N1    N1    VDD   VDD   sg13_hv_pmos  w=1u   l=20u  ng=1
xpu2  S     S     N1    N1    sg13_hv_pmos  w=1u   l=20u  ng=1
xms   A     S     VSS   VSS   sg13_hv_nmos  w=1u   l=4u   ng=1

*---- constant-gm reference
* K = 8 at 2 um length puts both devices near weak inversion, where the
* current rises as about T / R: 0.82 at -40 C and 1.16 at 85 C of its 27 C
* value, which the string mirror copies.
xb1   BN    BN    VSS   VSS   sg13_hv_nmos  w=160u   l=2u  ng=16
xb2   BD    BN    BS    VSS   sg13_hv_nmos  w=1280u  l=2u  ng=64
xrb   BS    VSS   VSS         rppd          w=1u   l={gm_l}
xq1   BN    BD    Q1S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xq2   BD    BD    Q2S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrq1  VDD   Q1S   VDD         rppd          w=1u   l={deg_l}
xrq2  VDD   Q2S   VDD         rppd          w=1u   l={deg_l}

*---- constant-gm start-up
* as for the VGS loop; MD2 is wide because BN is only about 0.6 V
xmd2  S2    BN    VSS   VSS   sg13_hv_nmos  w=20u  l=1u   ng=2
xpu3  N2    N2    VDD   VDD   sg13_hv_pmos  w=1u   l=20u  ng=1
xpu4  S2    S2    N2    N2    sg13_hv_pmos  w=1u   l=20u  ng=1
xms2  BD    S2    VSS   VSS   sg13_hv_nmos  w=1u   l=4u   ng=1

*---- string current
* The string carries this mirror's current less the supply sink's top
* output (0.35 mA at typical). The string sees the mirror's noise times the
* tap resistance, so the mirror is degenerated and its gate filtered by two
* RC sections. Their dominant pole, about 3 us, sets the settling of Vcnt2
* after power-up, and a faster one raises the noise at 1 MHz. The gm copy is
* cascoded from Y, so the branch does not follow the supply.
xmg3  C3    BN    VSS   VSS   sg13_hv_nmos  w={string_gm_w}  l=2u  ng=16
xmg4  A2    Y     C3    VSS   sg13_hv_nmos  w=10u  l=1u   ng=2
xp4   A2    A2    P4S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrp4  VDD   P4S   VDD         rppd          w=1u   l={string_deg_l}
xrg1  A2    AF1   VDD         rppd          w=1u   l={filter1_l}
xcg1  VDD   AF1               cap_cmim      w=95u  l=95u
xcg2  VDD   AF1               cap_cmim      w=95u  l=95u
xrg2  AF1   AF    VDD         rppd          w=1u   l={filter2_l}
xcg3  VDD   AF                cap_cmim      w=95u  l=95u
xp3   T15   AF    P3S   VDD   sg13_hv_pmos  w={string_ratio*80u}  l=2u  ng={string_ratio*8}
xrp3  VDD   P3S   VDD         rppd          w={string_ratio*1u}  l={string_deg_l}

*---- foot feed
* The foot current is the string current plus this feed less the supply
* sink's foot output. The feed is nearly flat with temperature, so the foot
* current rises less steeply than the string's.
xm5   C5    X     VSS   VSS   sg13_hv_nmos  w={feed_vgs_w}  l=2u   ng=2
xmg5  C5    BN    VSS   VSS   sg13_hv_nmos  w={feed_gm_w}   l=2u   ng=8
xm6   A3    Y     C5    VSS   sg13_hv_nmos  w=10u  l=1u   ng=2
xp6   A3    A3    P6S   VDD   sg13_hv_pmos  w=80u  l=2u   ng=8
xrp6  VDD   P6S   VDD         rppd          w=1u   l={deg_l}
xrf1  A3    AF2   VDD         rppd          w=1u   l={filter1_l}
xcf1  VDD   AF2               cap_cmim      w=95u  l=95u
xcf2  VDD   AF2               cap_cmim      w=95u  l=95u
xrf2  AF2   AF3   VDD         rppd          w=1u   l={filter2_l}
xcf3  VDD   AF3               cap_cmim      w=95u  l=95u
xp5   FOOT  AF3   P5S   VDD   sg13_hv_pmos  w={feed_ratio*80u}  l=2u  ng={feed_ratio*8}
xrp5  VDD   P5S   VDD         rppd          w={feed_ratio*1u}  l={deg_l}

*---- supply sink
* A reference of (VDD - VGS) / 4.4 kohm (0.42 mA) holds the amplitude against
* the follower's channel-length modulation and the tank's loss, which both
* raise it with VDD at a fixed Vcnt2. Most of it is drawn from the string's
* top, so each tap falls with VDD in proportion to its drop above the foot:
* slow parts trim to higher codes and need the larger supply slope. The
* rhigh part of the resistor raises that slope when hot, as the core's need
* grows about as absolute temperature.
xrs   VDD   SBH   VSS         rppd          w=2u   l={sink_l}
xrsh  SBH   SB    VSS         rhigh         w=2u   l={sink_high_l}
xns1  SB    SB    NS1   VSS   sg13_hv_nmos  w=40u  l=1u   ng=4
xrn1  NS1   VSS   VSS         rppd          w=4u   l=6u
xrgs  SB    SBF   VSS         rppd          w=1u   l={sink_filter_l}
xcs1  SBF   VSS               cap_cmim      w=95u  l=95u
xns2  FOOT  SBF   NS2   VSS   sg13_hv_nmos  w={sink_foot_w}  l=1u  ng=1
xrn2  NS2   VSS   VSS         rppd          w={sink_foot_w/10}  l=6u
xns3  T15   SBF   NS3   VSS   sg13_hv_nmos  w={sink_top_w}   l=1u  ng=4
xrn3  NS3   VSS   VSS         rppd          w={sink_top_w/10}  l=6u

*---- replica foot
* top copies the follower and its 20 ohm source resistor, bottom both pair
* devices, at 0.25 of their widths in fingers of the core's own width, at
* about 0.66 mA
xft   FOOT  FOOT  FS    VSS   sg13_hv_nmos  w={foot_ratio*follower_w}  l=0.45u  ng=4
xrf   FS    FM    VSS         rppd          w=2u   l={2u*20/(260*foot_ratio)}
xfb   FM    FM    VSS   VSS   sg13_hv_nmos  w={foot_ratio*2*pair_w}  l=0.45u  ng=4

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
* PMOS only, wells on T15 so no junction forward-biases in operation and no
* gate sees more than 3.3 V. During power-up T15 can dip up to 0.2 V below
* the selected tap, too little to conduct. Gate low selects, so bit b drives the 0 side with B and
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

* EN_HV decoupling
* The enable switch's 400 um channel couples CT's ripple at twice the tank
* frequency into EN_HV, which the inverter alone let rise 0.12 V above VDD at
* ss, 3.6 V, -40 C. 3.9 pF holds it near VDD and adds under 2 ns to the edge.
xcen  EN_HV  VSS              cap_cmim      w=51u  l=51u

.ends kustun_dac
