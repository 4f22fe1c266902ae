==========================================
Kustun 2.44 GHz LC-tank VCO, IHP SG13G2
==========================================

1 Description
=============

Kustun is an LC-tank VCO hard macro for a 2.4 GHz ISM-band transceiver, built on the sg13_hv devices of
IHP SG13G2 for VDD = 3.0 to 3.6 V and -40 to 85 C. An NMOS cross-coupled pair drives an external
centre-tapped 2 nH coil and a common-centroid bank of p+/n-well junction varactors. The oscillator is tuned
twice. Vcnt1 sets the junctions' reverse bias and moves the frequency. Vcnt2 drives an NMOS source follower
on the coil's centre tap, sized at twice the beta of each pair device, which sets both the tank's common
mode and the core current ("A Low-Voltage SOI-CMOS LC-Tank VCO with Double-Tuning Technique Using Lateral
P-N Junction Variable Capacitance", Section 2.1). The amplitude is therefore trimmed apart from tuning.
Vcnt2 comes from a 4-bit trim DAC whose code is set once on the tester from a peak detector and its
replica. A differential source-follower buffer drives the input of a divider.

The blocks are joined as shown below. The pair, the follower and the varactor bank form the drawn core.

::

                 VDD
                  |
  TRIM[3:0] -> kustun_dac --Vcnt2--> kustun_follower --20 ohm--enable--+ CT
  EN -------> (level shifters)                                         |
                                                          coil 2 x 1 nH, Q 10 (outside)
                                                           TP ---------+--------- TN
                                                            |-- kustun_varactor --|<- VCNT1
                                                            |-- kustun_pair ------|
                                                            |-- kustun_buffer ----|--> OUTP, OUTN
                                                            |-- kustun_detector --|--> DET, REP
                                                     CT -> replica follower

Every figure in this datasheet names its source. "Transistors" means the whole VCO in ngspice with the
pair and the follower as extracted from their layout (capacitance only), and the DAC, detector, buffer and
varactor bank as schematics with junction areas, the bank carrying the wiring that its own extraction finds
as estimated loads. "Model" means the Verilog-A model of section 10 with its parameters from block runs at
the same corner. Unless stated, a figure comes from the clean-clone CI run started at 15:53 UTC on 2026-12-26 on commit c61fe18
(`.ci/run`), called the CI run below.

2 Pins
======

The macro's pins are listed in the following table.

=========  =========  ========================================================================
Pin        Direction  Function
=========  =========  ========================================================================
VDD        supply     3.0 to 3.6 V, core, DAC, detector and buffer
VDDD       supply     1.08 to 1.32 V, input side of the level shifters
VSS        supply     ground
VCNT1      input      tuning voltage, VDD - 1.7 V to VDD - 0.3 V, junction wells of the bank
TRIM0..3   input      trim code, rail to rail from the VDDD supply itself, TRIM3 the MSB
EN         input      enable, rail to rail from the VDDD supply itself, high to run
OUTP/OUTN  output     buffered tank voltage into the divider's input pair
DET        output     test pin, tank peak detector
REP        output     test pin, replica of the detector on the centre tap
TP/TN      analog     coil ends (external coil, 2 x 1.0 nH with 1.53 ohm each half)
CT         analog     coil centre tap
=========  =========  ========================================================================

3 Operating conditions
======================

The conditions under which every row of section 4 holds are given in the following table.

=========================  ===========================================================
Condition                  Range
=========================  ===========================================================
VDD                        3.0 to 3.6 V
VDDD                       1.08 to 1.32 V
Junction temperature       -40 to 85 C
Vcnt1                      VDD - 1.7 V to VDD - 0.3 V, from 1 kohm or less
Trim code                  0 to 15, set with EN low, held while EN is high
TRIM0..3 and EN            rail to rail (VSS to VDDD), from the VDDD supply itself
Coil                       2 nH differential, centre-tapped, Q = 10 at 2.44 GHz
OUTP, OUTN load            a CML divider input pair (10/0.45 um devices, 0.5 mA tail)
DET, REP load              2 pF and 1 Mohm each (tester)
=========================  ===========================================================

The corners of the specification are tt (3.3 V, 27 C), ss_cold (slow MOS, worst-case passives, 3.0 V,
-40 C) and ff_hot (fast MOS, best-case passives, 3.6 V, 85 C), with VDDD at 1.2, 1.08 and 1.32 V.

4 Characteristics
=================

The specification's rows are given in the following table, on transistors at Vcnt1 = VDD - 1.0 V and the
trimmed code unless stated. The trimmed code is 5 at tt, 11 at ss_cold and 2 at ff_hot. These codes and
amplitudes are for the pair and the follower as extracted. The schematic netlists, one device a finger,
give a lower amplitude at a fixed code and trim to higher codes (section 6).

.. csv-table::
   :header: "Row", "Limit", "tt", "ss_cold", "ff_hot", "Source"
   :widths: 34, 18, 12, 12, 12, 12

   "Frequency, mid code", "2.318 to 2.562 GHz at tt, 2.196 to 2.684 GHz", "2.4698 GHz", "2.3844 GHz", "2.5468 GHz", "transistors"
   "Swing at the divider input, mid code", "at least 0.3 V", "0.824 V", "0.647 V", "0.879 V", "transistors"
   "Power at 3.3 V, mid code", "at most 65 mW", "41.4 mW", "", "", "transistors"
   "Standby current from VDD, EN low (reported)", "", "1.68 mA", "1.31 mA", "2.13 mA", "transistors"
   "EN_HV above VDD over the run (own row)", "-50 to 20 mV", "12.0 mV", "10.2 mV", "10.0 mV", "transistors"
   "Start-up to 90%, lowest code", "at most 200 ns", "27.7 ns", "33.8 ns", "24.8 ns", "transistors"
   "Start-up to 90%, highest code", "at most 200 ns", "19.3 ns", "22.4 ns", "18.6 ns", "transistors"
   "Start-up to 90%, lowest code, Vcnt1 = VDD - 1.7 V (own row)", "at most 200 ns", "34.9 ns", "56.3 ns", "29.2 ns", "transistors"
   "Lowest code at 150 ns, Vcnt1 = VDD - 1.7 V (own row)", "at least 0.2 V", "0.644 V", "0.377 V", "0.805 V", "transistors"
   "Weakest code's amplitude", "at least 0.2 V", "0.8307 V", "0.5925 V", "0.9237 V", "transistors"
   "Reference after a 1 us VDD ramp", "at most 5 us", "0.218 us", "0.214 us", "0.216 us", "transistors"
   "Reference from zero current (own row)", "at most 5 us", "0.445 us", "0.571 us", "0.399 us", "transistors"
   "Vcnt2 within 2 mV after the ramp (own row)", "at most 40 us", "27.1 us", "31.2 us", "23.5 us", "transistors"
   "Code write to Vcnt2 settled (own row)", "at most 4 us", "2.31 us", "2.66 us", "1.99 us", "transistors"
   "Detector reading at 110 ns against 1 us (own rows)", "at most 0.5%", "0.005%", "0.011%; 0.001% at 3.3 V, 27 C", "0.006%; 0.005% at 3.3 V, 27 C", "detector bench"
   "Amplitude error after trim", "at most 10%", "0.94%", "3.80%", "2.21%", "transistors"
   "Target within the code range (own row)", "0", "0", "0", "0", "transistors"
   "Amplitude at mid code before trim", "reported", "1.0718 V", "0.9136 V", "1.1365 V", "transistors"
   "Current-limited regime", "at least 0.5", "0.942", "1.019", "0.854", "transistors"
   "Junction margin, trimmed", "at least 0 V", "0.340 V", "0.014 V", "0.674 V", "transistors"
   "HD3, trimmed, worst over Vcnt1", "at most -30 dBc", "-49.4 dBc", "-48.3 dBc", "-45.3 dBc", "transistors"
   "Tuning range from Vcnt1", "at least 6%", "7.62%", "9.70%", "6.20%", "transistors"
   "Phase noise at 1 MHz, Leeson estimate, worst over Vcnt1", "at most -115 dBc/Hz", "-124.41 dBc/Hz", "-124.68 dBc/Hz", "-123.72 dBc/Hz", "transistors"
   "Model agreement, mid code (model against transistors)", "at most 1%", "0.77%", "", "", "model"
   "Model amplitude, mid code (own row, model)", "0.9 to 1.1 V", "1.027 V", "", "", "model"
   "Model tuning range, mid code (model, reported)", "", "7.24%", "9.24%", "6.06%", "model"

The band rows are judged at typical process and the tester's code over supply and temperature, as given in
the following table. band_low is out of reach once the amplitude is held for the trim row, and stays
printed as unmet (three attempts, design review Y1).

.. csv-table::
   :header: "VDD, temp", "f at VDD - 1.7 V (at most 2.400 GHz)", "f at VDD - 0.3 V (at least 2.4835 GHz)", "Junction margin (at least 0 V)"
   :widths: 16, 28, 28, 28

   "3.0 V, -40 C", "2.3304 GHz", "2.5402 GHz", "0.086 V"
   "3.0 V, 85 C", "2.2571 GHz", "2.5001 GHz", "0.040 V"
   "3.6 V, -40 C", "2.4447 GHz, missed", "2.5985 GHz", "0.682 V"
   "3.6 V, 85 C", "2.3936 GHz", "2.5631 GHz", "0.614 V"

The band's offset from its centre (2441.75 MHz) at slow and fast process is -79.2 MHz at ss_cold and
+103.5 MHz at ff_hot. Before trim, the mid code (8) gives 1.0718, 0.9136 and 1.1365 V of tank amplitude at the
three corners, and 1.0338 to 1.1115 V over 10 mismatch samples at tt. On schematic transistors, each pair,
follower and enable-switch finger a device with its share of the shared diffusions as the extraction reads
them, the mid code gives 0.9954 to 1.0735 V over the same 10 samples at tt (kustun_schematic configuration).

The corners above pair slow MOS with cold and fast MOS with heat. At every crossing of 3.0/3.3/3.6 V and
-40/27/85 C with typical, slow and fast MOS and their paired passives, the trimmed amplitude of a nominal
part is within 10% of 1.0 V, at worst 6.91% low with the pair and follower extracted and 7.87% low on
schematic transistors, at slow MOS, 3.0 V and 85 C (kustun_crossings and kustun_schematic configurations,
and make sweep-crossings, doc/notes/crossings.rst section 5). Two figures miss at slow MOS: the lowest code
does not start at Vcnt1 = VDD - 1.7 V at 85 C, and the trimmed code's junction is forward-biased by 22 to
29 mV at the lowest Vcnt1 at 3.0 V and 27 or 85 C (section 12).

5 Tuning
========

The frequency against Vcnt1 at every corner is shown below at the mid code, from the model (make records,
run in the CI run's clean clone from 16:22 UTC on 2026-12-26, called the records run below) with the
transistors' points at tt from the CI run's model bench.

.. image:: figures/frequency_vcnt1.png

The model's tuning range and gain over the Vcnt1 span at the mid code and at each corner's trimmed code are
given in the following table (records run, 0.05 V grid of Vcnt1). The gain is highest at the lowest Vcnt1,
where the junctions are least reverse biased. The records run holds every code at every corner, and all of
its 1,392 tuning points and 30 phase-noise points ran with no failed point.

.. csv-table::
   :header: "Corner", "Code", "f at VDD - 1.7 V", "f at VDD - 0.3 V", "Tuning", "Gain (MHz/V)"
   :widths: 14, 8, 18, 18, 10, 16

   "tt", "8", "2.3516 GHz", "2.5286 GHz", "7.26%", "90 to 184"
   "tt", "5", "2.3532 GHz", "2.5304 GHz", "7.25%", "90 to 185"
   "ss_cold", "8", "2.2398 GHz", "2.4572 GHz", "9.26%", "102 to 248"
   "ss_cold", "11", "2.2418 GHz", "2.4565 GHz", "9.14%", "101 to 249"
   "ff_hot", "8", "2.4471 GHz", "2.6002 GHz", "6.07%", "82 to 151"
   "ff_hot", "2", "2.4529 GHz", "2.6047 GHz", "6.00%", "81 to 149"

The model reads 0.5 to 0.8% below the transistors at tt (section 10), so its band edges are that much low.

The corners pair fast MOS with heat. With fast MOS at 3.6 V and colder, the tank's common mode is lower
while Vcnt1 follows the supply, so the junctions move less over the span: at code 2 the transistors'
range is 5.50% at -40 C and 5.84% at 27 C, below the specification's 6%, and 6.10% at typical MOS,
3.6 V and -40 C (hand-run decks, doc/notes/crossings.rst section 6). The miss is out of reach with this
bank (section 12).

The junctions see Vcnt1 - VCM, so the noise of Vcnt2 at CT frequency-modulates the carrier through
df/dVCM. The trim bench prints this term beside the Leeson estimate.

6 Amplitude trim
================

The tank amplitude of every code at every corner is shown below, on transistors (CI run, codes bench).

.. image:: figures/amplitude_code.png

The tester trims each part once at 3.3 V and 27 C with kustun.tester.trim, which takes a read callback and
the target reading. Its settings are in one place at the top of kustun/tester.py. The target reading is
0.29225 V, that is eta x 0.5 V plus the DC drop of one coil half, with eta = 0.5745 and 5.0 mV taken from
the whole VCO's reading 1 us after EN at tt, 3.3 V, 27 C and code 6 (make sweep-detector, run started at
17:12 UTC on 2026-12-25). Each read runs the steps given in the following table.

====  =========================================  ======================================================
Step  Action                                     Wait and reason
====  =========================================  ======================================================
1     EN low, write the code on TRIM0..3
2     wait                                       5 us: after the slowest write Vcnt2 comes within a
                                                 quarter of the smallest code step in 2.31, 2.66
                                                 and 1.99 us at tt, ss_cold and ff_hot
3     EN high
4     wait                                       1 us: the reading 110 ns after EN is within 0.5% of
                                                 its 1 us value at every corner (detector_settling)
5     read REP - DET (V)                         DC reading, 10 ns average in simulation
6     EN low
====  =========================================  ======================================================

The search makes exactly five reads. Four reads of a binary search (codes 8, 4 or 12, and so on) find the
two adjacent codes whose readings bracket the target, and the fifth reads the code of that pair which the
fourth did not. The code whose reading is nearer the target is chosen, and a tie goes to the lower code.
The procedure stops with an error on a reading that is missing, not a number or not finite, on two codes
that read the same, and on readings that fall with the code. A target below code 0's reading or above code
15's gives the end code with out_of_range set. Such a part is outside the trim's range and is rejected,
and the trim_in_range rows hold the flag at 0 at every corner and over 10 mismatch samples.

A five-read search sees only the codes that it reads. Readings that are out of order between two codes off
its path (for example codes 3 and 4 swapped while the target lies near code 11) are not seen, and the part
is trimmed as if they rose. The DAC's taps are monotonic by construction (each tap adds whole rppd units to
the one below), so this needs a fault in the string or the switch tree, and the trim does not find such a
fault.

