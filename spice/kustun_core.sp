*-------------------------------------------------------------------------------
* kustun_core.sp    drawn VCO core: pair, follower and varactor bank
*-------------------------------------------------------------------------------
.include kustun_pair.sp
.include kustun_follower.sp
.include kustun_varactor.sp

.subckt kustun_core TP TN CT VCNT1 VCNT2 EN_HV VDD VSS

xpair      TP   TN     VSS                 kustun_pair
xfollower  VDD  VCNT2  CT   EN_HV  VSS     kustun_follower
xvaractor  TP   TN     VCNT1               kustun_varactor

.ends kustun_core
