# Kustun

Kustun is a 2.44 GHz LC-tank VCO hard macro in IHP SG13G2 for a 2.4 GHz ISM-band transceiver. An NMOS
cross-coupled pair drives a centre-tapped 2 nH coil and a bank of p+/n-well junction varactors. It is tuned
twice: Vcnt1 sets the junctions' reverse bias and moves the frequency, and Vcnt2 drives an NMOS source
follower on the coil's centre tap, which sets both the tank's common mode and the core current, so the
amplitude is trimmed apart from tuning. Vcnt2 comes from a 4-bit trim DAC. A peak detector and a replica
on the centre tap let a production tester pick the code, and a source-follower buffer drives the input of
a divider. Every device is sg13_hv, on VDD = 3.0 to 3.6 V from -40 to 85 C. The datasheet is
doc/datasheet.rst, and a Verilog-A model of the whole oscillator is model/kustun_vco.va.

## 1 Block diagram

```
              VDD
               |
  TRIM[3:0] -> kustun_dac --Vcnt2--> kustun_follower --20 ohm--enable--+ CT
  EN -------> (level shifters)                                         |
                                                          coil 2 x 1 nH, Q 10 (model)
                                                           TP ---------+--------- TN
                                                            |-- kustun_varactor --|<- VCNT1
                                                            |-- kustun_pair ------|
                                                            |-- kustun_buffer ----|--> OUTP, OUTN
                                                            |-- kustun_detector --|--> DET, REP
                                                     CT -> replica follower
```

The blocks are listed in the following table. Each is one hand-written SPICE subcircuit in spice/.

| Block | Ports | Contents |
|---|---|---|
| kustun_pair | TP TN VSS | two sg13_hv_nmos of 164/0.45 um, drawn |
| kustun_follower | VDD VCNT2 CT EN_HV VSS | 320/0.45 um follower, 20 ohm rppd, NMOS enable switch, drawn |
| kustun_varactor | TP TN VCNT1 | 16 sg13_hv_pmos units of 200/0.4 um with 1.37 um diffusions as p+/n-well junctions, ABBA BAAB BAAB ABBA, 4 dummies, drawn |
| kustun_dac | VDD VDDD VSS TRIM0..TRIM3 EN VCNT2 EN_HV ENB_HV | VGS/rppd and constant-gm references with start-up, a constant-gm string current, a blended foot feed and a supply sink, rppd string on a replica foot, switch tree, 300 pF filter, level shifters |
| kustun_detector | VDD VSS TP TN CT EN_HV ENB_HV DET REP | PMOS peak followers on a hold capacitor, matched replica on CT |
| kustun_buffer | VDD VSS TP TN EN_HV ENB_HV OUTP OUTN | differential PMOS source followers |
| kustun_coil | TP TN CT | lumped coil model, outside the macro |
| kustun_core | TP TN CT VCNT1 VCNT2 EN_HV VDD VSS | the drawn core: pair, follower and varactor bank with the tank route |
| kustun_vco | VDD VDDD VSS VCNT1 TRIM0..TRIM3 EN OUTP OUTN DET REP | top cell with estimated wire loads |

The DAC holds a fixed code's amplitude over supply and temperature. The constant-gm string current sets
the drop of each tap above the replica foot with the slope that the core needs, the foot is fed by a blend
of both references, and a sink of (VDD - VGS) / 2 kohm pulls every tap down about 0.12 V per volt of
supply, which offsets the follower's channel-length modulation and the tank's loss at the higher Vcnt1
(doc/notes/amplitude_temperature.rst).

### 1.1 Drawn core

The pair, the follower and the varactor bank are drawn by short KLayout scripts in layout/ from the kit's
PCells, and layout/kustun_core.py places them with the symmetric TopMetal2 tank route. The figure below is
made by layout/plot_core.py from the built GDS.

![Drawn core](doc/figures/core_layout.png)

The drawn blocks are listed in the following table, with their own configurations, which hold DRC, LVS,
the extraction (capacitance only) and one row on the block alone.

