=======================================
Crossings of the specification's ranges
=======================================

1 Run
=====

The locked corners pair slow MOS with 3.0 V, -40 C and worst-case passives, and fast MOS with 3.6 V,
85 C and best-case passives. Each block's shortest bench ran once, outside CI, at the seven crossings
given in the following table (`signoff sim signoff/kustun_crossings.toml startup function dac reference
varactor_cv`, started at 06:56 UTC on 2026-12-25, with the follower's bench run the same way with
`--at iload=3m,9m`). The pair and the follower were extracted, the other blocks schematic, and the
varactor bank carried its drawn wiring as loads. The pair's bench has no supply, so it ran through
signoff/kustun_pair.toml at its process and temperature crossings (ss at 85 C, tt at -40 and 85 C).

=============  =======  =======  ======  ==========
Name           MOS      VDD      Temp    Passives
=============  =======  =======  ======  ==========
ss_3v6_cold    ss       3.6 V    -40 C   wcs
ss_3v0_hot     ss       3.0 V    85 C    wcs
ff_3v0_hot     ff       3.0 V    85 C    bcs
tw_3v0_hot     tt       3.0 V    85 C    wcs
tw_3v6_cold    tt       3.6 V    -40 C   wcs
tb_3v0_hot     tt       3.0 V    85 C    bcs
tb_3v6_cold    tt       3.6 V    -40 C   bcs
=============  =======  =======  ======  ==========

2 Results
=========

The whole-VCO figures at each crossing are given in the following table. Start-up is from enable with a
1 mV imbalance at codes 0 and 15, and the function bench runs code 8 at Vcnt1 = VDD - 1.0 V.

=============  ==========  ===========  ==========  ==========  ==========  ========  =========
Crossing       t90 code 0  A code 0     t90 code 15 f code 8    Swing       Power     Vmax
                           at 150 ns                            (divider)             enable
=============  ==========  ===========  ==========  ==========  ==========  ========  =========
ss_3v6_cold    35.2 ns     0.486 V      13.1 ns     2.4761 GHz  0.632 V     41.5 mW   3.97 V
ss_3v0_hot     88.7 ns     0.415 V      20.9 ns     2.3421 GHz  0.494 V     34.2 mW   3.07 V
ff_3v0_hot     19.2 ns     0.901 V      10.3 ns     2.4749 GHz  0.831 V     43.4 mW   3.07 V
tw_3v0_hot     47.0 ns     0.565 V      16.1 ns     2.4159 GHz  0.611 V     35.2 mW   3.07 V
tw_3v6_cold    27.8 ns     0.532 V      10.6 ns     2.5460 GHz  0.708 V     42.1 mW   3.81 V
tb_3v0_hot     26.0 ns     0.845 V      13.0 ns     2.4056 GHz  0.764 V     43.7 mW   3.07 V
tb_3v6_cold    17.5 ns     0.889 V      8.4 ns      2.5370 GHz  0.937 V     53.5 mW   3.81 V
=============  ==========  ===========  ==========  ==========  ==========  ========  =========

The block figures are given in the following table. The DAC's worst output resistance and noise at VCNT2
are over all 16 codes. The follower's CT resistance is at 3 and 9 mA.

=============  ===========  ===========  ==========  ===========  ==========  ============  ===========
Crossing       DAC Rout     DAC noise    Reference   Vcnt2 to     Varactor    Varactor      Follower
               max          max          settle      2 mV         ratio       Q min         Rout
=============  ===========  ===========  ==========  ===========  ==========  ============  ===========
ss_3v6_cold    1490 ohm     4.08 nV      0.25 us     29.5 us      1.183       14.2          59.8 / 44.3
ss_3v0_hot     1278 ohm     4.19 nV      0.28 us     29.7 us      1.293       12.5          70.4 / 50.6
ff_3v0_hot     1269 ohm     6.89 nV      0.19 us     22.2 us      1.286       13.8          64.1 / 45.2
tw_3v0_hot     1493 ohm     4.74 nV      0.11 us     29.9 us      1.290       13.1          68.9 / 49.5
tw_3v6_cold    1485 ohm     4.10 nV      0.25 us     29.6 us      1.181       14.8          58.6 / 43.3
tb_3v0_hot     1189 ohm     6.38 nV      0.09 us     22.1 us      1.290       13.1          65.5 / 46.2
tb_3v6_cold    1260 ohm     5.93 nV      0.21 us     21.7 us      1.181       14.8          55.2 / 39.9
=============  ===========  ===========  ==========  ===========  ==========  ============  ===========

