================================================
Trimmed amplitude against supply and temperature
================================================

1 Failure
=========

In the sign-off run started at 23:17 UTC on 2026-12-24, the tester chose at 3.3 V and 27 C the code whose
reading was nearest the 0.3664 V target, but the trim bench's confirmation at the corner's own supply and
temperature missed the 10% limit at both outer corners. At ff_hot that run's trim bench printed the
confirmation figures and then stopped in the tank-Q measurement, whose sweep was too narrow for the fast
tank (since widened to 1.5 to 3.5 GHz). The results are given in the following table.

=========  ====  ======================  ======================  =========
Corner     Code  Reading at 3.3 V, 27 C  A at corner, VDD - 1 V  Error
=========  ====  ======================  ======================  =========
tt         6     0.3622 V                0.991 V                 0.95%
ss_cold    9     0.3751 V                1.167 V                 16.7%
ff_hot     5     0.3712 V                0.873 V                 12.7%
=========  ====  ======================  ======================  =========

The trim bench also confirms the tt code (6) at typical process over the band rows' supplies and
temperatures. Those runs are not judged by the amp_trim row, whose corners are tt, ss_cold and ff_hot,
but they show the same drift at typical process. The CI run on a clean clone started at 00:27 UTC on
2026-12-25 gave the following amplitudes at Vcnt1 = VDD - 1.0 V.

=============  ==========  =========
VDD, temp      A (V)       Error
=============  ==========  =========
3.0 V, -40 C   1.143       +14.3%
3.0 V, 85 C    0.656       -34.4%
3.6 V, -40 C   1.257       +25.7%
3.6 V, 85 C    0.822       -17.8%
=============  ==========  =========

2 Cause
=======

At a fixed code the amplitude falls by 3 to 5 mV/K (see the note on band edges), while the plan allows 4%
over the whole range. The DAC's taps sit a fixed number of string units above a replica foot, and the
string current is a VGS over an rppd, so the voltage above the foot falls with temperature while the
devices' mobility falls too. Both lower the core current when hot. With the 400 um varactor units, 1.0 V
needs only about 6 mA, so the core runs at a smaller overdrive, and the same drift of Vcnt2 is a larger
share of the current (design review, V2 and V3).

3 Fix
=====

Not fixed. The taps above the foot need a rising temperature slope, for example from a reference current
with a positive temperature coefficient, sized so that the core current at the trimmed point stays flat
from -40 to 85 C. The amp_trim row stays in the pending list with its figures.
