*-------------------------------------------------------------------------------
* kustun_detector.sp    tank peak detector and centre-tap replica
*-------------------------------------------------------------------------------
.subckt kustun_detector VDD VSS TP TN CT EN_HV ENB_HV DET REP
* ENB_HV is not used since the start boost was removed; it stays a port, as
* in the plan's port list and the buffer.

*---- bias reference
* about 25 uA from (VDD - VSG) across 2 x 40 kohm of rppd, five units of
* 0.8/1 um. The short length keeps the mirror's gate charge small, so the
* bias is up within 20 ns of EN at ss_cold.
xmref1  bias   bias   VDD    VDD   sg13_hv_pmos  w=0.8u   l=1u     ng=1
xmref2  bias   bias   VDD    VDD   sg13_hv_pmos  w=0.8u   l=1u     ng=1
xmref3  bias   bias   VDD    VDD   sg13_hv_pmos  w=0.8u   l=1u     ng=1
xmref4  bias   bias   VDD    VDD   sg13_hv_pmos  w=0.8u   l=1u     ng=1
xmref5  bias   bias   VDD    VDD   sg13_hv_pmos  w=0.8u   l=1u     ng=1
xrref1  bias   rmid   VSS          rppd          w=0.5u   l=78u
xrref2  rmid   rleg   VSS          rppd          w=0.5u   l=78u
xmsw    rleg   EN_HV  VSS    VSS   sg13_hv_nmos  w=2u     l=0.6u   ng=1
xmoff   bias   EN_HV  VDD    VDD   sg13_hv_pmos  w=1u     l=0.5u   ng=1

*---- current sources
* 80 uA on each pin, 16 reference units: the 2 pF tester load slews 1.5 V
* in about 40 ns from enable, and the followers' conductance at this
* current settles the hold node in under 10 ns, so the reading is final
* well before the read with no start boost.
xmcd1   DET    bias   VDD    VDD   sg13_hv_pmos  w=6.4u   l=1u     ng=2
xmcd2   DET    bias   VDD    VDD   sg13_hv_pmos  w=6.4u   l=1u     ng=2
xmcr1   REP    bias   VDD    VDD   sg13_hv_pmos  w=6.4u   l=1u     ng=2
xmcr2   REP    bias   VDD    VDD   sg13_hv_pmos  w=6.4u   l=1u     ng=2

*---- followers
* 24/0.4 um: 1.5 mV sigma of VT, and moderate inversion at the trough
* current, which keeps eta near 0.55 at 80 uA.
xmfp    VSS    TP     DET    DET   sg13_hv_pmos  w=24u    l=0.4u   ng=4
xmfn    VSS    TN     DET    DET   sg13_hv_pmos  w=24u    l=0.4u   ng=4
* The replica is a pair as well. With one tester load on each pin, a single
* replica on one unit would run starved against the pair and offset REP.
xmfr1   VSS    CT     REP    REP   sg13_hv_pmos  w=24u    l=0.4u   ng=4
xmfr2   VSS    CT     REP    REP   sg13_hv_pmos  w=24u    l=0.4u   ng=4

*---- hold capacitor
xchold  DET    VSS                 cap_cmim      w=12u    l=12u

.ends kustun_detector