The pair's negative conductance at 5 mA is 6.25 mS at ss and 85 C, 8.20 mS at tt and -40 C, and 6.41 mS
at tt and 85 C.

3 Findings
==========

At d8c170e every block ran at the seven crossings, and code 0 started within the limit at each. Those
runs judged code 0 only at Vcnt1 = VDD - 1.0 V and the trimmed amplitude only at the three locked corners,
so they did not show the two faults of section 5: at slow MOS and 85 C code 0 does not start at
Vcnt1 = VDD - 1.7 V, and the trimmed amplitude fell 14.2% low at slow MOS, 3.0 V and 85 C before the DAC's
rework. The first circuit's failure, code 0 at tt MOS with worst-case passives, 3.0 V and 85 C swinging
0.029 V at 150 ns, is gone (design review X1). Both hot, low-supply crossings are kept as rows in
signoff/kustun_crossings.toml (start-up of codes 0 and 15, and code 0's amplitude at Vcnt1 = VDD - 1.0 and
VDD - 1.7 V).

Three figures miss a limit or a budget. The enable switches' gates reach 3.97 V at ss_3v6_cold and
3.81 V at 3.6 V and typical MOS, against the 3.3 V rating, which stays in the device-ratings item of the
pending list. The pair's conductance at 85 C misses its own row's 6.6 mS at a fixed 5 mA, which is listed
with that row, while the whole VCO starts at every crossing. The DAC's noise at VCNT2 reaches 6.9 nV/rtHz
with fast MOS at 3.0 V and 85 C. The budget of 4 nV/rtHz applies at CT, after the follower, and was not
simulated at the crossings.

4 After the repairs
===================

The survey above is of the circuit at d8c170e. The enable-gate figure was traced to the detector's start
boost and to EN_HV's coupling from the 400 um enable switch (doc/notes/enable_gate.rst), and
signoff/kustun_crossings.toml now also runs the function bench at ss_3v6_cold, where its crossing_enable_gate
row holds EN_HV within 20 mV of VDD: 10.19 mV in the configuration's run started at 18:32 UTC on
2026-12-25, with a largest terminal voltage of 3.60 V outside the level shifters and 3.63 V on an enable
switch. The pair at 164 um meets its own row at ff_hot (design review P9), and the start-up rows run from a
charge kick 9 ns after EN, since the earlier initial condition died before the pair ran
(doc/notes/start_imbalance.rst): code 0 reaches 90% in 74.7 ns at ss_3v0_hot and 45.2 ns at tw_3v0_hot
in the same run.

5 Trimmed amplitude and lowest code at every crossing
=====================================================

`make sweep-crossings` (benches/sweeps/crossing_survey.py) trims the whole VCO as the tester does, five
reads at 3.3 V, 27 C and Vcnt1 = VDD - 1.0 V on the given process with its paired passives, and then runs
that code at every crossing of 3.0/3.3/3.6 V and -40/27/85 C: its amplitude at Vcnt1 = VDD - 1.0 V against
1.0 V, its junction margin (Vcnt1 less the highest tank node) at VDD - 1.7 V over the last 30 ns of the run,
and code 0 from a 1 mV kick at VDD - 1.7 V over 151 ns, judged as the start-up bench judges it. The run
started at 10:28 UTC on 2026-12-26, on the sign-off's netlist of the DAC as it stands, with the pair and the
follower extracted and on schematic transistors, with junction runs of 61 ns. Its slow-MOS part was rerun
from 10:57 UTC with the junction runs lengthened to 151 ns, since at slow MOS the tank at the lowest Vcnt1
overshoots and settles only about 80 ns after EN. The results are given in the following tables.

The tester's code and the crossings with the pair and the follower extracted are given in the following
table; the junction margin is at the lowest Vcnt1 and code 0 at VDD - 1.7 V.