After trim, the amplitude at VDD - 1.0 V is within 0.94, 3.80 and 2.21% of 1.0 V at the three corners and
within 0.00 to 1.52% over 10 mismatch samples at tt, with the pair and the follower extracted. The
schematic netlists of the pair and the follower give a lower amplitude at a fixed code, so a part
simulated on them trims to higher codes: 7, 12 and 4 at typical, slow and fast MOS against 5, 11 and 2
extracted (make sweep-crossings, doc/notes/crossings.rst section 5), and 12 against 11 at slow MOS in the
kustun_schematic configuration's run. On slow MOS the two codes nearest the target read 2.4%
below and 2.1% above it at 3.3 V and 27 C, and the rest of the 3.80% at ss_cold is the drift to 3.0 V and
-40 C. At a fixed code the amplitude moves across the
Vcnt1 span, because the coil's parallel resistance grows as f squared and the bank's loss falls as Vcnt1
rises. At tt the trimmed code reads -17.9% and +10.5%, and at ss_cold -27.6% and +17.2%, at the ends of the
span.

7 Start-up, enable and standby
==============================

The start-up of the lowest code at tt after EN rises at 1 ns is shown below (CI run, startup bench). The
tank's 1 mV imbalance is a charge kick 9 ns after EN, once CT is up (doc/notes/start_imbalance.rst), and
those 9 ns count in the figures. The lowest code reaches 90% of its final amplitude in 27.7, 33.8 and
24.8 ns and the highest in 19.3, 22.4 and 18.6 ns at tt, ss_cold and ff_hot. At Vcnt1 = VDD - 1.7 V, where
the tank's loss is highest, the lowest code reaches 90% in 34.9, 56.3 and 29.2 ns; at slow MOS and 85 C it
does not start there (section 12).

