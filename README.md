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

The DAC holds a fixed code's amplitude over supply, temperature and process. A mirror of a constant-gm
copy feeds the string's top, so each tap's drop above the replica foot grows with temperature as the core's
need does, and the foot is fed by the string current and a blend of both references. A supply sink of
(VDD - VGS) / 4.4 kohm, rppd and rhigh in series, draws mostly from the string's top, so each tap falls with
VDD in proportion to its drop above the foot, and more when hot. It offsets the follower's channel-length
modulation and the tank's loss at the higher Vcnt1 (doc/notes/amplitude_temperature.rst and
doc/notes/crossing_trim.rst).

### 1.1 Drawn core

The pair, the follower and the varactor bank are drawn by short KLayout scripts in layout/ from the kit's
PCells, and layout/kustun_core.py places them with the symmetric TopMetal2 tank route. The figure below is
made by layout/plot_core.py from the built GDS.

![Drawn core](doc/figures/core_layout.png)

The drawn blocks are listed in the following table, with their own configurations, which hold DRC, LVS,
the extraction (capacitance only) and one row on the block alone.

| Block | Size (um) | Matching | Configuration and row |
|---|---|---|---|
| kustun_pair | 32.6 x 25.0 | 8 units of 2 fingers, ABBABAAB, dummies at both ends, TN drawn as TP turned 180 degrees | signoff/kustun_pair.toml, negative conductance at 5 mA |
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

The figures below come from the CI run on a clean clone started at 15:53 UTC on 2026-12-26, on commit
c61fe18 (`.ci/run`, which ran `make check`, with an empty HOME on this 8-core machine). Every figure of the
main configuration is from the whole VCO with the pair and the follower extracted (capacitance only) and
the DAC, detector, buffer and varactor bank schematic, the bank with its drawn wiring as estimated loads
(section 1.1), except the rows marked as the model's. signoff prints such a figure as "on the schematic",
since part of the circuit is. The main run ended `SIGNOFF OPEN`, so every row that failed stands in
signoff/pending. The trimmed codes and the amplitudes at a fixed code are those of the extracted pair and
follower. Their schematic netlists, one device a finger, give a lower amplitude at a fixed code and trim to
higher codes (7, 12 and 4 at typical, slow and fast MOS against 5, 11 and 2 extracted, in the crossing
survey of doc/notes/crossings.rst, section 5). The specification's rows are given in the following table,
at mid Vcnt1 (VDD - 1.0 V) unless stated. The datasheet gives the same figures with the rest of the run.

