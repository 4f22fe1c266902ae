# ------------------------------------------------------------------------------
# model_records.py    model tuning curves and phase-noise estimate
# ------------------------------------------------------------------------------
"""Records too long for CI, on the Verilog-A model.

Run by `make records` outside CI. At each corner the model_tank bench gives
the model's parameters from the blocks' own runs and the dac bench gives
Vcnt2 at every code. The model then runs over a fine Vcnt1 grid at every
code, and at tt its Leeson estimate is taken from 10 kHz to 10 MHz. Every
point is written to build/records, and a summary is printed. A point whose
run fails is printed as failed and counted, and the script exits non-zero.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import vco_deck  # noqa: E402
from kustun.errors import KustunError  # noqa: E402

OSDI = ROOT / "build" / "model" / "kustun_vco.osdi"
VDD = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
TEMP = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}
CODES = 16
GRID_STEP = 0.05      # V of Vcnt1
SPAN = (1.7, 0.3)     # Vcnt1 below VDD
OFFSETS = [scale * decade for decade in (1e4, 1e5, 1e6) for scale in (1, 2, 5)] + [1e7]
STEP = 4e-12
NOISE_CODE = 8
TAP_LINE = re.compile(r"^tap(\d+)\s*=\s*([-+\d.eE]+)", re.MULTILINE)
PARAMETER_LINE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.MULTILINE)


def bench(name, corner, out, output):
    """Run one bench of the main configuration at a corner and return its run folder.

    signoff sim exits non-zero when a row misses, which is no fault of the
    run here (model_amplitude is judged at tt only), so the run is taken as
    good when it left its output file.
    """
    command = ["signoff", "sim", "signoff/kustun.toml", name, "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / name / corner
    if not (folder / output).is_file():
        raise KustunError(f"{' '.join(command)} left no {output}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder


def parameters(folder):
    text = (folder / "model_parameters.txt").read_text()
    values = {name: float(value) for name, value in PARAMETER_LINE.findall(text)}
    values.pop("vcnt2", None)
    return values


def taps(folder):
    found = {int(code): float(value) for code, value in TAP_LINE.findall((folder / "run.log").read_text())}
    if sorted(found) != list(range(CODES)):
        raise KustunError(f"{folder}/run.log holds taps of codes {sorted(found)}")
    return [found[code] for code in range(CODES)]


def model_point(folder, corner, card, vcnt1, vcnt2, offset=None):
    """Frequency, amplitude and Leeson estimate of the model at one point."""
    name = f"v1_{vcnt1:.3f}_v2_{vcnt2:.4f}" + ("" if offset is None else f"_df{offset:.0f}")
    if offset is not None:
        card = re.sub(r"\boffset=\S+", f"offset={offset:g}", card)
    run = vco_deck.model_transient(folder, name, folder / "options.spice", folder / "empty.spice", [OSDI], card,
                                   vcnt1, vcnt2, TEMP[corner], STEP)
    return run.frequency, run.amplitude, run.phase_noise


def deck_files(folder):
    """An options line and an empty netlist, which stand for the corner's: the model needs none of the kit's models."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "options.spice").write_text(".option reltol=1e-4 method=trap\n")
    (folder / "empty.spice").write_text("* no cells\n")
    return folder


def guarded(call):
    try:
        return call()
    except KustunError as error:
        return error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(VDD))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default="build/records")
    arguments = parser.parse_args()
    corners = arguments.corner or sorted(VDD, key=list(VDD).index)
    top = (ROOT / arguments.folder).resolve()
    failures = 0

    for corner in corners:
        model_folder = bench("model_tank", corner, top / f"model_tank_{corner}", "model_parameters.txt")
        dac_folder = bench("dac", corner, top / f"dac_{corner}", "run.log")
        card = " ".join(f"{name}={value:.6g}" for name, value in parameters(model_folder).items())
        vcnt2 = taps(dac_folder)
        vdd = VDD[corner]
        count = int(round((SPAN[0] - SPAN[1]) / GRID_STEP)) + 1
        grid = [round(vdd - SPAN[0] + index * GRID_STEP, 4) for index in range(count)]
        runs = deck_files(top / f"model_runs_{corner}")
        points = [(code, vcnt1) for code in range(CODES) for vcnt1 in grid]
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(lambda point: guarded(
                lambda: model_point(runs, corner, card, point[1], vcnt2[point[0]])), points))

        # ---- tuning curve and gain of every code
        table = top / f"model_tuning_{corner}.csv"
        lines = ["code,vcnt2_v,vcnt1_v,freq_ghz,amp_v"]
        print(f"# {corner}: code vcnt2_v f_low_ghz f_high_ghz tuning_pct kvco_min_mhz_per_v kvco_max_mhz_per_v")
        for code in range(CODES):
            rows = [(vcnt1, result) for (point_code, vcnt1), result in zip(points, results) if point_code == code]
            good = [(vcnt1, result) for vcnt1, result in rows if not isinstance(result, Exception)]
            for vcnt1, result in rows:
                if isinstance(result, Exception):
                    failures += 1
                    print(f"failed: {corner} code {code} Vcnt1 {vcnt1:.3f} V: {result}")
                    lines.append(f"{code},{vcnt2[code]:.4f},{vcnt1:.3f},failed,failed")
                else:
                    lines.append(f"{code},{vcnt2[code]:.4f},{vcnt1:.3f},{result[0] / 1e9:.5f},{result[1]:.4f}")
            if len(good) < 2:
                continue
            volts = np.array([vcnt1 for vcnt1, _ in good])
            hertz = np.array([result[0] for _, result in good])
            gain = np.diff(hertz) / np.diff(volts) / 1e6
            tuning = 200 * (hertz[-1] - hertz[0]) / (hertz[-1] + hertz[0])
            print(f"{code:2d} {vcnt2[code]:.4f} {hertz[0] / 1e9:.4f} {hertz[-1] / 1e9:.4f} {tuning:.2f} "
                  f"{gain.min():.1f} {gain.max():.1f}")
        table.write_text("\n".join(lines) + "\n")

        # ---- phase-noise estimate against offset
        if corner != "tt":
            continue
        noise = top / "model_noise_tt.csv"
        lines = ["vcnt1_v,offset_hz,pn_dbc"]
        print("# tt: Leeson estimate (1/df^2 region only), code 8: vcnt1_v offset_hz pn_dbc")
        for vcnt1 in (vdd - SPAN[0], vdd - 1.0, vdd - SPAN[1]):
            for offset in OFFSETS:
                result = guarded(lambda: model_point(runs, corner, card, vcnt1, vcnt2[NOISE_CODE], offset))
                if isinstance(result, Exception):
                    failures += 1
                    print(f"failed: tt Vcnt1 {vcnt1:.3f} V offset {offset:g} Hz: {result}")
                    lines.append(f"{vcnt1:.3f},{offset:g},failed")
                    continue
                lines.append(f"{vcnt1:.3f},{offset:g},{result[2]:.2f}")
                print(f"{vcnt1:.3f} {offset:9.0f} {result[2]:.2f}")
        noise.write_text("\n".join(lines) + "\n")

    print(f"failed points: {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
