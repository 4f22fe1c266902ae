# ----------------------------------------------------------------------------
# tester.py
# Production amplitude trim search
# ----------------------------------------------------------------------------
"""Amplitude trim of the Kustun VCO on the tester.

Every read writes a code with EN low, waits CODE_WAIT for the DAC filter,
raises EN, waits ENABLE_WAIT for the detector and reads REP - DET.  The
reading rises with the code.  Four reads of a binary search find the two
adjacent codes whose readings bracket the target, and a fifth read measures
the code of that pair which the fourth read did not.  The fifth read is
taken even when that code was read earlier in the search, so the two codes
are compared from consecutive reads and every trim takes exactly five
reads.  The code whose reading is nearer the target is chosen, and a tie
goes to the lower code.

A target below the reading of code 0 or above that of code 15 gives the end
code with out_of_range set.  Readings out of order are caught only among
the codes that are read, so a part whose readings fall between two codes
off the search's path is trimmed as if they rose.
"""

from dataclasses import dataclass, field
import math
import numbers

from .errors import TrimError

# ---- Settings ---------------------------------------------------------------

# The reading target is eta x A/2 for A = 1.0 V, plus the DC drop of one
# coil half, which the replica on CT sees and the tank followers do not.
# Both are the whole VCO's own, read as the tester reads, 1 us after EN, at
# tt, 3.3 V, 27 C and code 6 (make sweep-detector, run started at 17:12 UTC
# on 2026-12-25: A = 1.0031 V, REP - DET = 0.29319 V, CT less the tank's
# common mode 5.05 mV): eta 0.5745 and 5.0 mV. The detector bench, with pure
# sines on a DC centre tap, gives 0.54, and the tester must use the figure
# of the part as it runs.
TARGET_AMPLITUDE = 1.0
ETA_NOMINAL      = 0.5745
COIL_DROP        = 0.0050
TARGET_READING   = ETA_NOMINAL * TARGET_AMPLITUDE / 2 + COIL_DROP

CODES            = 16

# Vcnt2 comes within a quarter of the smallest code step 2.3 us after the
# slowest code write (0000 to 1111 at ss_cold, benches/code_step.sp), and
# the code_settle row holds that figure to 4 us.
CODE_WAIT        = 5e-6    # s, code written to EN raised

# The detector's reading is within 0.2% of its final value 110 ns after EN
# at every corner, where the trim bench reads. The tester waits well past it.
ENABLE_WAIT      = 1e-6    # s, EN raised to the reading


@dataclass(frozen=True)
class Settings:
    """Target reading (V), code count and the two waits of a read (s)."""

    target_reading: float
    codes: int
    code_wait: float
    enable_wait: float

    def __post_init__(self):
        if self.codes < 2 or self.codes & (self.codes - 1):
            raise TrimError(f"code count {self.codes} is not a power of two")
        for name in ("code_wait", "enable_wait"):
            wait = getattr(self, name)
            if not (math.isfinite(wait) and wait > 0):
                raise TrimError(f"{name} {wait!r} is not a positive time")


SETTINGS = Settings(
    target_reading = TARGET_READING,
    codes          = CODES,
    code_wait      = CODE_WAIT,
    enable_wait    = ENABLE_WAIT,
)


# ---- Reads ------------------------------------------------------------------

@dataclass(frozen=True)
class TrimResult:
    """Chosen code, the latest reading of every code read, the read count and the range flag."""

    code: int
    readings: dict
    reads: int
    out_of_range: bool
    sequence: list = field(default_factory=list)


def _checked(code, reading):
    if reading is None:
        raise TrimError(f"read of code {code} returned no reading (None)")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise TrimError(f"read of code {code} returned {reading!r}, which is not a number")
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"read of code {code} returned {reading!r}, which is not a finite reading")
    return reading


class _Reader:
    def __init__(self, read, settings):
        self.read = read
        self.settings = settings
        self.readings = {}
        self.sequence = []

    def __call__(self, code):
        reading = _checked(code, self.read(code, self.settings))
        self.readings[code] = reading
        self.sequence.append((code, reading))
        return reading


def _check_order(readings):
    codes = sorted(readings)
    for lower, upper in zip(codes, codes[1:]):
        below, above = readings[lower], readings[upper]
        if above == below:
            raise TrimError(
                f"codes {lower} and {upper} both read {below:.6g} V, "
                "and the reading must rise with the code"
            )
        if above < below:
            raise TrimError(
                f"reading falls with the code: code {lower} reads {below:.6g} V "
                f"and code {upper} reads {above:.6g} V"
            )


# ---- Search -----------------------------------------------------------------

def trim(read, target, settings=SETTINGS):
    """Choose the trim code whose reading is nearest the target reading (V).

    read(code, settings) takes one reading of a code and returns REP - DET
    in volts.  It must run this sequence, with the waits of settings:

    1. write the code with EN low
    2. wait settings.code_wait (CODE_WAIT)
    3. raise EN
    4. wait settings.enable_wait (ENABLE_WAIT)
    5. read REP - DET
    6. lower EN

    The production target is settings.target_reading (TARGET_READING).
    Raises TrimError on a reading that is missing, not a number or not
    finite, on two codes read with equal readings, on a reading that falls
    with the code, and on a fifth read that contradicts the search.
    """
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")
    codes = settings.codes
    reader = _Reader(read, settings)

    # Binary search
    low, high = 0, codes
    last = None
    while high - low > 1:
        middle = (low + high) // 2
        last = middle
        if reader(middle) <= target:
            low = middle
        else:
            high = middle

    # Pair of the last read
    lower = min(low, codes - 2)
    upper = lower + 1
    other = lower if last == upper else upper
    reader(other)
    _check_order(reader.readings)

    # Nearest code
    below, above = reader.readings[lower], reader.readings[upper]
    if (target < below and lower > 0) or (target > above and upper < codes - 1):
        raise TrimError(f"fifth read of code {other} contradicts the search for {target:.6g} V")
    if target < below:
        code, out_of_range = lower, True
    elif target > above:
        code, out_of_range = upper, True
    else:
        code, out_of_range = (lower, False) if target - below <= above - target else (upper, False)
    return TrimResult(code, dict(reader.readings), len(reader.sequence), out_of_range,
                      list(reader.sequence))