| Block | Size (um) | Matching | Configuration and row |
|---|---|---|---|
| kustun_pair | 32.1 x 25.0 | 8 units of 2 fingers, ABBABAAB, dummies at both ends, TN drawn as TP turned 180 degrees | signoff/kustun_pair.toml, negative conductance at 5 mA |
| kustun_follower | 37.1 x 63.3 | follower, source resistor and enable switch stacked on the current path | signoff/kustun_follower.toml, CT resistance at 3 and 9 mA |
| kustun_varactor | 129.4 x 210.3 | one line of 20 strips, ntap1 between strips, fed at four heights from TopMetal2 bars | signoff/kustun_varactor.toml, capacitance ratio over Vcnt1, and the planted layout fault |
| kustun_core | 169.4 x 305.7 | TP and TN mirrored about the core's axis, coil ports on one edge | signoff/kustun_core.toml, TP/TN route imbalance |

In the main configuration the pair and the follower are simulated as extracted. The varactor bank stays
schematic, because Magic's extraction through signoff gives each net's source-side diffusion to one unit
and none to the others (a tool item in signoff/pending). Its extracted wiring is added to kustun_vco as
estimated loads, and layout/varactor_areas.py measures every drawn diffusion against the netlist's areas
and perimeters. layout/own_rules.py measures LU.b and the wide-metal spacing rules on each drawn block,
beside the kit's deck that signoff runs. Hand estimates of the tank wires' series resistance are in
doc/notes/tank_straps.rst and the design review (W8).

## 2 Results

The figures below come from the CI run on a clean clone started at 11:48 UTC on 2026-12-25, on commit
4a7a278 (`.ci/run`, which ran `make check`). Every figure of the main configuration is from the whole VCO
with the pair and the follower extracted (capacitance only) and the DAC, detector, buffer and varactor bank
schematic, the bank with its drawn wiring as estimated loads (section 1.1), except the three rows marked
as the model's. signoff prints such a figure as "on the schematic", since part of the circuit is. The main
run ended `SIGNOFF OPEN`, so every row that failed stands in signoff/pending. The specification's rows are
given in the following table, at mid Vcnt1 (VDD - 1.0 V) unless stated. The datasheet gives the same
figures with the rest of the run.

| Row | Limit | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 85 C) | Status |
|---|---|---|---|---|---|
| Frequency, mid code | 2.318 to 2.562 GHz at tt, 2.196 to 2.684 GHz | 2.4824 GHz | 2.3932 GHz | 2.5578 GHz | met |
| Swing at the divider input, mid code | at least 0.3 V | 0.799 V | 0.580 V | 0.898 V | met |
| Power at 3.3 V, mid code | at most 65 mW | 44.0 mW | | | met |
| Standby current from VDD, EN low (own row) | reported | 2.66 mA | 2.23 mA | 3.15 mA | reported |
| Start-up to 90%, lowest code | at most 200 ns | 22.2 ns | 45.5 ns | 17.5 ns | met |
| Start-up to 90%, highest code | at most 200 ns | 10.5 ns | 17.6 ns | 8.9 ns | met |
| Weakest code's amplitude | at least 0.2 V | 0.760 V | 0.511 V | 0.907 V | met |
| Reference after a 1 us VDD ramp | at most 5 us | 0.218 us | 0.215 us | 0.216 us | met |
| Reference from zero current (own row) | at most 5 us | 0.447 us | 0.575 us | 0.401 us | met |
| Vcnt2 within 2 mV after the ramp (own row) | at most 40 us | 25.6 us | 29.1 us | 22.3 us | met |
| Code write to Vcnt2 within a quarter step (own row) | at most 4 us | 2.02 us | 2.30 us | 1.75 us | met |
| Trimmed code | | 7 | 11 | 3 | |
| Amplitude error after trim | at most 10% | 0.35% | 7.20% | 0.71% | met |
| Amplitude error after trim, 10 mismatch samples | at most 10% | 0.19 to 1.81% | | | met |
| Target within the code range (own rows) | 0 | 0, and 0 in every sample | 0 | 0 | met |
| Amplitude at mid code before trim | reported | 1.040 V | 0.838 V | 1.157 V | 1.004 to 1.075 V over 10 samples at tt |
| Current-limited regime | at least 0.5 | 0.960 | 1.016 | 0.880 | met |
| Junction margin, trimmed | at least 0 V | 0.337 V | 0.028 V | 0.670 V | met |
| HD3, trimmed, worst over Vcnt1 | at most -30 dBc | -44.5 dBc | -44.5 dBc | -43.2 dBc | met |
| Tuning range from Vcnt1 | at least 6% | 7.75% | 9.96% | 6.28% | met |
| f at VDD - 1.7 V / VDD - 0.3 V | | 2.3701 / 2.5613 GHz | 2.2505 / 2.4866 GHz | 2.4744 / 2.6347 GHz | |
| Band offset | reported | | -73.2 MHz | 112.8 MHz | |
| Phase noise at 1 MHz, Leeson estimate, worst over Vcnt1 | at most -115 dBc/Hz | -124.5 dBc/Hz | -124.3 dBc/Hz | -123.8 dBc/Hz | met |
| Phase noise at typical (stretch) | at most -120 dBc/Hz | -124.5 dBc/Hz | | | met |
| Model agreement (model against transistors) | at most 1% | 0.80% | | | met |
| Model amplitude at mid code (own row, model) | 0.9 to 1.1 V | 1.028 V | | | met |
| Model tuning range at mid code (model, reported) | | 7.33% | 9.38% | 6.15% | reported |
| Extracted tank wiring (reported) | | 513 fF on TP (67 fF extracted in the pair and follower, 446 fF of estimated loads from the bank's and the route's extractions), 10 fF more than on TN | | | reported |

