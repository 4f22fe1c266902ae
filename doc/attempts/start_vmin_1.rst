==================================
Attempt 1 on the lowest code's start
==================================

The rows ask that code 0 starts to 90% of its final amplitude within 200 ns of enable and swings at least
0.2 V 150 ns after it, at Vcnt1 = VDD - 1.7 V, where the tank's loss is highest. They fail at slow MOS
with worst-case passives, 3.0 V and 85 C (crossing_startup_low_vmin and crossing_lowest_code_vmin in
signoff/kustun_crossings.toml, and the same rows on schematic transistors).

Design
======

The DAC as it stands, reworked for the trimmed amplitude at the crossings (doc/notes/crossing_trim.rst):
the supply sink drawn mostly from the string's top, rppd and rhigh in the sink's resistor, a 30-copy
string mirror, a 40-copy foot feed, the replica foot at 0.25 of the core's widths in fingers of the core's
own width, and a lattice of 4 units a code with code 0 at 36.3 units above the foot. Fast parts trim to
code 2, so code 0 is 8 units below their target.

Run
===

The crossing survey (`make sweep-crossings`, benches/sweeps/crossing_survey.py: the tester's five reads
at 3.3 V and 27 C, then code 0 from a 1 mV kick at Vcnt1 = VDD - 1.7 V at every crossing) on the
sign-off's netlist, started at 10:28 UTC on 2026-12-26, and the crossing and schematic configurations'
start-up bench in the CI run given in the README.

Figure
======

Code 0 sits at Vcnt2 = 2.331 V at slow MOS, 3.0 V and 85 C (2.312 V before the rework) and its 1 mV kick
dies away; at 3.3 V and 85 C it has grown to only 0.030 V 150 ns after enable. At 3.0 V and 27 C it starts
in 119 ns with 0.274 V, and it starts within 105 ns at every crossing of typical and fast MOS. A start
within 200 ns at 3.0 V and 85 C needs about 2.42 V: with the DAC replaced by an ideal Vcnt2 source at that
crossing, 2.38 V dies, 2.41 V reaches 0.185 V and is still growing at 230 ns, 2.44 V starts in 125 ns and
2.47 V in 86 ns (hand-run decks on a candidate of the rework, not kept).
