*-------------------------------------------------------------------------------
* kustun_pair.sp    NMOS cross-coupled negative-resistance pair
*-------------------------------------------------------------------------------
.subckt kustun_pair TP TN VSS

*---- cross-coupled devices
* 164/0.45 um: beta near 0.05 A/V2 sustains 1.0 V with VCM near 0.88 V,
* while drain and gate load stay near 0.56 pF per side for the band. The
* last 4 um hold the negative conductance at 5 mA above 6.6 mS at ff_hot.
* 8 fingers of 20.5 um: the kit charges each drain junction a bulk resistance
* that grows with the finger count, so fewer, wider fingers keep its loss low.
xm_p   TP   TN   VSS  VSS  sg13_hv_nmos  w=164u  l=0.45u  ng=8
xm_n   TN   TP   VSS  VSS  sg13_hv_nmos  w=164u  l=0.45u  ng=8

.ends kustun_pair
