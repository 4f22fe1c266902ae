# ------------------------------------------------------------------------------
# model.py    Verilog-A model from block runs, against the transistors
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_deck  # noqa: E402
from kustun import leeson, model_fit, spice, waveform  # noqa: E402
from kustun.errors import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kustun_vco.osdi"

# ---- comparison points
# Five points over the tuning rows' span of Vcnt1, at the mid code. With
# --alone the model is run from its block runs without the transistors.
CODE = 8
VCNT1_OFFSETS = (1.7, 1.35, 1.0, 0.65, 0.3)
MIDDLE = 1.0
OFFSET_FREQUENCY = 1e6
ALONE = sys.argv[1:] == ["--alone"]
if sys.argv[1:] and not ALONE:
    raise SystemExit(f"usage: model.py [--alone], not {' '.join(sys.argv[1:])}")

# Both the model and the transistors start from a 0.3 V imbalance, take
# 8 ps steps, whose trapezoidal rule reads both about 0.13% low, and are
# measured over 31 to 61 ns from EN. At tt the transistors' frequency there
# is within 0.01% of its value at 111 ns.
STOP = 61e-9
STEP = vco_deck.COARSE_STEP

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
corner = vco_deck.corner_condition()
if not OSDI.is_file():
    raise SimulationError(f"compiled model {OSDI} not found; run make model")


# ---- block runs
# The bank's C-V at 2.44 GHz with its tank nodes at a fixed 1.0 V, the core's
# DC current and common mode against Vcnt2, CT's own capacitance, and the
# tank at the middle point with its pair cross-coupled and split. The
# transistor runs go alongside.
BANK_TANK = 1.0
BANK_BIAS = np.round(np.arange(-0.2, 3.21, 0.1), 2)
CORE_SWEEP = (1.4, 3.0, 0.01)

# CT carries the tank's common-mode currents at twice the carrier.
CT_LOAD = 6.5e-3
CT_FREQUENCY = 2.44e9


def bank_run():
    lines = "\n".join(f"alter vvcnt1 dc = {BANK_TANK + bias:.3f}\n"
                      f"ac lin 1 2.44g 2.44g\n"
                      f"let z_side = 0.5 * (v(tp) - v(tn)) / ((v(drivep) - v(tp)) / 50)\n"
                      f"let c_side = -1 / (omega * imag(z_side))\n"
                      f"let r_side = real(z_side)\n"
                      f"echo \"bank_c{index:02d} = $&c_side\"\n"
                      f"echo \"bank_r{index:02d} = $&r_side\""
                      for index, bias in enumerate(BANK_BIAS))
    body = vco_deck.overrides(corner) + f"""
vdrivep  drivep     0      dc {BANK_TANK}  ac 0.5
vdriven  driven     0      dc {BANK_TANK}  ac 0.5 180
rdrivep  drivep     tp     50
rdriven  driven     tn     50
vvcnt1   vcnt1_src  0      {BANK_TANK}
rvcnt1   vcnt1_src  vcnt1  1k
xbank    tp tn vcnt1  kustun_varactor
.control
set num_threads=1
let omega = 2 * pi * 2.44e9
{lines}
.endc
"""
    result = spice.simulate(folder / "bank", "bank", header, netlist, body, vco_deck.TIME_LIMIT)
    return (np.array([result[f"bank_c{index:02d}"] for index in range(BANK_BIAS.size)]),
            np.array([result[f"bank_r{index:02d}"] for index in range(BANK_BIAS.size)]))


def core_run():
    start, stop, step = CORE_SWEEP
    body = vco_deck.overrides(corner) + f"""
.include '{ROOT}/spice/kustun_coil.sp'
vsup     vdd_src    0      {{vdd}}
rsup     vdd_src    vdd    0.2
ven      en_src     0      {{vdd}}
ren      en_src     en_hv  1k
vvcnt2   vcnt2_src  0      2.0
rvcnt2   vcnt2_src  vcnt2  1k
xfollow  vdd vcnt2 ct en_hv 0  kustun_follower
xcoil    tp tn ct  kustun_coil
xpair    tp tn 0   kustun_pair

* CT's own capacitance, on a second follower with its own supply that
* sinks a code's current
vsupac   vdd_ac     0      {{vdd}}
vgate    gate_ac    0      2.2
xfollac  vdd_ac gate_ac ct_ac en_hv 0  kustun_follower
iload    ct_ac      0      dc {CT_LOAD}  ac 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vvcnt2 {start} {stop} {step}
let core_current = -i(vsup)
let gate = v(vcnt2)
let centre = v(ct)
wrdata core.txt gate centre core_current
op
ac lin 1 {2 * CT_FREQUENCY:g} {2 * CT_FREQUENCY:g}
let ct_admittance = -1 / v(ct_ac)
let c_ct = imag(ct_admittance) / (4 * pi * {CT_FREQUENCY:g})
echo "c_ct = $&c_ct"
.endc
"""
    run_folder = folder / "core"
    result = spice.simulate(run_folder, "core", header, netlist, body, vco_deck.TIME_LIMIT, outputs=("core.txt",))
    record = waveform.read_wrdata(run_folder / "core.txt")
    return record["gate"], record["centre"], record["core_current"], result["c_ct"]


