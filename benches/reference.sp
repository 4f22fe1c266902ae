Kustun trim DAC reference start-up
*-------------------------------------------------------------------------------
* reference.sp    trim DAC reference start-up
*-------------------------------------------------------------------------------

*---- supplies
* ramped copy: VDD and VDDD rise from zero over 1 us
vramp    vdd1   0   pwl(0 0 1u {vdd})
vrampd   vddd1  0   pwl(0 0 1u {vddd})
* held copy: supplies constant, loop forced to zero current below
vhold    vdd2   0   {vdd}
vholdd   vddd2  0   {vddd}

*---- pins, code 8 and EN asserted after the ramp
vtrimlo  trimlo 0   0
vtrimhi  trimhi 0   pwl(0 0 1.2u 0 1.2001u {vddd})
ven      enable 0   pwl(0 0 1.5u 0 1.5001u {vddd})

rt0a  trimlo  t0a  1k
rt1a  trimlo  t1a  1k
rt2a  trimlo  t2a  1k
rt3a  trimhi  t3a  1k
rena  enable  ena  1k
rt0b  trimlo  t0b  1k
rt1b  trimlo  t1b  1k
rt2b  trimlo  t2b  1k
rt3b  trimhi  t3b  1k
renb  enable  enb  1k

*---- DAC copies
xdac1  vdd1 vddd1 0 t0a t1a t2a t3a ena vcnt2a enhva enbhva kustun_dac
xdac2  vdd2 vddd2 0 t0b t1b t2b t3b enb vcnt2b enhvb enbhvb kustun_dac

*---- next-stage loads
* core follower with its source resistor and enable switch into two
* diode-connected pair devices, EN_HV and ENB_HV loaded with wire and gates
xfola  vdd1   vcnt2a  fsa    0  sg13_hv_nmos  w=320u  l=0.45u  ng=32
xrsa   fsa    fwa     0         rppd          w=10u   l=0.77u
xswa   fwa    enhva   cta    0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xpaa   cta    cta     0      0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xpba   cta    cta     0      0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xcea   enhva  0                 cap_cmim      w=20u   l=20u
xcba   enbhva 0                 cap_cmim      w=20u   l=20u

xfolb  vdd2   vcnt2b  fsb    0  sg13_hv_nmos  w=320u  l=0.45u  ng=32
xrsb   fsb    fwb     0         rppd          w=10u   l=0.77u
xswb   fwb    enhvb   ctb    0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xpab   ctb    ctb     0      0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xpbb   ctb    ctb     0      0  sg13_hv_nmos  w=160u  l=0.45u  ng=16
xceb   enhvb  0                 cap_cmim      w=20u   l=20u
xcbb   enbhvb 0                 cap_cmim      w=20u   l=20u

*---- zero-current state of the held copy
* both loops, and the mirrors that follow them, start from no current
.ic v(xdac2.x)=0 v(xdac2.y)=0 v(xdac2.a)={vdd} v(xdac2.af)={vdd}
+   v(xdac2.p1s)={vdd} v(xdac2.p2s)={vdd} v(xdac2.a2)={vdd} v(xdac2.p4s)={vdd}
+   v(xdac2.bn)=0 v(xdac2.bd)={vdd} v(xdac2.q1s)={vdd} v(xdac2.q2s)={vdd}
+   v(xdac2.a3)={vdd} v(xdac2.af3)={vdd} v(xdac2.p6s)={vdd}

.control
set num_threads=1
* With no current the string and tree nodes float on leakage, and the
* operating point fails at -40 C without a shunt on every node.
option method=gear reltol=1e-4 rshunt=1e12
save v(xdac1.x) v(xdac2.x) v(xdac1.bn) v(xdac2.bn) v(vcnt2a)
* With a 5 ns step limit the run stops with 'timestep too small' at tt,
* 0.63 us into the ramp, at the trim inputs. A 2 ns limit runs through.
tran 2n 60u 0 2n

* Each loop's current is read as a node voltage: the VGS across the
* reference rppd (X) and the constant-gm diode (BN). BN sits near weak
* inversion, where 1% of its current is about 0.5 mV, so its band is 0.5 mV.
* A stuck loop leaves its node far below any VGS, so a final value under
* 0.4 V is reported as a failure and not as a time.
let tend = time[length(time)-1]
let final = v(xdac1.x)[length(time)-1]
let finalgm = v(xdac1.bn)[length(time)-1]
if tend < 59.9u
  echo "reference: transient stopped early at $&tend s"
else
if final < 0.4 or finalgm < 0.4
  echo "reference: a loop did not start after the ramp, final X = $&final V, BN = $&finalgm V"
else
  let late = (abs(v(xdac1.x) - final) gt 0.01*final) * time
  let settle_vgs_us = (vecmax(late) - 1u) / 1u
  let lategm = (abs(v(xdac1.bn) - finalgm) gt 0.5m) * time
  let settle_gm_us = (vecmax(lategm) - 1u) / 1u
  let settle_us = settle_vgs_us
  if settle_gm_us > settle_us
    let settle_us = settle_gm_us
  end
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_vgs_us = $&settle_vgs_us"
  echo "settle_gm_us = $&settle_gm_us"
  echo "settle_us = $&settle_us"

* Vcnt2 counts from the end of the ramp, through the code write and EN, to
* within 2 mV of its final value. The last 10 us must move less than 0.2 mV,
* or the run is too short to call that value final.
  let vfinal = v(vcnt2a)[length(time)-1]
  meas tran vearly find v(vcnt2a) at=50u
  if abs(vearly - vfinal) > 0.2m
    echo "reference: Vcnt2 still moving at the end of the run, $&vearly V at 50 us, $&vfinal V at 60 us"
  else
    let latev = (abs(v(vcnt2a) - vfinal) gt 2m) * time
    let vcnt2_settle_us = (vecmax(latev) - 1u) / 1u
    echo "vcnt2_settle_us = $&vcnt2_settle_us"
  end

* The held copy must reach the ramped copy's current in both loops, so a
* loop that stays at zero never enters the band.
  let startb = v(xdac2.x)[0]
  let startgm = v(xdac2.bn)[0]
  let lateb = (abs(v(xdac2.x) - final) gt 0.01*final) * time
  let lategmb = (abs(v(xdac2.bn) - finalgm) gt 0.5m) * time
  let lastb = vecmax(lateb)
  if vecmax(lategmb) > lastb
    let lastb = vecmax(lategmb)
  end
  if startb > 0.05 or startgm > 0.05
    echo "reference: held copy did not start at zero current, X = $&startb V, BN = $&startgm V"
  else
  if lastb >= time[length(time)-1]
    echo "reference: held copy did not reach the normal current"
  else
    let zero_start_us = lastb / 1u
    echo "zero_start_us = $&zero_start_us"
  end
  end
end
end
.endc
.end
