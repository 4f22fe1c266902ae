=====================
Kustun design review
=====================

1 Method
========

The plan was reviewed before any circuit was designed, by reading it against the specification and the
locked limits and working concrete cases by hand with the PDK's figures. A second reading of the plan added
two cases. Every change to the architecture after the first circuit goes through the same review, and its
findings are added here. Each finding below gives its failing case, its severity, the fix (or the reason
for none) and the bench or run that covers it. No limit was eased.

2 Findings on the plan
======================

The findings on the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band over supply. The trimmed VCM follows the pair's threshold and not VDD, so at tt, 3.0 V and
       Vcnt1 = 2.7 V the junctions see only 1.9 V of reverse bias. With 1.06 pF of fixed capacitance per
       side the plan's tank reached 2.465 to 2.476 GHz against 2.4835 GHz.
     - fails band_high
     - Fixed capacitance held near 0.8 pF per side and the varactor's fixed part small, tank centred on the
       Vcnt1 window shared by both supplies (1.9 to 2.7 V).
     - trim bench, band_low and band_high at tt over 3.0/3.6 V and -40/85 C
   * - R2
     - Tuning at ff_hot. A 15% fixed part in the varactor tunes only 5.7 to 5.8% with the ff junctions.
     - fails tuning
     - As R1.
     - trim bench, tuning at every corner
   * - R3
     - Amplitude across Vcnt1. The coil's series resistance makes Rp grow as f squared, so a fixed code
       moves about -8% and +6% across the Vcnt1 span, and a code 4% low reads 11% low at the lowest Vcnt1.
     - fails amp_trim if judged over the span
     - The amplitude error is taken at Vcnt1 = VDD - 1.0 V, where the tester trims, and the spread across
       Vcnt1 is printed beside it.
     - trim bench (amp_spread_low_pct, amp_spread_high_pct)
   * - R4
     - Supply-dependent DAC. A string from VDD to the foot makes the step follow VDD, so a part trimmed at
       3.3 V loses 18 to 33% of its amplitude at 3.0 V, and re-reading at each corner hides it.
     - fails amp_trim
     - String fed from a self-biased threshold-referenced current with a start-up path. The tester reads at
       3.3 V and 27 C on the corner's process, and the code is confirmed at the corner's supply and
       temperature.
     - trim bench at ss_cold and ff_hot, reference bench
   * - R5
     - Hard start. A pair of 270 um or more driven from a stiff CT jumps from 0.39 V to 1.2 V between
       adjacent codes at ss_cold, with both states stable, so no code lands near 1.0 V.
     - fails amp_trim
     - Pair of 160 um, and a 20 ohm rppd between the follower's source and CT, copied in the DAC foot.
     - codes bench (largest_step_pct), Vcnt2 sweep note
   * - R6
     - Junction forward bias at ss_cold. VCM near 1.0 V plus A/2 puts the tank peak near 1.5 V against the
       lowest Vcnt1 of 1.3 V. A VCM of 0.78 V would need a pair three times wider, which R1 and R5 rule
       out.
     - fails junction
     - None in the circuit. The pair is sized for the band, and the miss is recorded with its attempts.
     - trim bench, junction at every corner
   * - R7
     - Enable kicks Vcnt2. An enable switch in the follower's drain gives up about 1.5 pC at enable,
       50 mV on a 30 pF filter.
     - margin risk on startup, every_code and reads
     - Enable switch moved between the follower's source resistor and CT, filter of 50 pF or more, each read
       starts from the settled DC point of its code.
     - startup bench (vcnt2_kick_low_mv, vcnt2_kick_high_mv)
   * - R8
     - Ratings at 3.6 V. Level shifters and a PMOS enable switch driven from VSS to VDD see 3.6 V at ff_hot,
       above the 3.3 V VGS maximum.
     - breaks a rating
     - NMOS enable switch, analog devices within 3.3 V, and level-shifter devices at the rating's lengths,
       stated as an exception in the datasheet.
     - function bench at ff_hot
   * - R9
     - CI time. About 220 whole-VCO transients at an unmeasured 60 s each exceed 30 minutes on 8 cores.
     - margin risk
     - Reads and codes run 150 ns after EN, and one whole-VCO transient is timed.
     - CI run time in the README
   * - R10
     - Coil drop in the detector reading. Each coil half drops a few mV at DC, which the CT replica sees
       and the tank followers do not, so REP - DET is offset by about 1% of the target.
     - margin risk
     - The drop is part of the tester's target reading.
     - trim bench
   * - R11
     - Vcnt2 noise through the junction bias. At the lowest Vcnt1, df/dVCM reaches about 250 MHz/V, so
       9 nV/rtHz at CT gives about -118 dBc/Hz at 1 MHz on its own.
     - margin risk
     - Noise at CT held to 4 nV/rtHz at 1 MHz, and its phase-noise term is printed beside the Leeson
       estimate with their sum.
     - trim bench (pn_vcnt2_dbc, pn_total_dbc)
   * - S1
     - Typical parts at 3.0 V forward-bias the junctions too. Trimmed to 1.0 V at 3.0 V and 27 C, the lowest
       Vcnt1 is 1.3 V while the tank peaks near VCM + 0.5 V = 1.38 V. The junction row is judged at tt only
       at 3.3 V, so the low-supply miss would not be seen.
     - fails junction at low supply
     - The trim bench prints junction_margin_v at every supply and temperature of the band rows, and the
       project's configuration holds a junction row at typical over those conditions.
     - trim bench, junction_supply row
   * - S2
     - A fast supply ramp can start the self-biased reference through its own capacitance, so a start-up
       path that is miswired or weak passes the 1 us ramp and the part stays off on a slow board supply.
     - fails function on the board
     - The reference bench also starts a copy from the forced zero-current state with VDD already constant.
     - reference bench (zero_start_us), reference_zero_start row

