=============================
Attempt 3 on band_low
=============================

The row asks for 2.400 GHz or less at Vcnt1 = VDD - 1.7 V at the trimmed code, at typical process over
3.0/3.6 V and -40/85 C. Attempts 1 and 2 are in their own records. This attempt, and the analysis below,
show the row out of reach on a fixed tank, so it stays printed as unmet.

Design
======

The amplitude is held at 1.0 V by the three-current DAC, the drawn core's wiring is carried as loads, and
the varactor units were tried at 400/0.725, 300/0.9, 250/1.02 and 200/1.3 um before the final 200/0.4 um
unit with 1.37 um diffusions.

Run
===

Exploration runs from 05:20 to 06:20 UTC on 2026-12-25, with Vcnt2 from an ideal source, and the
clean-clone CI runs of 4a7a278 and d8c170e for the final unit.

Figure
======

The band window f_high(3.0 V, 85 C) / f_low(3.6 V, -40 C) reached 1.0151 to 1.0270 over the unit
variants, against 1.0348. The final unit gives 2.4531 GHz at 3.6 V and -40 C in the clean-clone CI run of
d8c170e.

Analysis
========

Both band rows share one Vcnt1 window, so the tank needs f_high(3.0 V, 85 C) / f_low(3.6 V, -40 C) of at
least 2.4835 / 2.400 = 1.0348 at the trimmed code. Attempt 2 reached 1.0332 only because its amplitude
drifted the right way for the band: 1.17 V at the low edge and 0.78 V at the high edge, and the
varactor's mean capacitance grows with the swing by about 32 MHz/V. Once the amplitude is held for
amp_trim (design review Y1), the same tank gives 1.0231. Units with less gate width for the same junction
raise the window to at most 1.0270 (250/0.4 um), and the drawn core adds fixed capacitance that lowers it
again (design review Z4): the bank's own wiring is about 0.35 pF a side, the route about 0.05 pF. Closing
the window would need about half again as much tuning from the same 0.8 V of shared Vcnt1, which the kit's
junction grading (about 0.33) does not give while the tuning row holds at ff_hot. The band is therefore
centred so that band_high holds, with about 25 MHz to spare at 3.0 V and 85 C, and band_low misses at
3.6 V and -40 C. The best figure stays that of attempt 2, 2.4191 GHz.
