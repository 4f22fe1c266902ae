Kustun function bench: whole VCO at mid code, Vcnt1 = vdd - 1.0 V
*-------------------------------------------------------------------------------
* function.sp    whole VCO at mid code, frequency, swing, power
*-------------------------------------------------------------------------------
.include spice/kustun_coil.sp
.include spice/kustun_vco.sp
.include benches/divider_load.sp

*---- supplies
vsup       vdd_src   0        {vdd}
rsup       vdd_src   vdd      0.2
vsupd      vddd_src  0        {vddd}
rsupd      vddd_src  vddd     1

*---- control and trim pins
* Code 8 (mid), Vcnt1 one volt below the supply, EN after 1 ns.
vvcnt1     vcnt1_src 0        {vdd-1.0}
rvcnt1     vcnt1_src vcnt1    1k
vtrim0     t0_src    0        0
vtrim1     t1_src    0        0
vtrim2     t2_src    0        0
vtrim3     t3_src    0        {vddd}
rtrim0     t0_src    trim0    1k
rtrim1     t1_src    trim1    1k
rtrim2     t2_src    trim2    1k
rtrim3     t3_src    trim3    1k
ven        en_src    0        pwl(0 0 1n 0 1.1n {vddd})
ren        en_src    en       1k

*---- VCO and loads
xvco  vdd vddd 0 vcnt1 trim0 trim1 trim2 trim3 en outp outn det rep  kustun_vco
xdiv  vdd 0 outp outn  divider_load
cdet       det       0        2p
rdet       det       0        1meg
crep       rep       0        2p
rrep       rep       0        1meg

* 1 mV differential imbalance at enable
.ic v(xvco.tp)=0.0005 v(xvco.tn)=-0.0005

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xvco.tp) v(xvco.tn) v(outp) v(outn) v(vdd_src) v(vddd_src) i(vsup) i(vsupd)
* ---- device nodes: typed out by device_voltages.py
save v(det) v(outn) v(outp) v(rep) v(vcnt1) v(vdd) v(xvco.ct) v(xvco.en_hv) v(xvco.enb_hv) v(xvco.tn) v(xvco.tp) v(xvco.vcnt2) v(xvco.xbuffer.bias) v(xvco.xbuffer.rleg) v(xvco.xdac.a) v(xvco.xdac.a2) v(xvco.xdac.af) v(xvco.xdac.b0) v(xvco.xdac.b0b) v(xvco.xdac.b1) v(xvco.xdac.b1b) v(xvco.xdac.b2) v(xvco.xdac.b2b) v(xvco.xdac.b3) v(xvco.xdac.b3b) v(xvco.xdac.c3) v(xvco.xdac.fm) v(xvco.xdac.foot) v(xvco.xdac.fs) v(xvco.xdac.l100) v(xvco.xdac.l101) v(xvco.xdac.l102) v(xvco.xdac.l103) v(xvco.xdac.l104) v(xvco.xdac.l105) v(xvco.xdac.l106) v(xvco.xdac.l107) v(xvco.xdac.l200) v(xvco.xdac.l201) v(xvco.xdac.l202) v(xvco.xdac.l203) v(xvco.xdac.l300) v(xvco.xdac.l301) v(xvco.xdac.n1) v(xvco.xdac.p1s) v(xvco.xdac.p2s) v(xvco.xdac.p3s) v(xvco.xdac.p4s) v(xvco.xdac.s) v(xvco.xdac.sel) v(xvco.xdac.t00) v(xvco.xdac.t01) v(xvco.xdac.t02) v(xvco.xdac.t03) v(xvco.xdac.t04) v(xvco.xdac.t05) v(xvco.xdac.t06) v(xvco.xdac.t07) v(xvco.xdac.t08) v(xvco.xdac.t09) v(xvco.xdac.t10) v(xvco.xdac.t11) v(xvco.xdac.t12) v(xvco.xdac.t13) v(xvco.xdac.t14) v(xvco.xdac.t15) v(xvco.xdac.x) v(xvco.xdac.y) v(xvco.xdetector.assist) v(xvco.xdetector.bias) v(xvco.xdetector.boost) v(xvco.xdetector.rleg) v(xvco.xdetector.slow) v(xvco.xfollower.mid) v(xvco.xfollower.src)
* ---- end of device nodes
tran 4p 151n 0 4p
let tank = v(xvco.tp) - v(xvco.tn)
let out  = v(outp) - v(outn)
wrdata function.txt tank out
let supply = -1000 * (v(vdd_src) * i(vsup) + v(vddd_src) * i(vsupd))
meas tran power_mw avg supply from=121n to=151n

