*-------------------------------------------------------------------------------
* kustun_coil.sp    lumped 2 nH centre-tapped coil, Q 10
*-------------------------------------------------------------------------------
* Lumped model of the off-core coil, not part of the drawn macro. The halves
* are uncoupled, so the differential inductance is their sum. 1.53 ohm in
* series with each 1.0 nH half gives Q = 10 at 2.44 GHz.
.subckt kustun_coil TP TN CT
l_p    TP   n_p   1.0n
r_p    n_p  CT    1.53
l_n    TN   n_n   1.0n
r_n    n_n  CT    1.53
.ends kustun_coil
