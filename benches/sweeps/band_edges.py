# ------------------------------------------------------------------------------
# band_edges.py    band edges, common mode and junction margin
# ------------------------------------------------------------------------------
"""Whole VCO at one code, at the ends of the Vcnt1 span, over supply and temperature.

Run by `make sweep-band` outside CI. Prints one line per run and the
temperature slopes of the band edges, the tank common mode and the junction
margin at each supply.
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

SPAN = {"low": 1.7, "high": 0.3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(PROCESS))
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vdd", type=float, nargs="+", default=[3.0, 3.6])
    parser.add_argument("--temp", type=float, nargs="+", default=[-40, 85])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the sign-off's netlist, with the pair and the follower extracted")
    parser.add_argument("--folder", default="build/sweeps/band")
    arguments = parser.parse_args()

    folder = Path(arguments.folder) / f"{arguments.corner}_code{arguments.code:02d}"
    vddd = setup(arguments.corner, folder, arguments.extracted)
    points = [(vdd, temp, end) for vdd in arguments.vdd for temp in arguments.temp for end in SPAN]

    def run(point):
        vdd, temp, end = point
        condition = vco_deck.Condition(vdd, vddd, temp)
        name = f"v{vdd:.1f}_t{temp:+.0f}_{end}"
        return point, vco_deck.transient(folder, name, arguments.code, vdd - SPAN[end], condition)

    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = dict(pool.map(run, points))

    # ---- one line per run
    print(f"# {arguments.corner}, code {arguments.code}: vdd temp end vcnt1 freq_ghz amp_v vcm_v tank_high_v margin_v")
    for (vdd, temp, end), result in runs.items():
        frequency = "dead" if result.frequency is None else f"{result.frequency / 1e9:.4f}"
        margin = result.vcnt1 - result.tank_high
        print(f"{vdd:.1f} {temp:+4.0f} {end:4s} {result.vcnt1:.2f} {frequency} {result.amplitude:.4f} "
              f"{result.common_mode:.4f} {result.tank_high:.4f} {margin:+.4f}")

    # ---- temperature slopes at each supply
    cold, hot = min(arguments.temp), max(arguments.temp)
    if cold == hot:
        return
    for vdd in arguments.vdd:
        for end in SPAN:
            a, b = runs[(vdd, cold, end)], runs[(vdd, hot, end)]
            if a.frequency is None or b.frequency is None:
                print(f"{vdd:.1f} V {end}: no slope, a run did not oscillate")
                continue
            print(f"{vdd:.1f} V {end}: df/dT = {(b.frequency - a.frequency) / (hot - cold) / 1e3:.0f} kHz/K, "
                  f"dVCM/dT = {(b.common_mode - a.common_mode) / (hot - cold) * 1e3:.2f} mV/K, "
                  f"dA/dT = {(b.amplitude - a.amplitude) / (hot - cold) * 1e3:.2f} mV/K, "
                  f"dmargin/dT = {-(b.tank_high - a.tank_high) / (hot - cold) * 1e3:.2f} mV/K")


if __name__ == "__main__":
    main()
