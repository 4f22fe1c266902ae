=================================
Varactor Q and the tank loss
=================================

1 Failure
=========

The first varactor unit followed the plan, a narrow PMOS with long diffusions (100/0.45 um with 600 p of
source and of drain area). Its capacitance was right at 1 MHz (0.56 fF/um2 at 1.5 V of reverse bias) but fell
with frequency, and at 2.44 GHz the unit read as 0.71 pF in series with 20.6 ohm, a Q of 4.5.

2 Cause
=======

The PDK's hv PMOS card (PSP 103) sets the junction-side bulk resistances RJUNSO and RJUNDO to 5000 l/w ohm,
and the model multiplies them by the finger count. The resistance sits between the junction and the well
terminal, so it is in series with the whole junction capacitance whatever the diffusion area. The following
table gives the single-unit runs at 2.44 GHz, tt, 0.85 V on the diffusions and 2.35 V on gate and well.

==========================  ================  ============  =====
Unit                        Junction area     Series R      Q
==========================  ================  ============  =====
100/0.45 um, ng = 1         2 x 600 um2       20.6 ohm      4.5
1000/0.45 um, ng = 1        2 x 600 um2       1.84 ohm      37
100/0.45 um, ng = 10        2 x 600 um2       96 ohm        1.0
==========================  ================  ============  =====

3 Fix
=====

The unit is one finger of 200/0.4 um, the shortest hv PMOS length, with 1.65 um diffusions on each side. Its
Q is about 13 at mid tuning, and the 1600 um of gate width per side adds about 0.38 pF of overlap that does not
tune. A 400 um unit reaches a Q of 25 but tunes 8.7% instead of 9.7% and narrows the band window, so it was
not taken. The loaded tank's Rp is about 175 ohm instead of the 250 ohm first budgeted, and the core needs
about 9 mA for 1.0 V. The change and its review are in the design review, section 3.

Note that a real layout sees a different well resistance, set by the well taps between the p+ stripes.
The simulated Q is the PDK model's and not a measured figure.
