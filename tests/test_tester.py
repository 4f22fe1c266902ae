# ----------------------------------------------------------------------------
# test_tester.py
# Trim code choice and read count
# ----------------------------------------------------------------------------

import math

import pytest

from kustun import TrimError
from kustun.tester import CODE_WAIT, ENABLE_WAIT, SETTINGS, Settings, trim


class Detector:
    """Detector readings per code, counting every read and keeping the settings it was given."""

    def __init__(self, readings):
        self.readings = readings
        self.reads = []
        self.settings = []

    def __call__(self, code, settings):
        self.reads.append(code)
        self.settings.append(settings)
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


def test_millivolt_readings_give_code_zero_out_of_range():
    # Every reading in millivolts lies above a target in volts, which the
    # search cannot tell from a part too strong for code 0
    readings = [1000 * reading for reading in READINGS]
    result = trim(Detector(readings), SETTINGS.target_reading)
    assert result.code == 0
    assert result.out_of_range is True
    assert result.reads == 5


def test_reversal_off_the_search_path_goes_unseen():
    # Codes 3 and 4 swapped at the carry into bit 2, while the search for a
    # target near code 11 reads only codes 8, 12, 10, 11 and 12 again. Five
    # reads cannot see the fault, so code 11 is chosen without a flag.
    readings = list(READINGS)
    readings[3], readings[4] = readings[4], readings[3]
    detector = Detector(readings)
    result = trim(detector, READINGS[11] + 0.002)

    assert result.code == 11
    assert not result.out_of_range
    assert detector.reads == [8, 12, 10, 11, 12]


@pytest.mark.parametrize("bad, message", [
    (None, r"code 8 returned no reading \(None\)"),
    (math.nan, r"code 8 returned nan, which is not a finite reading"),
    (math.inf, r"code 8 returned inf, which is not a finite reading"),
    ("0.42", r"code 8 returned '0.42', which is not a number"),
    (True, r"code 8 returned True, which is not a number"),
])
def test_bad_read_fails(bad, message):
    readings = list(READINGS)
    readings[8] = bad
    with pytest.raises(TrimError, match=message):
        trim(Detector(readings), 0.45)


def test_equal_adjacent_readings_fail():
    # Codes 7 and 8 both read 0.408 V, and the search reads 8, 4, 6, 7 and 6
    readings = list(READINGS)
    readings[7] = readings[8]
    detector = Detector(readings)
    with pytest.raises(TrimError, match="codes 7 and 8 both read 0.408 V"):
        trim(detector, readings[8] - 0.002)
    assert detector.reads == [8, 4, 6, 7, 6]


@pytest.mark.parametrize("swap, target", [
    ((0, 1), 0.295),
    ((14, 15), 0.60),
])
def test_falling_pair_fails(swap, target):
    readings = list(READINGS)
    first, second = swap
    readings[first], readings[second] = readings[second], readings[first]
    with pytest.raises(TrimError, match=f"reading falls with the code: code {first} reads"):
        trim(Detector(readings), target)


def test_falling_search_reads_fail():
    readings = list(READINGS)
    readings[4] = readings[9] + 0.01
    with pytest.raises(TrimError, match="reading falls with the code"):
        trim(Detector(readings), 0.33)


# ---- Settings ---------------------------------------------------------------

def test_every_read_is_given_the_settings():
    detector = Detector(READINGS)
    trim(detector, SETTINGS.target_reading)
    assert detector.settings == [SETTINGS] * 5
    assert (SETTINGS.codes, SETTINGS.code_wait, SETTINGS.enable_wait) == (16, CODE_WAIT, ENABLE_WAIT)
    assert SETTINGS.target_reading == pytest.approx(0.29225, abs=1e-9)


def test_settings_must_be_sound():
    with pytest.raises(TrimError, match="power of two"):
        Settings(target_reading=0.36, codes=12, code_wait=5e-6, enable_wait=1e-6)
    with pytest.raises(TrimError, match="not a positive time"):
        Settings(target_reading=0.36, codes=16, code_wait=0.0, enable_wait=1e-6)


def test_inconsistent_fifth_read_fails():
    class Drifting(Detector):
        def __call__(self, code, settings):
            reading = super().__call__(code, settings)
            return reading + (0.05 if self.reads.count(code) > 1 else 0.0)

    target = READINGS[4] + 0.002
    with pytest.raises(TrimError):
        trim(Drifting(READINGS), target)
