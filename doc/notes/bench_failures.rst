===============================
Bench failures in sign-off runs
===============================

1 Failures
==========

The sign-off run started at 23:17 UTC on 2026-12-24 left two rows without a value. Neither came from the
circuit.

The reference bench stopped at tt with "timestep too small" 0.63 us into the 1 us supply ramp, at the
node of a trim input. The same deck had run through at ss_cold and ff_hot, and the earlier 120 us
power-up transient of the DAC note had stopped at the same point with a 20 ns step.

The trim bench stopped at ff_hot in the loaded tank-Q measurement. The open-loop impedance was swept from
1.9 to 2.9 GHz, and at the highest Vcnt1 the fast tank's upper -3 dB point lies above 2.9 GHz, so the
measurement refused the record as it should.

2 Fix
=====

The reference bench's step limit is 2 ns, with which all three corners run through (single-bench runs at
00:00 UTC on 2026-12-25). The tank-Q sweep runs from 1.5 to 3.5 GHz in 401 points. A single trim run at
ff_hot then gave QL of 7.01 to 7.31 and a Leeson estimate of -122.2 dBc/Hz at the lowest Vcnt1.
