# ------------------------------------------------------------------------------
# detector_wait.py    whole-VCO detector reading at the trim read and at 1 us
# ------------------------------------------------------------------------------
"""Whole VCO from enable to the tester's wait, read as the trim bench and as the tester read.

Run by `make sweep-detector` outside CI, on the sign-off's netlist. Each
point runs 1 us from EN at Vcnt1 = VDD - 1.0 V, and prints REP - DET over
the trim bench's read window and over the 10 ns before 1 us, with the tank
amplitude and the DC drop of each coil half (CT less the tank's common
mode) before 1 us. At the tester's point it prints the detector gain eta
that kustun.tester's target reading takes, from the reading at 1 us.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))
import vco_deck  # noqa: E402
from corners import setup  # noqa: E402
from kustun import measure, spice, waveform  # noqa: E402

WAIT = 1001e-9
# name: process corner, VDD, temperature (tt's own corner is tester_tt)
POINTS = {
    "tester_tt": ("tt", 3.3, 27.0),
    "tester_ss": ("ss_cold", 3.3, 27.0),
    "tester_ff": ("ff_hot", 3.3, 27.0),
    "ss_cold":   ("ss_cold", 3.0, -40.0),
    "ff_hot":    ("ff_hot", 3.6, 85.0),
}


def control(step):
    """Record the tank and the reading from EN to the wait, and measure both windows."""
    stop = WAIT - vco_deck.END_MARGIN
    read_to = vco_deck.READ_STOP
    read_from = read_to - vco_deck.READ_WINDOW
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(tp) v(tn) v(ct) v(det) v(rep) v(vdd_src)
tran {step * 1e12:g}p {WAIT * 1e9:g}n 0 {step * 1e12:g}p
let tank = v(tp) - v(tn)
let reading = v(rep) - v(det)
wrdata tank.txt tank
meas tran read_trim avg reading from={read_from * 1e9:g}n to={read_to * 1e9:g}n
meas tran read_wait avg reading from={(stop - vco_deck.READ_WINDOW) * 1e9:g}n to={stop * 1e9:g}n
let coil = v(ct) - 0.5 * (v(tp) + v(tn))
meas tran coil_drop avg coil from={(stop - vco_deck.WINDOW) * 1e9:g}n to={stop * 1e9:g}n
let supply_vdd = v(vdd_src)
meas tran run_vdd find supply_vdd at=1n
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", nargs="+", required=True, help="NAME=CODE for each point to run")
    parser.add_argument("--step", type=float, default=8e-12)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/sweeps/detector")
    arguments = parser.parse_args()

    wanted = dict(item.split("=") for item in arguments.codes)
    unknown = set(wanted) - set(POINTS)
    if unknown:
        sys.exit(f"unknown points {sorted(unknown)}; the points are {sorted(POINTS)}")

    def run(name):
        corner, vdd, temp = POINTS[name]
        code = int(wanted[name])
        folder = Path(arguments.folder) / name
        vddd = setup(corner, folder, extracted=True)
        condition = vco_deck.Condition(vdd, vddd, temp)
        body = (vco_deck.overrides(condition) + vco_deck.stimulus(code, vdd - 1.0, folder)
                + control(arguments.step))
        result = spice.simulate(folder, name, folder / "header.spice", folder / "cells.spice", body,
                                7200, outputs=("tank.txt",))
        vco_deck.check_condition(result, condition)
        record = waveform.read_wrdata(folder / "tank.txt")
        cycles = measure.analyse_cycles(record.time, record["tank"], start=WAIT - vco_deck.WINDOW,
                                        max_step=arguments.step)
        return name, code, result, cycles.amplitude

    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(run, wanted))

    print("# point code read_trim_mv read_wait_mv error_pct amp_v coil_drop_mv")
    for name, code, result, amplitude in results:
        trim, wait, drop = result["read_trim"], result["read_wait"], result["coil_drop"]
        print(f"{name:10s} {code:3d} {trim * 1e3:9.3f} {wait * 1e3:9.3f} {100 * (trim / wait - 1):+7.3f} "
              f"{amplitude:.4f} {drop * 1e3:6.2f}")
        if name == "tester_tt":
            print(f"eta = {2 * (wait - drop) / amplitude:.4f}")


if __name__ == "__main__":
    main()
