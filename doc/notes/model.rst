=====================================
Kustun behavioural model (kustun_vco)
=====================================

1 Design
========

model/kustun_vco.va is a Verilog-A model of the whole oscillator with ports TP, TN, VCNT1, VCNT2 and two
estimate outputs, AMP and PN. It is continuous in time and holds no event, because OpenVAF compiles cross,
timer, transition, idtmod and absdelay but gets them wrong. It is a tank that oscillates in a transient,
so its frequency, amplitude, common mode and harmonics come out of the same equations as the circuit's:

- each coil half is 1.0 nH with 1.53 ohm in series (the coil model),
- each side of the varactor bank follows the junction law C = cj / (1 + vr / phi)^mj + c_overlap against
  its own reverse bias vr = VCNT1 - V(TP), behind the well's series resistance r_bank, with the charge
  linearised below -fc phi so that a forward bias stays finite,
- c_fixed on each side and g_loss across the tank stand for everything else on it,
- the centre-tap follower is a square law, I = beta_f / 2 (Vcnt2 - Vsrc - vt_f)^2, with r_f from its source
  to CT and c_ct on CT,
- each pair device is a square law with a triode region, beta_p (vov vde - vde^2 / 2).

AMP is the differential peak amplitude taken from the tank's energy, sqrt(v^2 + (w L i)^2) with the coil's
circulating current i, so it needs no peak detection. PN is Leeson's estimate at the parameter offset
(1 MHz by default) from AMP, the loaded tank's Rp and QL at the small-signal resonance and the noise factor.
It is an estimate of the 1/df^2 region only. The flicker-noise region below a few hundred kHz, the noise of
Vcnt2 and the noise folded by the pair's switching are not in it.

2 Parameters
============

The model bench (benches/model.py) takes every parameter from block runs at its own corner, on the
extracted pair and follower, and never from the whole VCO's transient. The runs are listed in the following
table.

==============================  ==========================================================  =====================
Run                             Gives                                                       Parameters
==============================  ==========================================================  =====================
Bank AC at 2.44 GHz             capacitance and series resistance of one side, reverse      cj, phi, mj,
                                bias -0.2 to 3.2 V, fitted to the junction law              c_overlap, r_bank
Core DC sweep of Vcnt2          current and CT voltage of follower, coil and pair at the    beta_f, vt_f, r_f,
                                balanced point, fitted to the two square laws               beta_p, vt_p
Follower AC at 4.88 GHz         CT's own capacitance at 6.5 mA                              c_ct
Tank AC, pair cross-coupled     the tank's capacitance less the coil's at the mid code     c_fixed
                                and Vcnt1 = VDD - 1.0 V, less the bank's
Tank AC and .noise, pair split  the tank's loss less the coil's and the bank's, and the     g_loss, noise_factor
                                device noise factor
==============================  ==========================================================  =====================

The model bench then runs the model and the whole VCO at five points of Vcnt1 (VDD - 1.7 V to VDD - 0.3 V)
at the mid code, both from a 50 mV imbalance with 8 ps steps and measured over 31 to 61 ns after EN, and
prints the largest frequency error
(model.freq_error_pct). The model_tank bench runs the same block runs and the model alone, at every corner,
and prints the model's tuning range and its amplitude at the mid code.

3 Design failure: the split pair's capacitance
==============================================

The first model took its fixed capacitance from the open-loop tank, in which each pair device is split into
a copy with its drain on the tank and a copy with its gate on the tank. It read 2.2 to 2.3% high at every
Vcnt1 point at tt (build run of the model bench at tt, first cut). The split copies keep each device's own
capacitances but lose the drain charge that the gate moves (the transcapacitance), because the drain copy's
gate sits on CT. The tank AC with the pair cross-coupled finds 2089 fF of differential capacitance besides
the coil at tt, against 1975 fF with the pair split. The fixed capacitance is now taken from the
cross-coupled tank and only the loss from the split one, whose conductance is free of gm.

A second cause of error was the bank's loss, which the first model left in g_loss at the mid point. The
bank's series resistance (1.4 ohm a side at tt) makes most of the tank's loss besides the coil and falls with
Vcnt1, so the model's amplitude was flatter than the transistors' across Vcnt1. With r_bank in the model the
amplitude follows the transistors within 4%, and the Leeson estimate within 0.2 dB.

4 Residual error
================

At tt the model reads 0.41% low at VDD - 1.7 V and 0.80% low at VDD - 0.3 V (run of the model bench at tt
while the model was written; the CI figure is in the datasheet). A describing-function run of the
transistor tank, driven by a 1.04 V differential sine at its oscillation frequency with the coil removed,
shows why part of it stays. The bank's effective capacitance rises by about 9 fF a side at that swing,
which the model has, while the rest of the tank loses about 15 fF a side, mostly the pair's intrinsic
capacitance as each device spends part of the cycle off and part in triode, which the model's constant
c_fixed does not. The rest of the gap comes with the tank's common-mode second harmonic, which the forced
drive of that run does not have. The error meets the specification's 1% with 0.2% of margin and misses the
0.5% aimed at.
