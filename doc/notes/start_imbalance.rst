===================================
Tank imbalance before the pair runs
===================================

1 Failure
=========

Two runs failed in the same way while the detector and the enable gate were changed.

- A trim confirmation at tt, 3.0 V, 85 C, code 6 and Vcnt1 = 1.3 V stopped with "envelope grows 93%": the
  tank had not reached its final amplitude in the settled-tank run, which is judged from 40 ns on.
- The crossing configuration's start-up bench at ss, 3.0 V, 85 C stopped with "amplitude not settled:
  last 10 cycles spread 12.0%" on code 0. The tank stayed under 1 mV until about 90 ns after EN and
  reached 90% of its final amplitude only near 145 ns, at the end of the 150 ns record.

2 Cause
=======

Every whole-VCO deck gave the tank its imbalance as an initial condition at t = 0 (.ic on TP and TN: 1 mV
for start-up, 50 mV for the settled-tank runs). Before EN the follower is off, so the tank sits at VSS and
the coil shorts TP to TN at DC. The initial condition rings down with the tank's time constant of about a
nanosecond and is gone before EN rises at 1 ns, so every run started from whatever imbalance the enable
edge and the extracted layout's asymmetry happened to give, which is far under 1 mV. The settled-tank runs
were no longer settled at 40 ns at the slowest points, and the start-up bench measured start-up from an
imbalance smaller than the specification's.

3 Fix
=====

The imbalance is a charge kick on the tank's differential capacitance (about 2.1 pF), a current pulse of
0.1 ns from TN to TP. The first fix put it 4 ns after EN, 50 mV in the whole-VCO transients of the trim,
codes and model benches and 1 mV in the start-up and function benches. The clean-clone CI run started at
17:50 UTC on 2026-12-25 then stopped in the codes bench at ss_cold with "envelope grows by 2.05% across
70 cycles" on code 0: CT is at 0.28 V 4 ns after EN there and at 0.95 V 3 ns later, so most of the kick
had died before the pair conducted.

The kick now comes 9 ns after EN, once CT is up at every corner: 0.3 V in the whole-VCO transients of the
trim, codes and model benches (benches/vco_deck.py, KICK and KICK_AT) and 1 mV in the start-up and
function benches. The 9 ns count in the start-up time. Code 0 at ss_cold, run from the CI run's deck with
each kick, gave the trends over 30 to 60 ns after EN in the following table (scratch runs, not part of the
project).

=====================  ==========  =======
Kick                   Amplitude   Trend
=====================  ==========  =======
50 mV, 4 ns after EN   0.5435 V    +2.05%
50 mV, 9 ns after EN   0.5453 V    +0.49%
0.3 V, 4 ns after EN   0.5454 V    +0.44%
0.3 V, 9 ns after EN   0.5456 V    +0.27%
=====================  ==========  =======

The 0.27% that is left is a slow tail of the bias and does not depend on the kick. With the 1 mV kick
9 ns after EN, code 0 at ss, 3.0 V, 85 C reaches 90% in 74.7 ns (crossing configuration run started at
18:32 UTC on 2026-12-25), and the start-up bench gives 28.6, 36.3 and 24.6 ns for code 0 at tt, ss_cold
and ff_hot (single-bench run started at 18:32 UTC).

4 Limit
=======

The settled-tank runs (trim confirmations, codes, model bench) judge the tank from 30 to 60 ns after EN,
which holds at the three corners and at tt over supply and temperature, where CI runs them. At ss, 3.0 V,
85 C, a crossing outside CI's rows, the slowest point did not settle in that time with the first fix's
kick: a single-bench run of the trim bench with its supply and temperature points moved to ss process
(started at 17:38 UTC on 2026-12-25, not a CI configuration) stopped there with "envelope grows by 189.52%
across 63 cycles" at the trimmed code 10. That run was not repeated with the present kick. A whole-VCO
figure at that crossing needs a longer run, as the crossing configuration's start-up bench has.