Band coverage is judged at typical process and the tester's code (7) over supply and temperature, as given
in the following table. band_low is out of reach once the amplitude is held for amp_trim (three attempts
in doc/attempts/band_low_1.rst to band_low_3.rst, design review Y1), and stays printed as unmet.

| VDD, temp | f at VDD - 1.7 V (at most 2.400 GHz) | f at VDD - 0.3 V (at least 2.4835 GHz) | Junction margin (own row, at least 0 V) |
|---|---|---|---|
| 3.0 V, -40 C | 2.3355 GHz | 2.5503 GHz | 0.091 V |
| 3.0 V, 85 C | 2.2600 GHz | 2.5089 GHz | 0.042 V |
| 3.6 V, -40 C | 2.4531 GHz, missed | 2.6099 GHz | 0.687 V |
| 3.6 V, 85 C | 2.3995 GHz | 2.5722 GHz | 0.603 V |

The phase-noise estimate takes its three inputs from the same run. At tt and the lowest Vcnt1 the
amplitude is 0.825 V, the loaded tank has Rp = 192 ohm and QL = 6.28, and the device noise factor from
.noise at the switching bias is 2.16. The Vcnt2 noise term, with 1.68 nV/rtHz at CT, adds -134.5 dBc/Hz,
for a sum of -124.1 dBc/Hz. The amplitude at the trimmed code is 17.8% lower at the lowest Vcnt1 and 10.6%
higher at the highest, at tt.

The two planted circuit faults were caught in the same run: a follower drawn at the pair's beta fails the
model's amplitude row, and a DAC filter enlarged to 675 pF fails the code-settle row (signoff/kustun.toml,
tests/faults).

The drawn blocks' own configurations gave the results in the following table.

| Configuration | DRC | LVS | Own row | Verdict |
|---|---|---|---|---|
| kustun_pair | no violation | match | negative conductance at 5 mA: 7.23 / 7.92 / 6.57 mS against 6.6 mS, open | SIGNOFF OPEN |
| kustun_follower | no violation | match | CT resistance at 3 and 9 mA within 30 to 100 ohm | SIGNOFF PASS |
| kustun_varactor | no violation | match | capacitance ratio 1.150 at ff_hot against 1.153 on the faulty extraction (tool item), planted layout fault caught by LVS | SIGNOFF OPEN |
| kustun_core | no violation | match | TP/TN route imbalance within 2% | SIGNOFF PASS |
| kustun_crossings | | | start-up at the two hot, low-supply crossings met | SIGNOFF PASS |

The wall time of each bench in that run is given in the following table. signoff keeps 16 runs of the main
configuration going on the 8 cores, the command benches start up to 4 more runs each, and each block
configuration has two cores, so the times are those of a machine loaded about three times over. The whole
CI run took 1469 s on 8 cores, and the main configuration 1420 s, of which the planted faults took 61 s.
Two later clean-clone CI runs reproduced every value of that run's values.csv: the one started at 12:21 UTC
(commit 3c35737, documents and plots) took 1401 s, and the one started at 12:52 UTC (commit 34c24df, one
model deck shared by the model bench and the records) took 1316 s.