.. image:: figures/startup.png

The waits that a host must keep are given in the following table.

====================================  ==============  =====================================================
Event                                 Wait            Reason
====================================  ==============  =====================================================
VDD ramp (1 us) to the first enable   40 us           the DAC's gate filters settle, Vcnt2 within 2 mV in
                                                      27.1, 31.2 and 23.5 us at tt, ss_cold and ff_hot
                                                      (vcnt2_powerup row)
Trim code write to EN high            5 us            Vcnt2 within a quarter of a code step in 2.31,
                                                      2.66 and 1.99 us at tt, ss_cold and ff_hot
                                                      (code_settle row)
EN high to a detector read            1 us            DET and REP within 0.5% of their final
                                                      difference from 110 ns on (detector_settling)
EN high to 90% of the amplitude       200 ns          start-up rows, section 4
====================================  ==============  =====================================================

With EN low the core, buffer and detector are off, while the DAC's references, string and foot keep
running, so that Vcnt2 is already settled when EN rises and the start-up needs no wait for the DAC. The
macro then draws 1.68, 1.31 and 2.13 mA from VDD at tt, ss_cold and ff_hot (standby_current, reported),
almost all of it in the DAC, whose string mirror, foot feed and supply sink alone come to about 1.5 mA
at tt (doc/notes/dac.rst). VDDD feeds only the static inputs of the level shifters.

