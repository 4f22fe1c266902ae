======================================
Attempt 3 on the tuning range at 3.6 V
======================================

The row is that of attempt 1: at least 6% from Vcnt1 alone at fast MOS, best-case passives, 3.6 V and
-40 C, at the tester's code. Attempts 1 and 2 are in their own records. This attempt and the analysis
below show the row out of reach with the bank's structure and the tank as drawn, so it stays printed as
unmet.

Design
======

As attempt 2, further: 1.8 um diffusions on 159 um units, recentred. The codes that give 1.0 V at 3.3 V
and 27 C became 10 at typical and 6 at fast MOS, and at slow MOS code 15 gives only 0.962 V there.

Run
===

Hand-run whole-VCO decks at 13:53 UTC on 2026-12-26, not kept, set up as in attempt 1, with the redrawn
bank's own extracted wiring. A bound was run at 13:58 UTC the same way: 232 um units with 1.37 um
diffusions and the bank's drawn wiring taken out of the top cell, which no drawn bank can give.

Figure
======

5.82% at fast MOS, 3.6 V and -40 C, with band_high at 2.5051 GHz. Slow parts trim past the top code, and
at slow MOS, 3.0 V and -40 C code 15 gives 0.897 V at Vcnt1 = VDD - 1.0 V, 10.3% below the target, so
amp_trim would fail at ss_cold. The change is not kept. The bound gives 6.47%.

Analysis
========

At fast MOS, 3.6 V and -40 C the tank runs at 2.517 to 2.659 GHz, about 3.8 pF a side at the centre. Of
this about 1.5 pF does not tune: the pair with its wiring about 0.6 pF, the bank's gate overlap about
0.38 pF, the bank's drawn wiring about 0.43 pF, and the route, buffer and detector about 0.1 pF. The
junctions see their largest reverse bias there, 1.2 to 2.6 V, since the fast pair holds the tank's common
mode at 0.74 V while Vcnt1 follows the supply. 6% needs about 9% more of the tank to be junction at the
same total. The overlap and the contact Metal1 grow with the unit's width (about 0.39 fF/um), and the
kit's model sets the unit's Q by its diffusion length alone, so the junction's share can rise only by
lengthening the diffusions, which costs Q, or by removing fixed capacitance outside the bank's own
width. The attempts show the first: 0.3 points of tuning for a tank loss that pushes slow parts past the
DAC's range. The pair is held at 164 um by the junction row at ss_cold (13.9 mV of margin), and the bound
shows that the bank's wiring is the remaining lever: about half of it, 0.2 pF a side, would have to go,
while most of it is the fringe of the contact Metal1 that every unit needs along its length and the
TopMetal2 feed that keeps the strap resistance within its budget. The row therefore stays unmet at
5.50%, the figure of the bank as it stands (trim bench, kustun_crossings, ff_3v6_cold).
