*-------------------------------------------------------------------------------
* kustun_detector.sp    tank peak detector and centre-tap replica
*-------------------------------------------------------------------------------
.subckt kustun_detector VDD VSS TP TN CT EN_HV ENB_HV DET REP

*---- bias reference
* about 25 uA from (VDD - VSG) across 2 x 40 kohm of rppd, five units
xmref1  bias   bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmref2  bias   bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmref3  bias   bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmref4  bias   bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmref5  bias   bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xrref1  bias   rmid   VSS          rppd          w=0.5u   l=78u
xrref2  rmid   rleg   VSS          rppd          w=0.5u   l=78u
xmsw    rleg   EN_HV  VSS    VSS   sg13_hv_nmos  w=2u     l=0.6u   ng=1
xmoff   bias   EN_HV  VDD    VDD   sg13_hv_pmos  w=1u     l=0.5u   ng=1

*---- current sources
xmcd1   DET    bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmcd2   DET    bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmcr1   REP    bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1
xmcr2   REP    bias   VDD    VDD   sg13_hv_pmos  w=2u     l=2.5u   ng=1

*---- followers
* 12/0.4 um: 2 mV sigma of VT, under 15 fF of gate load at full swing
xmfp    VSS    TP     DET    DET   sg13_hv_pmos  w=12u    l=0.4u   ng=2
xmfn    VSS    TN     DET    DET   sg13_hv_pmos  w=12u    l=0.4u   ng=2
* The replica is a pair as well. With one tester load on each pin, a single
* replica on one unit would run starved against the pair and offset REP.
xmfr1   VSS    CT     REP    REP   sg13_hv_pmos  w=12u    l=0.4u   ng=2
xmfr2   VSS    CT     REP    REP   sg13_hv_pmos  w=12u    l=0.4u   ng=2

*---- start boost
* The unit current slews the 2 pF pin loads far too slowly for a read at
* 150 ns, so extra pull-up runs while EN_HV charges a slow RC node. The
* followers sink any overshoot. A diode drop in series cuts the boost off
* while the RC node is still a volt below VDD, so its tail is gone well
* before the read.
xrslow1 EN_HV  smid   VSS          rppd          w=0.5u   l=78u
xrslow2 smid   slow   VSS          rppd          w=0.5u   l=78u
xcslow  slow   VSS                 cap_cmim      w=20u    l=20u
xmbsw   boost  ENB_HV VDD    VDD   sg13_hv_pmos  w=48u    l=0.5u   ng=1
xmbdio  assist assist boost  boost sg13_hv_pmos  w=48u    l=0.5u   ng=1
xmbd1   DET    slow   assist VDD   sg13_hv_pmos  w=8u     l=0.5u   ng=1
xmbd2   DET    slow   assist VDD   sg13_hv_pmos  w=8u     l=0.5u   ng=1
xmbr1   REP    slow   assist VDD   sg13_hv_pmos  w=12u    l=0.5u   ng=1
xmbr2   REP    slow   assist VDD   sg13_hv_pmos  w=12u    l=0.5u   ng=1

*---- hold capacitor
xchold  DET    VSS                 cap_cmim      w=12u    l=12u

.ends kustun_detector
