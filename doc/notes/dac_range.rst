===========================
DAC range after the tank Q
===========================

1 Failure
=========

The DAC's taps were laid out for the 200 um varactor units, whose tank had an Rp near 175 ohm. With the
400 um units the loaded Rp is higher, so every code gives more amplitude. In the first sign-off run with
those units, code 0 gave 0.972 V at tt and 0.894 V at ff_hot, and code 8 gave 1.22 V at tt. The tester
found no code below the target at tt and ff_hot.

2 Cause
=======

Code 0 sat n00 = 35 string units (about 0.29 V) above the replica foot, chosen when code 0 needed about
16 mS of pair gm to start at the lowest Vcnt1 with the low-Q units.

3 Fix
=====

n00 is now 21, which moves every tap down by 14 units (about 0.115 V at tt). The tester's 1.0 V then lands
near code 7 at tt, with slow and fast parts a few codes to either side. Code 0 keeps start-up margin
because the higher Rp lowers the gm that it needs. The codes, startup and trim benches at every corner
cover the change.
