===================================================
Fixed-code amplitude against supply and temperature
===================================================

1 Design
========

The tester trims once at 3.3 V and 27 C, so every code must keep its amplitude at the corner's own supply
and temperature. The DAC holds it by giving each tap the temperature and supply slope that the core needs
at that tap's amplitude. The core's need was measured on the whole VCO at tt with the DAC's string replaced
by an ideal Vcnt2 source (100 ohm and 300 pF, as at the DAC's output), at Vcnt1 = VDD - 1.0 V, with 33
transients of 111 ns. The Vcnt2 that gives a fixed amplitude at 3.3 V is given in the following table.

==========  ==========  ==========  ==========
A (V)       -40 C       27 C        85 C
==========  ==========  ==========  ==========
0.85        2.065 V     2.127 V     2.207 V
1.00        2.121 V     2.200 V     2.294 V
1.10        2.168 V     2.256 V     2.359 V
==========  ==========  ==========  ==========

Three facts follow from it. The slope is about 1.4 mV/K at 1.0 V and grows with the amplitude, so a
single offset cannot serve every code. Above the foot, the drop to each tap must scale by 0.80 at -40 C
and 1.18 at 85 C of its 27 C value, within 1 mV for every amplitude from 0.75 to 1.15 V, while the foot
itself must rise less. At a fixed Vcnt2 the amplitude rises by about 16% from 3.0 V to 3.6 V (the
follower's channel-length modulation and the tank's loss at the higher Vcnt1), so every tap must fall by
about 0.11 V per volt of supply, more when hot (0.13 V/V at 85 C) than cold (0.09 V/V at -40 C).

The DAC therefore takes three currents.

==============  =======================================  ===================================
Current         Source                                   Role
==============  =======================================  ===================================
String          constant-gm loop near weak inversion,    drop above the foot, about T / R
                K = 8 (0.82 and 1.16 of its 27 C value)
Foot feed       VGS/R and constant-gm copies, blended    foot level, nearly flat with
                to a slightly falling current            temperature
Supply sink     (VDD - VGS) / 4.4 kohm, rppd and rhigh,  each tap falls with VDD in proportion
                mostly out of the string's top           to its drop above the foot, more when
                                                         hot
==============  =======================================  ===================================

The string current alone already has the slope that the drops above the foot need, so no blend is used
there. The foot current is the string current plus the feed less the sink, and the feed's blend sets how
steeply the foot rises. A string mirror cascode was not used, because at ss, 3.0 V and code 15 it leaves
no headroom, and the follower is not changed. The sink covers both the follower's supply effect and the
tank's, and needs no new port.

The blend, the string ratio, the sink resistor and n00 were first set by fitting the DAC's operating points
over 3.0/3.3/3.6 V and -40/27/85 C against the need measured at tt, for the codes near 1.0 V, with the
sink drawn out of the foot, and the fit was tilted toward the cold side. That left slow parts 14.2% low at
3.0 V and 85 C. The currents were then refitted against the need measured at all three processes, with
the sink drawn mostly from the string's top and rhigh in its resistor (crossing-trim note), which the
table above gives.

2 Drift at typical process
==========================

The first drift sweep was run with the 400/0.4 um varactor units that the bank had then. It ran the whole VCO on the schematic at
tt and code 8, the code that the trim bench chose at
tt, at Vcnt1 = VDD - 1.0 V (benches/sweeps/drift_sweep.py --code 8, started at 06:15 UTC on 2026-12-25,
111 ns from enable, 3 workers, about 5 minutes). The results are given in the following table.

=============  ==========  ===========  ===========
VDD, temp      A (V)       Deviation    Vcnt2 (V)
=============  ==========  ===========  ===========
3.3 V, 27 C    1.0285      0            2.2143
3.0 V, -40 C   1.0225      -0.58%       2.1644
3.0 V, 27 C    1.0170      -1.12%       2.2500
3.0 V, 85 C    0.9742      -5.28%       2.3287
3.6 V, -40 C   0.9975      -3.01%       2.0917
3.6 V, 27 C    1.0224      -0.59%       2.1774
3.6 V, 85 C    1.0055      -2.23%       2.2565
=============  ==========  ===========  ===========

The same sweep at code 7 (0.9913 V at 3.3 V, 27 C, started at 05:40 UTC) gave -0.50%, -1.00%, -5.39%,
-3.60%, -0.81% and -2.56% in the same order. The first circuit gave +14.3%, -34.4%, +25.7% and -17.8% at
the four outer points. The drift budget of 4% is met at five of the six points away from the trimming
point and missed at 3.0 V and 85 C.

The sweep was repeated on the drawn core: the 200/0.4 um varactor units, the 164 um pair, the detector
without its start boost and the EN_HV decoupling, with the pair and the follower extracted as the sign-off
simulates them (make sweep-drift, code 6, the trimmed code at tt, started at 17:12 UTC on 2026-12-25). The
results are given in the following table.

=============  ==========  ===========  ===========
VDD, temp      A (V)       Deviation    Vcnt2 (V)
=============  ==========  ===========  ===========
3.3 V, 27 C    1.0011      0            2.1714
3.0 V, -40 C   1.0017      +0.06%       2.1299
3.0 V, 27 C    0.9801      -2.09%       2.2075
3.0 V, 85 C    0.9264      -7.46%       2.2788
3.6 V, -40 C   0.9925      -0.86%       2.0564
3.6 V, 27 C    1.0022      +0.11%       2.1341
3.6 V, 85 C    0.9766      -2.44%       2.2058
=============  ==========  ===========  ===========

The drift is within 4% at five of the six points and -7.46% at 3.0 V and 85 C, worse than with the
400 um units (-5.28%). The cause was not isolated. The 200 um units' tank has the lower Rp (192 against
207 ohm at tt), so the core needs more current for 1.0 V, and the same shortfall of the DAC's temperature
slope would then be a larger share of it.