3 Findings on the first circuit's tank
======================================

Sizing the first circuit showed that the PDK's hv PMOS card places a junction-side well resistance of
5000 l/w ohm, multiplied by the finger count, in series with every source and drain junction. A 100/0.45 um
device with 1200 um2 of junction has a series resistance of 20.6 ohm and a Q of 4.5 at 2.44 GHz. The plan had
assumed that the model has no well resistance. The varactor unit became one 200/0.4 um finger (Q near 13,
0.38 pF of fixed overlap per side), the loaded tank Rp fell to about 175 ohm, and the core needs about 9 mA
for 1.0 V with VCM near 0.94 V. This change was reviewed in the same way as the plan, with hand arithmetic
and single-device runs. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Band at 3.0 V and 85 C. VCM rises with temperature at fixed current (0.914 V at -40 C, 0.980 V at
       85 C) and the unit's capacitance rises 2.3% from -40 to 85 C. With the varactor centred for 2.442 GHz
       at Vcnt1 = 2.3 V, tt, 3.0 V, 85 C and Vcnt1 = 2.7 V reach 2.4755 GHz, 8 MHz short of 2.4835 GHz. The
       window needs f_high(3.0 V, 85 C) / f_low(3.6 V, -40 C) of 1.0348 and the tank gives about 1.036.
     - fails band_high
     - The varactor area is set from the four band crossings, which puts the typical centre near
       2.4445 GHz and leaves a few MHz at each edge. The 400 um unit was first rejected because its window
       ratio is smaller, and was later taken for start-up (section 4, V1).
     - trim bench, band_low and band_high at tt over 3.0/3.6 V and -40/85 C
   * - T2
     - Trimmed amplitude against supply. The amplitude is judged at Vcnt1 = VDD - 1.0 V while VCM does not
       follow VDD, so the junction bias at the judging point moves 0.3 V with the supply. With the low-Q
       units the amplitude at a fixed code falls about 6.8% at 3.0 V and rises 5.2% at 3.6 V. At ss_cold
       the stack (3.5% rounding, 5.3% supply and temperature, 1.5% eta, 1% offset) reaches 11.3%.
     - fails amp_trim at ss_cold in the worst case
     - Open. A wider unit lowers the slope but closes the band window of T1. The trim bench prints the
       error at every corner, and the attempts are recorded if the row is missed.
     - trim bench, amp_trim at ss_cold and ff_hot
   * - T3
     - Start-up at the lowest code. The plan's 10 mS of pair gm at the lowest code came from Rp of 250 ohm.
       With Rp of 175 ohm (157 ohm at the lowest Vcnt1) oscillation needs more than 12.7 mS, so a code 0
       built to the old budget does not start.
     - fails every_code and startup_low
     - Code 0 is set from gm/2 of at least 1.25/Rp at the lowest Vcnt1 and every corner (about 16 mS,
       7 mA DC at tt), and the DAC range is laid upward from there.
     - codes bench at every corner, startup bench
   * - T4
     - Junction forward bias at ss_cold grows. At about 8.5 mA, VCM is near 1.02 V and the tank peaks near
       1.42 V against the lowest Vcnt1 of 1.3 V, a margin of -0.12 V.
     - fails junction
     - None in the circuit beyond raising Rp. The miss is recorded with its attempts.
     - trim bench, junction at ss_cold

4 Findings on the 400 um varactor unit
======================================

