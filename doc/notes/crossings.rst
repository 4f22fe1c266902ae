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

Every block works at every crossing. The first circuit's failure, code 0 at tt MOS with worst-case
passives, 3.0 V and 85 C swinging 0.029 V at 150 ns, is gone: the DAC now raises the core current when
hot (design review X1), and code 0 reaches 90% in 47 ns there. The slowest start-up is at ss_3v0_hot
(88.7 ns), within the 200 ns limit. Both hot, low-supply crossings are kept as rows in
signoff/kustun_crossings.toml (start-up of codes 0 and 15, and code 0's amplitude).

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
