# ------------------------------------------------------------------------------
# vcnt2_sweep.py    core amplitude against Vcnt2 in 5 mV steps
# ------------------------------------------------------------------------------
"""Core (pair, follower, varactor, coil) driven from a Vcnt2 source of 3 kohm.

Run by `make sweep-vcnt2` outside CI. Prints one line per Vcnt2 step and the
largest amplitude step between neighbours.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kustun import measure, spice, waveform  # noqa: E402

CORNERS = {
    "tt":      ("mos_tt", "res_typ", "cap_typ", 3.3, 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 3.0, -40),
    "ff_hot":  ("mos_ff", "res_bcs", "cap_bcs", 3.6, 85),
}


def header(corner, folder):
    mos, res, cap, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (f"* {corner}\n.lib {models}/cornerMOShv.lib {mos}\n.lib {models}/cornerRES.lib {res}\n"
            f".lib {models}/cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd}\n"
            ".option reltol=1e-4 method=gear\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def cells(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "spice" / f"{name}.sp").read_text()
                              for name in ("kustun_pair", "kustun_follower", "kustun_varactor", "kustun_coil")))
    return path


def body(vcnt2):
    return f"""
vsup   vdd    0      {{vdd}}
vc2    c2src  0      {vcnt2:.4f}
rc2    c2src  vcnt2  3k
cc2    vcnt2  0      50p
vc1    vcnt1  0      {{vdd-1.0}}
ven    en     0      pwl(0 0 1n 0 1.1n {{vdd}})
xf     vdd vcnt2 ct en 0  kustun_follower
xc     tp tn ct           kustun_coil
xp     tp tn 0            kustun_pair
xv     tp tn vcnt1        kustun_varactor
cwp    tp 0 90f
cwn    tn 0 90f
.ic v(tp)=0.0005 v(tn)=-0.0005
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(tp) v(tn) v(ct) i(vsup)
tran 2p 121n 0 2p
let tank = v(tp) - v(tn)
wrdata tank.txt tank
meas tran vcm avg v(ct) from=91n to=121n
meas tran current avg i(vsup) from=91n to=121n
.endc
"""


def point(corner, vcnt2, folder):
    run_folder = folder / f"v{vcnt2 * 1000:.0f}"
    run_folder.mkdir(parents=True, exist_ok=True)
    result = spice.simulate(run_folder, "sweep", header(corner, run_folder), cells(run_folder), body(vcnt2), 900,
                            outputs=("tank.txt",))
    record = waveform.read_wrdata(run_folder / "tank.txt")
    # Below the start threshold the tank is dead, which is a result; an
    # unsettled or gapped record is not, and stops the sweep.
    try:
        amplitude = measure.analyse_cycles(record.time, record["tank"], start=91e-9).amplitude
    except measure.NoOscillation:
        amplitude = 0.0
    return vcnt2, amplitude, result["vcm"], -result["current"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--start", type=float, default=2.20)
    parser.add_argument("--stop", type=float, default=2.60)
    parser.add_argument("--step", type=float, default=0.005)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default="build/sweeps/vcnt2")
    arguments = parser.parse_args()

    folder = Path(arguments.folder) / arguments.corner
    count = int(round((arguments.stop - arguments.start) / arguments.step)) + 1
    values = [arguments.start + index * arguments.step for index in range(count)]
    with ThreadPoolExecutor(arguments.workers) as pool:
        rows = list(pool.map(lambda value: point(arguments.corner, value, folder), values))

    print(f"# corner {arguments.corner}: vcnt2_v amplitude_v vcm_v current_ma")
    for vcnt2, amplitude, vcm, current in rows:
        print(f"{vcnt2:.3f} {amplitude:.4f} {vcm:.4f} {current * 1e3:.3f}")
    growing = [(b[1] - a[1], a[0]) for a, b in zip(rows, rows[1:]) if a[1] > 0.05]
    step, where = max(growing)
    print(f"largest_step_v = {step:.4f} at vcnt2 = {where:.3f}")


if __name__ == "__main__":
    main()
