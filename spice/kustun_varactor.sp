*-------------------------------------------------------------------------------
* kustun_varactor.sp    p+/n-well junction varactor bank, 4 x 4
*-------------------------------------------------------------------------------
.subckt kustun_varactor TP TN VCNT1

*---- active units, common centroid
* Each unit is an sg13_hv_pmos whose source and drain diffusions are the
* junction anode on one tank node, with gate and n-well on VCNT1, so the
* gate is in accumulation and only the overlap adds fixed capacitance.
* 200/0.4 um, one finger: the kit models a well resistance of 5000 l/w per
* finger in series with the junction, so the widest single finger at the
* shortest length keeps the unit Q near 13 at 2.44 GHz.
* 1.65 um diffusions each side (as = ad = 330 p, ps = pd = w + 2 x 1.65 um):
* 8 units give about 3.4 pF per side at 1.5 V reverse bias, which centres
* the band at Vcnt1 = 2.3 V. Junction areas are explicit because the kit's
* wrapper would otherwise assume minimum diffusions.
* Rows ABBA / BAAB / BAAB / ABBA, A on TP and B on TN.
xu_r0c0   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r0c1   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r0c2   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r0c3   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r1c0   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r1c1   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r1c2   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r1c3   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r2c0   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r2c1   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r2c2   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r2c3   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r3c0   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r3c1   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r3c2   TN  VCNT1  TN  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xu_r3c3   TP  VCNT1  TP  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u

*---- edge dummies
* One per row end in layout, every terminal on VCNT1.
xd_0      VCNT1  VCNT1  VCNT1  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xd_1      VCNT1  VCNT1  VCNT1  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xd_2      VCNT1  VCNT1  VCNT1  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u
xd_3      VCNT1  VCNT1  VCNT1  VCNT1  sg13_hv_pmos  w=200u  l=0.4u  ng=1  as=330p  ad=330p  ps=203.3u  pd=203.3u

.ends kustun_varactor
