============================
Core amplitude against Vcnt2
============================

1 Run
=====

The core (pair, follower with its source resistor and enable switch, varactor bank of 400 um units and coil
model) was driven from an ideal Vcnt2 source through 3 kohm and 50 pF, with Vcnt1 = VDD - 1.0 V and 90 fF
per tank side for the wires, buffer and detector. Each point is a 120 ns transient from enable, and the
amplitude is the whole-cycle differential peak over the last 30 ns. The script runs its decks with gear
integration and reltol = 1e-4, without the sign-off's rshunt. The run is `make sweep-vcnt2`
(benches/sweeps/vcnt2_sweep.py) at tt from 1.950 V to 2.450 V in 5 mV steps, started at 23:18 UTC on
2026-12-24, outside CI, on the schematic. It took 43 minutes on one core.

2 Result
========

The amplitude grows smoothly over the whole sweep, with no jump and no second state. The step between
neighbours falls steadily from 20.9 mV at 1.950 V to 5.6 mV at 2.445 V, and the common mode stays between
0.853 V and 0.941 V. The tank already oscillates at 1.950 V (0.352 V), so the onset lies below the sweep.
A = 1.0 V needs about 2.174 V. Every fourth point is given in the following table.

=========  ==========  ==========  ===========
Vcnt2 (V)  A (V)       VCM (V)     I core (mA)
=========  ==========  ==========  ===========
1.950      0.3521      0.8559      3.105
1.970      0.4304      0.8554      3.395
1.990      0.5008      0.8548      3.694
2.010      0.5671      0.8543      4.001
2.030      0.6307      0.8537      4.315
2.050      0.6919      0.8534      4.632
2.070      0.7504      0.8534      4.950
2.090      0.8057      0.8540      5.263
2.110      0.8575      0.8552      5.568
2.130      0.9057      0.8570      5.864
2.150      0.9504      0.8596      6.150
2.170      0.9919      0.8629      6.427
2.190      1.0306      0.8666      6.696
2.210      1.0668      0.8708      6.957
2.230      1.1009      0.8754      7.212
2.250      1.1332      0.8804      7.462
2.270      1.1639      0.8857      7.707
2.290      1.1932      0.8912      7.949
2.310      1.2213      0.8969      8.188
2.330      1.2484      0.9029      8.423
2.350      1.2745      0.9089      8.658
2.370      1.2998      0.9151      8.889
2.390      1.3243      0.9214      9.120
2.410      1.3482      0.9278      9.350
2.430      1.3715      0.9343      9.578
2.450      1.3942      0.9409      9.807
=========  ==========  ==========  ===========

3 Findings
==========

The 20 ohm source resistor and the 160 um pair keep the growth soft, so no code can land on a jump (design
review, R5). The coarse sweeps at ss_cold and ff_hot that `make sweep-vcnt2` also runs were not rerun for
the 400 um varactor unit, and their earlier figures, taken with the 200 um unit, no longer describe the
design.