| Row | Limit | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 85 C) | Status |
|---|---|---|---|---|---|
| Frequency, mid code | 2.318 to 2.562 GHz at tt, 2.196 to 2.684 GHz | 2.4698 GHz | 2.3844 GHz | 2.5468 GHz | met |
| Swing at the divider input, mid code | at least 0.3 V | 0.824 V | 0.647 V | 0.879 V | met |
| Power at 3.3 V, mid code | at most 65 mW | 41.4 mW |  |  | met |
| Standby current from VDD, EN low (own row) | reported | 1.68 mA | 1.31 mA | 2.13 mA | reported |
| EN_HV above VDD over the run (own row) | -50 to 20 mV | 12.0 mV | 10.2 mV | 10.0 mV | met |
| Start-up to 90%, lowest code | at most 200 ns | 27.7 ns | 33.8 ns | 24.8 ns | met |
| Start-up to 90%, highest code | at most 200 ns | 19.3 ns | 22.4 ns | 18.6 ns | met |
| Start-up to 90%, lowest code, Vcnt1 = VDD - 1.7 V (own row) | at most 200 ns | 34.9 ns | 56.3 ns | 29.2 ns | met |
| Lowest code's amplitude at 150 ns, Vcnt1 = VDD - 1.7 V (own row) | at least 0.2 V | 0.644 V | 0.377 V | 0.805 V | met |
| Weakest code's amplitude | at least 0.2 V | 0.8307 V | 0.5925 V | 0.9237 V | met |
| Reference after a 1 us VDD ramp | at most 5 us | 0.218 us | 0.214 us | 0.216 us | met |
| Reference from zero current (own row) | at most 5 us | 0.445 us | 0.571 us | 0.399 us | met |
| Vcnt2 within 2 mV after the ramp (own row) | at most 40 us | 27.1 us | 31.2 us | 23.5 us | met |
| Code write to Vcnt2 within a quarter step (own row) | at most 4 us | 2.31 us | 2.66 us | 1.99 us | met |
| Detector reading at 110 ns against 1 us (own rows) | at most 0.5% | 0.005% | 0.011%, and 0.001% at 3.3 V, 27 C | 0.006%, and 0.005% at 3.3 V, 27 C | met |
| Trimmed code |  | 5 | 11 | 2 |  |
| Amplitude error after trim | at most 10% | 0.94% | 3.80% | 2.21% | met |
| Amplitude error after trim, 10 mismatch samples | at most 10% | 0.00 to 1.52% (10 samples) | | | met |
| Target within the code range (own rows) | 0 | 0, and 0 in every sample | 0 | 0 | met |
| Amplitude at mid code before trim | reported | 1.0718 V | 0.9136 V | 1.1365 V | 1.0338 to 1.1115 V over 10 samples at tt |
| Current-limited regime | at least 0.5 | 0.942 | 1.019 | 0.854 | met |
| Junction margin, trimmed | at least 0 V | 0.340 V | 0.014 V | 0.674 V | met |
| HD3, trimmed, worst over Vcnt1 | at most -30 dBc | -49.4 dBc | -48.3 dBc | -45.3 dBc | met |
| Tuning range from Vcnt1 | at least 6% | 7.62% | 9.70% | 6.20% | met |
| f at VDD - 1.7 V / VDD - 0.3 V | | 2.3644 / 2.5518 GHz | 2.2480 / 2.4771 GHz | 2.4664 / 2.6242 GHz | |
| Band offset | reported | | -79.2 MHz | 103.5 MHz | |
| Phase noise at 1 MHz, Leeson estimate, worst over Vcnt1 | at most -115 dBc/Hz | -124.41 dBc/Hz | -124.68 dBc/Hz | -123.72 dBc/Hz | met |
| Phase noise at typical (stretch) | at most -120 dBc/Hz | -124.41 dBc/Hz |  |  | met |
| Model agreement (model against transistors) | at most 1% | 0.77% |  |  | met |
| Model amplitude at mid code (own row, model) | 0.9 to 1.1 V | 1.027 V |  |  | met |
| Model tuning range at mid code (model, reported) | | 7.24% | 9.24% | 6.06% | reported |
| Extracted tank wiring (reported) | | 514 fF on TP (68 fF extracted in the pair and follower, 446 fF of estimated loads from the bank's and the route's extractions), 10 fF more than on TN | | | reported |

Band coverage is judged at typical process and the tester's code (5) over supply and temperature, as given
in the following table. band_low is out of reach once the amplitude is held for amp_trim (three attempts
in doc/attempts/band_low_1.rst to band_low_3.rst, design review Y1), and stays printed as unmet.

| VDD, temp | f at VDD - 1.7 V (at most 2.400 GHz) | f at VDD - 0.3 V (at least 2.4835 GHz) | Junction margin (own row, at least 0 V) |
|---|---|---|---|
| 3.0 V, -40 C | 2.3304 GHz | 2.5402 GHz | 0.086 V |
| 3.0 V, 85 C | 2.2571 GHz | 2.5001 GHz | 0.040 V |
| 3.6 V, -40 C | 2.4447 GHz, missed | 2.5985 GHz | 0.682 V |
| 3.6 V, 85 C | 2.3936 GHz | 2.5631 GHz | 0.614 V |

The phase-noise estimate takes its three inputs from the same run. At tt and the lowest Vcnt1 the
amplitude is 0.814 V, the loaded tank has Rp = 191.6 ohm and QL = 6.29, and the device noise factor from
.noise at the switching bias is 2.13. The Vcnt2 noise term, with 1.76 nV/rtHz at CT (1.37 and 2.25 nV/rtHz
at ss_cold and ff_hot, against the 4 nV/rtHz budget), adds -134.2 dBc/Hz, for a sum of -124.0 dBc/Hz. The
amplitude at the trimmed code is 17.9% lower at the lowest Vcnt1 and 10.5% higher at the highest, at tt.

The two planted circuit faults were caught in the same run: a follower drawn at the pair's beta fails the
model's amplitude row, and a DAC filter enlarged to 675 pF fails the code-settle row (signoff/kustun.toml,
tests/faults).

