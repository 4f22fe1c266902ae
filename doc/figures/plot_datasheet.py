# ------------------------------------------------------------------------------
# plot_datasheet.py    datasheet curves from a sign-off run and the records
# ------------------------------------------------------------------------------
"""Datasheet plots, made by `make plots` from a finished sign-off run and `make records`.

The first argument is the project root of the sign-off run (its build/signoff
folder is read), the second the records folder. Each figure's caption in
doc/datasheet.rst names the run it came from.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kustun import waveform  # noqa: E402

RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT
RECORDS = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "records"
SPEC = RUN / "build" / "signoff" / "kustun" / "spec"
TARGET = ROOT / "doc" / "figures"

CORNERS = {"tt": ("tt, 3.3 V, 27 C", "#1f5fa8"),
           "ss_cold": ("ss, 3.0 V, -40 C", "#2e8b3c"),
           "ff_hot": ("ff, 3.6 V, 85 C", "#c0392b")}
SIZE = (5.6, 3.5)
DPI = 110
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.MULTILINE)


def figures(log):
    if not log.is_file():
        raise SystemExit(f"missing run log {log}")
    return {name: float(value) for name, value in FIGURE_LINE.findall(log.read_text())}


def table(path):
    if not path.is_file():
        raise SystemExit(f"missing record {path}; run make records")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    rows = [dict(zip(names, line.split(","))) for line in lines[1:]]
    if any("failed" in row.values() for row in rows):
        raise SystemExit(f"{path} holds failed points")
    return rows


def finish(figure, axes, name, xlabel, ylabel, title, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if legend:
        axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(TARGET / name, dpi=DPI)
    plt.close(figure)


# ---- frequency against Vcnt1
figure, axes = plt.subplots(figsize=SIZE)
for corner, (label, colour) in CORNERS.items():
    rows = [row for row in table(RECORDS / f"model_tuning_{corner}.csv") if row["code"] == "8"]
    axes.plot([float(row["vcnt1_v"]) for row in rows], [float(row["freq_ghz"]) for row in rows],
              color=colour, label=f"{label}, model")
model = figures(SPEC / "model" / "tt" / "command.log")
points = sorted((3.3 - int(match) / 100, value) for name, value in model.items()
                for match in re.findall(r"^freq_transistors_m(\d+)_ghz$", name))
axes.plot([vcnt1 for vcnt1, _ in points], [value for _, value in points], "o", color=CORNERS["tt"][1],
          label="tt, transistors")
axes.axhspan(2.400, 2.4835, color="#dddddd", label="2.400 to 2.4835 GHz band")
finish(figure, axes, "frequency_vcnt1.png", "Vcnt1 (V)", "Frequency (GHz)", "Frequency against Vcnt1, mid code")

# ---- amplitude against code
figure, axes = plt.subplots(figsize=SIZE)
for corner, (label, colour) in CORNERS.items():
    values = figures(SPEC / "codes" / corner / "command.log")
    codes = list(range(16))
    axes.plot(codes, [values[f"amp_code{code:02d}_v"] for code in codes], "o-", color=colour, label=label)
axes.axhspan(0.9, 1.1, color="#dddddd", label="1.0 V target, 10%")
finish(figure, axes, "amplitude_code.png", "Trim code", "Tank amplitude, differential peak (V)",
       "Amplitude against code, Vcnt1 = VDD - 1.0 V")

# ---- start-up
figure, axes = plt.subplots(figsize=SIZE)
record = waveform.read_wrdata(SPEC / "startup" / "tt" / "startup_low.txt")
keep = record.time <= 60e-9
axes.plot(record.time[keep] * 1e9, record["tank"][keep], color=CORNERS["tt"][1], linewidth=0.4)
finish(figure, axes, "startup.png", "Time (ns), EN rises at 1 ns", "V(TP) - V(TN) (V)", "Start-up at code 0, tt",
       legend=False)

# ---- phase-noise estimate against offset
figure, axes = plt.subplots(figsize=SIZE)
rows = table(RECORDS / "model_noise_tt.csv")
for vcnt1, colour in zip(sorted({row["vcnt1_v"] for row in rows}), ("#1f5fa8", "#7a4fb0", "#c0392b")):
    chosen = [row for row in rows if row["vcnt1_v"] == vcnt1]
    axes.semilogx([float(row["offset_hz"]) for row in chosen], [float(row["pn_dbc"]) for row in chosen],
                  color=colour, label=f"Vcnt1 = {float(vcnt1):.1f} V")
axes.plot([1e6], [-115], "kx", label="limit at 1 MHz")
finish(figure, axes, "phase_noise.png", "Offset (Hz)", "L(df) (dBc/Hz)",
       "Leeson estimate, model, tt, mid code (1/df^2 only)")
print("plots written to", TARGET)
