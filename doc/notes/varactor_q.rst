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

The unit is one finger at the shortest hv PMOS length, 0.4 um. A first fix used 200 um units with 1.65 um
diffusions (Q about 13, 0.38 pF of overlap per side that does not tune). With it the loaded tank's Rp was
about 175 ohm, and the core needed about 9 mA for 1.0 V.

That tank had too little loop gain at the low end of the band when hot. At tt, 3.0 V, 85 C and the lowest
Vcnt1 (1.3 V) the trimmed code's tank did not start in a whole-VCO transient, so band_low could not be
measured there. The run was a hand-run deck of the whole VCO, not kept.

The unit is now one finger of 400/0.4 um with 0.725 um diffusions (as = ad = 290 p), eight a side. Its Q
is about 25, so Rp rises and the same code has more loop gain. The narrower diffusions keep the junction
area, and with it the tuning, near the 200 um unit's, while the doubled gate width doubles the fixed
overlap. Scratch whole-VCO runs at tt and a fixed code gave the band window below.

==================  ==========  ==================  ==================
Supply, temp        Vcnt1 (V)   Frequency (GHz)     Band edge needed
==================  ==========  ==================  ==================
3.0 V, 85 C         1.3         2.229               at most 2.400
3.0 V, 85 C         2.7         2.4894              at least 2.4835
3.6 V, -40 C        1.9         2.3968              at most 2.400
3.6 V, -40 C        3.3         2.559               at least 2.4835
==================  ==========  ==================  ==================

Both edges are met with 3 to 6 MHz to spare. The band edges of the trimmed code come from the trim bench at
tt over the same supplies and temperatures. The change and its review are in the design review, section 4.

Note that a real layout sees a different well resistance, set by the well taps between the p+ stripes.
The simulated Q is the PDK model's and not a measured figure.
