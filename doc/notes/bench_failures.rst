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

3 Code-step bench at ss_cold
============================

The clean-clone CI run started at 17:50 UTC on 2026-12-25 left code_settle without a value at ss_cold:
ngspice stopped with "timestep too small" at node vdd 3 ns after the step from 1111 to 0000 with EN high.
The same deck had run through the other seven steps, and the planted fault dac_filter_wait could then
catch nothing, since its row failed without it. The deck's circuit had changed only in the DAC's EN_HV
decoupling, the detector and the pair's width, none of which moves at that step.

The run was repeated from that run's deck with Gear integration and with a 10 ns step limit instead of
20 ns (scratch runs). Both ran through, and every settling time moved by under 2 ns against the
trapezoidal run: the slowest step, 0000 to 1111 with EN high, gave 2.3017 us with Gear and 2.3029 us with
10 ns steps, against 2.3026 us. The code-step bench now integrates with Gear, which costs nothing.
