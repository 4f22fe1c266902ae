# Kustun

Kustun is a 2.44 GHz LC-tank VCO hard macro in IHP SG13G2 for a 2.4 GHz ISM-band transceiver. An NMOS
cross-coupled pair drives a centre-tapped 2 nH coil and a bank of p+/n-well junction varactors. It is tuned
twice: Vcnt1 sets the junctions' reverse bias and moves the frequency, and Vcnt2 drives an NMOS source
follower on the coil's centre tap, which sets both the tank's common mode and the core current, so the
amplitude is trimmed apart from tuning. Vcnt2 comes from a 4-bit trim DAC. A peak detector and a replica
on the centre tap let a production tester pick the code, and a source-follower buffer drives the input of
a divider. Every device is sg13_hv, on VDD = 3.0 to 3.6 V from -40 to 85 C.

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
| kustun_pair | TP TN VSS | two sg13_hv_nmos of 160/0.45 um |
| kustun_follower | VDD VCNT2 CT EN_HV VSS | 320/0.45 um follower, 20 ohm rppd, NMOS enable switch |
| kustun_varactor | TP TN VCNT1 | 16 sg13_hv_pmos units of 400/0.4 um as p+/n-well junctions, common centroid, 4 dummies |
| kustun_dac | VDD VDDD VSS TRIM0..TRIM3 EN VCNT2 EN_HV ENB_HV | self-biased reference with start-up, rppd string on a replica foot, switch tree, 300 pF filter, level shifters |
| kustun_detector | VDD VSS TP TN CT EN_HV ENB_HV DET REP | PMOS peak followers on a hold capacitor, matched replica on CT |
| kustun_buffer | VDD VSS TP TN EN_HV ENB_HV OUTP OUTN | differential PMOS source followers |
| kustun_coil | TP TN CT | lumped coil model, outside the macro |
| kustun_vco | VDD VDDD VSS VCNT1 TRIM0..TRIM3 EN OUTP OUTN DET REP | top cell with estimated wire loads |

## 2 Results

RESULTS

## 3 Use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # runs the whole VCO at typical and prints its figures
make check    # runs the tests and the sign-off that CI runs, then prints signoff/pending
```

The project needs the EDA tools of the machine image (ngspice, OpenVAF, KLayout, Magic, Netgen) with the
IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`, which judges every figure against the
specification's limits. `make` builds a Python venv with NumPy and pytest from PyPI. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure stands in
signoff/pending, which lists what is not met or not built yet, with its reason.

The tester procedure is `kustun.tester.trim`. It reads REP - DET for a code, searches the codes in five
reads and picks the code whose reading is nearest the target. The trim bench (benches/trim.py) runs it on
transistors and confirms the chosen code.

Longer runs outside CI are make targets: `make sweep-vcnt2` (amplitude against Vcnt2) and `make sweep-band`
(band edges over supply and temperature). Their results are in doc/notes/.

## 4 Documents

- doc/design_review.rst: faults found in the plan and in later changes, with their fixes and the runs that cover them.
- doc/notes/: one note for each design failure met, with its cause and fix, and the recorded sweeps.
- doc/attempts/: the attempts on each specification row that is not met yet, with the run and figure of each.
