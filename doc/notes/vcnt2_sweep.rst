============================
Core amplitude against Vcnt2
============================

1 Run
=====

The core (pair, follower with its source resistor and enable switch, varactor bank and coil model) was driven
from an ideal Vcnt2 source through 3 kohm and 50 pF, with Vcnt1 = VDD - 1.0 V and 90 fF per tank side for the
wires, buffer and detector. Each point is a 120 ns transient from enable, and the amplitude is the whole-cycle
differential peak over the last 30 ns. The run is `make sweep-vcnt2` (benches/sweeps/vcnt2_sweep.py), outside
CI, on the schematic.

2 Result
========

At tt the amplitude grows smoothly from the start of oscillation near 2.05 V. From 2.200 V to 2.600 V in 5 mV
steps the largest step between neighbours is 11.8 mV (at 2.200 V), and there is no jump and no second state.
The following table gives every fourth point of the tt sweep and the coarse sweeps at the other corners.

=========  ============  ===========  ============  ===========  ============  ===========
Vcnt2 (V)  tt A (V)      tt I (mA)    ss_cold A     ss_cold I    ff_hot A      ff_hot I
=========  ============  ===========  ============  ===========  ============  ===========
1.950      0             2.83                                    0.504         4.89
2.050      0.06          3.65                                    0.742         6.25
2.150      0.574         5.23                                    0.919         7.54
2.200      0.700         5.99         0             3.25         0.994         8.16
2.250                                 0.261         3.85         1.063         8.78
2.295      0.904         7.43
2.300                                 0.442         4.62         1.127         9.38
2.355      1.013         8.29
2.400                                 0.699         6.23         1.244         10.57
2.455      1.164         9.65
2.500                                 0.933         7.93         1.350         11.76
2.555      1.291         10.93
2.600                                 1.130         9.55         1.448         12.95
=========  ============  ===========  ============  ===========  ============  ===========

A = 1.0 V needs about 2.345 V at tt, 2.53 V at ss_cold and 2.205 V at ff_hot. The point at 2.050 V at tt is
still growing at the end of the record.
