==================================
Attempt 3 on the lowest code's start
==================================

The rows are those of attempt 1. Attempts 1 and 2 are in their own records. This attempt, and the analysis
below, show the rows out of reach while the trim range covers fast parts, so they stay printed as unmet.

Design
======

A candidate of the reworked DAC, with code 0 then 26.9 units above the foot and a 60-copy string mirror,
with code 0 raised to 45.4 units, which moves every code up by about 80 mV at fast MOS, 3.3 V and 27 C.

Run
===

Whole-VCO runs with the pair and the follower extracted, started at 08:15 UTC on 2026-12-26 (hand-run
decks, not kept).

Figure
======

At slow MOS, 3.0 V and 85 C code 0 sits at 2.434 V and starts in 133 ns with 0.294 V, which meets both
rows. At fast MOS, 3.3 V and 27 C code 0 then reads 0.3208 V against the tester's target of 0.29225 V,
so the target lies below the whole code range (trim_in_range fails at ff_hot) and the part is left at
code 0 with 1.075 V, 7.5% high before any drift.

Analysis
========

Code 0 must read below the target at fast MOS, 3.3 V and 27 C, and must sit at about 2.42 V or more at slow
MOS, 3.0 V and 85 C. The DAC's replica foot follows the threshold, but the tank's need spreads further over
process than any replica of the follower and the pair at a DC point, because slow parts also need more
current for the same amplitude (attempt 2). In the DAC as it stands, code 0 is about 90 mV (18 string units)
short of 2.42 V at slow MOS, 3.0 V and 85 C, while fast parts' target lies only 8 units above code 0, so
with the amplitude held at every crossing the two ends are about 10 units apart in the wrong order. A
stronger core or a lower-loss tank at the lowest Vcnt1 would move the slow end: the pair is sized for the
band rows, the coil is fixed by the specification, and a higher-Q varactor costs tuning range, which already
misses at a fast, cold crossing. The best figure is that of attempt 1, the DAC as it stands: at slow MOS and
85 C code 0 does not start within 200 ns at Vcnt1 = VDD - 1.7 V at 3.0 and 3.3 V, while it starts at every
other crossing of slow, typical and fast MOS.
