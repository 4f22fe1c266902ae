==========================
Attempts on amp_trim
==========================

The row asks for the trimmed amplitude within 10% of 1.0 V at every corner, at Vcnt1 = VDD - 1.0 V. The
attempts made so far are given in the following table. The row is not yet shown out of reach.

=======  ===========================================================  ==========================  ==========
Attempt  Design                                                       Run                         Worst error
=======  ===========================================================  ==========================  ==========
1        400 um varactor units, DAC taps a fixed number of string     sign-off run started at     16.73% at
         units above a replica foot, string current set by a VGS      23:17 UTC on 2026-12-24     ss_cold;
         over an rppd, tester at 3.3 V and 27 C, n00 = 21                                         12.71% at
                                                                                                  ff_hot
=======  ===========================================================  ==========================  ==========

The next attempt is a temperature slope in the taps above the foot that holds the core current at the
trimmed point from -40 to 85 C (note on amplitude drift).
