=================================
Operating point at ss_cold
=================================

1 Failure
=========

The codes bench stopped at ss_cold, code 1, with "Transient op failed, timestep too small". The deck's
operating point alone, run by hand from the same header, showed that gmin stepping and source stepping both
failed, and ngspice fell back to a transient operating point. That point had the DAC's self-biased
reference at zero current (Vcnt2 = 0.03 V), so the following transient could not start.

2 Cause
=======

The self-biased reference has a stable zero-current state, and at 3.0 V and -40 C the Newton iteration
found no path to the running state. A transient operating point is no real DC solution and can land in
either state without warning.

3 Fix
=====

The sign-off's simulation options add rshunt = 1e12, with which the same operating point converges by
dynamic gmin stepping to Vcnt2 = 2.375 V. The whole-VCO decks of the command benches now refuse a run whose
log shows a transient operating point, so such a run fails instead of reporting a dead tank. The
reference's real start-up from zero current is shown by the reference bench (zero_start_us).

4 Operating point with the reworked DAC
=======================================

The DAC's rework for the crossings (crossing-trim note) first fed the foot from 13 copies of a 28 uA blend
branch. With it, the crossing survey's whole-VCO decks stopped twice on a transient operating point (tt,
3.0 V, 27 C, code 6 at Vcnt1 = VDD - 1.7 V with the pair and the follower extracted, and ss, 3.0 V,
-40 C on schematic transistors), and the DAC bench gave a false tap at ss_cold, code 4 (2.088 V against
2.264 V from a 60 us transient). A scan of the DAC alone, one fresh operating point for each code at each
crossing of tt/ss/ff, 3.0/3.3/3.6 V and -40/27/85 C (432 points), and a finer one at slow MOS and 3.0 V over
-40/-10/0/27/50/85 C (96 points), found 13 of the 96 falling back to a transient operating point, all at
-10 to 27 C and most at even codes; the DAC before the rework failed 1 of the 96 and none of the 432
(hand-run scans started at 10:05 UTC on 2026-12-26, not kept).

Reverting one change of the rework at a time showed the feed mirror as the cause: with 13 copies, its
diode branch at 28 uA leaves gmin and source stepping without a path at slow MOS and 3.0 V, while 40 copies
of a 9.3 uA branch fail none of the 96. Neither the rhigh part of the sink's resistor, nor the sink's top
output, the lattice or the foot's fingers changed the count.

The feed is now 40 copies of the blend branch with both widths scaled by 13/40, which gives the same
0.37 mA to within 3 mV at every tap. The scans then fail none of the 432 and none of the 96, and the DAC
bench's taps are monotonic at the three corners (run at 10:30 UTC on 2026-12-26). The change tilts the taps
by about +3.5 mV at -40 C and -2 mV at 85 C against the tester's point, under 1.2% of amplitude. The string
mirror keeps its 30 copies of a 24 uA branch, on which the power-up settling of Vcnt2 rests (design review,
section 11): 31.2 us at ss_cold against 40 us (reference bench run at 10:25 UTC on 2026-12-26).

A whole-VCO DC sweep of two trim bits at once still lost the operating point once at ss_cold with the
40-copy feed, in the code-step bench of the CI run started at 11:15 UTC on 2026-12-26. That bench now takes
one operating point a code in Gray-code order, so that each starts from the one before with a single bit
changed, and a scan of that order over the 27 crossings found no false point (bench-failures note,
section 4).