The other configurations gave the results in the following table.

| Configuration | DRC | LVS | Own rows | Verdict |
|---|---|---|---|---|
| kustun_pair | no violation | match | negative conductance at 5 mA: 7.31 / 8.01 / 6.64 mS against 6.6 mS at every corner, 6.83 mS at tt and 7.69 mS at ss_cold | SIGNOFF PASS |
| kustun_follower | no violation | match | CT resistance at 3 and 9 mA within 30 to 100 ohm (44.4 to 63.1 ohm) | SIGNOFF PASS |
| kustun_varactor | no violation | match | capacitance ratio 1.150 at ff_hot against 1.153 on the faulty extraction (tool item), planted layout fault caught by LVS | SIGNOFF OPEN |
| kustun_core | no violation | match | TP/TN route imbalance 1.65% within 2% | SIGNOFF PASS |
| kustun_crossings | | | at slow MOS, 3.0 V, 85 C (ss_3v0_hot) and typical MOS with worst-case passives there (tw_3v0_hot): code 0 starts in 64.0 and 39.3 ns and code 15 in 26.4 and 21.9 ns at Vcnt1 = VDD - 1.0 V; code 0 at VDD - 1.7 V does not start at ss_3v0_hot (0 V at 150 ns, out of reach, pending) and starts in 102.1 ns with 0.349 V at tw_3v0_hot; the tester's code 11 gives 6.91% low at ss_3v0_hot; EN_HV 10.44 mV above VDD at ss, 3.6 V, -40 C; at fast MOS, 3.6 V, -40 C (ff_3v6_cold) the tuning range at the tester's code 2 is 5.495% against 6% (out of reach, pending) | SIGNOFF OPEN |
| kustun_schematic | | | on schematic transistors at ss_3v0_hot: the tester's code 12 gives 7.87% low; code 0 at VDD - 1.7 V does not start (0 V at 150 ns, out of reach, pending); before trim the mid code gives 0.9954 to 1.0735 V over 10 mismatch samples at tt (reported) | SIGNOFF OPEN |

The crossing survey (`make sweep-crossings`, doc/notes/crossings.rst, section 5) gives the trimmed
amplitude of a nominal part within 10% at every crossing of typical, slow and fast MOS with their paired
passives, at worst 6.91% low extracted and 7.87% low on schematic transistors at slow MOS, 3.0 V and 85 C.
The tuning range from Vcnt1 misses the specification's 6% at fast MOS and 3.6 V: 5.50% at -40 C and
5.84% at 27 C at the tester's code (doc/notes/crossings.rst, section 6). It is out of reach with this
bank after three attempts (doc/attempts/crossing_tuning_1.rst to crossing_tuning_3.rst) and stands in
signoff/pending.

The whole CI run took 1671 s of wall time and 8314 s of CPU (8229 s user and 85 s system,
every child process included, as .ci/run prints it), against 30 minutes and 10,000 core-seconds. That is over
this project's own bound of 7,000 core-seconds, which keeps room for a machine 40% slower, because the
machine ran slowly during the run: the unchanged model bench took 266 s, against 198 s in the CI run
started at 14:56 UTC (commit b3e31ed) and 157 s in the run of 2026-12-25, and several benches' wall time
exceeded their CPU time (function 315 s of wall for 209 s of CPU), so the processes were waiting for the
host. The same benches, with only a change of helpers since, used 6397 s in that 14:56 UTC run (1148 s of
wall) and 6398 s in the one started at 15:25 UTC (commit 0b524cc), both within the bound, with the same
figures as this run. The tester's reads, the codes bench and the spread before trim run at reltol 1e-3
(benches/vco_deck.py); the CI run started at 14:14 UTC on the same circuit, with those runs at 1e-4, used
8077 s. The crossing configuration's fast corner takes one trim run, and its slow and fast corners share
the main configuration's tester reads. The configurations run one after another, each with
`signoff run -j 8`, and every command bench runs its own simulations one at a time inside signoff, so no
more simulations ran at once than the 8 cores. The main configuration took 1130 s. The wall and CPU time of
each bench and check in that run are given in the following table (`make pending`: wall times from each
run's files, CPU from benches/cpu_monitor.py, which sampled every process working in a sign-off folder,
8176 s in all). The
CPU of extraction, DRC, LVS and the planted faults is listed under the check named.

