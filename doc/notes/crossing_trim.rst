=================================================
Trimmed amplitude at the slow, hot, low-supply end
=================================================

1 Failure
=========

The locked corners pair slow MOS with cold and fast MOS with heat, so no row saw slow MOS at 3.0 V and
85 C. There, with worst-case passives, the code that the tester picks at 3.3 V and 27 C (code 10) gave
0.858 V at Vcnt1 = VDD - 1.0 V, 14.2% below the 1.0 V target against the specification's 10% (15.99% at
code 14 on the schematic netlists of the time). At the same crossing code 0 did not oscillate at
Vcnt1 = VDD - 1.7 V: its 1 mV kick died away. Both figures come from the crossing and schematic
configurations' first runs (signoff/kustun_crossings.toml and signoff/kustun_schematic.toml, trim and
startup benches, before the DAC was changed). The benches had judged code 0 only at VDD - 1.0 V and the
trimmed amplitude only at the three locked corners.

The schematic netlists of the pair and the follower also read about 22% below the extracted ones at a
fixed code (0.839 V against 1.076 V at tt, code 8), so on schematic transistors the slow part trimmed to
code 14 of 15.

2 Cause
=======

The need of the core was measured as the Vcnt2 that gives 1.0 V at Vcnt1 = VDD - 1.0 V, with the DAC
replaced by an ideal source, at each of tt, ss and ff (paired passives) over 3.0/3.3/3.6 V and
-40/27/85 C, 378 whole-VCO transients (hand-run scripts started at 03:45 UTC on 2026-12-26, not kept).
From 3.3 V and 27 C to 3.0 V and 85 C the need rises by 155, 186 and 130 mV at tt, ss and ff, while the
old DAC's trimmed tap rose by about 107 mV at every process. Three facts follow from the table.

- The supply slope of the need grows about as absolute temperature: from 3.0 to 3.6 V it falls by 69, 86
  and 106 mV at -40, 27 and 85 C (tt). The old supply sink gave 73 mV at every temperature.
- The need's deviations at every crossing fit, within a few millivolts at all three processes, a common
  term plus the code's unit count above the foot times a unit term. Slow parts trim to more units above
  the foot, so a correction carried by the string's drop grows with the process by itself, while one
  carried by the foot does not.
- The temperature need is convex at every supply, while the DAC's three currents are nearly linear.

The old DAC carried its whole supply correction in a sink on the foot and had been fitted at tt and tilted
toward the cold side, so slow parts fell short when hot at low supply.

The schematic gap comes from the kit's card. It gives every instance a gate resistance of 35 ohm and a
bulk resistance of 0.002 ng / w ohm whatever its finger count, so one 8-finger pair device carries
eight times a finger's resistance, while the extraction reads the drawn fingers one device each.

3 Fix
=====

The DAC keeps its structure (rppd string on a replica foot, switch tree, the two self-biased references)
and changes its currents.

==============================  ====================================  ====================================
Part                            Before                                After
==============================  ====================================  ====================================
Supply sink                     (VDD - VGS) / 2.0 kohm, all of it     (VDD - VGS) / 4.4 kohm, 2.0 kohm of
                                out of the foot                       rppd and 2.4 kohm of rhigh, mostly
                                                                      out of the string's top (T15)
String current                  30 copies of twice the constant-gm    30 copies of a 342 um constant-gm
                                current                               copy, less the sink's top output
Foot feed                       40 copies of a blend branch of        40 copies of a blend branch of
                                11.3 um VGS/R and 48 um constant-gm   4.29 um VGS/R and 16.41 um
                                copies                                constant-gm copies
Replica foot                    0.30 of the core's widths, 6 um       0.25 of the core's widths, fingers
                                fingers                               of the core's own width
Lattice                         n00 = 20, 2 to 6 units a code         n00 = 36.3, 4 units a code
==============================  ====================================  ====================================

The sink's top output makes each tap fall with VDD in proportion to its drop above the foot, and the rhigh
part of its resistor (TC about -2300 ppm/K) raises that slope when hot. The string mirror keeps an input of
24 uA, so that its filtered gate comes up soon enough after power-up: with 60 copies of an input half as
large, and the feed at 40 copies, Vcnt2 took 42.6 us at ss_cold to come within 2 mV, against the 40 us row,
because the resistor-fed sinks held the foot and T15 at VSS for the first 10 us (design review, section 11).
A feed of 13 copies of a larger branch, tried next, left the DAC's operating point without a path at slow
MOS and 3.0 V (operating-point note, section 4), so the feed keeps 40 copies.

With the rework the tester picks codes 5, 11 and 2 at typical, slow and fast MOS (extracted), and the
trimmed amplitude of a nominal part at slow MOS, 3.0 V and 85 C is 6.91% low extracted and 7.87% low on
schematic transistors, within 10% at every crossing of the three processes (crossings note, section 5;
the configurations' rows are in the README's results).

The pair, the follower and the enable switch are written one device a finger, each with half of a shared
diffusion on either side, as the extraction reads them. The layout is unchanged, and the configurations of
the drawn blocks check it against the new netlists by LVS.

4 What stays open
=================

At slow MOS and 85 C code 0 still does not start at Vcnt1 = VDD - 1.7 V (at 3.0 and 3.3 V, and on schematic
transistors also at 3.0 V and 27 C). At 3.0 V and 85 C it would need about 2.42 V of Vcnt2, against 2.331 V,
while the range must keep code 0 below fast parts' target at 3.3 V and 27 C. Three attempts are recorded
(doc/attempts/start_vmin_1.rst to start_vmin_3.rst), and the rows stand in signoff/pending as out of reach.

At slow MOS and 3.0 V the trimmed code's junction is forward-biased at the lowest Vcnt1: -22.0 mV at 85 C
and -25.3 mV at 27 C, extracted (crossings note, section 5). The margin falls by about 0.64 V per volt of
amplitude, and 0 V at 85 C needs 0.897 V or less, 10.3% below the target, so the amplitude row and the
junction cannot hold together at that crossing. The amplitude row is kept, and the junction at the crossings
stands in signoff/pending.