The sweep was run again on the DAC as it stands, reworked for the crossings (crossing-trim note), at
code 5, the code that the tester picks at tt on the sign-off's netlist (make sweep-drift DRIFT_CODE=5, with
the pair and the follower extracted, started at 10:58 UTC on 2026-12-26). The results are given in the
following table.

=============  ==========  ===========  ===========
VDD, temp      A (V)       Deviation    Vcnt2 (V)
=============  ==========  ===========  ===========
3.3 V, 27 C    0.9907      0            2.1660
3.0 V, -40 C   0.9897      -0.10%       2.1248
3.0 V, 27 C    0.9782      -1.26%       2.2064
3.0 V, 85 C    0.9387      -5.25%       2.2861
3.6 V, -40 C   0.9794      -1.14%       2.0513
3.6 V, 27 C    0.9865      -0.43%       2.1263
3.6 V, 85 C    0.9673      -2.37%       2.2005
=============  ==========  ===========  ===========

The drift is within 4% at five of the six points and -5.25% at 3.0 V and 85 C, against -7.46% before the
rework (amplitude_drift, pending). The rework's fit holds the trimmed amplitude within 10% at every
crossing of all three processes (crossings note, section 5), and shares the need's curvature with
temperature between them, so typical parts keep some of the hot, low-supply shortfall.

3 Trim at the corners
=====================

The figures in this section come from the 400 um units, like the sweep. With the 200/0.4 um units and
the drawn core's wiring, `signoff sim signoff/kustun.toml trim` at ss_cold and ff_hot (started at 06:24
UTC on 2026-12-25) chose codes 11 and 3 and gave 7.25% and 0.74%, a junction margin of +0.030 V at
ss_cold and a tuning range of 6.29% at ff_hot. The tt figures of that design are those of the CI run
started at 11:48 UTC on 2026-12-25.