def tank_run(offset):
    def call():
        name = f"tank_{offset:.2f}"
        tank, noise = vco_deck.open_loop(folder, name, CODE, corner.vdd - offset, corner)
        figures = spice.parse_figures((folder / name / f"{name}.log").read_text())
        impedance = waveform.read_wrdata(folder / name / "impedance.txt")
        return tank, noise, figures, impedance
    return call


def closed_run():
    return vco_deck.closed_loop(folder, "closed", CODE, corner.vdd - MIDDLE, corner)


def transistor_run(offset):
    return lambda: vco_deck.transient(folder, f"vco_{offset:.2f}", CODE, corner.vdd - offset, corner, stop=STOP,
                                      step=STEP)


compared = () if ALONE else VCNT1_OFFSETS
opened = (MIDDLE,) if ALONE else VCNT1_OFFSETS
calls = [bank_run, core_run, closed_run] + [tank_run(offset) for offset in opened] \
        + [transistor_run(offset) for offset in compared]
results = vco_deck.in_parallel(calls)
(bank_c, bank_r), core, (closed, _) = results[:3]
tanks = dict(zip(opened, results[3:3 + len(opened)]))
transistors = dict(zip(compared, results[3 + len(opened):]))


# ---- parameters
# The capacitance is the closed loop's, because the split pair of the open
# loop drops the drain charge that each device's gate moves, about 80 fF of
# the differential tank at tt. The loss is the open loop's, free of gm.
kelvin = leeson.kelvin(corner.temp)
junction = model_fit.fit_junction(BANK_BIAS, bank_c)
well = model_fit.well_resistance(BANK_BIAS, bank_r)
follower, pair = model_fit.fit_core(*core[:3], model_fit.COIL_R_HALF)
tank, noise, figures, impedance = tanks[MIDDLE]
vcnt2 = figures["open_vcnt2"]
reverse = corner.vdd - MIDDLE - figures["open_vcm"]
capacitance = model_fit.tank_rest(closed.scale.real, closed["zdiff"], tank.f0).capacitance
loss = model_fit.tank_rest(impedance.scale.real, impedance["zdiff"], tank.f0).conductance
parameters = model_fit.parameters(junction, well, follower, pair, core[3],
                                  model_fit.TankRest(capacitance, loss), reverse, tank.f0,
                                  noise.tank_density * tank.rp / (4 * leeson.BOLTZMANN * kelvin),
                                  OFFSET_FREQUENCY)
(folder / "model_parameters.txt").write_text(
    "".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()) + f"vcnt2 = {vcnt2:.6g}\n")

print(f"fit_bank_error_pct = {100 * junction.error:.3f}")
print(f"fit_core_error_mv = {1000 * follower.error:.2f}")
print(f"fit_pair_error_pct = {100 * pair.error:.3f}")
for name, value in parameters.items():
    print(f"param_{name} = {value:.6g}")
print(f"vcnt2_v = {vcnt2:.4f}")


# ---- model runs
def model_run(offset):
    return vco_deck.model_transient(folder, f"model_{offset:.2f}", header, netlist, [OSDI],
                                    model_fit.model_card(parameters), corner.vdd - offset, vcnt2, corner.temp,
                                    STEP, STOP)


models = dict(zip(VCNT1_OFFSETS, vco_deck.in_parallel([lambda offset=offset: model_run(offset)
                                                        for offset in VCNT1_OFFSETS])))


# ---- model figures
for offset in VCNT1_OFFSETS:
    model = models[offset]
    tag = f"m{offset * 100:03.0f}"
    print(f"freq_{tag}_ghz = {model.frequency / 1e9:.5f}")
    print(f"amp_{tag}_v = {model.amplitude:.4f}")
    print(f"amp_estimate_{tag}_v = {model.amplitude_estimate:.4f}")
    print(f"pn_{tag}_dbc = {model.phase_noise:.2f}")
low, high = models[VCNT1_OFFSETS[0]].frequency, models[VCNT1_OFFSETS[-1]].frequency
print(f"tuning_pct = {200 * (high - low) / (high + low):.3f}")
print(f"amp_mid_v = {models[MIDDLE].amplitude:.4f}")
if ALONE:
    sys.exit(0)


# ---- against the transistors
errors = []
for offset in VCNT1_OFFSETS:
    run, frequency = transistors[offset], models[offset].frequency
    if run.frequency is None:
        raise SimulationError(f"transistor VCO does not oscillate at Vcnt1 = {run.vcnt1:.2f} V")
    tank_point, noise_point = tanks[offset][:2]
    factor = noise_point.tank_density * tank_point.rp / (4 * leeson.BOLTZMANN * kelvin)
    transistor_pn = leeson.leeson(OFFSET_FREQUENCY, run.frequency, run.amplitude, tank_point.rp,
                                  tank_point.ql, factor, kelvin)
    error = 100 * (frequency / run.frequency - 1)
    errors.append(abs(error))
    tag = f"m{offset * 100:03.0f}"
    print(f"freq_transistors_{tag}_ghz = {run.frequency / 1e9:.5f}")
    print(f"freq_error_{tag}_pct = {error:.3f}")
    print(f"amp_transistors_{tag}_v = {run.amplitude:.4f}")
    print(f"pn_transistors_{tag}_dbc = {transistor_pn:.2f}")
    print(f"vcm_transistors_{tag}_v = {run.common_mode:.4f}")
print(f"freq_error_pct = {max(errors):.3f}")
