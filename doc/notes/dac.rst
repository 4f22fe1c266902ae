============================
Kustun trim DAC (kustun_dac)
============================

1 Design
========

The DAC makes Vcnt2 for the core's follower from the 4-bit trim code. A
self-biased loop holds one VGS across a 45 kohm rppd (about 19 uA at typical),
and a start-up stack pulls the loop out of its zero-current state. A
degenerated PMOS mirror, with its gate filtered on a separate diode branch,
copies 21 times that current into an rppd string. The string sits on a replica
foot of two stacked diode-connected sg13_hv_nmos, the top one a copy of the
follower with its 20 ohm source resistor and the bottom one a copy of a pair
device, both at 0.30 of the core's widths. Code 0 is the foot itself and every
other tap adds a whole number of 17 ohm units, so the taps are monotonic by
construction. A 4-level PMOS switch tree selects the tap, and a 100 ohm rppd
with 300 pF of cap_cmim filters it. Five level shifters with inverters take
TRIM0 to TRIM3 and EN from VDDD to VDD and drive the tree, EN_HV and ENB_HV.

The unit resistor, the unit counts per tap, the mirror ratio and the reference
resistor are parameters at the top of the subcircuit. The counts follow equal
ratios of core current per code for a current law of (Vcnt2 - 1.2 V) squared,
so the steps grow toward the high codes.

2 Tap voltages
==============

The tap voltages below are Vcnt2 from the operating point of the DC and noise
wrapper deck (dc_body.sp with the kit's corner libraries) at each corner.

====  =========  ==============  =============
Code  tt (V)     ss_cold (V)     ff_hot (V)
====  =========  ==============  =============
0     1.739      1.926           1.547
1     1.768      1.957           1.574
2     1.804      1.995           1.607
3     1.839      2.034           1.640
4     1.875      2.072           1.673
5     1.918      2.118           1.712
6     1.961      2.164           1.751
7     2.003      2.210           1.791
8     2.046      2.255           1.830
9     2.095      2.309           1.875
10    2.145      2.362           1.921
11    2.201      2.422           1.973
12    2.258      2.483           2.025
13    2.314      2.544           2.077
14    2.378      2.612           2.135
15    2.448      2.687           2.200
====  =========  ==============  =============

The span from code 0 to code 15 moves by 0.3% from 3.0 V to 3.6 V at tt and
ss_cold (supply sweep wrapper, vdd_body.sp). The foot follows the thresholds
over the corners, as intended.

3 Figures
=========

The figures below are schematic results. The output resistance is the 10 Hz
impedance at VCNT2, and the noise is the .noise density at VCNT2 at 1 MHz, both
over all 16 codes. Every noise contributor was checked to be positive, and the
rppd instances make noise. The enable figure comes from a wrapper
(en_body.sp) that loads VCNT2 with a 320/0.45 um follower, its 20 ohm source
resistor, an NMOS enable switch on EN_HV and two diode-connected 160/0.45 um
pair devices, and raises EN through 1 kohm with a 100 ps edge at codes 0 and
15. Power is the static draw of the DAC alone from VDD and VDDD.

=============================  ========  ========  ========  ==========  ================
Figure                         tt        ss_cold   ff_hot    Budget      Run
=============================  ========  ========  ========  ==========  ================
Output resistance, max (ohm)   2690      2643      2579      3000        dc_body.sp
Output resistance, min (ohm)   1047      969       1127                  dc_body.sp
Noise at 1 MHz, max (nV/rtHz)  3.19      2.65      3.66      4.0         dc_body.sp
Vcnt2 error 150 ns after EN    0.46 mV   0.42 mV   0.49 mV   2 mV        en_body.sp
settle_us                      0         0         0         5           reference.sp
zero_start_us                  0.052     0.059     0.053                 reference.sp
Power (mW)                     1.49      1.33      1.64      4 (shared)  dc_body.sp
Largest device voltage (V)                         2.71      3.3         vchk_body.sp
=============================  ========  ========  ========  ==========  ================

settle_us is printed as 0 because the reference is already within 1% of its
final value when the 1 us VDD ramp ends. zero_start_us comes from a second copy
held at constant VDD whose loop nodes start at zero current. With the start-up
device disabled in a private copy of the netlist, that copy never reaches the
normal current and the bench prints a failure instead of a time, at all three
corners. The device voltage excludes the level shifters and inverters, which
see the full 3.6 V and are drawn at the rating's lengths.

Vcnt2 itself takes about 100 us after power-up to come within 2 mV, because
the mirror's gate filter (200 kohm, about 55 pF) has a time constant near
14 us. A code change does not involve that filter.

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

5 Open points
=============

The step per code changes the core current by about 11% at tt under the
(Vcnt2 - 1.2 V) squared law. The tap targets of 1.75 V and 2.45 V span a
current ratio of 5.2 over 15 steps, so no choice of counts meets the
architecture's 8% amplitude step at that span. The filter and gate capacitors
take about 0.23 mm2 of cap_cmim. A 120 us power-up transient at tt with a
20 ns print step stopped with a timestep error near 0.63 us and completed with
a 2 ns step, which the reference bench uses. The bench reports an early stop
as a failure.
