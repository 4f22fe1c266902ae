==========================
Attempts on junction
==========================

The row asks that at the trimmed code no junction is forward-biased at the swing peak, at the lowest
Vcnt1 (VDD - 1.7 V). The attempts are given in the following table.

=======  ===========================================================  ============================  ============
Attempt  Design                                                       Run                           Margin
=======  ===========================================================  ============================  ============
1        160 um pair, 20 ohm follower source resistor, 400 um         sign-off run started at       -0.079 V at
         varactor units, first DAC                                    23:17 UTC on 2026-12-24       ss_cold
2        As 1 with the three-current DAC, which holds the trimmed     trim bench run by hand on     +0.025 V at
         amplitude near 1.0 V at 3.0 V and -40 C (design review X1)   the netlist that signoff      ss_cold
                                                                      wrote at 05:13 UTC, with the
                                                                      varactor's faulty extraction
                                                                      (design review Z2)
3        As 2 with the 200/0.4 um varactor units and the drawn        signoff sim trim at ss_cold,  +0.030 V at
         core's wiring                                                06:24 UTC on 2026-12-25,      ss_cold
                                                                      and the CI run
=======  ===========================================================  ============================  ============

Attempt 2 met the row, and attempt 3 is the design. A wider pair (200 um) was explored and gave about
+0.03 V more, but with the drawn core's wiring it takes the tuning at ff_hot to 5.5% (design review Z4),
so the pair stays at 160 um. The margin is small, and the design review's case X8 (a trimmed amplitude
up to 1.1 V) would take it below zero.
