# ------------------------------------------------------------------------------
# codes.py    tank amplitude of every trim code from enable
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_deck  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
condition = vco_deck.corner_condition()
vcnt1 = condition.vdd - 1.0
# Each code runs 150 ns after EN, as a tester read does: a weak code that
# is still growing at 110 ns is judged at the time the tester would see it.

# ---- every code at the corner's own supply and temperature
amplitudes = []
for code in range(16):
    run = vco_deck.transient(folder, f"code{code:02d}", code, vcnt1, condition, stop=vco_deck.READ_STOP)
    amplitudes.append(run.amplitude)
    print(f"amp_code{code:02d}_v = {run.amplitude:.4f}")
    print(f"vcnt2_code{code:02d}_v = {run.vcnt2:.4f}")

# ---- weakest code and largest step between neighbours
steps = [100 * (upper / lower - 1) for lower, upper in zip(amplitudes, amplitudes[1:])]
print(f"weakest_amp_v = {min(amplitudes):.4f}")
print(f"largest_step_pct = {max(steps):.2f}")
print(f"smallest_step_pct = {min(steps):.2f}")
