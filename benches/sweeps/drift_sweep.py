# ------------------------------------------------------------------------------
# drift_sweep.py    fixed-code amplitude over supply and temperature
# ------------------------------------------------------------------------------
"""Whole VCO at one code and Vcnt1 = VDD - 1.0 V, over 3.0/3.6 V and -40/27/85 C.

Run outside CI. Prints the amplitude of each point and its deviation from
the point at 3.3 V and 27 C, where the tester trims.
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
from corners import PROCESS, setup  # noqa: E402

TESTER = (3.3, 27.0)
VCNT1_OFFSET = 1.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(PROCESS))
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vdd", type=float, nargs="+", default=[3.0, 3.6])
    parser.add_argument("--temp", type=float, nargs="+", default=[-40, 27, 85])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the sign-off's netlist, with the pair and the follower extracted")
    parser.add_argument("--folder", default="build/sweeps/drift")
    arguments = parser.parse_args()

    folder = Path(arguments.folder) / f"{arguments.corner}_code{arguments.code:02d}"
    vddd = setup(arguments.corner, folder, arguments.extracted)
    points = [TESTER] + [(vdd, temp) for vdd in arguments.vdd for temp in arguments.temp if (vdd, temp) != TESTER]

    def run(point):
        vdd, temp = point
        condition = vco_deck.Condition(vdd, vddd, temp)
        name = f"v{vdd:.1f}_t{temp:+.0f}"
        return point, vco_deck.transient(folder, name, arguments.code, vdd - VCNT1_OFFSET, condition)

    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = dict(pool.map(run, points))

    # ---- one line per point, against the tester's point
    reference = runs[TESTER].amplitude
    if reference <= 0:
        sys.exit(f"code {arguments.code} does not oscillate at 3.3 V, 27 C")
    print(f"# {arguments.corner}, code {arguments.code}, Vcnt1 = VDD - {VCNT1_OFFSET:.1f} V: "
          "vdd temp amp_v deviation_pct vcnt2_v vcm_v")
    worst = 0.0
    for (vdd, temp), result in runs.items():
        deviation = 100 * (result.amplitude / reference - 1)
        worst = max(worst, abs(deviation))
        state = "" if result.frequency is not None else " dead"
        print(f"{vdd:.1f} {temp:+4.0f} {result.amplitude:.4f} {deviation:+6.2f} {result.vcnt2:.4f} "
              f"{result.common_mode:.4f}{state}")
    print(f"worst_deviation_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
