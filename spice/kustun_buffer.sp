*-------------------------------------------------------------------------------
* kustun_buffer.sp    differential PMOS follower buffer to the divider
*-------------------------------------------------------------------------------
.subckt kustun_buffer VDD VSS TP TN EN_HV ENB_HV OUTP OUTN

*---- bias reference
* about 100 uA from (VDD - VSG) across 20 kohm of rppd
xmref   bias   bias   VDD    VDD   sg13_hv_pmos  w=20u    l=0.5u   ng=2
xrref   bias   rleg   VSS          rppd          w=1u     l=77u
xmsw    rleg   EN_HV  VSS    VSS   sg13_hv_nmos  w=4u     l=0.6u   ng=1
xmoff   bias   EN_HV  VDD    VDD   sg13_hv_pmos  w=1u     l=0.5u   ng=1

*---- current sources
* 14 x the reference, 1.4 mA a side
xmcp    OUTP   bias   VDD    VDD   sg13_hv_pmos  w=280u   l=0.5u   ng=28
xmcn    OUTN   bias   VDD    VDD   sg13_hv_pmos  w=280u   l=0.5u   ng=28

*---- followers
* 50/0.4 um: input near 35 fF a side with the gate mostly bootstrapped
xmfp    VSS    TP     OUTP   OUTP  sg13_hv_pmos  w=50u    l=0.4u   ng=10
xmfn    VSS    TN     OUTN   OUTN  sg13_hv_pmos  w=50u    l=0.4u   ng=10

.ends kustun_buffer
