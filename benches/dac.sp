Kustun DAC bench: tap voltages, source resistance and noise of every code
*-------------------------------------------------------------------------------
* dac.sp    Vcnt2 taps, output resistance and noise per code
*-------------------------------------------------------------------------------
vsup   vdd_src   0      {vdd}
rsup   vdd_src   vdd    0.2
vsupd  vddd_src  0      {vddd}
rsupd  vddd_src  vddd   1
vt0    t0_src    0      0
vt1    t1_src    0      0
vt2    t2_src    0      0
vt3    t3_src    0      0
rt0    t0_src    t0     1k
rt1    t1_src    t1     1k
rt2    t2_src    t2     1k
rt3    t3_src    t3     1k
ven    en_src    0      0
ren    en_src    en     1k
xdac   vdd vddd 0 t0 t1 t2 t3 en vcnt2 en_hv enb_hv  kustun_dac

* gate of the core follower, and the drive for impedance and noise
xload  vdd  vcnt2  load  0  sg13_hv_nmos  w=320u  l=0.45u  ng=16
rload  load  0  200
iin    0  vcnt2  dc 0  ac 1

.csparam logic = {vddd}

.control
set num_threads=1
op
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code % 2) * logic
  let level1 = (floor($code / 2) % 2) * logic
  let level2 = (floor($code / 4) % 2) * logic
  let level3 = (floor($code / 8) % 2) * logic
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op
  let tap = v(vcnt2)
  echo "tap$code = $&tap"
  ac lin 1 10 10
  let rout = mag(v(vcnt2))
  echo "rout$code = $&rout"
  noise v(vcnt2) iin lin 1 1meg 1meg
  let density = 1e9 * onoise_spectrum
  echo "noise$code = $&density"
end
.endc
.end
