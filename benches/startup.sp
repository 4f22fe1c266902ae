Kustun startup bench: lowest and highest codes from enable, 1 mV imbalance
*-------------------------------------------------------------------------------
* startup.sp    start-up from enable at codes 0 and 15
*-------------------------------------------------------------------------------
.include spice/kustun_coil.sp
.include spice/kustun_vco.sp
.include benches/divider_load.sp

.param code         = 0
.param vcnt1_offset = 1.0
* vmin_only = 1 runs the lowest code at the bottom of the Vcnt1 span alone,
* for a configuration whose rows judge only that run.
.param vmin_only    = 0
.csparam vmin_only  = {vmin_only}

*---- supplies
vsup       vdd_src   0        {vdd}
rsup       vdd_src   vdd      0.2
vsupd      vddd_src  0        {vddd}
rsupd      vddd_src  vddd     1

*---- control and trim pins
* The code is written with EN low, so the DC point holds the settled Vcnt2.
vvcnt1     vcnt1_src 0        {vdd-vcnt1_offset}
rvcnt1     vcnt1_src vcnt1    1k
vtrim0     t0_src    0        {vddd*code}
vtrim1     t1_src    0        {vddd*code}
vtrim2     t2_src    0        {vddd*code}
vtrim3     t3_src    0        {vddd*code}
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

* 1 mV differential imbalance, 9 ns after enable
* Before EN the tank is unbiased and the coil shorts TP to TN at DC, so an
* initial condition at t = 0 has died out long before the pair conducts.
* The imbalance is therefore a 0.1 ns charge kick of 1 mV on the tank's
* differential capacitance (about 2.1 pF) once the follower has lifted CT
* at every corner, as the trim decks give theirs (benches/vco_deck.py,
* KICK_AT). The 9 ns count in the start-up time.
ikick      xvco.tn   xvco.tp  pulse(0 21u 10n 20p 20p 100p)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xvco.tp) v(xvco.tn) v(xvco.vcnt2)
* 12 ps steps: only the envelope is judged, and it moves by under 0.1%
* against 8 ps (benches/vco_deck.py, step notes).
* Each run ends 1 ps past its last measure, since a stop on a whole number
* of steps can leave a rounding remainder that ngspice reports as a
* timestep too small.

echo "vmin_only = $&vmin_only"
if vmin_only = 0
* lowest code
alterparam code = 0
reset
tran 12p 151.001n 0 12p
let tank = v(xvco.tp) - v(xvco.tn)
wrdata startup_low.txt tank
meas tran vcnt2_low_start find v(xvco.vcnt2) at=0.9n
meas tran vcnt2_low_end   find v(xvco.vcnt2) at=151n
let vcnt2_kick_low_mv = 1000 * abs(vcnt2_low_end - vcnt2_low_start)
print vcnt2_kick_low_mv

* highest code
alterparam code = 1
reset
tran 12p 151.001n 0 12p
let tank = v(xvco.tp) - v(xvco.tn)
wrdata startup_high.txt tank
meas tran vcnt2_high_start find v(xvco.vcnt2) at=0.9n
meas tran vcnt2_high_end   find v(xvco.vcnt2) at=151n
let vcnt2_kick_high_mv = 1000 * abs(vcnt2_high_end - vcnt2_high_start)
print vcnt2_kick_high_mv
end

* lowest code at the bottom of the Vcnt1 span
alterparam code = 0
alterparam vcnt1_offset = 1.7
reset
tran 12p 151.001n 0 12p
let tank = v(xvco.tp) - v(xvco.tn)
wrdata startup_low_vmin.txt tank
meas tran vcnt2_low_vmin_start find v(xvco.vcnt2) at=0.9n
meas tran vcnt2_low_vmin_end   find v(xvco.vcnt2) at=151n
let vcnt2_kick_low_vmin_mv = 1000 * abs(vcnt2_low_vmin_end - vcnt2_low_vmin_start)
print vcnt2_kick_low_vmin_mv
.endc
.end
