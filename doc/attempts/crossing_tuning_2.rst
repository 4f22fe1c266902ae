======================================
Attempt 2 on the tuning range at 3.6 V
======================================

The row is that of attempt 1: at least 6% from Vcnt1 alone at fast MOS, best-case passives, 3.6 V and
-40 C, at the tester's code.

Design
======

The bank's diffusions were lengthened from 1.37 to 1.55 um and its units narrowed from 200 to 181 um, so
that the gate overlap and the contact Metal1 beside the gate, which do not tune, fall against the
junction. The width recentres the band (band_high's point within 2 MHz of the bank as it stands). In
the kit's model each junction's series resistance is 5000 l/w whatever the diffusion length, so the
unit's Q falls as one over the diffusion length, and the codes rise by two (7, 13 and 4 at typical,
slow and fast MOS) for the same amplitude.

Run
===

Hand-run whole-VCO decks at 13:55 UTC on 2026-12-26, not kept, set up as in attempt 1 with the redrawn
bank's own extracted wiring. A first width of 186 um (13:49 UTC) left band_high at 2.4777 GHz.

Figure
======

5.65% at fast MOS, 3.6 V and -40 C, against 5.51% for the bank as it stands in the same decks, with
band_high at 2.5017 GHz. The gain of 0.14 points cost two codes of the trim range, and the row still
misses. The change is not kept.
