*-------------------------------------------------------------------------------
* kustun_varactor.sp    p+/n-well junction varactor bank, 4 x 4
*-------------------------------------------------------------------------------
* The unit and dummy lines are typed out by varactor_units.py.
.subckt kustun_varactor TP TN VCNT1

*---- active units, common centroid
* Each unit is an sg13_hv_pmos whose source and drain diffusions are the
* junction anode on one tank node, with gate and n-well on VCNT1, so the
* gate is in accumulation and only its overlap adds fixed capacitance.
* 400/0.4 um in one finger: the PDK models a well resistance of 5000 l/w
* per finger in series with each junction, so the widest single finger at
* the shortest length gives a unit Q near 25 at 2.44 GHz.
* 0.725 um diffusions (as = ad = 290 p): 8 units a side place the band
* inside the Vcnt1 window shared by 3.0 and 3.6 V from -40 to 85 C.
* Junction areas are explicit because the PDK's wrapper would otherwise
* assume minimum diffusions.
* Rows ABBA / BAAB / BAAB / ABBA, A on TP and B on TN.
xu_r0c0   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r0c1   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r0c2   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r0c3   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r1c0   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r1c1   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r1c2   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r1c3   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r2c0   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r2c1   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r2c2   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r2c3   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r3c0   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r3c1   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r3c2   TN    VCNT1 TN    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xu_r3c3   TP    VCNT1 TP    VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u

*---- edge dummies
* One per row end, every terminal on VCNT1.
xd_0      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xd_1      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xd_2      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u
xd_3      VCNT1 VCNT1 VCNT1 VCNT1 sg13_hv_pmos  w=400u  l=0.4u  ng=1  as=290p  ad=290p  ps=401.45u  pd=401.45u

.ends kustun_varactor
