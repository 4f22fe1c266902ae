# ------------------------------------------------------------------------------
# post_startup.py    time to 90% of final amplitude after enable
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from kustun import measure, waveform  # noqa: E402

# ---- EN rises at 1.0 to 1.1 ns
ENABLE = 1.05e-9

folder = Path(os.environ["SIGNOFF_DIR"])
for label in ("low", "high"):
    record = waveform.read_wrdata(folder / f"startup_{label}.txt")
    # startup.sp steps at most 8 ps
    start = measure.startup_time(record.time, record["tank"], enable=ENABLE, max_step=8e-12)
    print(f"t90_{label}_ns = {start.time * 1e9:.2f}")
    print(f"final_{label}_v = {start.final:.4f}")