The 200 um unit's tank did not start at tt, 3.0 V, 85 C and the lowest Vcnt1, so the unit was widened to
one finger of 400/0.4 um with 0.725 um diffusions (Q near 25). That change was reviewed against the
specification and the plan with whole-VCO transients of the schematic at single conditions, and hand
arithmetic on the band window. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Band at 3.6 V and -40 C. At tt the tester picks code 6, which runs at 2.4191 GHz at the lowest
       Vcnt1 (1.9 V), 19 MHz above 2.400 GHz. Each code up lowers it by only about 3 MHz. The window needs
       f_high(3.0 V, 85 C) / f_low(3.6 V, -40 C) of 1.0348 and the tank gives 1.0332, because the wider
       unit doubles the gate overlap that does not tune (about 0.76 pF a side). This is case T1 again.
     - fails band_low
     - Open. About 0.15 pF less fixed capacitance a side is needed, for example a 300/0.4 um unit with
       its Q near 19, after which the hot, low-supply start must be checked again.
     - trim bench, band_low at tt over 3.0/3.6 V and -40/85 C, band-edge note
   * - V2
     - Trimmed amplitude at ff_hot. The fast part trims to code 5 at 3.3 V and 27 C, and at 3.6 V and
       85 C the same code gives 0.873 V, 12.7% low. The core current falls from 6.00 to 5.23 mA. With
       the higher Rp, 1.0 V needs only about 6 mA, so the same drift of Vcnt2 is a larger share of the
       current.
     - fails amp_trim
     - Open. The DAC's taps need a temperature slope that holds the core current at the trimmed point.
     - trim bench at ff_hot, amplitude-drift note
   * - V3
     - Trimmed amplitude at ss_cold. By the same drift the slow part, trimmed at 3.3 V and 27 C, runs
       11 to 13% high at 3.0 V and -40 C by hand. The trim bench gave 16.7% at code 9.
     - fails amp_trim
     - As V2.
     - trim bench at ss_cold
   * - V4
     - Junction at ss_cold. The trimmed tank peaks at 1.379 V against the lowest Vcnt1 of 1.3 V. The
       wider unit does not change case R6.
     - fails junction
     - None in the circuit, as R6.
     - trim bench at ss_cold, ss_cold junction note

5 Status of the findings
========================

The status of each finding after the sign-off run started at 23:17 UTC on 2026-12-24 (schematic, with
estimated wire loads) is given in the following table. Where a figure differs by corner, the worst is
given with its corner.

.. list-table::
   :header-rows: 1
   :widths: 8 14 50 28

   * - Id
     - Status
     - Figure
     - Source
   * - R1, T1, V1
     - open
     - band_high holds (2.4993 GHz at tt, 3.0 V, 85 C). band_low misses by 19 MHz (2.4191 GHz at tt, 3.6 V,
       -40 C).
     - trim bench, band-edge note
   * - R2
     - met
     - Tuning 6.75% at ff_hot, 8.22% at tt, 10.2% at ss_cold.
     - trim bench
   * - R3
     - printed
     - At tt the trimmed amplitude is 14.3% lower at the lowest Vcnt1 and 8.5% higher at the highest.
     - trim bench
   * - R4, T2, V2, V3
     - open
     - Trimmed error 0.95% at tt, 16.7% at ss_cold (code 9), 12.7% at ff_hot (code 5). The supply part of
       R4 is fixed, the temperature drift of V2 and V3 is not.
     - trim bench, amplitude-drift note
   * - R5
     - met
     - Largest step between codes 6.9% (ss_cold). The Vcnt2 sweep at tt grows smoothly from 1.950 to
       2.450 V.
     - codes bench, Vcnt2 sweep note
   * - R6, T4, V4
     - open
     - Junction margin -0.079 V at ss_cold.
     - trim bench, ss_cold junction note
   * - R7
     - met
     - Vcnt2 moves at most 0.57 mV 150 ns after EN.
     - startup bench
   * - R8
     - open
     - 3.30 V at tt and 3.60 V at ff_hot on the detector's replica current source with EN low, against the
       3.3 V rating.
     - function bench
   * - R9
     - met
     - One whole-VCO transient of 151 ns takes 120 s on one core at tt. The CI time is in the README.
     - function bench, CI
   * - R10
     - met
     - The tester's target includes the coil drop, and the trimmed error at tt is 0.95%.
     - trim bench
   * - R11
     - met
     - CT noise 1.49 nV/rtHz at 1 MHz at tt. Vcnt2 term -135.0 dBc/Hz, Leeson -124.0 dBc/Hz, sum
       -123.7 dBc/Hz at tt.
     - trim bench
   * - S1
     - open
     - Junction margin -0.006 V at tt, 3.0 V, -40 C. The low-supply miss also holds at ss_cold.
     - junction_supply row, band-edge note
   * - S2
     - met
     - From zero current at constant VDD the reference reaches its current in 0.05 to 0.06 us at every
       corner.
     - reference_zero_start row
   * - T3
     - met
     - Weakest code 0.713 V (code 0, ss_cold). Start-up 26.9 ns at the lowest code.
     - codes and startup benches

6 Findings on the change for amplitude drift, junction and band
================================================================