===  ====  =====  =====  ================  ======  ===============  ===========  =========
MOS  Code  VDD    Temp   A at VDD - 1.0 V  Error   Junction margin  t90, code 0  A, code 0
===  ====  =====  =====  ================  ======  ===============  ===========  =========
tt   5     3.0 V  -40 C  0.990 V           -1.04%  +0.086 V         32 ns        0.601 V
tt   5     3.0 V  27 C   0.978 V           -2.18%  +0.052 V         39 ns        0.577 V
tt   5     3.0 V  85 C   0.939 V           -6.13%  +0.040 V         64 ns        0.470 V
tt   5     3.3 V  -40 C  0.992 V           -0.77%  +0.379 V         30 ns        0.650 V
tt   5     3.3 V  27 C   0.991 V           -0.94%  +0.340 V         35 ns        0.644 V
tt   5     3.3 V  85 C   0.963 V           -3.71%  +0.320 V         48 ns        0.581 V
tt   5     3.6 V  -40 C  0.979 V           -2.07%  +0.682 V         30 ns        0.673 V
tt   5     3.6 V  27 C   0.986 V           -1.36%  +0.639 V         33 ns        0.678 V
tt   5     3.6 V  85 C   0.967 V           -3.28%  +0.614 V         42 ns        0.635 V
ss   11    3.0 V  -40 C  0.962 V           -3.80%  +0.016 V         56 ns        0.377 V
ss   11    3.0 V  27 C   0.975 V           -2.46%  -0.025 V         119 ns       0.274 V
ss   11    3.0 V  85 C   0.931 V           -6.91%  -0.022 V         none         0.000 V
ss   11    3.3 V  -40 C  0.978 V           -2.17%  +0.305 V         45 ns        0.444 V
ss   11    3.3 V  27 C   1.006 V           +0.58%  +0.253 V         65 ns        0.409 V
ss   11    3.3 V  85 C   0.984 V           -1.59%  +0.229 V         none         0.030 V
ss   11    3.6 V  -40 C  0.971 V           -2.90%  +0.606 V         41 ns        0.479 V
ss   11    3.6 V  27 C   1.011 V           +1.10%  +0.548 V         53 ns        0.471 V
ss   11    3.6 V  85 C   1.001 V           +0.08%  +0.515 V         104 ns       0.362 V
ff   2     3.0 V  -40 C  1.024 V           +2.39%  +0.124 V         25 ns        0.816 V
ff   2     3.0 V  27 C   1.011 V           +1.09%  +0.096 V         27 ns        0.787 V
ff   2     3.0 V  85 C   0.982 V           -1.78%  +0.082 V         33 ns        0.728 V
ff   2     3.3 V  -40 C  1.012 V           +1.19%  +0.426 V         25 ns        0.840 V
ff   2     3.3 V  27 C   1.006 V           +0.65%  +0.392 V         26 ns        0.823 V
ff   2     3.3 V  85 C   0.987 V           -1.34%  +0.371 V         30 ns        0.783 V
ff   2     3.6 V  -40 C  0.990 V           -1.03%  +0.737 V         25 ns        0.840 V
ff   2     3.6 V  27 C   0.991 V           -0.89%  +0.700 V         26 ns        0.834 V
ff   2     3.6 V  85 C   0.978 V           -2.21%  +0.674 V         29 ns        0.805 V
===  ====  =====  =====  ================  ======  ===============  ===========  =========

The same on schematic transistors are given in the following table.

===  ====  =====  =====  ================  ======  ===============  ===========  =========
MOS  Code  VDD    Temp   A at VDD - 1.0 V  Error   Junction margin  t90, code 0  A, code 0
===  ====  =====  =====  ================  ======  ===============  ===========  =========
tt   7     3.0 V  -40 C  0.998 V           -0.22%  +0.072 V         34 ns        0.562 V
tt   7     3.0 V  27 C   0.996 V           -0.41%  +0.034 V         43 ns        0.538 V
tt   7     3.0 V  85 C   0.962 V           -3.82%  +0.019 V         79 ns        0.416 V
tt   7     3.3 V  -40 C  0.994 V           -0.60%  +0.368 V         32 ns        0.604 V
tt   7     3.3 V  27 C   1.003 V           +0.33%  +0.323 V         38 ns        0.601 V
tt   7     3.3 V  85 C   0.982 V           -1.81%  +0.297 V         54 ns        0.532 V
tt   7     3.6 V  -40 C  0.974 V           -2.59%  +0.676 V         32 ns        0.622 V
tt   7     3.6 V  27 C   0.994 V           -0.62%  +0.625 V         36 ns        0.632 V
tt   7     3.6 V  85 C   0.982 V           -1.83%  +0.594 V         47 ns        0.585 V
ss   12    3.0 V  -40 C  0.943 V           -5.69%  +0.015 V         66 ns        0.340 V
ss   12    3.0 V  27 C   0.964 V           -3.64%  -0.029 V         none         0.107 V
ss   12    3.0 V  85 C   0.921 V           -7.87%  -0.026 V         none         0.000 V
ss   12    3.3 V  -40 C  0.954 V           -4.56%  +0.306 V         51 ns        0.408 V
ss   12    3.3 V  27 C   0.991 V           -0.94%  +0.251 V         80 ns        0.361 V
ss   12    3.3 V  85 C   0.972 V           -2.79%  +0.225 V         none         0.001 V
ss   12    3.6 V  -40 C  0.942 V           -5.82%  +0.610 V         46 ns        0.441 V
ss   12    3.6 V  27 C   0.992 V           -0.80%  +0.548 V         62 ns        0.425 V
ss   12    3.6 V  85 C   0.986 V           -1.41%  +0.512 V         none         0.240 V
ff   4     3.0 V  -40 C  1.028 V           +2.77%  +0.113 V         26 ns        0.769 V
ff   4     3.0 V  27 C   1.024 V           +2.43%  +0.078 V         28 ns        0.747 V
ff   4     3.0 V  85 C   1.002 V           +0.18%  +0.058 V         36 ns        0.687 V
ff   4     3.3 V  -40 C  1.010 V           +0.97%  +0.419 V         26 ns        0.790 V
ff   4     3.3 V  27 C   1.015 V           +1.49%  +0.377 V         28 ns        0.780 V
ff   4     3.3 V  85 C   1.002 V           +0.18%  +0.350 V         32 ns        0.740 V
ff   4     3.6 V  -40 C  0.981 V           -1.91%  +0.734 V         27 ns        0.785 V
ff   4     3.6 V  27 C   0.994 V           -0.58%  +0.688 V         27 ns        0.788 V
ff   4     3.6 V  85 C   0.989 V           -1.15%  +0.656 V         31 ns        0.761 V
===  ====  =====  =====  ================  ======  ===============  ===========  =========

