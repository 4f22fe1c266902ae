=============================
Enable gates above the supply
=============================

1 Failure
=========

The crossing survey of the circuit at d8c170e (doc/notes/crossings.rst) read 3.97 V between the terminals
of an enable switch at ss, 3.6 V and -40 C, and 3.81 V at typical MOS and 3.6 V, against the 3.3 V rating
(design review P8).

2 Cause
=======

Two causes were found in whole-VCO function runs at that crossing.

- The 3.97 V was across the detector's start-boost switch: ENB_HV's fall coupled the switch's drain below
  VSS through its 48 um gate. The boost was removed with the detector's redesign
  (doc/notes/detector_settling.rst).
- With the boost gone, EN_HV itself rose 0.12 V above VDD. The follower's 400 um enable switch has CT's
  ripple at twice the tank frequency on its channel, and its gate capacitance couples that ripple into
  EN_HV, which the DAC's output inverter (16/0.5 um PMOS) holds only through its on-resistance.

3 Fix
=====

EN_HV has 3.9 pF of cap_cmim to VSS beside its inverter (spice/kustun_dac.sp), which holds it within
12.1 mV of VDD and adds under 2 ns to its edge. The function bench prints en_over_vdd_mv, the largest rise
of EN_HV above VDD over the run, and the enable_gate rows hold it between -50 and +20 mV at the three
corners and at ss, 3.6 V, -40 C (signoff/kustun_crossings.toml). In the clean-clone CI run started at
18:44 UTC on 2026-12-25 it was 12.05, 9.79 and 10.14 mV at tt, ss_cold and ff_hot, and 10.19 mV at ss,
3.6 V, -40 C.

4 Side effect
=============

The decoupling grounds the 400 um switch's gate-to-channel capacitance at twice the tank frequency, which
changes CT's ripple and the core's share of it. At a fixed code the tank amplitude rose 2.8% at tt and
5.6% at ss, 3.6 V, -40 C, so the trimmed code at tt moved from 7 to 6. The trim absorbs it; the fixed
code's drift with supply and temperature is in doc/notes/amplitude_temperature.rst and the pending list.