* Largest voltage between any two terminals of a MOS device outside the
* level shifters, over the whole run from enable. Enable switches are kept
* apart because their gates swing from VSS to VDD.
* ---- device voltages: typed out by device_voltages.py
* 195 terminal pairs of the analog devices, outside the level shifters
let vmax_device_v = 0
set vmax_device = none
let across = vecmax(abs(0 - v(det)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfp
end
let across = vecmax(abs(0 - v(outn)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmfn
end
let across = vecmax(abs(0 - v(outp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmfp
end
let across = vecmax(abs(0 - v(rep)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfr1
end
let across = vecmax(abs(0 - v(vdd)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(0 - v(xvco.ct)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfr1
end
let across = vecmax(abs(0 - v(xvco.tn)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xpair.xm_p
end
let across = vecmax(abs(0 - v(xvco.tp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xpair.xm_p
end
let across = vecmax(abs(0 - v(xvco.vcnt2)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(0 - v(xvco.xdac.a)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm2
end
let across = vecmax(abs(0 - v(xvco.xdac.a2)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm4
end
let across = vecmax(abs(0 - v(xvco.xdac.c3)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm3
end
let across = vecmax(abs(0 - v(xvco.xdac.fm)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xfb
end
let across = vecmax(abs(0 - v(xvco.xdac.foot)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xft
end
let across = vecmax(abs(0 - v(xvco.xdac.fs)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xft
end
let across = vecmax(abs(0 - v(xvco.xdac.s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xmd
end
let across = vecmax(abs(0 - v(xvco.xdac.x)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm1
end
let across = vecmax(abs(0 - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm1
end
let across = vecmax(abs(0 - v(xvco.xfollower.src)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(v(det) - v(vdd)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmcd1
end
let across = vecmax(abs(v(det) - v(xvco.tn)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfn
end
let across = vecmax(abs(v(det) - v(xvco.tp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfp
end
let across = vecmax(abs(v(det) - v(xvco.xdetector.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmcd1
end
let across = vecmax(abs(v(outn) - v(vdd)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmcn
end
let across = vecmax(abs(v(outn) - v(xvco.tn)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmfn
end
let across = vecmax(abs(v(outn) - v(xvco.xbuffer.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmcn
end
let across = vecmax(abs(v(outp) - v(vdd)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmcp
end
let across = vecmax(abs(v(outp) - v(xvco.tp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmfp
end
let across = vecmax(abs(v(outp) - v(xvco.xbuffer.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmcp
end
let across = vecmax(abs(v(rep) - v(vdd)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmcr1
end
let across = vecmax(abs(v(rep) - v(xvco.ct)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmfr1
end
let across = vecmax(abs(v(rep) - v(xvco.xdetector.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmcr1
end
let across = vecmax(abs(v(vcnt1) - v(xvco.tn)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xvaractor.xu_r0c1
end
let across = vecmax(abs(v(vcnt1) - v(xvco.tp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xvaractor.xu_r0c0
end
let across = vecmax(abs(v(vdd) - v(xvco.vcnt2)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(v(vdd) - v(xvco.xbuffer.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xbuffer.xmref
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.a)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp1
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.a2)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp4
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.af)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.n1)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xpu1
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.p1s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp1
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.p2s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp2
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.p3s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.p4s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp4
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(vdd) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp2
end
let across = vecmax(abs(v(vdd) - v(xvco.xdetector.bias)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmref1
end
let across = vecmax(abs(v(vdd) - v(xvco.xfollower.src)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(v(xvco.tn) - v(xvco.tp)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xpair.xm_p
end
let across = vecmax(abs(v(xvco.vcnt2) - v(xvco.xfollower.src)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xfollower.xm_follow
end
let across = vecmax(abs(v(xvco.xdac.a) - v(xvco.xdac.p1s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp1
end
let across = vecmax(abs(v(xvco.xdac.a) - v(xvco.xdac.p2s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp2
end
let across = vecmax(abs(v(xvco.xdac.a) - v(xvco.xdac.s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xms
end
let across = vecmax(abs(v(xvco.xdac.a) - v(xvco.xdac.x)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm2
end
let across = vecmax(abs(v(xvco.xdac.a) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm2
end
let across = vecmax(abs(v(xvco.xdac.a2) - v(xvco.xdac.c3)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm4
end
let across = vecmax(abs(v(xvco.xdac.a2) - v(xvco.xdac.p4s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp4
end
let across = vecmax(abs(v(xvco.xdac.a2) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm4
end
let across = vecmax(abs(v(xvco.xdac.af) - v(xvco.xdac.p3s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(xvco.xdac.af) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l100)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l101)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs02
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l102)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs04
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l103)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs06
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l104)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs08
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l105)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs10
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l106)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs12
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.l107)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs14
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t00)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t02)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs02
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t04)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs04
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t06)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs06
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t08)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs08
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t10)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs10
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t12)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs12
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t14)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs14
end
let across = vecmax(abs(v(xvco.xdac.b0) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l100)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs01
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l101)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs03
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l102)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs05
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l103)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs07
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l104)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs09
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l105)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs11
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l106)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs13
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.l107)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs15
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t01)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs01
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t03)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs03
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t05)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs05
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t07)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs07
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t09)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs09
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t11)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs11
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t13)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs13
end
let across = vecmax(abs(v(xvco.xdac.b0b) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs01
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l100)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs20
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l102)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs22
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l104)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs24
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l106)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs26
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l200)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs20
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l201)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs22
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l202)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs24
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.l203)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs26
end
let across = vecmax(abs(v(xvco.xdac.b1) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs20
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l101)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs21
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l103)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs23
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l105)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs25
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l107)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs27
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l200)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs21
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l201)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs23
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l202)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs25
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.l203)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs27
end
let across = vecmax(abs(v(xvco.xdac.b1b) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs21
end
let across = vecmax(abs(v(xvco.xdac.b2) - v(xvco.xdac.l200)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs30
end
let across = vecmax(abs(v(xvco.xdac.b2) - v(xvco.xdac.l202)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs32
end
let across = vecmax(abs(v(xvco.xdac.b2) - v(xvco.xdac.l300)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs30
end
let across = vecmax(abs(v(xvco.xdac.b2) - v(xvco.xdac.l301)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs32
end
let across = vecmax(abs(v(xvco.xdac.b2) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs30
end
let across = vecmax(abs(v(xvco.xdac.b2b) - v(xvco.xdac.l201)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs31
end
let across = vecmax(abs(v(xvco.xdac.b2b) - v(xvco.xdac.l203)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs33
end
let across = vecmax(abs(v(xvco.xdac.b2b) - v(xvco.xdac.l300)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs31
end
let across = vecmax(abs(v(xvco.xdac.b2b) - v(xvco.xdac.l301)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs33
end
let across = vecmax(abs(v(xvco.xdac.b2b) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs31
end
let across = vecmax(abs(v(xvco.xdac.b3) - v(xvco.xdac.l300)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs40
end
let across = vecmax(abs(v(xvco.xdac.b3) - v(xvco.xdac.sel)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs40
end
let across = vecmax(abs(v(xvco.xdac.b3) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs40
end
let across = vecmax(abs(v(xvco.xdac.b3b) - v(xvco.xdac.l301)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs41
end
let across = vecmax(abs(v(xvco.xdac.b3b) - v(xvco.xdac.sel)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs41
end
let across = vecmax(abs(v(xvco.xdac.b3b) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs41
end
let across = vecmax(abs(v(xvco.xdac.c3) - v(xvco.xdac.x)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm3
end
let across = vecmax(abs(v(xvco.xdac.c3) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm4
end
let across = vecmax(abs(v(xvco.xdac.foot) - v(xvco.xdac.fs)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xft
end
let across = vecmax(abs(v(xvco.xdac.l100) - v(xvco.xdac.l200)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs20
end
let across = vecmax(abs(v(xvco.xdac.l100) - v(xvco.xdac.t00)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.l100) - v(xvco.xdac.t01)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs01
end
let across = vecmax(abs(v(xvco.xdac.l100) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.l101) - v(xvco.xdac.l200)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs21
end
let across = vecmax(abs(v(xvco.xdac.l101) - v(xvco.xdac.t02)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs02
end
let across = vecmax(abs(v(xvco.xdac.l101) - v(xvco.xdac.t03)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs03
end
let across = vecmax(abs(v(xvco.xdac.l101) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs02
end
let across = vecmax(abs(v(xvco.xdac.l102) - v(xvco.xdac.l201)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs22
end
let across = vecmax(abs(v(xvco.xdac.l102) - v(xvco.xdac.t04)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs04
end
let across = vecmax(abs(v(xvco.xdac.l102) - v(xvco.xdac.t05)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs05
end
let across = vecmax(abs(v(xvco.xdac.l102) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs04
end
let across = vecmax(abs(v(xvco.xdac.l103) - v(xvco.xdac.l201)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs23
end
let across = vecmax(abs(v(xvco.xdac.l103) - v(xvco.xdac.t06)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs06
end
let across = vecmax(abs(v(xvco.xdac.l103) - v(xvco.xdac.t07)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs07
end
let across = vecmax(abs(v(xvco.xdac.l103) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs06
end
let across = vecmax(abs(v(xvco.xdac.l104) - v(xvco.xdac.l202)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs24
end
let across = vecmax(abs(v(xvco.xdac.l104) - v(xvco.xdac.t08)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs08
end
let across = vecmax(abs(v(xvco.xdac.l104) - v(xvco.xdac.t09)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs09
end
let across = vecmax(abs(v(xvco.xdac.l104) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs08
end
let across = vecmax(abs(v(xvco.xdac.l105) - v(xvco.xdac.l202)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs25
end
let across = vecmax(abs(v(xvco.xdac.l105) - v(xvco.xdac.t10)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs10
end
let across = vecmax(abs(v(xvco.xdac.l105) - v(xvco.xdac.t11)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs11
end
let across = vecmax(abs(v(xvco.xdac.l105) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs10
end
let across = vecmax(abs(v(xvco.xdac.l106) - v(xvco.xdac.l203)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs26
end
let across = vecmax(abs(v(xvco.xdac.l106) - v(xvco.xdac.t12)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs12
end
let across = vecmax(abs(v(xvco.xdac.l106) - v(xvco.xdac.t13)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs13
end
let across = vecmax(abs(v(xvco.xdac.l106) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs12
end
let across = vecmax(abs(v(xvco.xdac.l107) - v(xvco.xdac.l203)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs27
end
let across = vecmax(abs(v(xvco.xdac.l107) - v(xvco.xdac.t14)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs14
end
let across = vecmax(abs(v(xvco.xdac.l107) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs14
end
let across = vecmax(abs(v(xvco.xdac.l200) - v(xvco.xdac.l300)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs30
end
let across = vecmax(abs(v(xvco.xdac.l200) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs20
end
let across = vecmax(abs(v(xvco.xdac.l201) - v(xvco.xdac.l300)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs31
end
let across = vecmax(abs(v(xvco.xdac.l201) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs22
end
let across = vecmax(abs(v(xvco.xdac.l202) - v(xvco.xdac.l301)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs32
end
let across = vecmax(abs(v(xvco.xdac.l202) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs24
end
let across = vecmax(abs(v(xvco.xdac.l203) - v(xvco.xdac.l301)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs33
end
let across = vecmax(abs(v(xvco.xdac.l203) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs26
end
let across = vecmax(abs(v(xvco.xdac.l300) - v(xvco.xdac.sel)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs40
end
let across = vecmax(abs(v(xvco.xdac.l300) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs30
end
let across = vecmax(abs(v(xvco.xdac.l301) - v(xvco.xdac.sel)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs41
end
let across = vecmax(abs(v(xvco.xdac.l301) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs32
end
let across = vecmax(abs(v(xvco.xdac.n1) - v(xvco.xdac.s)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xpu2
end
let across = vecmax(abs(v(xvco.xdac.p2s) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp2
end
let across = vecmax(abs(v(xvco.xdac.p3s) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xp3
end
let across = vecmax(abs(v(xvco.xdac.s) - v(xvco.xdac.x)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xmd
end
let across = vecmax(abs(v(xvco.xdac.sel) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs40
end
let across = vecmax(abs(v(xvco.xdac.t00) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs00
end
let across = vecmax(abs(v(xvco.xdac.t01) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs01
end
let across = vecmax(abs(v(xvco.xdac.t02) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs02
end
let across = vecmax(abs(v(xvco.xdac.t03) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs03
end
let across = vecmax(abs(v(xvco.xdac.t04) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs04
end
let across = vecmax(abs(v(xvco.xdac.t05) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs05
end
let across = vecmax(abs(v(xvco.xdac.t06) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs06
end
let across = vecmax(abs(v(xvco.xdac.t07) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs07
end
let across = vecmax(abs(v(xvco.xdac.t08) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs08
end
let across = vecmax(abs(v(xvco.xdac.t09) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs09
end
let across = vecmax(abs(v(xvco.xdac.t10) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs10
end
let across = vecmax(abs(v(xvco.xdac.t11) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs11
end
let across = vecmax(abs(v(xvco.xdac.t12) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs12
end
let across = vecmax(abs(v(xvco.xdac.t13) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs13
end
let across = vecmax(abs(v(xvco.xdac.t14) - v(xvco.xdac.t15)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xs14
end
let across = vecmax(abs(v(xvco.xdac.x) - v(xvco.xdac.y)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdac.xm1
end
let across = vecmax(abs(v(xvco.xdetector.assist) - v(xvco.xdetector.boost)))
if across > vmax_device_v
  let vmax_device_v = across
  set vmax_device = xvco.xdetector.xmbdio
end
echo "vmax_device_v = $&vmax_device_v"
echo "largest on $vmax_device"
* 27 terminal pairs of the enable switches, gates on EN_HV, ENB_HV or the boost RC
let vmax_enable_v = 0
set vmax_enable = none
let across = vecmax(abs(0 - v(xvco.ct)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(0 - v(xvco.en_hv)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(0 - v(xvco.xbuffer.rleg)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xbuffer.xmsw
end
let across = vecmax(abs(0 - v(xvco.xdetector.rleg)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmsw
end
let across = vecmax(abs(0 - v(xvco.xfollower.mid)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(v(det) - v(vdd)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
let across = vecmax(abs(v(det) - v(xvco.xdetector.assist)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
let across = vecmax(abs(v(det) - v(xvco.xdetector.slow)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
let across = vecmax(abs(v(rep) - v(vdd)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbr1
end
let across = vecmax(abs(v(rep) - v(xvco.xdetector.assist)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbr1
end
let across = vecmax(abs(v(rep) - v(xvco.xdetector.slow)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbr1
end
let across = vecmax(abs(v(vdd) - v(xvco.en_hv)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xbuffer.xmoff
end
let across = vecmax(abs(v(vdd) - v(xvco.enb_hv)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbsw
end
let across = vecmax(abs(v(vdd) - v(xvco.xbuffer.bias)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xbuffer.xmoff
end
let across = vecmax(abs(v(vdd) - v(xvco.xdetector.assist)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
let across = vecmax(abs(v(vdd) - v(xvco.xdetector.bias)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmoff
end
let across = vecmax(abs(v(vdd) - v(xvco.xdetector.boost)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbsw
end
let across = vecmax(abs(v(vdd) - v(xvco.xdetector.slow)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
let across = vecmax(abs(v(xvco.ct) - v(xvco.en_hv)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(v(xvco.ct) - v(xvco.xfollower.mid)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(v(xvco.en_hv) - v(xvco.xbuffer.bias)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xbuffer.xmoff
end
let across = vecmax(abs(v(xvco.en_hv) - v(xvco.xbuffer.rleg)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xbuffer.xmsw
end
let across = vecmax(abs(v(xvco.en_hv) - v(xvco.xdetector.bias)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmoff
end
let across = vecmax(abs(v(xvco.en_hv) - v(xvco.xdetector.rleg)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmsw
end
let across = vecmax(abs(v(xvco.en_hv) - v(xvco.xfollower.mid)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xfollower.xm_enable
end
let across = vecmax(abs(v(xvco.enb_hv) - v(xvco.xdetector.boost)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbsw
end
let across = vecmax(abs(v(xvco.xdetector.assist) - v(xvco.xdetector.slow)))
if across > vmax_enable_v
  let vmax_enable_v = across
  set vmax_enable = xvco.xdetector.xmbd1
end
echo "vmax_enable_v = $&vmax_enable_v"
echo "largest on $vmax_enable"
* ---- end of device voltages
.endc
.end
