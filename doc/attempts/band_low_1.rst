=============================
Attempt 1 on band_low
=============================

The row asks for 2.400 GHz or less at Vcnt1 = VDD - 1.7 V at the trimmed code, at typical process over
3.0/3.6 V and -40/85 C.

Design
======

The first varactor bank had 200 um units with a Q near 13, on the first DAC, whose fixed code drifted
with supply and temperature.

Run
===

A hand-run whole-VCO deck at typical process. The run was not kept.

Figure
======

The tank did not oscillate at 3.0 V and 85 C, so no band edge was measured there. The bank's loss was
the cause, and the units were lengthened to 400 um for attempt 2.
