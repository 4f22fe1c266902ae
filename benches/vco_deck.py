# ------------------------------------------------------------------------------
# vco_deck.py    whole-VCO transient decks for the command benches
# ------------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kustun import leeson, measure, spice, waveform
from kustun.errors import NoOscillation, SimulationError

ROOT = Path(__file__).resolve().parent.parent

# ---- timing
# Before EN the tank has no bias, so an imbalance set at t = 0 dies within a
# few ns, and the tank then starts from the edge of EN alone. Every run
# here therefore puts a 0.3 V kick on the tank 9 ns after EN's edge, once
# CT is up at every corner (0.95 V at ss_cold, where it is 0.28 V 4 ns
# after EN); the start-up bench gives its 1 mV the same way. Code 0 at
# ss_cold then moves by 0.27% over 30 to 60 ns, against 2.05% for a 50 mV
# kick 4 ns after EN, so a run that only measures the settled tank stops
# at 60 ns; at ss, 3.0 V, 85 C, outside the rows, the slowest point does
# not settle by then (doc/notes/start_imbalance.rst). A read is taken over the
# 10 ns up to 110 ns after EN, where the detector bench (detector.sp, same
# read window) holds the reading within 0.5% of the tester's, taken 1 us
# after EN.
ENABLE = 1.05e-9
READ_STOP = 111e-9
TANK_STOP = 61e-9
WINDOW = 30e-9
READ_WINDOW = 10e-9
KICK = 0.3
KICK_AT = 10e-9
KICK_WIDTH = 0.1e-9

# half of one side's tank capacitance, which the kick current charges
TANK_DIFFERENTIAL = 2.1e-12

# Trapezoidal steps of 4 ps read the frequency 0.03% low, 8 ps 0.13% low
# and 12 ps 0.3% low, while the amplitude moves by under 0.1% and the
# detector's reading by 0.02%. From 12 to 16 ps the amplitude moves by under
# 0.1% and the reading by under 0.06% (codes 0 and 6 at tt, 3.3 V, 27 C,
# hand-run at 12:10 UTC on 2026-12-26). Runs whose frequency or harmonics
# are judged take 4 ps, the confirmation at VDD - 1.0 V 8 ps, and detector
# reads and runs judged on the tank's amplitude alone 16 ps.
FINE_STEP = 4e-12
COARSE_STEP = 8e-12
AMPLITUDE_STEP = 16e-12

# The runs judged on the tank's amplitude alone also set reltol = 1e-3 in
# their own deck, against the sign-off's 1e-4. The detector's reading moves
# by under 0.04% and the amplitude by under 0.12%, while a read takes about
# a third less CPU (reads of codes 5 and 8 at tt, 11 at ss and 2 at ff, and
# 61 ns runs of codes 0 and 15 at ss_cold, 0 at ff_hot and 3 at tt, hand-run
# at 14:50 UTC on 2026-12-26).
AMPLITUDE_RELTOL = 1e-3

# A run whose stop is a whole number of steps can end on a remainder of
# 1e-23 s from rounding, which ngspice reports as a timestep too small (seen
# at tt, 85 C, 8 ps and 81 ns). Every run goes 1 ps past its last window.
END_MARGIN = 1e-12

# ngspice runs past this only when it has stalled
TIME_LIMIT = 900


@dataclass(frozen=True)
class Condition:
    vdd: float
    vddd: float
    temp: float


# The tester's supply and temperature, where it reads every part, and the
# mid code, whose amplitude before trim the benches report.
TESTER = Condition(3.3, 1.2, 27.0)
MID_CODE = 8


@dataclass(frozen=True)
class Run:
    """Figures of one whole-VCO transient from enable."""

    code: int
    vcnt1: float
    condition: Condition
    frequency: float  # None when the tank does not oscillate
    amplitude: float  # half the peak-to-peak swing when it does not
    hd3: float  # None when the tank does not oscillate
    tank_high: float
    current: float
    reading: float
    vcnt2: float
    core_current: float
    common_mode: float


def corner_condition():
    return Condition(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]),
                     float(os.environ["SIGNOFF_TEMP"]))


def overrides(condition):
    """Lines after the corner header that set the run's own supply and temperature."""
    return (f".temp {condition.temp:g}\n"
            f".param vdd = {condition.vdd:g}\n"
            f".param vddd = {condition.vddd:g}\n")


