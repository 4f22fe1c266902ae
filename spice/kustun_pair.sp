*-------------------------------------------------------------------------------
* kustun_pair.sp    NMOS cross-coupled negative-resistance pair
*-------------------------------------------------------------------------------
.subckt kustun_pair TP TN VSS

*---- cross-coupled devices
* 164/0.45 um a side: beta near 0.05 A/V2 sustains 1.0 V with VCM near 0.88 V,
* while drain and gate load stay near 0.56 pF per side for the band. The
* last 4 um hold the negative conductance at 5 mA above 6.6 mS at ff_hot.
* Eight fingers of 20.5 um a side, written one device a finger as the
* extraction reads them. The kit gives every instance its own gate and bulk
* resistance whatever its finger count, so one 8-finger device would carry
* eight times a finger's resistance and read the tank's loss far too high.
* Every diffusion of the drawn row is shared by two fingers, so each finger
* carries half of one on either side.
xm_p0  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p1  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p2  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p3  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p4  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p5  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p6  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_p7  TP   TN   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n0  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n1  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n2  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n3  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n4  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n5  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n6  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u
xm_n7  TN   TP   VSS  VSS  sg13_hv_nmos  w=20.5u  l=0.45u  ng=1  as=3.895p ad=3.895p ps=20.88u pd=20.88u

.ends kustun_pair
