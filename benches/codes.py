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


def code_run(code):
    return lambda: vco_deck.amplitude_run(folder, f"code{code:02d}", code, vcnt1, condition)


# ---- every code at the corner's own supply and temperature
# A code is judged over 30 to 60 ns after EN, settled from the 0.3 V kick
# (vco_deck, timing), and the codes run side by side since none depends on
# another.
runs = vco_deck.in_parallel([code_run(code) for code in range(16)])
amplitudes = [run.amplitude for run in runs]
for run in runs:
    print(f"amp_code{run.code:02d}_v = {run.amplitude:.4f}")
    print(f"vcnt2_code{run.code:02d}_v = {run.vcnt2:.4f}")

# ---- weakest code and largest step between neighbours
steps = [100 * (upper / lower - 1) for lower, upper in zip(amplitudes, amplitudes[1:])]
print(f"weakest_amp_v = {min(amplitudes):.4f}")
print(f"largest_step_pct = {max(steps):.2f}")
print(f"smallest_step_pct = {min(steps):.2f}")
