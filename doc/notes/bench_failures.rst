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

4 Code-step table and CPU time after the DAC's rework
=====================================================

The clean-clone CI run started at 11:15 UTC on 2026-12-26 (commit 938b334) ended SIGNOFF FAIL on two
counts. The code-step bench's DC table at ss_cold read code 6 at 1.905 V: its DC sweep of the two low bits
changes both between codes 5 and 6, the operating point found no path there, and ngspice fell back to a
false transient one (operating-point note, section 4). The bench caught it, as its monotonic check is
meant to, and the planted fault dac_filter_wait could then catch nothing. The table is now one operating
point a code in Gray-code order, each starting from the one before with one trim bit changed, which gives
a monotonic table with a smallest step of 11.97 mV at ss_cold, and found no false point at any of the 27
crossings of tt/ss/ff, 3.0/3.3/3.6 V and -40/27/85 C with the reworked DAC (hand-run scans started at
11:45 UTC on 2026-12-26, not kept).

The same run used 8849 s of CPU against the 7,000 that this project keeps as its own bound. The model
bench, which the rework did not touch, took 202 s against 157 s in the run of 2026-12-25 and 208 s when
run alone after it, so this machine ran about 30% slower than the one of that run, and the new rows added
about 1,100 s. Four bench changes take the time down without easing a limit. The tester's reads, the codes
bench and the spread before trim run at 16 ps, which moves the amplitude by under 0.1% and the reading by
under 0.06% against 12 ps (benches/vco_deck.py). The start-up bench runs at 12 ps, where the amplitude
moves by under 0.1% against 8 ps. The function bench runs at 8 ps, which reads the frequency about 0.13%
low, inside its row's window. The trim bench's band and junction_supply runs share the tt run's reads at
3.3 V and 27 C, which are the same simulations, under a lock, instead of repeating them.

With these changes the clean-clone CI run started at 12:07 UTC on 2026-12-26 (commit 6512861) ended green
with 7657 s of CPU, still over the 7,000. The steps gained less than their ratio, since at 16 ps the
integrator's own error control already sets most steps (the codes bench's run at code 5 takes 5112 points
at 12 ps, 4275 at 16 ps and 4064 at 20 ps). The clean-clone CI run started at 14:14 UTC (commit 8228542)
used 8077 s. The runs judged on the amplitude and the detector's reading alone (the tester's reads, the
codes bench and the spread before trim) then took reltol 1e-3 in their own decks, against the sign-off's
1e-4, which moves the reading by under 0.04% and the amplitude by under 0.12% (benches/vco_deck.py). The
clean-clone CI run started at 14:56 UTC on 2026-12-26 (commit b3e31ed) used 6397 s, within the bound, with
the same trimmed codes. Against the run before, the amplitudes moved by at most 0.12% and the errors
after trim by at most 0.05 points, and the regime ratio, a ratio of the small differences between two
codes, by up to 0.7%. The run started at 15:53 UTC (commit c61fe18, the same benches with shared
helpers) gave the same figures but used 8314 s, on a host that ran slowly: the model bench took 266 s
against 198 s, and several benches' wall time exceeded their CPU time. The bound therefore holds on this
machine only when it runs at its usual speed.