def stimulus(code, vcnt1, run_folder, kick=KICK, split=False):
    """Supplies, pins and loads of the VCO, as in benches/function.sp, with TP, TN and CT brought out.

    kustun_vco is written into run_folder with TP, TN and CT as ports
    (open_vco, split as there), and a current pulse of kick volts on the
    tank's differential capacitance comes at KICK_AT.
    """
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    vco = (run_folder / "kustun_vco_open.sp").resolve()
    vco.write_text(open_vco(split))
    bits = [(code >> bit) & 1 for bit in range(4)]
    trims = "\n".join(f"vtrim{bit}  t{bit}_src  0  {{vddd*{value}}}\n"
                      f"rtrim{bit}  t{bit}_src  trim{bit}  1k" for bit, value in enumerate(bits))
    current = kick * TANK_DIFFERENTIAL / KICK_WIDTH
    return f"""
.include '{ROOT}/spice/kustun_coil.sp'
.include '{vco}'
.include '{ROOT}/benches/divider_load.sp'

vsup    vdd_src    0      {{vdd}}
rsup    vdd_src    vdd    0.2
vsupd   vddd_src   0      {{vddd}}
rsupd   vddd_src   vddd   1
vvcnt1  vcnt1_src  0      {vcnt1:.4f}
rvcnt1  vcnt1_src  vcnt1  1k
{trims}
ven     en_src     0      pwl(0 0 1n 0 1.1n {{vddd}})
ren     en_src     en     1k

xvco  vdd vddd 0 vcnt1 trim0 trim1 trim2 trim3 en outp outn det rep  tp tn ct  kustun_vco
xdiv  vdd 0 outp outn  divider_load
cdet  det  0  2p
rdet  det  0  1meg
crep  rep  0  2p
rrep  rep  0  1meg

ikick  tn  tp  pulse(0 {current:.4g} {KICK_AT * 1e9:g}n 20p 20p {KICK_WIDTH * 1e12:g}p)
"""


def control(stop, step):
    start, read_from = stop - WINDOW, stop - READ_WINDOW
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(tp) v(tn) v(det) v(rep) v(xvco.vcnt2) v(xvco.xfollower.src) v(xvco.xfollower.mid) v(vdd_src) i(vsup)
tran {step * 1e12:g}p {(stop + END_MARGIN) * 1e9:g}n 0 {step * 1e12:g}p
let tank = v(tp) - v(tn)
wrdata tank.txt tank
meas tran tank_high max v(tp) from={start * 1e9:g}n to={stop * 1e9:g}n
meas tran current   avg i(vsup) from={start * 1e9:g}n to={stop * 1e9:g}n
meas tran det_read  avg v(det) from={read_from * 1e9:g}n to={stop * 1e9:g}n
meas tran rep_read  avg v(rep) from={read_from * 1e9:g}n to={stop * 1e9:g}n
meas tran vcnt2_end find v(xvco.vcnt2) at={stop * 1e9:g}n
let source_drop = v(xvco.xfollower.src) - v(xvco.xfollower.mid)
meas tran core_drop avg source_drop from={start * 1e9:g}n to={stop * 1e9:g}n
let common = 0.5 * (v(tp) + v(tn))
meas tran tank_cm   avg common from={start * 1e9:g}n to={stop * 1e9:g}n
let supply_vdd = v(vdd_src)
meas tran run_vdd   find supply_vdd at=1n
.endc
"""

TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")


def check_condition(result, condition):
    """The log must show the intended temperature and supply, and a true operating point."""
    if "Transient op started" in result.text:
        raise SimulationError(f"{result.log}: the operating point fell back to a transient one, "
                              "which can leave the DAC's reference at zero current")
    temperatures = {float(value) for value in TEMPERATURE_LINE.findall(result.text)}
    if temperatures != {condition.temp}:
        raise SimulationError(f"{result.log}: ran at {sorted(temperatures)} C, not {condition.temp} C")
    if abs(result["run_vdd"] - condition.vdd) > 1e-6:
        raise SimulationError(f"{result.log}: ran at {result['run_vdd']} V, not {condition.vdd} V")


def transient(folder, name, code, vcnt1, condition, stop=TANK_STOP, step=FINE_STEP, kick=KICK, reltol=None):
    """Run the VCO from enable at one code and Vcnt1, and measure its last 30 ns.

    reltol, where given, overrides the sign-off's own in this deck.
    """
    run_folder = Path(folder) / name
    tolerance = f".options reltol={reltol:g}\n" if reltol is not None else ""
    body = overrides(condition) + tolerance + stimulus(code, vcnt1, run_folder, kick) + control(stop, step)
    result = spice.simulate(run_folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            body, TIME_LIMIT, outputs=("tank.txt",))
    check_condition(result, condition)
    record = waveform.read_wrdata(run_folder / "tank.txt")
    try:
        cycles = measure.analyse_cycles(record.time, record["tank"], start=stop - WINDOW, max_step=step)
    except NoOscillation as error:
        # A dead tank is a result, not a crash: its amplitude is what is
        # left in the window, and it has no frequency or harmonics.
        window = record["tank"][record.time >= stop - WINDOW]
        print(f"{name}: {error}", file=sys.stderr)
        frequency, amplitude, hd3 = None, 0.5 * float(np.ptp(window)), None
    else:
        frequency, amplitude = cycles.frequency, cycles.amplitude
        hd3 = measure.harmonics(cycles, orders=(3,))[3]
    return Run(code, vcnt1, condition, frequency, amplitude, hd3,
               result["tank_high"], -result["current"], result["rep_read"] - result["det_read"],
               result["vcnt2_end"], result["core_drop"], result["tank_cm"])


def amplitude_run(folder, name, code, vcnt1, condition, stop=TANK_STOP):
    """A transient judged on the tank's amplitude or the detector's reading alone."""
    return transient(folder, name, code, vcnt1, condition, stop=stop, step=AMPLITUDE_STEP, reltol=AMPLITUDE_RELTOL)


def tester_read(folder, code):
    """The tester's read of one code at 3.3 V, 27 C and Vcnt1 = VDD - 1.0 V."""
    return amplitude_run(folder, f"read_code{code:02d}", code, TESTER.vdd - 1.0, TESTER, stop=READ_STOP)


