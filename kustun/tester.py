# ----------------------------------------------------------------------------
# tester.py
# Production amplitude trim search
# ----------------------------------------------------------------------------
"""Amplitude trim of the Kustun VCO on the tester.

The tester writes a code with EN low, waits for the DAC filter, raises EN and
reads REP - DET.  The reading rises with the code.  Four reads of a binary
search find the two adjacent codes whose readings bracket the target, and a
fifth read measures the code of that pair which the fourth read did not.
The fifth read is taken even when that code was read earlier in the search,
so the two codes are compared from consecutive reads and every trim takes
exactly five reads.  The code whose reading is nearer the target is chosen,
and a tie goes to the lower code.

A target below the reading of code 0 or above that of code 15 gives the end
code with out_of_range set.
"""

from dataclasses import dataclass, field
import math
import numbers

from .errors import TrimError

CODES = 16


@dataclass(frozen=True)
class TrimResult:
    """Chosen code, the latest reading of every code read, the read count and the range flag."""

    code: int
    readings: dict
    reads: int
    out_of_range: bool
    sequence: list = field(default_factory=list)


class _Reader:
    def __init__(self, read):
        self.read = read
        self.readings = {}
        self.sequence = []

    def __call__(self, code):
        reading = self.read(code)
        if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
            raise TrimError(f"read of code {code} returned {reading!r}, not a number")
        reading = float(reading)
        if not math.isfinite(reading):
            raise TrimError(f"read of code {code} returned {reading!r}")
        self.readings[code] = reading
        self.sequence.append((code, reading))
        return reading


def _check_order(readings):
    codes = sorted(readings)
    for lower, upper in zip(codes, codes[1:]):
        if not readings[upper] > readings[lower]:
            raise TrimError(
                f"readings not monotonic: code {lower} reads {readings[lower]:.6g} V, "
                f"code {upper} reads {readings[upper]:.6g} V"
            )


def trim(read, target, codes=CODES):
    """Choose the trim code whose reading is nearest the target reading (V).

    read(code) sets a code and returns REP - DET in volts.  Raises TrimError
    on a read that is not a finite number, on readings that do not rise with
    the code, and on a fifth read that contradicts the search.
    """
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")
    if codes < 2 or codes & (codes - 1):
        raise TrimError(f"code count {codes} is not a power of two")
    reader = _Reader(read)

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