The trim bench (benches/trim.py) ran at tt, ss_cold and ff_hot between 05:46 and 06:15 UTC on 2026-12-25,
on the header and netlist that the sign-off had generated for the trim bench at 05:13 UTC (extracted pair,
follower and varactor bank, schematic DAC, detector and buffer), with the current DAC in place of the
earlier one. The results are given in the following table.

==========================  ==========  ==========  ==========
Figure                      tt          ss_cold     ff_hot
==========================  ==========  ==========  ==========
Trimmed code                8           12          4
A at VDD - 1.0 V (V)        1.0037      0.9119      1.0030
amp_error_pct               0.37        8.81        0.30
Untrimmed A, code 8 (V)     1.0037      0.7725      1.1445
Junction margin (V)         0.333       0.025       0.662
Noise at CT (nV/rtHz)       1.68        1.30        2.12
Tuning range (%)            7.29        9.39        5.90
==========================  ==========  ==========  ==========

The first circuit missed amp_trim at ss_cold (16.7%) and ff_hot (12.7%), and the junction row at ss_cold
(-0.079 V). Before the cold-side tilt of section 1, the same bench gave 10.09% at ss_cold and 1.55% at
ff_hot. At ss process the trimmed code's amplitude falls by about 6% from 3.3 V, 27 C to 3.0 V, -40 C,
against 0.5% at tt in the drift sweep, so the drift term of the trim budget is largest there. The tuning range at ff_hot is below the
specification's 6% with the earlier DAC as well (5.94% at its ff_hot code 5 on the same netlist), so it
does not come from the DAC.

4 Failures met during design
============================

Curvature of the need
  The core's need is not linear in temperature: from 27 C it rises 1.17 mV/K toward -40 C and 1.62 mV/K
  toward 85 C at 1.0 V. The three currents are nearly linear, so a fit through the trimming point leaves
  both ends about 2.5% low. The cold side was favoured (section 1).

Supply slope against temperature
  The first sink's slope was set by an rppd resistor and was nearly flat with temperature, while the need
  grows from 0.09 V/V at -40 C to 0.13 V/V at 85 C. That left 3.0 V and 85 C low and 3.6 V and -40 C low
  by turns with any sink value. The sink now has rhigh in its resistor, which raises its slope when hot,
  and draws from the string's top (crossing-trim note).

Mirror headroom
  With the reference mirrors' 7.3 kohm degeneration, the string mirror went into triode at 3.0 V and 85 C
  at code 15 (0.14 V across it). Its degeneration was lowered to 5.2 kohm a branch.

Slow Vcnt2 after power-up
  The single-section gate filter (200 kohm, about 55 pF) settled Vcnt2 to 2 mV in about 100 us. A ladder of
  100 kohm and 40 kohm still settled in about 7 us per time constant, because the first resistor charges
  both capacitors. The filter is now 20 kohm with 27 pF, then 80 kohm with 13.5 pF and the mirror's gate,
  a dominant time constant of about 3 us. Vcnt2 is within 2 mV 22 to 29 us after the ramp.

Foot at VSS during power-up
  The supply sink's gate charges faster than the PMOS mirrors' filters, so for the first 10 us after the
  ramp the sink holds the foot and the string at VSS. It does not slow the settling much, since the
  mirrors' filters are the slower path.

Start-up band of the constant-gm loop
  A 1% band on BN, the constant-gm diode's voltage, is about 20% of its current near weak inversion. The
  reference bench uses a 0.5 mV band on BN, about 1% of current.

5 Open points
=============

The fixed-code drift at tt misses the 4% budget at 3.0 V and 85 C (-5.25% on the drawn core at code 5,
section 2). The need's temperature curvature is not followed by the DAC's nearly linear currents, and the
fit balances it over all three processes. The crossing survey (crossings note, section 5) gives the
trimmed amplitude at every crossing of typical, slow and fast MOS.
