=======================================
Band edges over supply and temperature
=======================================

1 Run
=====

The whole VCO ran at tt and the tester's code at tt (code 6), at both ends of the Vcnt1 span, over
3.0/3.6 V and -40/85 C, with the sign-off's simulation options. Each point is a 111 ns transient from
enable, measured over its last 30 ns. The run is `make sweep-band` (benches/sweeps/band_edges.py,
BAND_CODE = 6), outside CI, on the schematic. The junction margin is Vcnt1 minus the highest tank voltage.

2 Result
========

The band edges, common mode and junction margin are given in the following table.

======  ======  =========  ===============  ==========  ========  ===============  ============
VDD     Temp    Vcnt1 (V)  Frequency (GHz)  A (V)       VCM (V)   Tank peak (V)    Margin (V)
======  ======  =========  ===============  ==========  ========  ===============  ============
3.0 V   -40 C   1.30       2.3043           0.987       0.869     1.306            -0.006
3.0 V   -40 C   2.70       2.5248           1.224       0.849     1.422            1.278
3.0 V   85 C    1.30       2.2393           0.416       0.913     1.113            0.187
3.0 V   85 C    2.70       2.4993           0.776       0.877     1.235            1.465
3.6 V   -40 C   1.90       2.4191           1.173       0.861     1.401            0.499
3.6 V   -40 C   3.30       2.5801           1.311       0.856     1.483            1.817
3.6 V   85 C    1.90       2.3798           0.695       0.896     1.218            0.682
3.6 V   85 C    3.30       2.5637           0.905       0.874     1.293            2.007
======  ======  =========  ===============  ==========  ========  ===============  ============

The temperature slopes from -40 to 85 C are given in the following table.

======  =====  ============  ============  ============  ===============
VDD     End    df/dT         dVCM/dT       dA/dT         dMargin/dT
======  =====  ============  ============  ============  ===============
3.0 V   low    -520 kHz/K    0.36 mV/K     -4.57 mV/K    1.55 mV/K
3.0 V   high   -204 kHz/K    0.22 mV/K     -3.58 mV/K    1.50 mV/K
3.6 V   low    -314 kHz/K    0.28 mV/K     -3.82 mV/K    1.46 mV/K
3.6 V   high   -131 kHz/K    0.15 mV/K     -3.25 mV/K    1.52 mV/K
======  =====  ============  ============  ============  ===============

3 Findings
==========

band_high holds with 16 MHz to spare at 3.0 V and 85 C. band_low fails at 3.6 V and -40 C, where the lowest
Vcnt1 gives 2.4191 GHz against 2.400 GHz. The window needs f_high(3.0 V, 85 C) / f_low(3.6 V, -40 C) of at
least 1.0348, and the tank gives 1.0332. Shifting the band cannot close it, since both edges move
together. The 400 um varactor unit doubled the gate overlap that does not tune (about 0.76 pF a side),
which narrows the window (design review, V1). The amplitude at a fixed code falls by about 3 to 5 mV/K,
far beyond the plan's 4% over temperature, which is the cause of the amplitude misses at ss_cold and
ff_hot (see the note on amplitude drift). At 3.0 V and -40 C the junctions reach the edge of forward bias
(-6 mV) at typical process, so the low-supply case of the second plan review holds.
