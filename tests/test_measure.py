# ----------------------------------------------------------------------------
# test_measure.py
# Whole-cycle figures on synthetic tank records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import uneven_time
from kustun import MeasurementError, NoOscillation
from kustun.measure import analyse_cycles, harmonics, rising_crossings, startup_time

FREQUENCY = 2.4412e9
PERIOD = 1 / FREQUENCY


# ---- Frequency and amplitude ------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_tone_frequency_and_amplitude(sign):
    time = uneven_time(80 * PERIOD, PERIOD / 60)
    value = sign * 1.0 * np.sin(2 * np.pi * FREQUENCY * time) + 0.85
    analysis = analyse_cycles(time, value, cycles=60)

    assert analysis.cycles == 60
    assert analysis.frequency == pytest.approx(FREQUENCY, rel=1e-3)
    assert analysis.amplitude == pytest.approx(1.0, rel=1e-3)
    assert analysis.offset == pytest.approx(0.85, abs=1e-3)

    # A sine rises through its mean at whole periods and its negative at half periods
    phase = (analysis.crossings * FREQUENCY) % 1.0
    expected = 0.0 if sign > 0 else 0.5
    assert np.all(np.abs((phase - expected + 0.5) % 1.0 - 0.5) < 1e-3)


def test_amplitude_is_differential_peak():
    time = uneven_time(40 * PERIOD, PERIOD / 80)
    tp = 0.85 + 0.35 * np.sin(2 * np.pi * FREQUENCY * time)
    tn = 0.85 - 0.35 * np.sin(2 * np.pi * FREQUENCY * time)
    analysis = analyse_cycles(time, tp - tn)
    assert analysis.amplitude == pytest.approx(0.70, rel=1e-3)


def test_sparse_record_reads_its_peak():
    # At 25 points a cycle the raw samples read the peak up to 0.8% low
    time = uneven_time(60 * PERIOD, PERIOD / 25, seed=2)
    analysis = analyse_cycles(time, 1.0 * np.sin(2 * np.pi * FREQUENCY * time))
    assert analysis.amplitude == pytest.approx(1.0, rel=1e-4)


def test_window_keeps_whole_cycles_after_start():
    time = uneven_time(100 * PERIOD, PERIOD / 50)
    growth = 1 - np.exp(-time / (10 * PERIOD))
    value = 0.8 * growth * np.cos(2 * np.pi * FREQUENCY * time)
    start = 70.3 * PERIOD
    analysis = analyse_cycles(time, value, start=start)

    assert analysis.crossings[0] >= start
    assert analysis.crossings[0] - start < PERIOD
    assert analysis.cycles == 29
    assert analysis.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert analysis.amplitude == pytest.approx(0.8, rel=1e-3)


def test_last_cycles_of_a_drifting_record():
    time = uneven_time(60 * PERIOD, PERIOD / 50)
    phase = 2 * np.pi * FREQUENCY * time + 0.5 * (time / PERIOD - 30).clip(max=0) ** 2 / 30
    value = np.sin(phase)
    analysis = analyse_cycles(time, value, cycles=20)
    assert analysis.frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_ripple_at_zero_gives_no_extra_cycle():
    time = np.linspace(0, 3, 3001)
    value = np.sin(2 * np.pi * time) + 0.02 * np.sin(2 * np.pi * 200 * time)
    crossings = rising_crossings(time, value, hysteresis=0.1)
    np.testing.assert_allclose(crossings, [1.0, 2.0], atol=2e-3)


# ---- Settling ---------------------------------------------------------------

@pytest.mark.parametrize("change, direction", [(+0.20, "grows"), (-0.20, "dies")])
def test_moving_envelope_fails(change, direction):
    # 1.0 V moving linearly by 20% over the record
    time = uneven_time(60 * PERIOD, PERIOD / 50)
    envelope = 1.0 + change * time / time[-1]
    with pytest.raises(MeasurementError, match=f"not settled: envelope {direction} by"):
        analyse_cycles(time, envelope * np.sin(2 * np.pi * FREQUENCY * time))


