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

* 1 mV differential imbalance, 9 ns after enable
* Before EN the tank is unbiased and the coil shorts TP to TN at DC, so an
* initial condition at t = 0 has died out long before the pair conducts.
* The imbalance is therefore a 0.1 ns charge kick of 1 mV on the tank's
* differential capacitance (about 2.1 pF) once the follower has lifted CT
* at every corner, as the trim decks give theirs (benches/vco_deck.py,
* KICK_AT). The 9 ns count in the start-up time.
ikick      xvco.tn   xvco.tp  pulse(0 21u 10n 20p 20p 100p)

* Largest voltage between any two terminals of a MOS device outside the
* level shifters, over the whole run from enable. Enable switches are kept
* apart because their gates swing from VSS to VDD.
.include benches/function_nodes.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xvco.tp) v(xvco.tn) v(outp) v(outn) v(vdd_src) v(vddd_src) i(vsup) i(vsupd)
* 8 ps steps read the frequency about 0.13% low (benches/vco_deck.py, step
* notes), well inside the frequency row's window.
tran 8p 101.001n 0 8p
let tank = v(xvco.tp) - v(xvco.tn)
let out  = v(outp) - v(outn)
wrdata function.txt tank out
let supply = -1000 * (v(vdd_src) * i(vsup) + v(vddd_src) * i(vsupd))
meas tran power_mw avg supply from=71n to=101n
let standby = -1000 * i(vsup)
meas tran standby_ma avg standby from=0.2n to=0.9n
* The enable switches' gates are rated at the full supply, like the level
* shifters, and EN_HV must reach it and rise no further.
let en_over = 1000 * (v(xvco.en_hv) - v(vdd))
meas tran en_over_vdd_mv max en_over from=0.2n to=101n
.endc
.include benches/function_devices.inc
.end
