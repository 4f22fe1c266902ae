=====================================
Tank straps of the varactor bank
=====================================

1 Design
========

The figures below are hand estimates from the script's constants for the 300/0.4 um unit with 0.9 um
diffusions. They scale the first estimate, made for the 400 um unit, by the strip length: the feed levels
sit at fixed fractions of the strip, so every Metal1 segment and the spine are three quarters as long,
while the stacks and bars are unchanged. The unit carries the same 2 mA rms over a shorter strip.

The bank (layout/kustun_varactor.py) is one line of 20 vertical strips at a 4.9 um pitch, the 16 units of
the 4 x 4 pattern between two dummies at each end, with an ntap1 between every pair of strips. Each unit
is one 300 um finger whose source and drain Metal1 is the PCell's contact Metal1, 0.16 um wide. No strap
runs the length of a strip, because a wide strap beside the other node's strap adds fixed capacitance
across the tank. Each strip is fed instead at four levels (FEEDS). At each level a TopMetal2 bar of each
node crosses the bank, 10 um high (BAR_TM2), the TP bar and the TN bar 10 um apart (BAR_GAP). A via stack
joins every strip of the bar's node to it. The two bars swap above and below the level's centre line from
one level to the next, so TP is fed at 47.5, 102.5, 197.5 and 252.5 um and TN at 27.5, 122.5, 177.5
and 272.5 um. The TP
bars join a 12 um TopMetal2 spine on the left edge (SPINE_TM2) and the TN bars a mirrored spine on the
right edge, each with its port at mid height.

The estimate uses the process specification's typical sheet resistances (Metal1 110, Metal2 to Metal5 88,
TopMetal1 18, TopMetal2 11 mohm/sq) and cut resistances (contact 17, Via1 to Via4 9, TopVia1 2.2,
TopVia2 1.1 ohm). Lengths are taken between bar centres, which is pessimistic by the 10 um that each
stack covers. A resistance R in series with one unit of C = 0.33 pF (X = 198 ohm at 2.44 GHz) adds
R / X^2 of conductance across it, and the 16 units, 8 a side, add 4 R / X^2 across the differential tank.

2 Series resistance
===================

The resistances of one unit's path and of each node's shared path are given in the following table.

==============================  ==========================================  ===========  ===========
Part                            Geometry and count                          TP (ohm)     TN (ohm)
==============================  ==========================================  ===========  ===========
Contacts                        2 x 882 a unit                              0.009        0.009
Contact Metal1                  2 lines 0.16 um x 300 um, fed at 4 points   0.602        0.602
Feed stack, 4 in parallel       44 Via1, 3 x 88 Via2-4, 20 TopVia1, 5 TV2   0.210        0.210
Unit total                                                                  0.82         0.82
Bars, shared, 4 in parallel     TopMetal2 10 um, 8 taps each                0.011        0.011
Spine, shared                   TopMetal2 12 um, port at 150 um             0.028        0.024
Shared total x 8, per unit                                                  0.31         0.28
Per unit, equivalent                                                        1.13         1.10
==============================  ==========================================  ===========  ===========

The Metal1 figure is 1.75 r for r = 0.344 ohm/um, from the end segments fed at one end (47.5 and 27.5 um)
and the inner segments fed at both ends. The swap of the bars gives both nodes the same sum, so the
strips of TP and TN have equal resistance. Each stack is 0.84 ohm (Via1 0.20, Via2 to Via4 0.31,
TopVia1 0.11, TopVia2 0.22) and carries a quarter of its unit's current. Each bar carries a quarter of
its node's current and is 0.044 ohm for that current, TP and TN alike. The spines differ because the TN
bars nearest the port sit 20 um closer to it than the TP ones.

3 Loaded Q
==========

The effect on the unit and the tank is given in the following table, for 1.13 ohm a unit.

=========================================  ============  ============  ============
Loss                                       Own           With straps   Share
=========================================  ============  ============  ============
Unit, X / Q with Q = 21                    9.43 ohm      10.56 ohm     Q = 18.8
Tank conductance, Rp = 210 ohm             4.76 mS       4.88 mS       2.4%
Loaded Q, QL = 7                           7.0           6.83          2.4%
=========================================  ============  ============  ============

The straps add 0.12 mS across the tank, 2.4% of its loss, under the limit of 5%. About half of
it is the contact Metal1 between feeds. It was kept narrow because a Metal1 widened over the diffusion
extracted 8 fF a unit more towards the taps and the gate, at a 3.9 um pitch. Note that the gate poly is contacted only at the
ends of each strip, and its resistance is not part of this estimate.

4 Current density
=================

Each unit carries about 2 mA rms, so each node carries 16 mA. The worst part of each kind is given in the
following table against the process specification's limits, which are DC figures at 105 C and are
applied to the rms current.

====================================  ==================  =============  ===========
Part                                  Current (rms)       Limit          Use
====================================  ==================  =============  ===========
Contact Metal1, 0.16 um               0.16 mA             0.36 mA        44%
Contact                               0.9 uA              0.3 mA         0.3%
Via1 in a stack                       11 uA               0.4 mA         3%
TopVia1 in a stack                    25 uA               1.4 mA         2%
TopVia2 in a stack                    0.1 mA              10 mA          1%
Bar, TopMetal2 10 um                  4 mA                160 mA         2.5%
Spine at the port, TopMetal2 12 um    8 mA                192 mA         4.2%
====================================  ==================  =============  ===========

The contact Metal1 carries at most 47.5 um of strip current on each side of a feed, split between the
source and drain lines. Its limit is the specification's figure for Metal1 lines of 0.16 to 0.36 um.

5 Core route
============

layout/kustun_core.py joins the bank's spines and the pair to the coil ports with TopMetal2. The pieces of
each side's route are given in the following table, with the width that the script draws, and the
resistance at 11 mohm/sq.

====================================  ===================  =============
Piece                                 Length x width (um)  R (mohm)
====================================  ===================  =============
Coil port to the spine's middle       154 x 30             56
Stub from the strap to the pair       37 x 12              34
CT, follower to the coil port         7.5 x 10             8
====================================  ===================  =============

The coil current reaches the bank's four feed bars and the pair through these pieces, about 75 mohm a
side when weighted by each part's share of the tank current. In series with each coil half's 1.53 ohm,
that is about 3.5% of the loaded tank's loss (Rp about 207 ohm), under the limit of 5%. The strap is
30 um wide, the widest that TopMetal2 takes without slits (Slt.c.TM2). This is a DC estimate. The skin
depth at 2.44 GHz, about 1.7 um against TopMetal2's 3 um, can raise it by up to half, which would reach
about 5%.