def test_slow_envelope_is_measured():
    # A rise of 1% over 60 cycles moves the 50 kept cycles by 1% x 49/60,
    # since their centres span 49 periods
    time = uneven_time(60 * PERIOD, PERIOD / 50)
    envelope = 1.0 + 0.01 * time / (60 * PERIOD)
    analysis = analyse_cycles(time, envelope * np.sin(2 * np.pi * FREQUENCY * time), cycles=50)
    centre = 0.5 * (analysis.crossings[0] + analysis.crossings[-1])

    assert analysis.amplitude == pytest.approx(1.0 + 0.01 * centre / (60 * PERIOD), rel=1e-4)
    assert analysis.amplitude_trend == pytest.approx(0.01 * 49 / 60 / analysis.amplitude, rel=1e-3)


def test_settle_check_can_be_turned_off():
    time = uneven_time(60 * PERIOD, PERIOD / 50)
    envelope = 1.0 + 0.20 * time / time[-1]
    analysis = analyse_cycles(time, envelope * np.sin(2 * np.pi * FREQUENCY * time),
                              settle_tolerance=None)
    assert analysis.amplitude_trend == pytest.approx(0.2 * 58 / 60 / 1.1, rel=0.02)


# ---- Step limit -------------------------------------------------------------

TONE = 2.440e9


def tone_at_4ps(gap=None):
    """1.000 V tone at 2.440 GHz on exact 4 ps steps, with the samples of gap (start, stop) removed."""
    time = np.arange(15000) * 4e-12
    if gap is not None:
        time = time[(time <= gap[0]) | (time >= gap[1])]
    return time, 1.000 * np.sin(2 * np.pi * TONE * time)


def test_tone_on_its_step_limit():
    analysis = analyse_cycles(*tone_at_4ps(), max_step=4e-12)
    assert analysis.frequency == pytest.approx(2.440e9, rel=1e-4)
    assert analysis.amplitude == pytest.approx(1.000, rel=1e-3)
    assert abs(analysis.amplitude_trend) < 1e-4


@pytest.mark.parametrize("max_step", [4e-12, None])
def test_gap_fails(max_step):
    time, value = tone_at_4ps(gap=(30e-9, 34e-9))
    with pytest.raises(MeasurementError, match="gap: step of 4e-09 s after 3e-08 s"):
        analyse_cycles(time, value, max_step=max_step)


def test_gap_before_the_window_is_left_out():
    time, value = tone_at_4ps(gap=(10e-9, 14e-9))
    analysis = analyse_cycles(time, value, start=20e-9, max_step=4e-12)
    assert analysis.frequency == pytest.approx(2.440e9, rel=1e-4)


# ---- Failures ---------------------------------------------------------------

def test_too_few_cycles_fails():
    time = uneven_time(4.5 * PERIOD, PERIOD / 50)
    with pytest.raises(MeasurementError, match="whole cycles"):
        analyse_cycles(time, np.sin(2 * np.pi * FREQUENCY * time))


def test_more_cycles_asked_than_held_fails():
    time = uneven_time(20.5 * PERIOD, PERIOD / 50)
    with pytest.raises(MeasurementError, match="cycles asked"):
        analyse_cycles(time, np.sin(2 * np.pi * FREQUENCY * time), cycles=30)


@pytest.mark.parametrize("value", [
    lambda time: np.full_like(time, 0.85),
    lambda time: 0.85 + 1e-5 * np.sin(2 * np.pi * FREQUENCY * time),
    lambda time: 0.3 * time / time[-1],
])
def test_no_oscillation_fails(value):
    time = uneven_time(50 * PERIOD, PERIOD / 50)
    with pytest.raises(NoOscillation, match="no oscillation"):
        analyse_cycles(time, value(time))


