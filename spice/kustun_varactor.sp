*-------------------------------------------------------------------------------
* kustun_varactor.sp    p+/n-well junction varactor bank, 4 x 4
*-------------------------------------------------------------------------------
* The unit and dummy lines are typed out by varactor_units.py.
.subckt kustun_varactor TP TN VCNT1

*---- active units, common centroid
* Each unit is an sg13_hv_pmos whose source and drain diffusions are the
* junction anode on one tank node, with gate and n-well on VCNT1, so the
* gate is in accumulation and only its overlap adds fixed capacitance.
* 200/0.4 um in one finger. Its gate overlap and the contact Metal1 beside
* the gate add capacitance that does not tune, about 0.24 fF and 0.15 fF per
* um of width on the drawn bank, so a narrow unit with wide diffusions tunes
* most: the 6% tuning row at ff_hot needs it once the drawn wiring is
* counted (design review Z4). The PDK models a well resistance of 5000 l/w
* per finger in series with each junction, which leaves the unit's Q near
* 14 at 2.44 GHz.
* 1.37 um diffusions (as = ad = 274 p) centre the band so that its top edge
* holds at 3.0 V and 85 C with the amplitude held at 1.0 V. The perimeter
* counts the gate edge, as the kit's own default and the extraction do.
* Junction areas are explicit because the PDK's wrapper would otherwise
* assume minimum diffusions.
* Drawn as one line of strips, ABBA BAAB BAAB ABBA with A on TP and B on
* TN, so a gradient along the strips meets both nodes alike.
xu_r0c0   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r0c1   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r0c2   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r0c3   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r1c0   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r1c1   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r1c2   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r1c3   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r2c0   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r2c1   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r2c2   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r2c3   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r3c0   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r3c1   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r3c2   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xu_r3c3   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u

*---- edge dummies
* Two at each end of the drawn line of strips, every terminal on VCNT1.
xd_0      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xd_1      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xd_2      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u
xd_3      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=274p  ad=274p  ps=402.74u  pd=402.74u

.ends kustun_varactor
