# ----------------------------------------------------------------------------
# test_tester.py
# Trim code choice and read count
# ----------------------------------------------------------------------------

import math

import pytest

from kustun import TrimError
from kustun.tester import trim


class Detector:
    """Detector readings per code, counting every read."""

    def __init__(self, readings):
        self.readings = readings
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        return self.readings[code]


def uneven_readings():
    # Steps grow with the code, as the DAC's amplitude ratio per code does
    readings, value = [], 0.300
    for code in range(16):
        readings.append(round(value, 6))
        value += 0.010 + 0.001 * code
    return readings


READINGS = uneven_readings()


@pytest.mark.parametrize("lower", range(15))
@pytest.mark.parametrize("nearer", ["lower", "upper"])
def test_nearest_code_in_both_orders(lower, nearer):
    below, above = READINGS[lower], READINGS[lower + 1]
    step = above - below
    target = below + 0.3 * step if nearer == "lower" else below + 0.7 * step
    detector = Detector(READINGS)
    result = trim(detector, target)

    assert result.code == (lower if nearer == "lower" else lower + 1)
    assert result.reads == 5
    assert len(detector.reads) == 5
    assert not result.out_of_range
    assert {lower, lower + 1} <= set(result.readings)
    assert detector.reads[-2:] in ([lower, lower + 1], [lower + 1, lower])


def test_unequal_steps_decide_by_reading_not_by_code():
    # The target sits at the code midpoint of 5 and 6 but nearer 6 in volts
    readings = [0.30 + 0.01 * code for code in range(16)]
    readings[6] = readings[5] + 0.004
    for code in range(7, 16):
        readings[code] = readings[6] + 0.01 * (code - 6)
    target = readings[5] + 0.0025
    assert trim(Detector(readings), target).code == 6

    target = readings[5] + 0.0015
    assert trim(Detector(readings), target).code == 5


@pytest.mark.parametrize("target, code", [(0.10, 0), (READINGS[15] + 0.05, 15)])
def test_out_of_range_is_flagged(target, code):
    detector = Detector(READINGS)
    result = trim(detector, target)
    assert result.code == code
    assert result.out_of_range
    assert result.reads == 5


@pytest.mark.parametrize("code", [0, 15])
def test_end_readings_are_in_range(code):
    result = trim(Detector(READINGS), READINGS[code])
    assert result.code == code
    assert not result.out_of_range


@pytest.mark.parametrize("bad", [math.nan, None, "0.42", math.inf, True])
def test_bad_read_fails(bad):
    readings = list(READINGS)
    readings[8] = bad
    with pytest.raises(TrimError):
        trim(Detector(readings), 0.45)


@pytest.mark.parametrize("swap, target", [
    ((0, 1), 0.295),
    ((14, 15), 0.60),
])
def test_falling_pair_fails(swap, target):
    readings = list(READINGS)
    first, second = swap
    readings[first], readings[second] = readings[second], readings[first]
    with pytest.raises(TrimError, match="monotonic"):
        trim(Detector(readings), target)


def test_falling_search_reads_fail():
    readings = list(READINGS)
    readings[4] = readings[9] + 0.01
    with pytest.raises(TrimError, match="monotonic"):
        trim(Detector(readings), 0.33)


def test_inconsistent_fifth_read_fails():
    class Drifting(Detector):
        def __call__(self, code):
            reading = super().__call__(code)
            return reading + (0.05 if self.reads.count(code) > 1 else 0.0)

    target = READINGS[4] + 0.002
    with pytest.raises(TrimError):
        trim(Drifting(READINGS), target)
