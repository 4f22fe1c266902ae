============================
Kustun trim DAC (kustun_dac)
============================

1 Design
========

The DAC makes Vcnt2 for the core's follower from the 4-bit trim code. Each tap
is a replica foot plus a whole number of rppd units of the string, so the taps
are monotonic by construction. Two self-biased references set the currents. A
VGS-over-rppd loop (45 kohm, about 19 uA at typical) gives a current that falls
slightly with temperature, and a constant-gm loop (sg13_hv_nmos of 160/2 and
1280/2 um, K = 8, 6.3 kohm in the wide device's source, about 11 uA) runs near
weak inversion and gives a current that rises as about T / R. Each loop has its
own start-up stack.

The currents are used as follows.

=============  ===============================================  ============  =================
Current        Made from                                        tt, 27 C      -40 C / 85 C
=============  ===============================================  ============  =================
String         30 copies of twice the constant-gm current       0.67 mA       0.82 / 1.16
Foot feed      40 copies of 1.13 x VGS/R plus 0.30 x constant   0.98 mA       1.01 / 0.99
               gm, into the foot
Supply sink    (VDD - VGS) / 2.0 kohm, drawn out of the foot    0.81 mA       0.34 mA/V with VDD
Foot           string + feed - sink                             0.84 mA       0.85 / 1.13
=============  ===============================================  ============  =================

The foot is two stacked diode-connected sg13_hv_nmos at 0.30 of the core's
widths, the top one a copy of the follower with its 20 ohm source resistor and
the bottom one a copy of both pair devices, with its widths given as a fraction
of the core's (foot_ratio). It follows the thresholds over process and gives the
taps their common offset. The core needs, for a fixed amplitude, a Vcnt2 that
rises by about 1.4 mV/K and more steeply at higher amplitude. The string's
current therefore rises with temperature like the constant-gm current (the
step above the foot must grow by 0.80 and 1.18 times from 27 C to -40 C and
85 C), while the foot's current rises less (0.88 and 1.16), which the flatter
feed provides. At a fixed Vcnt2 the amplitude rises by about 16% from 3.0 V to
3.6 V, from the follower's channel-length modulation and the tank's loss at
Vcnt1 = VDD - 1.0 V. The supply sink lowers every tap by about 0.12 V per volt of
VDD, which holds it. No cascode is used on the string mirror, for headroom at
3.0 V.

Both PMOS mirrors are degenerated and their gates are filtered by two RC
sections (20 kohm with 27 pF, then 80 kohm with 13.5 pF and the mirror's gate).
The sink's gate has one section of 100 kohm and 13.5 pF. A 4-level PMOS switch
tree selects the tap, and a 100 ohm rppd with 300 pF of cap_cmim filters it.
Five level shifters with inverters take TRIM0 to TRIM3 and EN from VDDD to VDD
and drive the tree, EN_HV and ENB_HV.

The unit resistor, the unit counts per tap, the mirror ratios, the feed blend,
the sink resistor and the filters are parameters at the top of the subcircuit.
The counts follow equal ratios of core current per code for a current law of
(Vcnt2 - 1.2 V) squared, so the steps grow toward the high codes. The design and
the measured drift are in the note on amplitude against temperature.

2 Tap voltages
==============

The tap voltages below are Vcnt2 at each code from the operating point of the DAC bench (benches/dac.sp,
`signoff sim signoff/kustun.toml dac`, run at 05:35 UTC on 2026-12-25), with the core follower's gate and a
200 ohm source load on VCNT2. Each corner is at its own supply and temperature.

====  =========  ==============  =============
Code  tt (V)     ss_cold (V)     ff_hot (V)
====  =========  ==============  =============
0     2.084      2.208           1.963
1     2.098      2.219           1.980
2     2.112      2.230           1.997
3     2.127      2.241           2.014
4     2.141      2.252           2.032
5     2.155      2.263           2.049
6     2.175      2.279           2.073
7     2.195      2.295           2.097
8     2.215      2.311           2.121
9     2.235      2.327           2.145
10    2.261      2.347           2.176
11    2.287      2.368           2.208
12    2.313      2.388           2.239
13    2.344      2.413           2.277
14    2.376      2.438           2.315
15    2.414      2.468           2.361
====  =========  ==============  =============

The foot follows the thresholds over the corners. At ss_cold the string current is at its lowest (cold,
and the worst-case rppd raises the constant-gm resistor), so the span is 0.26 V against 0.40 V at ff_hot.
The amplitude that each code gives is in the codes bench.

3 Figures
=========

The figures below are schematic results of the same run. The output resistance is the 10 Hz impedance at
VCNT2, and the noise is the .noise density at VCNT2 at 1 MHz, both over all 16 codes.

=============================  ========  ========  ========  ==========
Figure                         tt        ss_cold   ff_hot    Budget
=============================  ========  ========  ========  ==========
Output resistance, max (ohm)   1375      1440      1312      3000
Output resistance, min (ohm)   932       938       929
Noise at VCNT2, max (nV/rtHz)  5.26      4.00      7.01
=============================  ========  ========  ========  ==========

The 4 nV/rtHz budget applies at CT, after the follower. The trim bench gives 1.68 nV/rtHz at CT at tt,
1.30 nV/rtHz at ss_cold and 2.12 nV/rtHz at ff_hot, and a Vcnt2 phase-noise term near -135 dBc/Hz. At VCNT2 the
largest terms at 1 MHz are the second filter resistor of the string mirror, the string mirror itself with
its degeneration, and the foot devices. The reference's start-up rows are in the reference bench
(settle_us, and zero_start_us from the forced zero-current state at constant VDD), each the later of the
two loops. With either loop's start-up device (MS or MS2) removed in a private copy of the netlist, that
copy never reaches the normal current and the bench prints a failure instead of a time.

After a 1 us supply ramp, Vcnt2 comes within 2 mV of its final value (vcnt2_settle_us) 25.6 us after the
ramp at tt, 29.1 us at ss_cold and 22.3 us at ff_hot. This is the wait to be stated between power-up and
the first enable. It is set by the mirrors' gate filters, whose dominant time constant is about 3 us and
which must attenuate the mirrors' noise at 1 MHz. A faster filter raises the noise at CT, which is the
limit. A code change does not involve these filters.

4 Failures met during design
============================

Switch tree resistance
  The first tree used 40 um PMOS switches. With the wells on the top tap their
  body effect left each switch near 180 ohm, and code 15 reached 2.7 kohm before
  the string was counted. The switches were widened to 160 um.

String mirror in triode
  A 4/2 um mirror needed 1.6 V of VSG at 25 uA, so the string's current source
  was in triode and the top tap followed VDD. The mirror devices were widened
  to 80/2 um per reference branch.

Gate filter noise
  A 100 kohm, 5 pF gate filter added 11 nV/rtHz at VCNT2 by itself, because its
  corner was near 1 MHz. The filter became 200 kohm with 40 pF of cap_cmim.

Noise at 1 MHz
  With 150 pF on VCNT2 the noise was 4.1 to 4.7 nV/rtHz at ff_hot. The foot
  devices (thermal and flicker) and the mirror's degeneration resistor
  dominate, and neither can be lowered without moving the foot or the
  headroom. The filter was raised to 300 pF and the foot was split into 16
  fingers to cut its gate resistance noise.

Headroom at ss_cold
  At 3.0 V and -40 C the top tap sat 85 mV below the mirror's source, so the
  span compressed with supply. The degeneration was reduced and the mirror
  widened, which leaves about 140 mV.

Slow reference settling
  With the gate filter on the reference's own diode, the filter's charge
  flowed through the loop and settle_us was 6.5 us. The filter now hangs on a
  separate diode branch (M3, P4).

Supply dependence of that branch
  M3's drain followed VDD, so the string moved by 1.8% from 3.0 to 3.6 V. M4
  now cascodes M3 from the loop's own gate node.

Zero-start bench at ss_cold
  The operating point with the .ic on the loop nodes failed at -40 C and
  silently fell back to a transient one, which left the loop running and
  printed zero_start_us = 0. The bench now adds rshunt = 1e12 and refuses to
  print a time unless the held copy starts at zero current. A first fix with
  uic started the loop from the supply step even with the start-up path
  removed, so it was dropped.

Temperature and supply
  The taps' slopes, the constant-gm loop, the foot feed and the supply sink
  are described in the note on amplitude against temperature, with the
  failures met on the way.

5 Open points
=============

The steps were set for the 200 um varactor units. The filter, gate and sink
capacitors take about 0.26 mm2 of cap_cmim. The DAC draws 2.6 mA from VDD at
tt, against 0.84 mA before the constant-gm loop, feed and sink. A 120 us
power-up transient at tt with a 20 ns print step stopped with a timestep error
near 0.63 us and completed with a 2 ns step, which the reference bench uses.
The bench reports an early stop as a failure.