8 Phase noise
=============

The Leeson estimate of the transistors at 1 MHz, worst over Vcnt1 at the trimmed code, is -124.41,
-124.68 and -123.72 dBc/Hz at tt, ss_cold and ff_hot (trim bench). It joins the transient amplitude, the
loaded tank's Rp and QL from an AC sweep with the pair's loop opened, and the device noise factor from
.noise at the switching bias. The
frequency modulation by the noise of Vcnt2 is a separate term, -134.2 dBc/Hz at the same point, and the
sum of both is -124.0 dBc/Hz at tt.

The model's estimate against offset at tt and the mid code is shown below (records run). It is an estimate
of the 1/df^2 region only. The flicker-noise region below a few hundred kHz, the up-conversion of the
pair's flicker noise and the Vcnt2 term are not in it, so the curve is optimistic at low offsets.

.. image:: figures/phase_noise.png

9 Ratings
=========

The process specification rates the sg13_hv devices at 3.3 V between any two terminals at 27 C. The
exceptions are listed in the following table.

================================  ===========  ===========================================================
Devices                           Voltage      Reason
================================  ===========  ===========================================================
Level shifters and inverters      3.6 V at     they swing from VSS to VDD, so at VDD = 3.6 V their own
of the DAC (TRIM, EN)             ff_hot       devices see the full supply; drawn at NMOS 0.6 um and PMOS
                                               0.5 um
