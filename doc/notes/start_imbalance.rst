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
0.1 ns from TN to TP 4 ns after EN, once the follower has begun to lift CT: 1 mV in the start-up and
function benches, 50 mV in the whole-VCO transients of the trim, codes and model benches
(benches/vco_deck.py, KICK and KICK_AT). At
ss, 3.0 V, 85 C, CT is at 0.21 V when the kick comes and at 0.97 V 5 ns later, so part of the kick
decays before the pair conducts, and the start-up figure stays on the slow side. With the kick, code 0
there reaches 90% in 106.3 ns (crossing configuration run started at 17:28 UTC on 2026-12-25), and the
start-up bench gives 24.2, 42.1 and 19.6 ns for code 0 at tt, ss_cold and ff_hot (single-bench run
started at 17:28 UTC).

4 Limit
=======

The settled-tank runs (trim confirmations, codes, model bench) judge the tank from 40 to 60 ns after EN,
which holds at the three corners and at tt over supply and temperature, where CI runs them. At ss, 3.0 V,
85 C, a crossing outside CI's rows, the slowest point does not settle in that time: a single-bench run of
the trim bench with its supply and temperature points moved to ss process (started at 17:38 UTC on
2026-12-25, not a CI configuration) stopped there with "envelope grows by 189.52% across 63 cycles" at the
trimmed code 10. A whole-VCO figure at that crossing needs a longer run, as the crossing configuration's
start-up bench has.
