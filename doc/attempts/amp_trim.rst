==========================
Attempts on amp_trim
==========================

The row asks for the trimmed amplitude within 10% of 1.0 V at every corner, at Vcnt1 = VDD - 1.0 V. The
attempts are given in the following table.

=======  ===========================================================  ============================  ============
Attempt  Design                                                       Run                           Worst error
=======  ===========================================================  ============================  ============
1        400 um varactor units, DAC taps a fixed number of string     sign-off run started at       16.73% at
         units above a replica foot, string current set by a VGS      23:17 UTC on 2026-12-24       ss_cold,
         over an rppd, tester at 3.3 V and 27 C, n00 = 21                                           12.71% at
                                                                                                    ff_hot
2        Three DAC currents: a constant-gm string current, a foot     trim bench run by hand on     8.81% at
         feed blended from the VGS/rppd and constant-gm currents,     the netlist that signoff      ss_cold,
         and a supply sink (doc/notes/amplitude_temperature.rst)      wrote at 05:13 UTC, with the  0.30% at
                                                                      varactor's faulty extraction  ff_hot
                                                                      (design review Z2)
3        As 2 with the 200/0.4 um varactor units and the drawn        signoff sim trim at ss_cold   7.25% at
         core's wiring                                                and ff_hot, 06:24 UTC on      ss_cold,
                                                                      2026-12-25, and the CI run    0.74% at
                                                                                                    ff_hot
=======  ===========================================================  ============================  ============

Attempt 2 met the row at every corner, and attempt 3 is the design.