def test_coarse_record_fails():
    time = uneven_time(50 * PERIOD, PERIOD / 8)
    with pytest.raises(MeasurementError, match="coarse"):
        analyse_cycles(time, np.sin(2 * np.pi * FREQUENCY * time))


def test_garbled_arrays_fail():
    time = uneven_time(20 * PERIOD, PERIOD / 50)
    value = np.sin(2 * np.pi * FREQUENCY * time)

    holed = value.copy()
    holed[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        analyse_cycles(time, holed)

    reversed_time = time.copy()
    reversed_time[[200, 201]] = reversed_time[[201, 200]]
    with pytest.raises(MeasurementError, match="decreases"):
        analyse_cycles(reversed_time, value)

    with pytest.raises(MeasurementError, match="times and"):
        analyse_cycles(time, value[:-1])

    with pytest.raises(MeasurementError, match="numeric"):
        analyse_cycles(time, ["0.1"] * (time.size - 1) + ["x"])


# ---- Harmonics --------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_two_tone_harmonic_levels(phase):
    time = uneven_time(120 * PERIOD, PERIOD / 100, seed=7)
    omega = 2 * np.pi * FREQUENCY
    value = (np.sin(omega * time)
             + 10 ** (-40 / 20) * np.sin(2 * omega * time + phase)
             + 10 ** (-30 / 20) * np.cos(3 * omega * time + 2 * phase))
    analysis = analyse_cycles(time, value, cycles=100)
    levels = harmonics(analysis, orders=(2, 3, 5))

    assert levels[2] == pytest.approx(-40.0, abs=0.5)
    assert levels[3] == pytest.approx(-30.0, abs=0.5)
    assert levels[5] < -70


def test_harmonics_need_enough_points_a_cycle():
    time = uneven_time(20 * PERIOD, PERIOD / 50)
    analysis = analyse_cycles(time, np.sin(2 * np.pi * FREQUENCY * time))
    with pytest.raises(MeasurementError, match="points a cycle"):
        harmonics(analysis, orders=(3,), points_per_cycle=6)


# ---- Start-up ---------------------------------------------------------------

def test_startup_of_exponential_growth():
    # Envelope 1 mV e^(t/tau) clipped at 1 V, so 90% is reached at tau ln 900
    tau = 5e-9
    time = uneven_time(150e-9, PERIOD / 60, seed=3)
    envelope = np.minimum(1.0, 1e-3 * np.exp(time / tau))
    result = startup_time(time, envelope * np.sin(2 * np.pi * FREQUENCY * time))

    assert result.final == pytest.approx(1.0, rel=1e-3)
    assert result.time == pytest.approx(tau * np.log(900), abs=0.1e-9)


def test_startup_is_counted_from_enable():
    tau = 4e-9
    enable = 20e-9
    time = uneven_time(160e-9, PERIOD / 60, seed=4)
    delay = np.clip(time - enable, 0, None)
    envelope = 1.0 / (1 + 999 * np.exp(-delay / tau))
    result = startup_time(time, envelope * np.sin(2 * np.pi * FREQUENCY * time), enable=enable)

    # Logistic envelope from 1 mV: 0.9 is reached where e^(-t/tau) = 1/(9 x 999)
    assert result.time == pytest.approx(tau * np.log(9 * 999), abs=0.1e-9)


def test_startup_waits_for_the_last_dip():
    time = uneven_time(120e-9, PERIOD / 60, seed=5)
    envelope = np.interp(time, [0, 10e-9, 20e-9, 30e-9, 40e-9, 60e-9, 120e-9],
                         [0.01, 0.95, 0.95, 0.80, 0.80, 1.0, 1.0])
    result = startup_time(time, envelope * np.sin(2 * np.pi * FREQUENCY * time))
    assert result.time == pytest.approx(50e-9, abs=0.2e-9)


def test_unsettled_startup_fails():
    time = uneven_time(100e-9, PERIOD / 60)
    envelope = 1e-3 * np.exp(time / 15e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        startup_time(time, envelope * np.sin(2 * np.pi * FREQUENCY * time))