# ---- Verilog-A model from enable
@dataclass(frozen=True)
class ModelRun:
    """Figures of one model transient: measured frequency and amplitude, and the model's own estimates."""

    frequency: float
    amplitude: float
    amplitude_estimate: float
    phase_noise: float


def model_transient(folder, name, header, netlist, osdi, card, vcnt1, vcnt2, temp, step, stop=TANK_STOP):
    """Run the compiled model at fixed controls from a KICK imbalance, and measure its last 30 ns.

    card holds the .model parameters; header and netlist are included as in
    every deck, and osdi names the compiled model.
    """
    window = (stop - WINDOW) * 1e9, stop * 1e9
    body = f"""
.temp {temp:g}
vvcnt1  vcnt1_src  0      {vcnt1:.4f}
rvcnt1  vcnt1_src  vcnt1  1k
vvcnt2  vcnt2      0      {vcnt2:.5f}
nvco    tp tn vcnt1 vcnt2 amp pn  kustun
rpn     pn   0  1meg
ramp    amp  0  1meg
.model kustun kustun_vco {card}
.ic v(tp)={KICK / 2:g} v(tn)={-KICK / 2:g}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step * 1e12:g}p {(stop + END_MARGIN) * 1e9:g}n 0 {step * 1e12:g}p
let tank = v(tp) - v(tn)
wrdata tank.txt tank
meas tran model_amp avg v(amp) from={window[0]:g}n to={window[1]:g}n
meas tran model_pn  avg v(pn)  from={window[0]:g}n to={window[1]:g}n
.endc
"""
    run_folder = Path(folder) / name
    result = spice.simulate(run_folder, name, header, netlist, body, TIME_LIMIT, outputs=("tank.txt",),
                            osdi=osdi)
    record = waveform.read_wrdata(run_folder / "tank.txt")
    cycles = measure.analyse_cycles(record.time, record["tank"], start=stop - WINDOW, max_step=step)
    return ModelRun(cycles.frequency, cycles.amplitude, result["model_amp"], result["model_pn"])


# ---- independent runs side by side
# signoff counts a command bench as one job of its -j, so inside a sign-off
# run a bench's own runs go one after another and the machine never holds
# more simulations than cores. The sweeps outside it use every core.

def workers():
    if "SIGNOFF_DIR" in os.environ:
        return 1
    return len(os.sched_getaffinity(0))


def in_parallel(calls):
    """Results of the zero-argument calls, in order; the first error is raised once all have ended."""
    if not calls:
        return []
    with ThreadPoolExecutor(min(len(calls), workers())) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


# ---- open-loop tank at the switching bias
# Each pair device is split in two copies at the balanced DC point. One keeps
# its drain on the tank with its gate on CT, the other keeps its gate on the
# tank with its drain on CT. The tank then sees both sides' capacitance and
# the output conductance, while no gm is fed back, and CT is a differential
# ground that holds the copies at VCM.
# kustun_vco is given TP, TN and CT as extra ports for the AC current drive.

@dataclass(frozen=True)
class Noise:
    """Differential noise current on the tank (A2/Hz, tank loss included) and noise at CT (V/rtHz)."""

    tank_density: float
    ct_density: float


PAIR_HEAD = re.compile(r"(?im)^(\.subckt\s+kustun_pair\s+TP\s+TN\s+VSS)\s*$")
VCO_HEAD = re.compile(r"(?im)^(\.subckt\s+kustun_vco\b[^\n]*?)\s*$")
VCO_PAIR = re.compile(r"(?im)^(xpair\s+TP\s+TN\s+VSS)(\s+kustun_pair)\s*$")


