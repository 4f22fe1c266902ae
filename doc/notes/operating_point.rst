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
