Kustun detector bench: REP - DET from enable, at the trim read and at the tester's wait
*-------------------------------------------------------------------------------
* detector.sp    detector reading at the trim read and the tester's wait
*-------------------------------------------------------------------------------
.include spice/kustun_detector.sp

* Tank at the trimmed amplitude (1.0 V differential peak) and a common mode
* of vcm, which the rows sweep over the corners' span (0.8 to 0.95 V).
.param vcm   = 0.87
.param amp   = 1.0
.param freq  = 2.44g
.param ripple = 0.06

*---- supply
vsup       vdd_src   0        {vdd}
rsup       vdd_src   vdd      0.2

*---- enable
* EN_HV and ENB_HV as the DAC's output inverters drive them, EN at 1 ns
ven        en_src    0        pwl(0 0 1n 0 1.1n {vdd})
ren        en_src    en_hv    500
venb       enb_src   0        pwl(0 {vdd} 1n {vdd} 1.1n 0)
renb       enb_src   enb_hv   1k

*---- tank stand-in
* CT rises to VCM over 3 ns after EN here (the whole VCO's follower takes
* about 7 ns at ss_cold), and the envelope grows from 5 ns to 45 ns after
* EN, later than the slowest trimmed start-up of the whole VCO (ss_cold
* from a 1 mV imbalance). CT dips by ripple at twice
* the tank frequency, at the tank's zero crossings.
vlift      lift      0        pwl(0 0 1n 0 4n 1)
venv       env       0        pwl(0 0 6n 0 46n 1)
btp        tp_src    0        v = v(lift)*vcm + 0.5*amp*v(env)*sin(2*pi*freq*time)
btn        tn_src    0        v = v(lift)*vcm - 0.5*amp*v(env)*sin(2*pi*freq*time)
bct        ct_src    0        v = v(lift)*vcm - ripple*v(env)*cos(4*pi*freq*time)
rtp        tp_src    tp       10
rtn        tn_src    tn       10
rct        ct_src    ct       10

*---- detector and tester loads
xdet       vdd  0  tp  tn  ct  en_hv  enb_hv  det  rep  kustun_detector
cdet       det       0        2p
rdet       det       0        1meg
crep       rep       0        2p
rrep       rep       0        1meg

.control
set num_threads=1
save v(det) v(rep) v(vdd_src) i(vsup)
tran 8p 1001.001n 0 8p
let reading = v(rep) - v(det)

* Each reading is the mean over the 10 ns before its time. The trim bench
* reads 110 ns after EN (vco_deck.READ_STOP), the tester 1 us after it.
meas tran read_trim_v  avg reading from=101n  to=111n
meas tran read_wait_v  avg reading from=991n  to=1001n
meas tran read_80_v    avg reading from=71n   to=81n
meas tran read_300_v   avg reading from=291n  to=301n
let settle_error_pct = 100 * abs(read_trim_v - read_wait_v) / read_wait_v
print settle_error_pct
let supply = -1000 * i(vsup)
meas tran current_ma avg supply from=991n to=1001n
.endc
.end
