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

The currents are used as follows, from operating points of the DAC alone at code 6 (hand-run decks at
10:40 UTC on 2026-12-26, not kept).

=============  ===============================================  ============  =================
Current        Made from                                        tt, 27 C      -40 C / 85 C
=============  ===============================================  ============  =================
String mirror  30 copies of a 342 um constant-gm copy, into     0.72 mA       0.59 / 0.83 mA
               the string's top (T15)
Supply sink    (VDD - VGS) / 4.4 kohm (2.0 kohm rppd, 2.4 kohm  0.40 mA       0.38 / 0.42 mA,
               rhigh), 0.37 mA out of T15, 0.06 mA out of the                 0.16 mA/V with VDD
               foot
String         mirror - sink's top output                       0.35 mA       0.25 / 0.45 mA
Foot feed      40 copies of a blend of VGS/R and constant-gm    0.37 mA       0.38 / 0.36 mA
               copies (4.29 and 16.41 um), into the foot
Foot           string + feed - sink's foot output               0.67 mA       0.58 / 0.75 mA
=============  ===============================================  ============  =================

The foot is two stacked diode-connected sg13_hv_nmos at 0.25 of the core's widths, in fingers of the
core's own width, the top one a copy of the follower with its 20 ohm source resistor and the bottom one a
copy of both pair devices (foot_ratio). It follows the thresholds over process and gives the taps their
common offset. The string current rises with temperature like the constant-gm current, so each tap's drop
above the foot grows as the core's need does when hot, and the flatter feed keeps the foot's current from
rising as steeply. At a fixed Vcnt2 the amplitude rises with VDD, from the follower's channel-length
modulation and the tank's loss at Vcnt1 = VDD - 1.0 V. The supply sink draws most of its current out of
the string's top, so each tap falls with VDD in proportion to its drop above the foot (code 6 at tt: about
0.14 V per volt), and slow parts, which trim to more units above the foot, get the larger slope that they
need. The rhigh part of its resistor (TC about -2300 ppm/K) raises the slope when hot. No cascode is used
on the string mirror, for headroom at 3.0 V. The fit of these currents to the core's need at every crossing
is in the crossing-trim note.

Both PMOS mirrors are degenerated and their gates are filtered by two RC
sections (20 kohm with 27 pF, then 80 kohm with 13.5 pF and the mirror's gate).
The sink's gate has one section of 100 kohm and 13.5 pF. A 4-level PMOS switch
tree selects the tap, and a 100 ohm rppd with 300 pF of cap_cmim filters it.
Five level shifters with inverters take TRIM0 to TRIM3 and EN from VDDD to VDD
and drive the tree, EN_HV and ENB_HV.

The unit resistor, the unit counts per tap, the mirror ratios, the feed blend,
the sink's resistors and outputs and the filters are parameters at the top of
the subcircuit. Every code is 4 units (about 14 mV at tt) above the one below,
and code 0 is 36.3 units above the foot. The design and
the measured drift are in the note on amplitude against temperature.

2 Tap voltages
==============

The tap voltages below are Vcnt2 at each code from the operating point of the DAC bench (benches/dac.sp,
`signoff sim signoff/kustun.toml dac`, run at 10:30 UTC on 2026-12-26), with the core follower's gate and a
200 ohm source load on VCNT2. Each corner is at its own supply and temperature.

====  =========  ==============  =============
Code  tt (V)     ss_cold (V)     ff_hot (V)
====  =========  ==============  =============
0     2.094      2.222           1.958
1     2.109      2.234           1.974
2     2.123      2.246           1.990
3     2.138      2.258           2.006
4     2.152      2.270           2.022
5     2.167      2.282           2.038
6     2.181      2.294           2.054
7     2.196      2.306           2.071
8     2.210      2.318           2.087
9     2.225      2.330           2.103
10    2.239      2.342           2.119
11    2.253      2.354           2.135
12    2.268      2.366           2.151
13    2.282      2.378           2.167
14    2.297      2.390           2.183
15    2.311      2.402           2.199
====  =========  ==============  =============

The foot follows the thresholds over the corners. At ss_cold the string current is at its lowest (cold,
and the worst-case rppd raises the constant-gm resistor), so the span is 0.18 V against 0.24 V at ff_hot.
The amplitude that each code gives is in the codes bench.

3 Figures
=========

The figures below are schematic results of the same run. The output resistance is the 10 Hz impedance at
VCNT2, and the noise is the .noise density at VCNT2 at 1 MHz, both over all 16 codes.

=============================  ========  ========  ========  ==========
Figure                         tt        ss_cold   ff_hot    Budget
=============================  ========  ========  ========  ==========
Output resistance, max (ohm)   1746      1849      1657      3000
Output resistance, min (ohm)   1179      1217      1151
Noise at VCNT2, max (nV/rtHz)  5.89      4.31      7.94
=============================  ========  ========  ========  ==========

The 4 nV/rtHz budget applies at CT, after the follower. The trim bench gives 1.76, 1.37 and 2.25 nV/rtHz at
CT at tt, ss_cold and ff_hot (CI run of the README), and a Vcnt2 phase-noise term near -134 dBc/Hz. At VCNT2
the largest terms at 1 MHz are the second filter resistor of the string mirror, the string mirror itself
with its degeneration, and the foot devices. The reference's start-up rows are in the reference bench
(settle_us, and zero_start_us from the forced zero-current state at constant VDD), each the later of the two
loops. With either loop's start-up device (MS or MS2) removed in a private copy of the netlist, that copy
never reaches the normal current and the bench prints a failure instead of a time.

After a 1 us supply ramp, Vcnt2 comes within 2 mV of its final value (vcnt2_settle_us) 27.1 us after the
ramp at tt, 31.2 us at ss_cold and 23.5 us at ff_hot (CI run of the README). This is the wait to be stated
between power-up and the first enable. It is set by the mirrors' gate filters, whose dominant time constant
is about 3 us and which must attenuate the mirrors' noise at 1 MHz. A faster filter raises the noise at CT,
which is the limit. A code change does not involve these filters.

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
  failures met on the way, and their rework for the crossings of supply,
  temperature and process in the crossing-trim note.

Operating point with a 13-copy feed
  A foot feed of 13 copies of a 28 uA branch left the operating point without
  a path at slow MOS and 3.0 V, and ngspice fell back to false transient
  operating points. The feed has 40 copies of a 9.3 uA branch (operating-point
  note, section 4).

5 Open points
=============

The steps were set for the 200 um varactor units. The filter, gate and sink
capacitors take about 0.26 mm2 of cap_cmim. The DAC draws 1.59 mA from VDD at
tt (1.24 mA at ss_cold and 2.02 mA at ff_hot, code 6, without the follower's
load), against 2.57 mA before the rework for the crossings. A 120 us
power-up transient at tt with a 20 ns print step stopped with a timestep error
near 0.63 us and completed with a 2 ns step, which the reference bench uses.
The bench reports an early stop as a failure.