The trimmed amplitude of a nominal part is within 10% at every crossing in both views, at worst -6.91%
extracted and -7.87% on schematic transistors, at slow MOS, 3.0 V and 85 C. Code 0 at Vcnt1 = VDD - 1.7 V
starts within 200 ns at every crossing of typical and fast MOS. At slow MOS it does not start at 3.0 V and
85 C (its kick dies away) and has grown to only 0.030 V at 3.3 V and 85 C, extracted; on schematic
transistors it also stays at 0.107 V at 3.0 V and 27 C, and at 3.6 V and 85 C it is still growing at 151 ns
(0.240 V). The trimmed code's junction is forward-biased at slow MOS and 3.0 V, at 27 and 85 C (-25.3 and
-22.0 mV extracted, -29.1 and -25.8 mV on schematic transistors), and holds with 16 mV at 3.0 V and -40 C.
Both stand in signoff/pending: the lowest code's start is out of reach after three attempts
(doc/attempts/start_vmin_1.rst to start_vmin_3.rst), and the junction at 85 C conflicts with the trimmed
amplitude (crossing-trim note, section 4).

6 Tuning range at the crossings
===============================

The tuning range from Vcnt1 at the tester's code was run at fast MOS over the supply and temperature
crossings, and at typical MOS at 3.6 V, where the junctions see their largest reverse bias. The runs were
hand-run whole-VCO decks started at 14:02 UTC on 2026-12-26 on the sign-off's netlist (pair and follower
extracted, the bank schematic with its drawn wiring as loads), at Vcnt1 = VDD - 1.7 and VDD - 0.3 V, with
4 ps steps and the last 30 ns of 61 ns, as the trim bench runs them. The results are given in the
following table.

===  ====  =====  =====  ================  ================  ======
MOS  Code  VDD    Temp   f at VDD - 1.7 V  f at VDD - 0.3 V  Range
===  ====  =====  =====  ================  ================  ======
ff   2     3.0 V  -40 C  2.4110 GHz        2.6017 GHz        7.61%
ff   2     3.3 V  -40 C  2.4690 GHz        2.6316 GHz        6.38%
ff   2     3.3 V  27 C   2.4401 GHz        2.6132 GHz        6.85%
ff   2     3.6 V  -40 C  2.5166 GHz        2.6588 GHz        5.50%
ff   2     3.6 V  27 C   2.4915 GHz        2.6413 GHz        5.84%
ff   2     3.6 V  85 C   2.4664 GHz        2.6241 GHz        6.20%
tt   5     3.6 V  -40 C  2.4447 GHz        2.5984 GHz        6.10%
tt   5     3.6 V  27 C   2.4195 GHz        2.5806 GHz        6.44%
===  ====  =====  =====  ================  ================  ======

Fast MOS at 3.6 V misses the specification's 6% at -40 and 27 C. The row crossing_tuning in
signoff/kustun_crossings.toml judges the coldest of them with the trim bench (ff_3v6_cold), and stands in
signoff/pending as out of reach after three attempts (doc/notes/crossing_tuning.rst).
