# ------------------------------------------------------------------------------
# post_startup.py    time to 90% of final amplitude after enable
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from kustun import measure, waveform  # noqa: E402
from kustun.errors import MeasurementError, NoOscillation  # noqa: E402

# ---- EN rises at 1.0 to 1.1 ns
ENABLE = 1.05e-9

# ---- startup.sp steps at most 12 ps
MAX_STEP = 12e-12

# ---- about the last ten cycles, as the final amplitude
TAIL = 5e-9


def ending(time, tank):
    """Amplitude over the last cycles of the run, or the swing left there if the tank is dead."""
    try:
        cycles = measure.analyse_cycles(time, tank, start=time[-1] - TAIL, max_step=MAX_STEP,
                                        settle_tolerance=None)
    except NoOscillation:
        return 0.5 * float(np.ptp(tank[time >= time[-1] - TAIL]))
    return cycles.amplitude


folder = Path(os.environ["SIGNOFF_DIR"])
# The deck echoes whether it ran the lowest code at the bottom of the Vcnt1
# span alone (vmin_only = 1) or all three runs.
found = re.findall(r"^vmin_only = (\S+)$", (folder / "run.log").read_text(), re.M)
if len(found) != 1 or found[0] not in ("0", "1"):
    sys.exit(f"run.log gives no single vmin_only line of 0 or 1: {found}")
labels = ("low_vmin",) if found[0] == "1" else ("low", "high", "low_vmin")
for label in labels:
    record = waveform.read_wrdata(folder / f"startup_{label}.txt")
    try:
        start = measure.startup_time(record.time, record["tank"], enable=ENABLE, max_step=MAX_STEP)
    except MeasurementError as error:
        # A tank whose kick dies away, or that has not settled by the end of
        # the run, is a result and must not void the other runs' figures.
        # Its start-up time is left out, so that row fails as missing. A
        # garbled record still raises in ending().
        print(f"startup_{label}: {error}", file=sys.stderr)
        print(f"final_{label}_v = {ending(record.time, record['tank']):.4f}")
        continue
    print(f"t90_{label}_ns = {start.time * 1e9:.2f}")
    print(f"final_{label}_v = {start.final:.4f}")
