*-------------------------------------------------------------------------------
* kustun_vco.sp    Kustun VCO top cell with coil and wire loads
*-------------------------------------------------------------------------------
* The leaf blocks and the coil model are included by the bench.
.subckt kustun_vco VDD VDDD VSS VCNT1 TRIM0 TRIM1 TRIM2 TRIM3 EN OUTP OUTN DET REP

*---- trim DAC, level shifters, reference
xdac       VDD  VDDD  VSS  TRIM0  TRIM1  TRIM2  TRIM3  EN  VCNT2  EN_HV  ENB_HV
+          kustun_dac

*---- core
xfollower  VDD  VCNT2  CT  EN_HV  VSS    kustun_follower
xcoil      TP   TN     CT               kustun_coil
xpair      TP   TN     VSS              kustun_pair
xvaractor  TP   TN     VCNT1            kustun_varactor

*---- readout
xbuffer    VDD  VSS  TP  TN  EN_HV  ENB_HV  OUTP  OUTN       kustun_buffer
xdetector  VDD  VSS  TP  TN  CT  EN_HV  ENB_HV  DET  REP    kustun_detector

*---- estimated wire loads
* The varactor bank is simulated as its schematic, so the wiring that its
* own extraction finds (layout/kustun_varactor.py, 200 um units) stands
* here. The pair and the follower carry their own extracted wiring.
c_var_tp_vcnt1  TP     VCNT1  304f
c_var_tn_vcnt1  TN     VCNT1  298f
c_var_tp        TP     VSS    53f
c_var_tn        TN     VSS    51f
c_var_tank      TP     TN     41f
* The core's tank route (layout/kustun_core.py, extracted) and about 100 um
* of TopMetal2 on to the buffer and detector taps outside the core. CT and
* VCNT2 are short, low-impedance or filtered nets.
c_wire_tp       TP     VSS    48f
c_wire_tn       TN     VSS    46f
c_wire_ct       CT     VSS    30f
c_wire_vcnt2    VCNT2  VSS    20f

.ends kustun_vco
