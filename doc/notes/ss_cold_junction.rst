===================================
Junction margin at ss_cold
===================================

1 Run
=====

The figures come from the trim bench at ss_cold (3.0 V, -40 C, slow MOS, worst-case passives) in the
sign-off run started at 23:17 UTC on 2026-12-24, at the code the tester chose on the slow process at
3.3 V and 27 C (code 9). They are the confirmation transients at the lowest and the middle Vcnt1, on the
schematic.

2 Result
========

The two points are given in the following table.

==========  ==========  ========  ================  ==============  ============
Vcnt1 (V)   A (V)       VCM (V)   Tank peak (V)     Vcnt2 (V)       Margin (V)
==========  ==========  ========  ================  ==============  ============
1.3         0.951       0.964     1.379             2.459           -0.079
2.0         1.167       0.938     1.461             2.459           0.539
==========  ==========  ========  ================  ==============  ============

The junctions are forward-biased by 79 mV at the swing peak at the lowest Vcnt1. The plan expected about
0.2 V with A trimmed to 1.0 V. The miss is smaller because the amplitude at the lowest Vcnt1 is 0.951 V
rather than the 1.167 V of the trimming point, and VCM is 0.96 V rather than 1.0 V. The junction row stays
unmet at ss_cold (design review R6 and T4). At -40 C the forward current at 79 mV is negligible, but the
specification asks for no forward bias.
