Kustun varactor bank: capacitance ratio and Q over the Vcnt1 span at 2.44 GHz
*-------------------------------------------------------------------------------
* varactor_cv.sp    bank capacitance and Q at both Vcnt1 ends
*-------------------------------------------------------------------------------

*---- tank drive
* Both tank nodes sit at 0.9 V and are driven in antiphase through 50 ohm,
* so VCNT1 carries only the common-mode current, as in the VCO.
vdrivep  drivep  0       dc 0.9  ac 0.5
vdriven  driven  0       dc 0.9  ac 0.5 180
rdrivep  drivep  tp      50
rdriven  driven  tn      50

*---- control
vvcnt1   vcnt1_src 0     {vdd-1.7}
rvcnt1   vcnt1_src vcnt1 1k

xbank    tp tn vcnt1     kustun_varactor

.csparam vcnt1_high = {vdd-0.3}

.control
set num_threads=1
let omega = 2*pi*2.44e9

* Vcnt1 = VDD - 1.7 V: least reverse bias, largest capacitance.
* The side capacitance is twice the differential one.
ac lin 1 2.44g 2.44g
let y = ((v(drivep) - v(tp)) / 50) / (v(tp) - v(tn))
let c_hi_pf = 2e12 * imag(y) / omega
let q_hi = imag(y) / real(y)
set c_hi_pf = "$&c_hi_pf"
set q_hi = "$&q_hi"

alter vvcnt1 dc = $&vcnt1_high
ac lin 1 2.44g 2.44g
let y = ((v(drivep) - v(tp)) / 50) / (v(tp) - v(tn))
let c_lo_pf = 2e12 * imag(y) / omega
let q_lo = imag(y) / real(y)

let c_ratio = $c_hi_pf / c_lo_pf
let q_min = q_lo
if $q_hi < q_lo
  let q_min = $q_hi
end
echo "c_hi_pf = $c_hi_pf"
echo "c_lo_pf = $&c_lo_pf"
echo "c_ratio = $&c_ratio"
echo "q_hi = $q_hi"
echo "q_lo = $&q_lo"
echo "q_min = $&q_min"
.endc
.end
