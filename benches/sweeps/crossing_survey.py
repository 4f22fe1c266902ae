# ------------------------------------------------------------------------------
# crossing_survey.py    trimmed amplitude and lowest code at every crossing
# ------------------------------------------------------------------------------
"""Whole VCO trimmed at 3.3 V and 27 C, then run at every supply and temperature.

Run by `make sweep-crossings` outside CI. The tester's five reads pick the
code at 3.3 V, 27 C and Vcnt1 = VDD - 1.0 V on the given process, as the trim
bench does. That code is then run at 3.0/3.3/3.6 V and -40/27/85 C at
Vcnt1 = VDD - 1.0 V (amplitude error) and VDD - 1.7 V (junction margin), and
code 0 is started from a 1 mV kick at VDD - 1.7 V, where the tank's loss is
highest.
"""
import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))
import vco_deck  # noqa: E402
from corners import setup_process  # noqa: E402
from kustun import measure, tester, waveform  # noqa: E402
from kustun.errors import MeasurementError  # noqa: E402

VDDD = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# ---- start-up run, as benches/startup.sp but at 8 ps, the step of the
# survey's recorded run (the bench takes 12 ps)
START_STOP = 151e-9
START_STEP = 8e-12
START_KICK = 1e-3


def startup(folder, name, vcnt1, condition):
    """t90 (ns, None if the tank does not settle) and final amplitude of code 0 from a 1 mV kick."""
    # A tank still growing at the end of the run has no settled window, which
    # the start-up measurement below reports in its own way.
    try:
        vco_deck.transient(folder, name, 0, vcnt1, condition, stop=START_STOP, step=START_STEP, kick=START_KICK)
    except MeasurementError:
        pass
    record = waveform.read_wrdata(Path(folder) / name / "tank.txt")
    try:
        start = measure.startup_time(record.time, record["tank"], enable=vco_deck.ENABLE, max_step=START_STEP)
    except MeasurementError:
        tail = record["tank"][record.time >= record.time[-1] - 5e-9]
        return None, 0.5 * float(tail.max() - tail.min())
    return start.time * 1e9, start.final


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", choices=sorted(PASSIVES), required=True)
    parser.add_argument("--passives", choices=["typ", "wcs", "bcs"],
                        help="passives corner, by default the one the locked corners pair with the process")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the sign-off's netlist, with the pair and the follower extracted")
    parser.add_argument("--folder", default="build/sweeps/crossings")
    arguments = parser.parse_args()

    passives = arguments.passives or PASSIVES[arguments.process]
    view = "extracted" if arguments.extracted else "schematic"
    folder = Path(arguments.folder) / f"{arguments.process}_{passives}_{view}"
    setup_process(arguments.process, passives, folder, arguments.extracted)

    # ---- tester's trim at 3.3 V and 27 C
    reads = {}

    def read(code, settings=tester.SETTINGS):
        if code not in reads:
            reads[code] = vco_deck.tester_read(folder, code)
        return reads[code].reading

    result = tester.trim(read, tester.TARGET_READING, tester.SETTINGS)
    code = result.code
    print(f"# {arguments.process} MOS, {passives} passives, {view}: tester's code {code} "
          f"(out of range {int(result.out_of_range)}), reads "
          + ", ".join(f"{c}: {run.reading:.4f} V" for c, run in sorted(reads.items())))

    # ---- every crossing
    points = list(itertools.product((3.0, 3.3, 3.6), (-40.0, 27.0, 85.0)))

    def run(point):
        vdd, temp = point
        condition = vco_deck.Condition(vdd, VDDD[vdd], temp)
        tag = f"v{vdd:.1f}_t{temp:+.0f}"
        middle = vco_deck.transient(folder, f"{tag}_mid", code, vdd - 1.0, condition, step=vco_deck.COARSE_STEP)
        try:
            # At slow MOS and 85 C the tank at the lowest Vcnt1 overshoots and
            # settles only about 80 ns after EN, so this run lasts as the start-up's.
            low = vco_deck.transient(folder, f"{tag}_low", code, vdd - 1.7, condition, stop=START_STOP,
                                     step=vco_deck.COARSE_STEP)
        except MeasurementError as error:
            print(f"{tag}_low: {error}", file=sys.stderr)
            low = None
        return point, middle, low, startup(folder, f"{tag}_code0", vdd - 1.7, condition)

    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = list(pool.map(run, points))

    print("# vdd temp amp_v error_pct junction_margin_v code0_t90_ns code0_final_v")
    for (vdd, temp), middle, low, (t90, final) in runs:
        margin = "unsettled" if low is None else f"{low.vcnt1 - low.tank_high:+.4f}"
        start = "none" if t90 is None else f"{t90:.1f}"
        print(f"{vdd:.1f} {temp:+4.0f} {middle.amplitude:.4f} {100 * (middle.amplitude - 1):+6.2f} {margin} "
              f"{start} {final:.4f}")


if __name__ == "__main__":
    main()
