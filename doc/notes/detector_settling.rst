======================================
Detector reading time and its settling
======================================

1 Failure
=========

The trim bench read REP - DET 150 ns after EN, while the tester waits 1 us. Whole-VCO runs of the circuit
at d8c170e, from enable at code 7, gave the readings in the following table (design review P10).

==========================  ===========  ===========  ==========
Point                       At 150 ns    At 1 us      Error
==========================  ===========  ===========  ==========
tt, 3.3 V, 27 C             364.9 mV     367.3 mV     -0.66%
ss_cold, 3.0 V, -40 C       460.3 mV     265.1 mV     +74%
==========================  ===========  ===========  ==========

At the tester's 3.3 V and 27 C on slow and fast process, at their trimmed codes 11 and 3, the 150 ns
reading was 0.52% and 0.41% below the 1 us one. The tester's target reading had been fitted to 150 ns
reads, so it was 0.66% off on a real tester, and at ss_cold the hold nodes were far from settled.

2 Cause
=======

Each pin had 10 uA (two 5 uA units) against its 2 pF tester load, which slews 1.5 V in about 600 ns, so a
start boost pulled DET and REP up while EN_HV charged an 80 kohm, 0.6 pF node. At 3.0 V and -40 C the
boost's two stacked thresholds take most of the supply, so it stopped early and left REP far above its
final value; the 5 uA followers then discharged the pin slowly. At tt the boost's tail and the slow final
approach of the 5 uA followers left the reading 0.66% low at 150 ns. The boost's switch drain was also the
node that the crossing survey had read at 3.97 V (doc/notes/enable_gate.rst).

3 Fix
=====

The boost is gone. Each pin has 80 uA (two units of 6.4/1 um, ng = 2, 16 reference units), which slews the
2 pF load by 1.5 V in about 40 ns, and the followers, 24/0.4 um with ng = 4, settle the hold node in under
10 ns at that current. The reference mirror units are 0.8/1 um, so the bias is up within 20 ns of EN at
ss_cold. The trim bench now reads over 101 to 111 ns after EN (vco_deck.READ_STOP).

The detector bench (benches/detector.sp) drives the detector alone with the tank's stand-in: sines of
1.0 V differential peak on a common mode of 0.87 V whose envelope grows from 6 to 46 ns, 60 mV of ripple at
twice the frequency on CT, 10 ohm sources, and 2 pF with 1 Mohm on each pin. The detector_settling rows hold
the reading at 110 ns within 0.5% of the reading at 1 us at every corner and at the tester's 3.3 V and 27 C
on slow and fast process.

The whole VCO was run from enable to 1 us on the sign-off's netlist (pair and follower extracted), at codes
6, 11 and 2 on tt, ss and ff process (make sweep-detector, run started at 17:12 UTC on 2026-12-25). Codes 6
and 2 are the trimmed codes of tt and ff_hot; the CI run given in the README trims ss_cold to code 10, one
below the code run here. The results are given in the following table.

==========================  ====  ===========  ===========  ========  ========  ==========
Point                       Code  At 110 ns    At 1 us      Error     A (V)     Coil drop
==========================  ====  ===========  ===========  ========  ========  ==========
tt, 3.3 V, 27 C             6     292.835 mV   293.190 mV   -0.121%   1.0031    5.05 mV
ss, 3.3 V, 27 C             11    309.270 mV   309.542 mV   -0.088%   1.0332    5.50 mV
ff, 3.3 V, 27 C             2     294.808 mV   295.154 mV   -0.117%   1.0160    4.83 mV
ss_cold, 3.0 V, -40 C       11    315.087 mV   315.287 mV   -0.063%   0.9948    5.29 mV
ff_hot, 3.6 V, 85 C         2     260.758 mV   261.099 mV   -0.130%   0.9854    4.83 mV
==========================  ====  ===========  ===========  ========  ========  ==========

The tester's target reading comes from the tt row at 1 us: eta = 2 (293.190 - 5.05) mV / 1.0031 V =
0.5745, and the target is 0.5745 x 0.5 V + 5.0 mV = 0.29225 V (kustun/tester.py).

4 What the fix costs
====================

The detector alone was run with the bench's stand-in at 3.3 V and 27 C, with the common mode at 0.85, 1.0
and 0.8 V at tt, ss and ff, in scratch runs that are not part of the project. Eta is 2 (REP - DET) / A
after 250 ns, and the input capacitance is taken from the fundamental of TP's current. The results are
given in the following table.

======== ========= ========= ========= ============== ============
Corner   A = 0.8 V A = 1.0 V A = 1.2 V Input at 1.0 V Supply
======== ========= ========= ========= ============== ============
tt       0.4787    0.5419    0.5894    26.2 fF        176 uA
ss       0.4848    0.5476    0.5947    25.2 fF        158 uA
ff       0.4720    0.5357    0.5836    27.2 fF        198 uA
======== ========= ========= ========= ============== ============

- Eta over process at A = 1.0 V moves by +1.1% and -1.1% from tt, within the plan's 2%. In the whole VCO,
  at the codes of the table above, it is 0.5745, 0.5886 and 0.5715 at tt, ss and ff (3.3 V, 27 C); the
  ss part runs 3.3% above 1.0 V, and eta rises by 0.24 to 0.28 per volt of amplitude on the bench, which
  accounts for about 1.4% of its +2.5%.
- The input capacitance is 26 fF a side against the plan's 15 fF (it was 11.8 fF). The extra 11 fF a side
  lowers the frequency by about 0.1%, which every band figure of the whole VCO includes.
- The supply current is 176 uA at tt against 45 uA before; it flows only with EN high.
- The followers' gate area is twice that of the 12/0.4 um devices, so their VT mismatch falls by about
  1/sqrt(2) from the 2.86 mV sigma measured before (doc/notes/detector_buffer.rst); the mismatch samples
  of the trim bench carry it.
