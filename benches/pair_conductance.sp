Kustun pair bench: differential negative conductance at the switching bias
*-------------------------------------------------------------------------------
* pair_conductance.sp    pair conductance at the balanced point
*-------------------------------------------------------------------------------

*---- balanced bias
* 5 mA into the centre node, split to TP and TN through chokes that are
* shorts at DC and open at 2.44 GHz, so VCM is the pair's own at that current
ibias   0    cm   dc 5m
lchokep cm   tp   1
lchoken cm   tn   1

*---- differential test current, into TP and out of TN
idrive  tn   tp   dc 0  ac 1

xpair   tp   tn   0    kustun_pair

.control
set num_threads=1
op
let vcm = v(tp)
echo "vcm_v = $&vcm"
* quasi-static figure, (gm - gds)/2, for the start-up rule; the tank's Rp
* already holds the pair's own loss at 2.44 GHz, printed beside it
ac lin 1 1meg 1meg
let gneg = -1000 * real(1 / (v(tp) - v(tn)))
echo "gneg_ms = $&gneg"
ac lin 1 2.44g 2.44g
let gneg_rf = -1000 * real(1 / (v(tp) - v(tn)))
echo "gneg_rf_ms = $&gneg_rf"
.endc
.end
