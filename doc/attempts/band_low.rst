==========================
Attempts on band_low
==========================

The row asks for 2.400 GHz or less at Vcnt1 = VDD - 1.7 V at the trimmed code, at typical process over
3.0/3.6 V and -40/85 C. The attempts made so far are given in the following table. The row is not yet
shown out of reach.

=======  ===========================================================  ==========================  ==========
Attempt  Design                                                       Run                         Worst
=======  ===========================================================  ==========================  ==========
1        200 um varactor units (Q near 13)                            hand-run whole-VCO deck,    no
                                                                      not kept                    oscillation
                                                                                                  at 3.0 V,
                                                                                                  85 C
2        400 um varactor units (Q near 25)                            sign-off run started at     2.4191 GHz
                                                                      23:17 UTC on 2026-12-24     at 3.6 V,
                                                                                                  -40 C
=======  ===========================================================  ==========================  ==========

The next attempt is a 300/0.4 um unit, which removes about 0.15 pF of fixed overlap a side (design review,
V1), with the hot, low-supply start checked again.
