==================================
Detector reading in the whole VCO
==================================

1 Failure
=========

The first sign-off run with the 400 um varactor units chose code 0 at tt and ff_hot and flagged the target
as out of range, while the codes bench showed that code 0 gave 0.972 V and code 1 gave 1.003 V at tt,
3.3 V, 27 C and Vcnt1 = 2.3 V. The reads of those two codes were 0.3535 V and 0.3679 V against a target
of 0.3459 V, so every code read above the target.

2 Cause
=======

The target used eta = 0.678, measured on the detector alone with pure 2.44 GHz sines on TP and TN and a DC
centre tap. In the whole VCO the reading at A = 1.0 V, interpolated between codes 0 and 1, is 0.3664 V. With
the 6.9 mV coil drop taken out, that is an eta of 0.719, 6% above the detector's own figure. The cause of
the difference has not been isolated. The tank's common mode and CT both carry ripple at twice the
oscillation frequency in the running VCO, which the detector's own bench does not have.

3 Fix
=====

The tester target now uses eta = 0.719, the whole VCO's figure at tt, 3.3 V and 27 C. A second cause of the
out-of-range flag, the DAC's range, is in the note on the DAC range.
