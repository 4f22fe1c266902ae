==================================
Attempt 2 on the lowest code's start
==================================

The rows are those of attempt 1. This attempt tried to raise code 0 at slow MOS alone, by making the DAC
follow the process more closely, so that slow parts trim nearer the bottom of the range.

Design
======

The DAC's currents were fitted, on DAC operating points against a measured table of the tank's need (the
Vcnt2 that gives 1.0 V at each of 27 crossings of tt/ss/ff, 3.0/3.3/3.6 V and -40/27/85 C, with the DAC
replaced by an ideal source), for several replica feet: denser ones (0.09 to 0.15 of the core's widths),
asymmetric ones (the pair's copy wider or narrower than the follower's), sinks whose share was moved
between the foot and the string's top, and rhigh in the sink's resistor. Each fit held the amplitude
error within 7% at every crossing and the junction rows.

Run
===

DAC operating-point fits started between 05:30 and 06:30 UTC on 2026-12-26 on the need table measured
from 03:45 UTC (hand-run scripts, not kept).

Figure
======

The best fit placed code 0 at 2.368 V at slow MOS, 3.0 V and 85 C with fast parts' target one code above
code 0, against the 2.42 V that a start within 200 ns needs. The replica's process spread, slow less fast
at equal current, grows from 332 mV to only about 380 mV from the sparsest to the densest foot, while the
tank's need spreads by 453 mV, because slow parts also need about 13% more current. Knobs tied to the
resistor corners moved the spread by under 10 mV each.
