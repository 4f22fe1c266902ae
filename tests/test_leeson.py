# ----------------------------------------------------------------------------
# test_leeson.py
# Phase-noise estimate against hand-computed values
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kustun import MeasurementError
from kustun.leeson import (BOLTZMANN, control_noise, kelvin, leeson, noise_factor,
                           power_sum, tank_from_impedance)

TEMPERATURE = kelvin(27.0)


def test_leeson_hand_value():
    # kT = 4.14402e-21 J, Ps = 1 / 500 = 2e-3 W, 2 F kT / Ps = 1.243206e-17,
    # (2.44e9 / (2 x 8 x 1e6))^2 = 152.5^2 = 23256.25, product 2.891206e-13
    level = leeson(1e6, 2.44e9, amplitude=1.0, rp=250.0, ql=8.0, factor=3.0,
                   temperature=TEMPERATURE)
    assert level == pytest.approx(-125.389, abs=0.005)


def test_leeson_scaling():
    base = leeson(1e6, 2.44e9, 1.0, 250.0, 8.0, 3.0, TEMPERATURE)
    assert leeson(2e6, 2.44e9, 1.0, 250.0, 8.0, 3.0, TEMPERATURE) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson(1e6, 2.44e9, 2.0, 250.0, 8.0, 3.0, TEMPERATURE) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson(1e6, 2.44e9, 1.0, 250.0, 16.0, 3.0, TEMPERATURE) == pytest.approx(base - 6.0206, abs=1e-3)


def test_noise_factor():
    # Sn = 8 kT / Rp doubles the tank's own 4 kT / Rp twice over, so F = 3
    noise = 8 * BOLTZMANN * TEMPERATURE / 250.0
    assert noise_factor(noise, 250.0, TEMPERATURE) == pytest.approx(3.0, rel=1e-12)
    assert noise_factor(0.0, 250.0, TEMPERATURE) == 1.0


def test_control_noise_and_sum():
    # 250 MHz/V x 4 nV/rtHz = 1 Hz/rtHz, over sqrt(2) x 1 MHz gives -123.010 dB
    term = control_noise(1e6, 250e6, 4e-9)
    assert term == pytest.approx(-123.010, abs=0.001)
    assert control_noise(1e6, -250e6, 4e-9) == pytest.approx(term)
    assert power_sum(-125.389, term) == pytest.approx(-121.028, abs=0.002)
    assert power_sum(-130.0, -130.0) == pytest.approx(-126.990, abs=0.001)


@pytest.mark.parametrize("negative", [
    dict(amplitude=0.0), dict(rp=-250.0), dict(ql=0.0), dict(factor=float("nan")),
])
def test_leeson_rejects_bad_inputs(negative):
    inputs = dict(offset=1e6, f0=2.44e9, amplitude=1.0, rp=250.0, ql=8.0, factor=3.0,
                  temperature=TEMPERATURE)
    inputs.update(negative)
    with pytest.raises(MeasurementError):
        leeson(**inputs)


# ---- Tank sweep -------------------------------------------------------------

def parallel_tank(frequency, resistance=250.0, inductance=1e-9, centre=2.44e9):
    capacitance = 1 / ((2 * np.pi * centre) ** 2 * inductance)
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


@pytest.mark.parametrize("frequency", [
    np.linspace(2.0e9, 2.9e9, 451),
    np.logspace(9, 10, 500),
])
def test_tank_from_impedance(frequency):
    # A parallel RLC has QL = R / (w0 L) and its -3 dB bandwidth is exactly f0 / QL
    tank = tank_from_impedance(frequency, parallel_tank(frequency))
    assert tank.f0 == pytest.approx(2.44e9, rel=2e-4)
    assert tank.rp == pytest.approx(250.0, rel=1e-3)
    assert tank.ql == pytest.approx(250.0 / (2 * math.pi * 2.44e9 * 1e-9), rel=3e-3)


def test_tank_sweep_must_hold_the_band():
    frequency = np.linspace(2.40e9, 2.46e9, 61)
    with pytest.raises(MeasurementError, match="-3 dB"):
        tank_from_impedance(frequency, parallel_tank(frequency))

    frequency = np.linspace(2.0e9, 2.3e9, 61)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        tank_from_impedance(frequency, parallel_tank(frequency))