Detector current sources          3.60 V       with EN low at VDD = 3.6 V, DET and REP at VSS (open item
                                               device_ratings)
Enable switches                   3.63 V       EN_HV stays within 12.1 mV of VDD (enable_gate rows); the
                                               follower's switch has 3.6 V gate to body at L = 0.45 um
                                               (open item device_ratings, design review X9)
================================  ===========  ===========================================================

10 Behavioural model
====================

model/kustun_vco.va is a Verilog-A model without events, for a PLL designer's simulations. Its ports are
TP, TN (the tank), VCNT1, VCNT2, AMP (the differential peak amplitude, an estimate) and PN (the Leeson
estimate at the parameter offset, in dBc/Hz). It is a tank that oscillates in a transient: each side's
bank follows the junction law against its own reverse bias behind the well's resistance, a fixed
capacitance and a loss stand for the rest of the tank, the coil has its series resistance, and the
follower and the pair are square laws, so the current, the common mode and the amplitude follow Vcnt2.
`make model` compiles it with OpenVAF into build/model/kustun_vco.osdi, which ngspice loads with `osdi`.

The model bench takes every parameter from block runs at its own corner (doc/notes/model.rst) and compares
the model with the transistors at five points of Vcnt1 at the mid code, at tt, as given in the following
table (CI run, model bench).

