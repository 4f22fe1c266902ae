*-------------------------------------------------------------------------------
* divider_load.sp    CML divider input pair as buffer load
*-------------------------------------------------------------------------------
.subckt divider_load VDD VSS INP INN

*---- input pair
xmp     outn   INP    tail   VSS   sg13_hv_nmos  w=10u    l=0.45u  ng=2
xmn     outp   INN    tail   VSS   sg13_hv_nmos  w=10u    l=0.45u  ng=2

*---- loads
* 7.5/4 um of rppd with its heads is close to 500 ohm
xrp     VDD    outn   VSS          rppd          w=4u     l=7.5u
xrn     VDD    outp   VSS          rppd          w=4u     l=7.5u

*---- tail
* 0.1 mA reference mirrored five times into the tail
xmtail  tail   nbias  VSS    VSS   sg13_hv_nmos  w=20u    l=1u     ng=4
xmdiode nbias  nbias  VSS    VSS   sg13_hv_nmos  w=4u     l=1u     ng=1
xrbias  VDD    nbias  VSS          rppd          w=1u     l=92u

.ends divider_load
