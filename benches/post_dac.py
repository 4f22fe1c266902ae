# ------------------------------------------------------------------------------
# post_dac.py    worst tap resistance, noise and smallest step
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()


def series(name):
    values = {int(code): float(value) for code, value in re.findall(rf"^{name}(\d+) = (\S+)$", log, re.M)}
    if sorted(values) != list(range(16)):
        sys.exit(f"run.log lacks {name} for some codes: {sorted(values)}")
    return [values[code] for code in range(16)]


taps = series("tap")
steps = [1000 * (upper - lower) for lower, upper in zip(taps, taps[1:])]
print(f"worst_rout_ohm = {max(series('rout')):.1f}")
print(f"worst_noise_nv = {max(series('noise')):.3f}")
print(f"smallest_tap_step_mv = {min(steps):.2f}")
print(f"tap_span_v = {taps[-1] - taps[0]:.4f}")