| Configuration | Bench or check | Runs | Longest run (s) | Sum of runs (s) | CPU (s) |
|---|---|---|---|---|---|
| kustun | cells (extracted netlists) |  |  |  | 1 |
| kustun | code_step | 3 | 66 | 171 | 158 |
| kustun | codes | 3 | 431 | 1266 | 1106 |
| kustun | detector | 5 | 50 | 245 | 220 |
| kustun | faults (2 planted faults) |  |  |  | 176 |
| kustun | function | 3 | 108 | 315 | 209 |
| kustun | model | 1 | 289 | 289 | 266 |
| kustun | model_tank | 3 | 23 | 62 | 51 |
| kustun | parasitics | 1 | 0 | 0 | 0 |
| kustun | reference | 3 | 165 | 456 | 359 |
| kustun | startup | 3 | 285 | 832 | 658 |
| kustun | trim | 17 | 451 | 4046 | 3630 |
| kustun_core | cells (extracted netlists) |  |  |  | 22 |
| kustun_core | core_route | 3 | 0 | 0 | 0 |
| kustun_core | extraction, DRC, LVS |  |  |  | 44 |
| kustun_crossings | cells (extracted netlists) |  |  |  | 1 |
| kustun_crossings | function | 1 | 69 | 69 | 65 |
| kustun_crossings | startup | 2 | 196 | 375 | 365 |
| kustun_crossings | trim | 2 | 194 | 236 | 229 |
| kustun_follower | cells (extracted netlists) |  |  |  | 1 |
| kustun_follower | extraction, DRC, LVS |  |  |  | 17 |
| kustun_follower | follower_ct | 6 | 1 | 4 | 2 |
| kustun_pair | cells (extracted netlists) |  |  |  | 0 |
| kustun_pair | extraction, DRC, LVS |  |  |  | 17 |
| kustun_pair | pair_conductance | 3 | 0 | 1 | 1 |
| kustun_schematic | startup | 1 | 49 | 49 | 46 |
| kustun_schematic | trim | 1 | 199 | 199 | 196 |
| kustun_schematic | untrimmed | 10 | 27 | 248 | 235 |
| kustun_varactor | cells (extracted netlists) |  |  |  | 21 |
| kustun_varactor | extraction, DRC, LVS |  |  |  | 41 |
| kustun_varactor | planted layout fault |  |  |  | 23 |
| kustun_varactor | varactor_cv | 3 | 0 | 1 | 1 |

The longest runs are a trim run (451 s of its 60-minute time-out) and a corner of the codes bench (431 s of
60 minutes), each well inside a third of its time-out.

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
at typical process), `make sweep-detector` (the whole VCO's detector reading 110 ns and 1 us after EN at
each corner's trimmed code, from which the tester's target reading comes) and `make sweep-crossings` (the
tester's trim at 3.3 V and 27 C on typical, slow and fast MOS, then the trimmed amplitude, the junction
margin and the lowest code's start at every crossing of supply and temperature, extracted and on schematic
transistors). The last three run on the sign-off's netlist, which a sign-off run of the trim or model_tank
bench leaves.

The sign-off runs six configurations, one after another. signoff/kustun.toml (kind models) holds every
locked row on the whole VCO and the model, and the two planted circuit faults. signoff/kustun_pair.toml,
kustun_follower.toml, kustun_varactor.toml and kustun_core.toml (kind analog) hold each drawn block's DRC,
LVS, extraction and own row. signoff/kustun_crossings.toml holds the start-up rows, the lowest code at the
bottom of the Vcnt1 span and the trimmed amplitude at the hot, low-supply crossings of the specification's
ranges, and signoff/kustun_schematic.toml holds the trimmed amplitude, the lowest code at the bottom of the
Vcnt1 span and the spread before trim over 10 mismatch samples on schematic transistors, which the
specification names for the trim row.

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
- doc/notes/crossings.rst: every block's shortest bench at seven crossings of the specification's ranges, and the
  tester's trim and the lowest code at every crossing of supply, temperature and process.
- doc/notes/crossing_trim.rst: the DAC's rework for the trimmed amplitude at every crossing.
- doc/notes/tank_straps.rst: the tank wires' series resistance and current density, by hand.
- doc/notes/amplitude_temperature.rst: the DAC's three currents and the drift sweep.