| Configuration | Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|---|
| kustun | code_step | 3 | 155 | 372 |
| kustun | codes | 3 | 320 | 940 |
| kustun | function | 3 | 1223 | 3663 |
| kustun | model | 1 | 98 | 98 |
| kustun | model_tank | 3 | 42 | 110 |
| kustun | parasitics | 1 | 0 | 0 |
| kustun | reference | 3 | 1224 | 3643 |
| kustun | startup | 3 | 1309 | 3923 |
| kustun | trim | 17 | 661 | 7104 |
| kustun_core | core_route | 3 | 1 | 3 |
| kustun_crossings | startup | 2 | 1279 | 2536 |
| kustun_follower | follower_ct | 6 | 426 | 908 |
| kustun_pair | pair_conductance | 3 | 407 | 819 |
| kustun_varactor | varactor_cv | 3 | 12 | 19 |

## 3 Use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # runs the whole VCO at typical and prints its figures
make check    # runs the tests, the own layout-rule checks and the sign-off that CI runs, then prints
              # each bench's wall and CPU time and signoff/pending
```

`make layout` draws the core's GDS into build/gds (never committed) and `make model` compiles the
Verilog-A model into build/model/kustun_vco.osdi. The project needs the EDA tools of the machine image
(ngspice, OpenVAF, KLayout, Magic, Netgen) with the IHP SG13G2 PDK under PDK_ROOT, and the sign-off
command `signoff`, which judges every figure against the specification's limits. `make` builds a Python
venv with NumPy and pytest from PyPI. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failure stands in signoff/pending, which lists what is not met or not built
yet, with its reason.

The tester procedure is `kustun.tester.trim(read, target)`. Its settings (target reading 0.29225 V, the 5 us
wait after a code write, the 1 us wait after EN) are at the top of kustun/tester.py, and the datasheet gives
the procedure as a table of steps. The trim bench (benches/trim.py) runs it on transistors and confirms the
chosen code at every corner.

Longer runs outside CI are make targets, whose results are recorded in doc/notes/ and the datasheet:
`make records` (the model's tuning curve and gain at every code and corner, and its phase-noise estimate
against offset), `make plots RUN=path` (the datasheet's plots from a finished sign-off run and the records,
with matplotlib from PyPI), `make sweep-vcnt2` (amplitude against Vcnt2), `make sweep-band` (band edges
over supply and temperature), `make sweep-drift` (a fixed code's amplitude over supply and temperature
at typical process) and `make sweep-detector` (the whole VCO's detector reading 110 ns and 1 us after EN at
each corner's trimmed code, from which the tester's target reading comes). The last two run on the
sign-off's netlist, which a sign-off run of the trim or model_tank bench leaves.

The sign-off runs five configurations. signoff/kustun.toml (kind models) holds every locked row on the
whole VCO and the model, and the two planted circuit faults. signoff/kustun_pair.toml, kustun_follower.toml,
kustun_varactor.toml and kustun_core.toml (kind analog) hold each drawn block's DRC, LVS, extraction and own
row, and signoff/kustun_crossings.toml holds the start-up rows at the hot, low-supply crossings of the
specification's ranges. The block configurations run beside the main one, on a core each.

## 4 Logic

The IP has no synthesised logic, because the trim pins drive the DAC's level shifters directly and EN
drives its own. The specification's logic items (a self-checking bench around the model, a reset test in
Icarus, the OpenROAD flow and a planted logic fault) therefore have nothing to judge, and none is built.

## 5 Documents

- doc/datasheet.rst: the datasheet, with its plots in doc/figures (made by doc/figures/plot_datasheet.py).
- doc/design_review.rst: faults found in the plan and in later changes, with their fixes and the runs that cover them.
- doc/notes/: one note for each design failure met, with its cause and fix, and the recorded sweeps.
- doc/notes/model.rst: the behavioural model, where its parameters come from and its residual error.
- doc/attempts/: the attempts on each specification row that was missed, with the run and figure of each.
- doc/notes/crossings.rst: every block's shortest bench at seven crossings of the specification's ranges.
- doc/notes/tank_straps.rst: the tank wires' series resistance and current density, by hand.
- doc/notes/amplitude_temperature.rst: the DAC's three currents and the drift sweep.
