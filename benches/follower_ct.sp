Kustun follower bench: CT output resistance at a code current
*-------------------------------------------------------------------------------
* follower_ct.sp    CT output resistance at a code current
*-------------------------------------------------------------------------------

*---- supply and enable
vsup    vdd_src  0       {vdd}
rsup    vdd_src  vdd     0.2
ven     en_src   0       {vdd}
ren     en_src   en_hv   1k

*---- Vcnt2 servo
* At DC the servo sets Vcnt2 so that CT sits at the core's common mode with
* iload drawn. Its filter pole is far below the test frequency, so the AC
* run sees an open loop and a DAC-like 3 kohm source on Vcnt2. The drive is
* held between VSS and VDD, because an unbounded servo lets the operating
* point run off to a false solution.
vcm     cm_ref   0       0.9
bservo  drive    0       v = {vdd} / 2 * (1 + tanh(200 * (v(cm_ref) - v(ct))))
rfilter drive    held    1meg
cfilter held     0       1
rdac    held     vcnt2   3k

*---- core current and test current
iload   ct       0       dc {iload}  ac 1

xfollow vdd  vcnt2  ct  en_hv  0  kustun_follower

.control
set num_threads=1
op
let gate = v(vcnt2)
echo "vcnt2_v = $&gate"
let held = v(ct)
echo "ct_v = $&held"
ac lin 1 1meg 1meg
let rout = mag(v(ct))
echo "rout_ohm = $&rout"
.endc
.end
