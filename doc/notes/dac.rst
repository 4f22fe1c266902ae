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

The tap voltages below are Vcnt2 at each code from the operating point of the DAC bench (benches/dac.sp,
`signoff sim signoff/kustun.toml dac`, run at 22:47 UTC on 2026-12-24 with n00 = 21), with the core
follower's gate and a 200 ohm source load on VCNT2.

====  =========  ==============  =============
Code  tt (V)     ss_cold (V)     ff_hot (V)
====  =========  ==============  =============
0     2.088      2.271           1.901
1     2.105      2.289           1.916
2     2.121      2.306           1.931
3     2.138      2.324           1.946
4     2.154      2.342           1.962
5     2.171      2.359           1.977
6     2.194      2.385           1.999
7     2.218      2.410           2.020
8     2.241      2.435           2.042
9     2.264      2.460           2.063
10    2.295      2.492           2.091
11    2.325      2.525           2.119
12    2.355      2.557           2.147
13    2.392      2.597           2.182
14    2.430      2.637           2.216
15    2.474      2.684           2.256
====  =========  ==============  =============

The foot follows the thresholds over the corners, as intended. The amplitude that each code gives is in the
codes bench.

3 Figures
=========

The figures below are schematic results of the same run. The output resistance is the 10 Hz impedance at
VCNT2, and the noise is the .noise density at VCNT2 at 1 MHz, both over all 16 codes.

=============================  ========  ========  ========  ==========
Figure                         tt        ss_cold   ff_hot    Budget
=============================  ========  ========  ========  ==========
Output resistance, max (ohm)   1394      1374      1359      3000
Output resistance, min (ohm)   959       932       975
Noise at VCNT2, max (nV/rtHz)  4.07      3.18      4.90
=============================  ========  ========  ========  ==========

The plan's 4 nV/rtHz budget applies at CT, after the follower. The trim bench gives 1.49 nV/rtHz at CT at tt
and 1.20 nV/rtHz at ss_cold, and a Vcnt2 phase-noise term near -135 dBc/Hz. The reference's start-up rows
are in the reference bench (settle_us, and zero_start_us from the forced zero-current state at constant
VDD). With the start-up device disabled in a private copy of the netlist, that copy never reaches the
normal current and the bench prints a failure instead of a time.

Vcnt2 itself takes about 100 us after power-up to come within 2 mV, because the mirror's gate filter
(200 kohm, about 55 pF) has a time constant near 14 us. A code change does not involve that filter.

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

The steps were set for the 200 um varactor units. With the 400 um units the
amplitude step between codes is 3 to 7% (codes bench), largest at the low
codes. The filter and gate capacitors
take about 0.23 mm2 of cap_cmim. A 120 us power-up transient at tt with a
20 ns print step stopped with a timestep error near 0.63 us and completed with
a 2 ns step, which the reference bench uses. The bench reports an early stop
as a failure.
