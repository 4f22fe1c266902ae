=============================
Attempt 2 on band_low
=============================

The row asks for 2.400 GHz or less at Vcnt1 = VDD - 1.7 V at the trimmed code, at typical process over
3.0/3.6 V and -40/85 C.

Design
======

The bank had 400 um varactor units with a Q near 25, on the first DAC. The amplitude at a fixed code fell
with temperature and rose with supply, as measured in the first circuit.

Run
===

The sign-off run started at 23:17 UTC on 2026-12-24.

Figure
======

2.4191 GHz at 3.6 V and -40 C, the best figure recorded. The tank reached f_high(3.0 V, 85 C) /
f_low(3.6 V, -40 C) = 1.0332 against the 1.0348 that the two band rows need together. It came that close
only because the amplitude drifted the right way for the band: 1.17 V at the low edge and 0.78 V at the
high edge, while the varactor's mean capacitance grows with the swing by about 32 MHz/V. The same drift
failed amp_trim, which is why attempt 3 holds the amplitude.
