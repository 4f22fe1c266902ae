=======================================
Amplitude detector and output buffer
=======================================

1 Design
========

The detector (kustun_detector) has two sg13_hv_pmos followers (24/0.4 um,
ng = 4), gates on TP and TN, sharing the hold node DET with a 0.2 pF
cap_cmim. Each follower sits in its own n-well tied to its source, so DET
follows the lower tank node plus a VSG. The replica on CT is a pair of the
same followers on the same current, so REP matches DET at zero amplitude
even with one 1 Mohm tester load on each pin. An rppd-referenced current
(about 25 uA, five reference units of 0.8/1 um) is mirrored into 80 uA on
each pin, which slews the 2 pF tester load without a start boost.

The first detector had 12/0.4 um followers on two 5 uA units per pin, and an
RC start boost pulled DET and REP up for about 50 ns after EN. It was
replaced because its reading was not settled when the trim bench read it
(doc/notes/detector_settling.rst). Section 2 gives the first detector's
figures, and the note on the reading time gives the present one's.

The buffer (kustun_buffer) has two sg13_hv_pmos followers (50/0.4 um, bulk on
source) on 1.4 mA current sources mirrored from a 100 uA rppd reference. Both
blocks draw no current with EN_HV low. ENB_HV stays a port of both, as the
plan's port list gives it, and neither uses it.

2 Detector
==========

This section is the first detector's (section 1). All its runs drive TP, TN and CT through 10 ohm from 2.44 GHz sources,
with 2 pF and 1 Mohm on DET and REP, in scratch decks that are not part of
the project (run_det.py). Eta is 2 (REP - DET) / A, taken over 20 cycles after 250 ns. VCM
is 0.85, 1.0 and 0.8 V at tt, ss and ff. Eta over process at 3.3 V and 27 C
is given in the following table (run_det.py eta).

======== ============ ========= ========= ========= ============
Corner   Passives     A = 0.8 V A = 1.0 V A = 1.2 V Supply (uA)
======== ============ ========= ========= ========= ============
tt       typ          0.6311    0.6779    0.7122    44.6
ss       wcs          0.6381    0.6840    0.7176    39.9
ff       bcs          0.6246    0.6723    0.7072    50.1
======== ============ ========= ========= ========= ============

At A = 1.0 V eta moves by +0.9% and -0.8% from tt, against the 2% budget.
Nominal eta is 0.678, well below the 0.9 assumed in the architecture,
because the 5 uA followers are in moderate inversion at the trough current.

The replica offset (REP - DET with TP, TN and CT at 0.85 V) over ten seeds of
mos_tt_mismatch is given in the following table (run_det.py mm).

====== ========== ====== ==========
Seed   Offset     Seed   Offset
====== ========== ====== ==========
1      0.49 mV    6      0.11 mV
2      3.75 mV    7      2.57 mV
3      -6.03 mV   8      -0.70 mV
4      -2.41 mV   9      -0.03 mV
5      1.19 mV    10     3.03 mV
====== ========== ====== ==========

The mean is 0.20 mV and the sigma 2.86 mV, just inside the 3 mV budget. The
expected sigma from the kit's VT mismatch is about 2.1 mV.

Settling from EN at 2 ns, with the tank at A = 1.0 V, is given in the
following table (run_det.py step). The error is REP - DET at 150 ns against
its value at 298 ns.

======== ======= ====== ============= ========== ==========
Corner   VDD (V) T (C)  Final (mV)    At 150 ns  Error (mV)
======== ======= ====== ============= ========== ==========
tt       3.3     27     338.98        337.66     -1.3
ss       3.3     27     342.04        342.43     0.4
ff       3.3     27     336.13        335.38     -0.8
ff_hot   3.6     85     321.70        320.58     -1.1
ss_cold  3.0     -40    369.08        449.17     80.1
======== ======= ====== ============= ========== ==========

Settling is not met at ss_cold (section 4). The tester reads only at 3.3 V
and 27 C.

The detector's input capacitance, from the fundamental of the gate current
at A = 1.0 V, is 11.8, 11.4 and 12.2 fF per side at tt, ss and ff, against
the 15 fF budget.

3 Buffer
========

The buffer runs (run_buf.py, also a scratch script) drive TP and TN at A = 1.0 V through 10 ohm and
load OUTP and OUTN with the divider input pair (benches/divider_load.sp) and
an estimated 30 fF of n-well and wire each. The results are given in the
following table.

======== ============= ========== =========== ============ ============
Corner   Swing (V pk)  Power (mW) OUTP DC (V) Tail DC (V)  Input (fF)
======== ============= ========== =========== ============ ============
tt       0.729         10.67      2.276       1.209        34.0
ss_cold  0.675         7.35       2.393       1.285        36.2
ff_hot   0.754         14.82      2.260       1.207        33.2
======== ============= ========== =========== ============ ============

The swing is differential peak, and the input capacitance is per side. With
EN_HV low the buffer draws 55 nA at tt.

4 Failures met
==============

**Strong inversion in the followers.** At 50 uA a unit, eta fell to 0.4 and
the 12/0.5 um gate presented 19 fF. The unit current was cut to 5 uA, which
raised eta to 0.68 and brought the gate load to 12 fF.

**Starved replica.** With one replica follower on one unit, the REP tester
load took 1.5 uA of its 5 uA, and the zero-amplitude offset was -12 mV and
moved with process. The replica became a pair on two units, as DET, and the
offset went to zero.

**Slow start.** A 5 uA unit slews a 2 pF pin by 1.5 V in about 600 ns. The RC
boost was added. A boost on a bare RC node left a tail that held DET up past
150 ns, so a diode drop was put in series to cut it off sooner, and the DET
boost was made smaller than the REP boost to reduce its overshoot.

**Boost too weak at ss_cold.** At 3.0 V and -40 C the two stacked thresholds
take most of the supply, the boost stops early and DET is 80 mV short at
150 ns. The boost was removed and the pins' current raised to 80 uA
(doc/notes/detector_settling.rst).

**Buffer reference.** The first reference resistor was 4 kohm, and the buffer
drew 27 mW. It was set to 20 kohm.