def open_pair(netlist):
    """The cells' netlist with the pair's gates on a fourth port, GATE."""
    head = PAIR_HEAD.search(netlist)
    if not head:
        raise SimulationError("no kustun_pair subcircuit with ports TP TN VSS in the netlist")
    end = netlist.lower().index(".ends", head.end())
    lines = []
    for line in netlist[head.end():end].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) >= 5 and words[2].upper() in ("TP", "TN"):
            # An extracted finger may name its tank diffusion as the source,
            # so the channel's VSS end is found by name.
            drain, gate, source = words[1:4]
            if drain.upper() == "VSS":
                drain, source = source, drain
            if source.upper() != "VSS" or drain.upper() not in ("TP", "TN"):
                raise SimulationError(f"pair device {words[0]} is not between a tank node and VSS")
            drain_side = [words[0], drain, "GATE", source] + words[4:]
            gate_side = [words[0] + "_gate", "GATE", gate, source] + words[4:]
            line = "  ".join(drain_side) + "\n" + "  ".join(gate_side)
        lines.append(line)
    body = "\n".join(lines) + "\n"
    if body.count("GATE") < 4:
        raise SimulationError("could not find the pair's two gates")
    return netlist[:head.start()] + head.group(1) + " GATE" + body + netlist[end:]


def open_vco(split=True):
    """kustun_vco with TP, TN and CT as ports, and the split pair's GATE on CT where split."""
    text = (ROOT / "spice" / "kustun_vco.sp").read_text()
    text, heads = VCO_HEAD.subn(lambda match: match.group(1) + " TP TN CT", text, count=1)
    pairs = 1
    if split:
        text, pairs = VCO_PAIR.subn(lambda match: match.group(1) + " CT" + match.group(2), text, count=1)
    if heads != 1 or pairs != 1:
        raise SimulationError("kustun_vco has no xpair TP TN VSS kustun_pair instance to open")
    return text


NOISE_POINTS = 401
NOISE_FROM = 1.5e9
NOISE_TO = 3.5e9


def tank_stimulus(run_folder, code, vcnt1, condition, split):
    """The VCO with its tank ports out, EN held high and a differential AC current drive."""
    body = overrides(condition) + stimulus(code, vcnt1, run_folder, kick=0, split=split)
    body = body.replace("pwl(0 0 1n 0 1.1n {vddd})", "{vddd}")
    return body + "\niac  tn  tp  dc 0  ac 1\n"


# Operating point and differential impedance, the start of both tank runs
TANK_IMPEDANCE = f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let run_vdd = v(vdd_src)
print run_vdd
let open_vcm = 0.5 * (v(tp) + v(tn))
print open_vcm
let open_vcnt2 = v(xvco.vcnt2)
print open_vcnt2
ac lin {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}
let zdiff = v(tp) - v(tn)
wrdata impedance.txt zdiff
"""


def closed_loop(folder, name, code, vcnt1, condition):
    """Differential impedance of the whole tank with its pair cross-coupled, at the balanced DC point.

    Returns the impedance record and the run's figures (open_vcm, open_vcnt2).
    The pair's gm makes the tank's conductance negative, while its
    capacitances, transcapacitances included, stay as they are in the VCO.
    """
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    body = tank_stimulus(run_folder, code, vcnt1, condition, split=False) + TANK_IMPEDANCE + ".endc\n"
    result = spice.simulate(run_folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            body, TIME_LIMIT, outputs=("impedance.txt",))
    check_condition(result, condition)
    return waveform.read_wrdata(run_folder / "impedance.txt"), result.figures


def open_loop(folder, name, code, vcnt1, condition):
    """Rp and QL from the open-loop impedance, and the noise densities at the tank and at CT."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    netlist = run_folder / "cells_open.spice"
    netlist.write_text(open_pair(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    body = tank_stimulus(run_folder, code, vcnt1, condition, split=True) + TANK_IMPEDANCE
    body += f"""noise v(tp, tn) iac lin {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}
setplot noise1
wrdata tank_noise.txt onoise_spectrum
noise v(ct) iac lin 1 1meg 1meg
setplot noise3
let ct_noise = onoise_spectrum
print ct_noise
.endc
"""
    result = spice.simulate(run_folder, name, os.environ["SIGNOFF_HEADER"], netlist, body, TIME_LIMIT,
                            outputs=("impedance.txt", "tank_noise.txt"))
    check_condition(result, condition)

    impedance = waveform.read_wrdata(run_folder / "impedance.txt")
    tank = leeson.tank_from_impedance(impedance.scale.real, impedance["zdiff"])
    spectrum = waveform.read_wrdata(run_folder / "tank_noise.txt")
    frequency = spectrum.scale.real
    density = np.interp(tank.f0, frequency, np.abs(spectrum["onoise_spectrum"]))
    return tank, Noise(float(density) ** 2 / tank.rp ** 2, result["ct_noise"])
