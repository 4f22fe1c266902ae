==========================
Attempts on junction
==========================

The row asks that at the trimmed code no junction is forward-biased at the swing peak, at the lowest
Vcnt1 (VDD - 1.7 V). The attempts made so far are given in the following table. The row is not yet shown
out of reach.

=======  ===========================================================  ==========================  ==========
Attempt  Design                                                       Run                         Margin
=======  ===========================================================  ==========================  ==========
1        160 um pair, 20 ohm follower source resistor, 400 um         sign-off run started at     -0.079 V at
         varactor units                                               23:17 UTC on 2026-12-24     ss_cold
=======  ===========================================================  ==========================  ==========

The same design gives -0.006 V at tt, 3.0 V and -40 C (junction_supply row). A lower VCM needs a wider
pair, which the soft start (design review, R5) and the band (R1) limit.
