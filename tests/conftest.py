# ----------------------------------------------------------------------------
# conftest.py
# Shared paths and synthetic records for the tests
# ----------------------------------------------------------------------------

from pathlib import Path
import sys

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


def uneven_time(duration, mean_step, seed=1):
    """Time points with steps spread from 0.5 to 1.5 of mean_step, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(duration / mean_step) + 2) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= duration]
