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
* Tank wires run about 150 um per side from the coil ports across the core
* to the buffer and detector taps (0.05 pF each, budget). CT and VCNT2 are
* short, low-impedance or filtered nets.
c_wire_tp     TP     VSS  50f
c_wire_tn     TN     VSS  50f
c_wire_ct     CT     VSS  30f
c_wire_vcnt2  VCNT2  VSS  20f

.ends kustun_vco
