====================================
Tuning range of fast parts at 3.6 V
====================================

1 Failure
=========

At fast MOS with best-case passives and 3.6 V, the tuning range from Vcnt1 at the tester's code (code 2)
is 5.50% at -40 C and 5.84% at 27 C, against the specification's 6% at every corner. The locked corners
pair fast MOS with 85 C, where it is 6.20%, so the three corners passed. The map over the crossings is in
the crossings note, section 6, and the trim bench's row crossing_tuning (signoff/kustun_crossings.toml,
corner ff_3v6_cold) reads 5.495%.

2 Cause
=======

Vcnt1 spans 1.7 to 0.3 V below the supply, while the tank's common mode follows the pair's threshold: a
fast pair holds it at 0.74 V at -40 C and 0.81 V at 85 C. At 3.6 V and -40 C the junctions therefore swing
between 1.2 and 2.6 V of reverse bias, where their capacitance moves least. About 1.5 pF of the
3.8 pF a side does not tune (pair, gate overlap, the bank's drawn wiring, route and readout), which leaves
5.5%.

3 Fix
=====

None is kept. Three attempts (doc/attempts/crossing_tuning_1.rst to crossing_tuning_3.rst) raised the
junction's share by widening the unit, which moves the band below band_high, or by lengthening the
diffusions, which in the kit's model lowers the unit's Q as one over the diffusion length: 1.8 um
diffusions give 5.82% but push slow parts past the top trim code. Only removing about half of the bank's
drawn wiring would reach 6%, and most of it is the contact Metal1 that every unit needs. The row stays
in signoff/pending as out of reach with the figure of the bank as it stands.