.. csv-table::
   :header: "Vcnt1 (V)", "f model (GHz)", "f transistors (GHz)", "Error", "A model (V)", "A transistors (V)", "L(1 MHz) model", "L(1 MHz) transistors"
   :widths: 10, 12, 14, 9, 11, 14, 15, 15

   "1.60", "2.3495", "2.3607", "-0.47%", "0.900", "0.905", "-125.1 dBc/Hz", "-125.2 dBc/Hz"
   "1.95", "2.4073", "2.4219", "-0.60%", "0.972", "1.001", "-125.6 dBc/Hz", "-125.8 dBc/Hz"
   "2.30", "2.4537", "2.4706", "-0.68%", "1.027", "1.071", "-125.9 dBc/Hz", "-126.1 dBc/Hz"
   "2.65", "2.4926", "2.5111", "-0.74%", "1.071", "1.124", "-126.2 dBc/Hz", "-126.3 dBc/Hz"
   "3.00", "2.5261", "2.5458", "-0.77%", "1.108", "1.166", "-126.4 dBc/Hz", "-126.4 dBc/Hz"

The phase-noise columns are both Leeson estimates, the model's from its own tank and the transistors' from
the open-loop tank at each point. The largest frequency error is 0.77% at VDD - 0.3 V against the
specification's 1%. The model's amplitude reads 0.6 to 5.0% below the transistors', more as Vcnt1 rises.
The cause has not been isolated: the EN_HV decoupling raised the transistors' amplitude at a fixed code by
2.8% at tt through CT's ripple (doc/notes/enable_gate.rst), and the model has no such term. The model reads low at every point, by more as Vcnt1 rises, mostly because the pair's
capacitance falls with the swing while the model's fixed capacitance does not (doc/notes/model.rst).

11 Layout
=========

The drawn core (pair, follower and varactor bank with the tank route) is 169.4 x 305.7 um, shown below from
the built GDS. Every drawn block has no DRC violation and matches its schematic in LVS.

.. image:: figures/core_layout.png

12 Not built and open items
===========================

The items that are not met or not built are listed in signoff/pending, each with its reason. They are:

- band_low, out of reach: f at VDD - 1.7 V is 2.4448 GHz at tt, 3.6 V, -40 C against at most 2.400 GHz,
- the varactor bank's extraction and its ratio row (tool items: the bank is simulated as its schematic
  with its extracted wiring),
- the fixed code's amplitude drift at 3.0 V, 85 C (-5.25% at tt and code 5 against the plan's 4%, make
  sweep-drift run started at 10:58 UTC on 2026-12-26),
- the lowest code's start at Vcnt1 = VDD - 1.7 V at slow MOS and 85 C, out of reach: it does not start at
  3.0 V and has grown to 0.030 V at 150 ns at 3.3 V, while the code range must keep code 0 below fast
  parts' target (three attempts, doc/attempts/start_vmin_1.rst to start_vmin_3.rst),
- the junction margin at slow MOS and 3.0 V at the lowest Vcnt1, -22.0 mV at 85 C and -25.3 mV at 27 C,
  which conflicts with the trimmed amplitude at 85 C (doc/notes/crossing_trim.rst),
- the tuning range at fast MOS, 3.6 V and -40 C, out of reach: 5.50% against 6%, and 5.84% at 27 C (three
  attempts, doc/attempts/crossing_tuning_1.rst to crossing_tuning_3.rst),
- the device ratings of section 9 outside the level shifters,
- the switched-capacitor coarse band bank, the power-down pin, and the layout of every block outside the
  core and of the assembled macro.

The IP has no synthesised logic, because the trim pins drive the DAC's level shifters directly and EN
drives its own. The specification's logic items (a self-checking bench around the model, a reset test in
Icarus, the OpenROAD flow and a planted logic fault) therefore have nothing to judge.
