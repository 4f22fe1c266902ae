======================================
Attempt 1 on the tuning range at 3.6 V
======================================

The row crossing_tuning (signoff/kustun_crossings.toml) asks for at least 6% of the centre frequency from
Vcnt1 alone at fast MOS with best-case passives, 3.6 V and -40 C, at the code that the tester picks at
3.3 V and 27 C (code 2). The bank as it stands gives 5.50% there and 5.84% at 27 C.

Design
======

The bank's unit kept its 1.37 um diffusions and was widened from 200 to 206 um, so that more of the tank
is junction. The extra capacitance uses the margin that band_high leaves at typical MOS, 3.0 V and 85 C.

Run
===

Hand-run whole-VCO decks at 13:47 UTC on 2026-12-26, not kept: the sign-off's netlist with the pair and
the follower extracted, the bank's schematic with the wiring that its own extraction gives (Magic, as
signoff runs it), codes 5, 11 and 2 at typical, slow and fast MOS, 4 ps steps and the last 30 ns of
61 ns. The same decks give 5.51% for the bank as it stands.

Figure
======

5.58% at fast MOS, 3.6 V and -40 C. Every frequency fell by about 1.1%, so band_high at typical MOS,
3.0 V and 85 C fell from 2.5031 to 2.4744 GHz, below its 2.4835 GHz. The change is not kept.
