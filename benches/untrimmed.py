# ------------------------------------------------------------------------------
# untrimmed.py    mid-code amplitude at the tester's condition
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_deck  # noqa: E402
from vco_deck import MID_CODE, TESTER  # noqa: E402

# The mid code's settled tank at 3.3 V and 27 C on the corner's process,
# whatever the corner's supply and temperature, judged over 30 to 60 ns as
# the codes bench judges every code. No detector reading is taken.
folder = Path(os.environ["SIGNOFF_DIR"])
run = vco_deck.amplitude_run(folder, f"code{MID_CODE:02d}", MID_CODE, TESTER.vdd - 1.0, TESTER)
print(f"amp_v = {run.amplitude:.4f}")