The first circuit's misses (amp_trim, junction, junction_supply, band_low) led to a planned change: a string
current with a designed temperature slope, a cascoded string mirror, a cascode on the follower, a pair of
200 to 240 um and a varactor unit of about 320/0.4 um with wider diffusions. The plan went to one fresh
reviewer with the specification, who worked cases through it with single-block runs (core transients with
Vcnt2 fed through 3 kohm and 50 pF, about 95 DAC operating points, follower DC points and one beta
multiplier) and hand arithmetic. No whole-VCO run, .noise or mismatch run was made in the review. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - For 1.00 V at tt and Vcnt1 = VDD - 1.0 V the core needs Vcnt2 = 2.081, 2.174 and 2.283 V at -40, 27
       and 85 C (+1.6 mV/K), while the DAC gives -0.58 mV/K and its replica foot -0.51 mV/K. With that foot
       the string current would need 0.824 and 1.199 of its 27 C value at -40 and 85 C. The VGS/rppd
       current gives 1.048 and 0.954 and a moderate-inversion beta multiplier 0.878 and 1.139, so no
       positive blend reaches it, and a correction of the string current alone cannot serve every code.
     - fails amp_trim
     - The foot replicates the core at its own operating density and is fed by a current with a designed
       slope, and the steps come from a second current. The reference bench shows the slopes.
     - drift sweep (make sweep-drift), trim bench at ss_cold and ff_hot
   * - X2
     - The string mirror has 168 mV across it at ss, wcs, 3.0 V, -40 C and code 15, and 104 mV at 85 C
       with a 1.25 times hot current. A stacked cascode does not fit.
     - fails every_code and amp_trim at 3.0 V
     - No cascode on the string mirror. The taps move 2 mV over 3.0 to 3.6 V at tt without it.
     - DAC bench at 3.0 V, codes bench at ss_cold
   * - X3
     - A follower cascode with its gate at VDD = 3.0 V leaves 0.40 V across the follower at ss, -40 C and
       code 15, at the triode knee, and the current falls 8.9%. A gate below VDD puts code 15 into triode.
     - margin risk, fails if the gate is below VDD
     - No cascode on the follower. Its supply sensitivity (5.4% of core current over 3.0 to 3.6 V) is
       met in the DAC.
     - drift sweep at 3.0 and 3.6 V, codes bench at ss_cold
   * - X4
     - A 320 um unit saves 0.152 pF a side, a 200 um pair adds 0.138 pF and a 240 um pair 0.275 pF, which
       leaves a band window of 1.0341 or 1.0323 against the 1.0348 needed.
     - fails band_low
     - See Y1, which shows the window out of reach once the amplitude is held.
     - band rows at tt over 3.0/3.6 V and -40/85 C
   * - X5
     - A wider pair with the follower and the foot unchanged breaks the twice-beta follower.
     - breaks the specification
     - Follower and the foot's copies scale with the pair.
     - netlists, DAC bench
   * - X6
     - 1% of Vcnt2 is about 22 mV, about 4% of amplitude, so a power-up wait stated to 1% reads a part
       4% off. Within 2 mV it takes about seven time constants of the gate filter (about 55 pF with the
       mirror's gate), about 100 us.
     - fails reads after that wait
     - The power-up row is Vcnt2 within 2 mV after the ramp, and the datasheet states that wait.
     - reference bench (vcnt2_settle_us), vcnt2_powerup row
   * - X7
     - The trim budget sums to exactly 10%, eta is allowed 2%, and the drift is budgeted at tt only while
       amp_trim is judged at ss_cold and ff_hot.
     - margin risk
     - Drift budgeted at ss and ff too, eta held to 1.5%.
     - trim bench at every corner
   * - X8
     - The trimmed amplitude at ss_cold may be up to 1.1 V, and the junction margin falls about 0.55 V per
       volt of amplitude, so a pair with +21 mV at 1.0 V lands near -34 mV at 1.1 V.
     - margin risk on junction
     - The pair is sized for the top of the trim window where the band allows.
     - junction row at ss_cold, junction_supply row
   * - X9
     - A cascode with its drain on VDD and body on VSS sees 3.6 V at ff_hot, and the enable switch already
       has 3.6 V from gate to body at L = 0.45 um.
     - breaks a rating
     - No cascode (X3). The enable switch stays in the device-ratings item of the pending list.
     - function bench at ff_hot
   * - Y1
     - Holding the amplitude costs the band window. With Vcnt2 set for 1.0 V at VDD - 1.0 V at each
       condition (exploration runs with the DAC replaced by an ideal Vcnt2 source, tt, 160 um pair, 400 um
       units), the lowest Vcnt1 at 3.6 V, -40 C gives 2.4284 GHz at 0.886 V, and the highest Vcnt1 at
       3.0 V, 85 C gives 2.4846 GHz at 1.101 V. The window ratio is 1.0231 against 1.0348. The first
       circuit reached 1.0332 only because its amplitude drift (1.17 V at the first point, 0.78 V at the
       second) moved the varactor's mean capacitance the right way, about 32 MHz/V. A 250/0.4 um unit with
       1.2 um diffusions raises the ratio to 1.0270 and a 200 um pair lowers it to 1.0214.
     - fails band_low or band_high
     - None in the circuit. The amplitude is held for amp_trim, the band is centred so that band_high holds,
       and band_low stays printed as unmet with its attempts.
     - band rows at tt over 3.0/3.6 V and -40/85 C, attempts on band_low

7 Findings on the drawn core
============================

Drawing and extracting the pair, the follower and the varactor bank, and running the whole VCO with the
drawn core's parasitics, gave the findings in the following table. The exploration runs named here replace
the DAC by an ideal Vcnt2 source behind 1 kohm and 300 pF, set at each condition for 1.0 V at
Vcnt1 = VDD - 1.0 V, and add the extracted wiring of the blocks as loads.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The varactor's schematic gave each diffusion a perimeter of W + 2d (401.45 um), while the kit counts
       the gate edge too (2(W + d), as its own default and the extraction do). About 0.23 pF a side of
       sidewall junction was missing, about 60 MHz.
     - fails band_high once drawn
     - ps = pd = 2(W + d) in spice/varactor_units.py, and the bank recentred.
     - layout/varactor_areas.py (drawn area and perimeter of every diffusion), band rows
   * - Z2
     - Magic gives the source-side diffusion of a net to one unit and as = 0 to the other seven, so the
       extracted bank has about 22% less junction area than drawn, and its ratio and Q read low.
     - the extracted bank cannot be simulated
     - None in the circuit. The main configuration keeps the bank's schematic with its extracted wiring as
       estimated loads, the drawn areas are measured by an own script, and the item stands in the pending
       list as a tool row.
     - layout/varactor_areas.py, pending row kustun:tool:varactor_areas
   * - Z3
     - A TopMetal1 strap along every 400 um strip extracted 0.70 pF between TP and TN, about 2.4 pF of fixed
       capacitance a side.
     - fails band and tuning
     - Strips fed at four heights by via stacks under TopMetal2 bars, with no full-length strap. The strap
       resistance is 3.3% of the tank's loss (tank-strap note).
     - parasitics bench (tank_wiring), tank-strap note
   * - Z4
     - The drawn core's wiring adds about 0.12 pF a side to the 0.05 pF budget, and with the kit's edge
       perimeter the fixed share of the tank grows. With a 200 um pair and 400 um units the tuning at
       ff_hot falls to 5.5% (exploration run at ff, bcs, 3.6 V, 85 C), against the 6% row.
     - fails tuning
     - The pair stays at 160 um, and the unit becomes 300/0.4 um, whose smaller overlap raises the tuning.
     - tuning row at every corner

8 Findings after the first circuit, and their status
=====================================================

The review of the landed first circuit found W1 to W8. Their fixes and the runs that cover them are given
in the following table. The figures are from the clean-clone CI run started at 11:48 UTC on 2026-12-25
(commit 4a7a278) unless a note or another run is named; section 10 gives what has changed since.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 28 18

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - W1
     - A fixed code's amplitude fell 3 to 5 mV/K and moved about 10% over 3.0 to 3.6 V, so amp_trim missed
       at ss_cold (16.7%) and ff_hot (12.7%).
     - fails amp_trim
     - Three DAC currents (X1). amp_trim met at every corner. The fixed code's drift at tt is within 4% at
       five of six points and -5.3% at 3.0 V and 85 C (400 um units), listed as amplitude_drift; -7.5% on the
       drawn core (P9).
     - trim bench, make sweep-drift, amplitude-temperature note
   * - W2
     - Junction margin -0.079 V at ss_cold and -0.006 V at tt, 3.0 V, -40 C.
     - fails junction, junction_supply
     - The held amplitude lowers the ss_cold peak. Met at +0.030 V at ss_cold. The pair stays at 160 um
       (Z4).
     - trim bench, junction and junction_supply rows, attempts on junction
   * - W3
     - band_low 2.4191 GHz at tt, 3.6 V, -40 C.
     - fails band_low
     - Out of reach once the amplitude is held (Y1): three attempts recorded, band centred for band_high.
     - band rows, attempts on band_low
   * - W4
     - Code 0 at tt MOS, worst-case passives, 3.0 V, 85 C swung 0.029 V at 150 ns.
     - fails every_code, startup_low off the corners
     - The DAC raises the core current when hot. 47 ns to 90% there. Seven crossings surveyed, the two
       hot, low-supply ones kept as rows.
     - crossings note, signoff/kustun_crossings.toml
   * - W5
     - CI took 2688 s on 8 cores, about three hours on 2 cores.
     - margin risk
     - 8 ps steps where only amplitude is judged, codes at 80 ns side by side, samples judged at VDD - 1.0 V
       alone, the tester's read reused as the tt confirmation, block configurations beside the main one.
     - CI time and each bench's wall time in the README
   * - W6
     - 1,100 of the function bench's 1,176 lines were the typed-out device-voltage check.
     - style
     - The check is in two generated includes, held to their generator by [[rebuilt]]. A missing node
       stops the run.
     - rebuilt check, function bench
   * - W7
     - Vcnt2 took 54 us to 1% and 91 us to 1 mV after a 1 us ramp while reference_startup read 0 us.
     - unstated wait
     - Two-section gate filters. vcnt2_powerup row (2 mV, X6) with a 40 us limit, met at 22 to 30 us.
     - reference bench, vcnt2_powerup row, crossings note
   * - W8
     - A 0.5 um Metal1 strap along a 400 um finger would pull the unit's Q into single figures.
     - hidden loss
     - Strips fed at four heights through stacks to TopMetal2 bars. The straps are 2.4% of the tank's loss,
       the core's route about 3.5% (DC estimate).
     - tank-strap note, core route row

9 Findings on the model, the tester procedure and the datasheet
================================================================

W9 to W11 belong to the work that adds the model, finishes the tester procedure and writes the datasheet.
M1 and M2 were met while the model was made, and C1 when the whole of it first ran in CI. Their fixes and
the runs that cover them are given in the following table, with figures from the clean-clone CI run
started at 11:48 UTC on 2026-12-25 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 28 18

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - W9
     - Every read of the trim bench starts from its code's DC point, so the DAC's settling through its
       300 pF filter after a code write was never simulated. At 300 ns only about half of a step has
       arrived.
     - unstated wait
     - Code-step bench on transistors: the largest carry and the full scale, both ways, with EN high and
       low, at every corner. The slowest step (0000 to 1111, EN high) comes within a quarter of the
       smallest step in 2.02 / 2.30 / 1.75 us at tt / ss_cold / ff_hot. The tester waits 5 us, and the
       code_settle row holds the figure to 4 us.
     - code_step bench, code_settle row, planted fault dac_filter_wait
   * - W10
     - analyse_cycles gave an amplitude for a growing envelope and for a record with a 4 ns gap (1.144 V at
       2.135 GHz for a 1.000 V, 2.440 GHz tone), an out-of-range trim was judged by no row, and readings
       reversed off the search's path passed.
     - wrong figure without error
     - The measurement fails on an envelope whose fitted trend across the window exceeds 2% and on a time
       step over the record's step limit. The trim_in_range rows judge the range flag at every corner and
       sample. The datasheet states what a five-read search cannot see.
     - tests of kustun.measure and kustun.tester, trim_in_range rows
   * - W11
     - With EN low the macro still draws current from VDD, and the level shifters' devices see the full
       supply at ff_hot (R8). Neither had a row or a statement.
     - unstated
     - standby_current is printed at every corner (2.66 / 2.23 / 3.15 mA at tt / ss_cold / ff_hot in the
       CI run started at 11:48 UTC, almost all of it in the DAC, which keeps running for a fast enable).
       The datasheet states it, the rating exception and the power-up wait of W7, each with its reason.
     - function bench, standby_current row, datasheet
   * - M1
     - The model's first cut read 2.2 to 2.3% high across Vcnt1 at tt. Its fixed capacitance came from the
       open-loop tank with the pair split, which drops the drain charge that each device's gate moves,
       about 114 fF of the differential tank.
     - fails model_agreement
     - The fixed capacitance is taken from the tank with its pair cross-coupled and only the loss from the
       split one. The error is 0.41 to 0.80% at tt, within the 1% limit and short of the 0.5% aimed at
       (model note, residual error).
     - model bench, model_agreement row
   * - M2
     - The model's loss was one conductance taken at mid Vcnt1, while the bank's series resistance carries
       most of the tank's loss besides the coil and falls with Vcnt1, so the model's amplitude was flatter
       than the transistors' across Vcnt1.
     - model figure off
     - The bank's series resistance is fitted from its AC run and put in the model. The amplitude followed
       the transistors within 4% and the Leeson estimate within 0.2 dB at tt. In the CI run started at
       18:44 UTC the amplitude reads 0.8 to 5.0% low and the estimate within 0.21 dB (datasheet, section 10).
     - model bench, amplitude and estimate beside the transistors'
   * - C1
     - With the model, code-step and model_tank benches and the two planted faults added, CI took 2296 s on
       8 cores (clean-clone run started at 10:07 UTC on 2026-12-25), and the trim bench's last runs started
       once most cores were idle.
     - fails the 30-minute CI budget
     - The trim bench is listed first and the main run keeps 16 runs going on 8 cores. A repeated tester read
       is not simulated again. Runs judged on the settled tank start from a 50 mV imbalance and end at
       60 ns (codes at 12 ps). The function bench ends at 100 ns, the model bench runs at 8 ps, the band
       rows' runs skip the Leeson estimate, and each block configuration has two cores. CI took 1469 s
       (run started at 11:48 UTC).
     - CI time and each bench's wall time in the README

10 Findings after the model and the datasheet, and their status
================================================================

The review of d8c170e found P1 to P11. P2 and P8 to P10 are repaired here; P1, P3 to P7 and P11 belong to
the coarse band bank, the redrawn core and the power-down pin, which are not built yet (signoff/pending).
E1 to E4 were met while the repairs were made. The figures are from the clean-clone CI run started at
18:44 UTC on 2026-12-25 (commit 539c8bc, given in the README) unless a note or another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 28 18

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - P2
     - A clean clone ended SIGNOFF FAIL after 36.6 minutes: the function, startup, reference and crossing
       decks passed signoff's 30-minute time-out, since CI kept about 60 simulations going on 8 cores, and
       the run used 257 core-minutes.
     - fails CI
     - The configurations run one after another, each with as many jobs as cores, and every command bench
       runs its own simulations one at a time inside signoff, so no more simulations run than cores. Trim
       reads run at 12 ps over 101 to 111 ns after EN, and the 1.0 V confirmation at 8 ps, reusing the read
       where the conditions are the tester's. benches/cpu_monitor.py samples every process that works for
       the sign-off, and `make pending` prints each bench's runs, longest wall and CPU. CI took 1039 s
       of wall and 5928 s of CPU (clean-clone run started at 18:44 UTC on 2026-12-25), and its longest run,
       a corner of the codes bench, took 315 s of its 60-minute time-out.
     - .ci/run's time line, the README's bench table
   * - P8
     - An enable gate reached 3.97 V at ss, 3.6 V, -40 C in the crossing survey, against the 3.3 V rating.
     - rating
     - The 3.97 V was across the detector's start-boost switch, which is gone. EN_HV, which then rose 0.12 V
       above VDD through the 400 um switch's channel, has 3.9 pF of decoupling and stays within 12.1 mV of
       VDD (enable-gate note). The detector's current sources keep 3.60 V with EN low at 3.6 V
       (device_ratings, pending).
     - enable_gate rows at the three corners and at ss, 3.6 V, -40 C (crossing configuration)
   * - P9
     - pair_conductance took its 6.6 mS from Rp of at least 190 ohm with the 400 um units; amplitude_drift
       was swept with them; varactor_extraction quoted as = 1.28n.
     - stale row base
     - Rp at the lowest Vcnt1 with the drawn 200 um units is 191.9, 170.6 and 212.9 ohm at tt, ss_cold and
       ff_hot (trim bench's open-loop runs with the 160 um pair), 183, 163 and 203 ohm with the 4.9% wiring
       loss of P3. The rows became 6.83 mS at tt, 7.69 mS at ss_cold and 6.6 mS at every corner. The pair
       was widened from 160 to 164 um to meet 6.6 mS at ff_hot (6.641 mS; 7.308 mS at tt, 8.006 mS at
       ss_cold, extracted). The drift sweep on the drawn core gives -7.5% at 3.0 V, 85 C and within 4% at
       the other five points (amplitude_drift, pending). The tool row quotes as = 1.1527n to one unit of each
       net and 0 to the other seven.
     - kustun_pair configuration, make sweep-drift (run started at 17:12 UTC on 2026-12-25)
   * - P10
     - The trim bench read REP - DET 150 ns after EN while the tester waits 1 us: 0.66% low at tt and 74%
       high at ss_cold, so the tester's target was off on a real tester.
     - wrong target, unsettled read
     - The detector's start boost is gone and each pin has 80 uA; the trim bench reads at 101 to 111 ns.
       The detector bench's reading at 110 ns is within 0.011% of its 1 us value at every corner. In
       the whole VCO at codes 6, 11 and 2 on tt, ss and ff process the 110 ns reading is 0.063 to 0.130%
       below the 1 us one, and the tester's target, 0.29225 V, comes from the 1 us reading at tt
       (detector-settling note).
     - detector bench, detector_settling rows, make sweep-detector (run started at 17:12 UTC)
   * - E1
     - Every whole-VCO deck set the tank's imbalance as an initial condition at t = 0, which dies before the
       pair conducts, so a trim confirmation stopped on a growing envelope and the crossing start-up at ss,
       3.0 V, 85 C had not settled at 150 ns.
     - bench fault
     - A charge kick 9 ns after EN, once CT is up at every corner: 1 mV in the start-up and function
       benches, 0.3 V in the trim, codes and model benches' whole-VCO runs. A first kick 4 ns after EN came
       while CT was still rising and left code 0 at ss_cold unsettled in a CI run. Code 0 starts in 74.7 ns
       at that crossing (start-imbalance note).
     - start-up rows, crossing start-up rows
   * - E2
     - The EN_HV decoupling grounds the 400 um switch's gate capacitance at twice the tank frequency, which
       raised a fixed code's amplitude 2.8% at tt and 5.6% at ss, 3.6 V, -40 C.
     - trimmed out
     - The trim absorbs it; the trimmed code at tt moved from 7 to 6 (enable-gate note).
     - trim bench, amp_trim rows
   * - E3
     - The new detector's followers load each tank node with 26 fF against the plan's 15 fF budget.
     - budget
     - Kept: 11 fF a side lowers the frequency by about 0.1%, which every band row includes. The followers
       were doubled with the pins' current, which keeps them in moderate inversion at the trough current
       and lowers their VT mismatch; smaller followers at 80 uA were not tried (detector-settling note).
     - band rows
   * - E4
     - The detector draws 176 uA at tt with EN high against 45 uA before.
     - budget
     - Kept: it flows only with EN high and is under 2% of the macro's supply current at tt, within the
       power row.
     - power row

11 Findings on the DAC's rework for the crossings
=================================================

The DAC's currents were reworked so that the code that the tester picks at 3.3 V and 27 C holds the
amplitude at every crossing of supply, temperature and process (crossing-trim note). A fresh review read
the specification, the plan and the changed netlists, and ran failing cases on a candidate of the rework
with whole-VCO decks and DAC operating points. Its findings are given in the following table, with the
runs that cover them; C1 is the fault that led to the rework.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 28 18

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - C1
     - At slow MOS, 3.0 V and 85 C the tester's code gave 14.2% low, and code 0 died at Vcnt1 = VDD - 1.7 V:
       the DAC's slopes were fitted at typical process.
     - fails amp_trim, every_code
     - DAC reworked: 6.91%. Code 0 still dies there (pending).
     - crossing and schematic configurations
   * - F1
     - With string and feed mirrors of 60 and 40 copies of inputs two and three times smaller, Vcnt2 took
       42.6 us at ss_cold to come within 2 mV after the supply ramp, since the resistor-fed sinks held the
       foot and the string's top at VSS for the first 10 us.
     - fails the 40 us Vcnt2 row
     - String mirror of 30 copies of a 24 uA input. A feed of 13 copies of a 28 uA input, tried with it,
       lost the DAC's operating point at slow MOS and 3.0 V (operating-point note, section 4), so the feed
       keeps 40 copies. Fixed: 31.2, 27.1 and 23.5 us at ss_cold, tt and ff_hot (CI run of the README).
     - reference bench, Vcnt2 settle rows
   * - F2
     - At slow MOS, 3.0 V and 85 C the tester's code forward-biased the candidate's junction by 27.5 mV at
       Vcnt1 = VDD - 1.7 V (22.0 mV on the DAC as it stands, and 25.3 mV at 3.0 V, 27 C).
     - fails junction at a crossing
     - None: the margin falls about 0.64 V per volt of amplitude, so 0 V at 85 C needs 0.897 V or less,
       10.3% below the target, against amp_trim's 10%. amp_trim is kept; open (crossing_junction, pending).
     - make sweep-crossings
   * - F3
     - Code 0 at Vcnt1 = VDD - 1.7 V still dies at slow MOS, 3.0 V and 85 C: it needs about 2.42 V of
       Vcnt2 and sits near 2.33 V.
     - fails every_code and startup_low there
     - None within the code range, which must keep code 0 below fast parts' target at 3.3 V and 27 C
       (three attempts, doc/attempts/start_vmin_1.rst to start_vmin_3.rst); open (pending).
     - vmin rows of the crossing and schematic configurations
   * - F4
     - The pair and follower schematics written one device a finger carried no diffusion areas, so their
       drain and source junctions were missing against the extraction.
     - wrong schematic view
     - Each finger carries half of a shared diffusion on either side (as, ad, ps and pd), as extracted.
       Fixed.
     - LVS in the pair and follower configurations, schematic configuration
   * - F5
     - Comments in kustun_dac.sp and the README's DAC paragraph gave the old currents and ratios.
     - stale documents
     - Rewritten with the reworked currents. Fixed.
     - reading of both files
   * - C2
     - Fast MOS, 3.6 V, -40 C: tuning 5.50% at the tester's code.
     - fails tuning at a crossing
     - None: more junction moves the band or costs Q; three attempts, 5.82% at best. Pending.
     - crossing_tuning row
   * - C3
     - The datasheet gave trimmed codes and mismatch figures without their view, and TRIM0..3 and EN without
       their drive.
     - stale documents
     - Named as extracted, schematic codes given; pins driven rail to rail from VDDD. Fixed.
     - reading of both files
