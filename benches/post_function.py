# ------------------------------------------------------------------------------
# post_function.py    frequency and divider-input swing from the record
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from kustun import measure, waveform  # noqa: E402

# ---- last 30 ns of the 100 ns after enable
record = waveform.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.txt")
# function.sp steps at most 4 ps
tank = measure.analyse_cycles(record.time, record["tank"], start=71e-9, max_step=8e-12)
output = measure.analyse_cycles(record.time, record["out"], start=71e-9, max_step=8e-12)

print(f"freq_ghz = {tank.frequency / 1e9:.5f}")
print(f"tank_amp_v = {tank.amplitude:.4f}")
print(f"swing_v = {output.amplitude:.4f}")
