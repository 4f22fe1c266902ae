# ------------------------------------------------------------------------------
# test_model_fit.py    model parameters from known block figures
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from kustun import model_fit
from kustun.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


# ---- varactor bank

def test_junction_law_is_recovered():
    reverse = np.arange(-0.2, 3.21, 0.1)
    capacitance = 2.0e-12 * (1 + reverse / 0.8) ** -0.35 + 0.4e-12
    junction = model_fit.fit_junction(reverse, capacitance)
    assert junction.cj == pytest.approx(2.0e-12, rel=0.02, abs=0)
    assert junction.phi == pytest.approx(0.8, abs=0.02)
    assert junction.mj == pytest.approx(0.35, abs=0.01)
    assert junction.c_overlap == pytest.approx(0.4e-12, rel=0.05, abs=0)
    assert junction.error < 1e-3
    assert junction.capacitance(1.0) == pytest.approx(2.0e-12 * 2.25 ** -0.35 + 0.4e-12, rel=1e-3, abs=0)


def test_junction_rejects_rising_capacitance():
    reverse = np.linspace(0, 3, 31)
    with pytest.raises(MeasurementError, match="junction"):
        model_fit.fit_junction(reverse, 1e-12 * (1 + reverse))


@pytest.mark.parametrize("capacitance", [[1e-12] * 30 + [np.nan], [1e-12] * 30])
def test_junction_rejects_garbled_sweep(capacitance):
    with pytest.raises(MeasurementError):
        model_fit.fit_junction(np.linspace(0, 3, 31), capacitance)


# ---- follower and pair

def core_sweep(beta_f=0.12, vt_f=0.62, r_f=24.0, beta_p=0.055, vt_p=0.58):
    current = np.linspace(1e-3, 16e-3, 60)
    common = vt_p + np.sqrt(current / beta_p)
    centre = common + model_fit.COIL_R_HALF * current / 2
    gate = centre + vt_f + np.sqrt(2 * current / beta_f) + r_f * current
    return gate, centre, current


def test_core_laws_are_recovered():
    follower, pair = model_fit.fit_core(*core_sweep())
    assert follower.beta == pytest.approx(0.12, rel=1e-6)
    assert follower.vt == pytest.approx(0.62, abs=1e-6)
    assert follower.r == pytest.approx(24.0, rel=1e-6)
    assert pair.beta == pytest.approx(0.055, rel=1e-6)
    assert pair.vt == pytest.approx(0.58, abs=1e-6)
    assert follower.error < 1e-9 and pair.error < 1e-9


def test_core_needs_points_in_span():
    gate, centre, current = core_sweep()
    with pytest.raises(MeasurementError, match="fewer than five"):
        model_fit.fit_core(gate, centre, current * 100)


# ---- open-loop tank

def test_tank_rest_takes_out_the_coil():
    frequency = np.linspace(1.5e9, 3.5e9, 401)
    omega = 2 * np.pi * frequency
    capacitance, conductance = 2.1e-12, 1.3e-3
    coil = 1 / (2 * model_fit.COIL_R_HALF + 1j * omega * 2 * model_fit.COIL_L_HALF)
    impedance = 1 / (conductance + 1j * omega * capacitance + coil)
    rest = model_fit.tank_rest(frequency, impedance, 2.45e9)
    assert rest.capacitance == pytest.approx(capacitance, rel=1e-9, abs=0)
    assert rest.conductance == pytest.approx(conductance, rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        model_fit.tank_rest(frequency, impedance, 4e9)


# ---- parameter set

def test_fixed_capacitance_and_loss_are_the_rest_less_the_bank():
    junction = model_fit.Junction(2e-12, 0.8, 0.35, 0.4e-12, 0.0)
    follower = model_fit.Follower(0.12, 0.62, 24.0, 0.0)
    pair = model_fit.Pair(0.055, 0.58, 0.0)
    rest = model_fit.TankRest(2.0e-12, 12e-3)
    values = model_fit.parameters(junction, 40.0, follower, pair, 1e-12, rest, 1.0, 2.44e9, 2.1, 1e6)
    bank = 2e-12 * 2.25 ** -0.35 + 0.4e-12
    assert values["c_fixed"] == pytest.approx(4.0e-12 - bank, rel=1e-9, abs=0)
    omega = 2 * np.pi * 2.44e9
    side = omega ** 2 * 40.0 * bank ** 2 / (1 + (omega * 40.0 * bank) ** 2)
    assert values["g_loss"] == pytest.approx(12e-3 - side / 2)
    assert values["r_bank"] == 40.0 and values["c_ct"] == 1e-12
    assert "c_fixed=" in model_fit.model_card(values)
    with pytest.raises(MeasurementError, match="whole tank"):
        model_fit.parameters(junction, 40.0, follower, pair, 1e-12, model_fit.TankRest(0.5e-12, 1e-3),
                             1.0, 2.44e9, 2.1, 1e6)
    with pytest.raises(MeasurementError, match="noise factor"):
        model_fit.parameters(junction, 40.0, follower, pair, 1e-12, rest, 1.0, 2.44e9, 0.5, 1e6)


def test_well_resistance_is_the_median_of_reverse_points():
    reverse = np.arange(-0.2, 1.01, 0.1)
    resistance = np.array([90, 80] + [30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40], dtype=float)
    assert model_fit.well_resistance(reverse, resistance) == pytest.approx(35.0)
    with pytest.raises(MeasurementError):
        model_fit.well_resistance(reverse, -resistance)


def test_coil_constants_match_the_coil_model():
    text = (ROOT / "spice" / "kustun_coil.sp").read_text()
    assert re.search(r"(?m)^l_p\s+TP\s+n_p\s+1\.0n\s*$", text)
    assert re.search(r"(?m)^r_p\s+n_p\s+CT\s+1\.53\s*$", text)
    assert (model_fit.COIL_L_HALF, model_fit.COIL_R_HALF) == (1.0e-9, 1.53)
