# ----------------------------------------------------------------------------
# model_fit.py
# Verilog-A model parameters from block runs
# ----------------------------------------------------------------------------
"""Parameters of model/kustun_vco.va from the blocks' own simulations.

The varactor bank's capacitance against reverse bias is fitted to the
junction law C = cj / (1 + v / phi)^mj + c_overlap, behind the well's
series resistance.  The core's DC sweep
gives the pair's square law, I = beta_p (VCM - vt_p)^2 for both devices at
the balanced point, and the follower's, Vcnt2 - VCT = vt_f +
sqrt(2 I / beta_f) + r_f I.  The open-loop tank's admittance, less the
coil's, gives the rest of the tank's capacitance and loss.
"""

from dataclasses import dataclass
import math

import numpy as np

from .errors import MeasurementError

# ---- coil model, each half (spice/kustun_coil.sp)
COIL_L_HALF = 1.0e-9
COIL_R_HALF = 1.53

# ---- fit ranges
PHI_GRID = np.linspace(0.2, 2.0, 181)
MJ_GRID = np.linspace(0.05, 0.95, 181)
CORE_CURRENT = (2e-3, 14e-3)     # A, the codes' span with margin


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: empty or not finite")


# ---- Varactor bank ------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    """Junction law of one side of the bank; error is the largest relative misfit."""

    cj: float
    phi: float
    mj: float
    c_overlap: float
    error: float

    def capacitance(self, reverse):
        return self.cj * (1 + np.asarray(reverse, dtype=float) / self.phi) ** -self.mj + self.c_overlap


def fit_junction(reverse, capacitance):
    """Least-squares junction law over the reverse-biased points (reverse >= 0)."""
    reverse = np.asarray(reverse, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    _finite("bank C-V", reverse, capacitance)
    if reverse.shape != capacitance.shape:
        raise MeasurementError("bank C-V: bias and capacitance differ in length")
    keep = reverse >= 0
    if np.count_nonzero(keep) < 5:
        raise MeasurementError("bank C-V: fewer than five reverse-biased points")
    if np.any(capacitance[keep] <= 0):
        raise MeasurementError("bank C-V: capacitance not positive")
    reverse, capacitance = reverse[keep], capacitance[keep]

    # Linear in cj and c_overlap for every phi and mj, weighted to fit the
    # relative error
    best = None
    for phi in PHI_GRID:
        for mj in MJ_GRID:
            law = (1 + reverse / phi) ** -mj
            basis = np.column_stack((law, np.ones_like(law))) / capacitance[:, None]
            (cj, c_overlap), *_ = np.linalg.lstsq(basis, np.ones_like(law), rcond=None)
            if cj <= 0 or c_overlap < 0:
                continue
            error = float(np.max(np.abs((cj * law + c_overlap) / capacitance - 1)))
            if best is None or error < best.error:
                best = Junction(float(cj), float(phi), float(mj), float(c_overlap), error)
    if best is None:
        raise MeasurementError("bank C-V does not fall with reverse bias as a junction does")
    return best


def well_resistance(reverse, resistance):
    """Series resistance of one side of the bank: the median over the reverse-biased points."""
    reverse = np.asarray(reverse, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    _finite("bank resistance", reverse, resistance)
    values = resistance[reverse >= 0]
    if values.size < 5 or np.any(values <= 0):
        raise MeasurementError("bank resistance: fewer than five positive reverse-biased points")
    return float(np.median(values))


def bank_conductance(junction, resistance, reverse, frequency):
    """Differential conductance of the bank at a reverse bias and frequency (S)."""
    omega = 2 * math.pi * frequency
    capacitance = float(junction.capacitance(reverse))
    side = omega ** 2 * resistance * capacitance ** 2 / (1 + (omega * resistance * capacitance) ** 2)
    return side / 2


# ---- Follower and pair ------------------------------------------------------

@dataclass(frozen=True)
class Follower:
    """Vcnt2 - VCT = vt + sqrt(2 I / beta) + r I; error is the largest misfit in volts."""

    beta: float
    vt: float
    r: float
    error: float


@dataclass(frozen=True)
class Pair:
    """I = beta (VCM - vt)^2 for the pair at balance; error is the largest relative misfit."""

    beta: float
    vt: float
    error: float


def fit_core(gate, centre, current, r_half=COIL_R_HALF, span=CORE_CURRENT):
    """Follower and pair square laws from a DC sweep of Vcnt2 (V, V, A)."""
    gate, centre, current = (np.asarray(values, dtype=float).ravel() for values in (gate, centre, current))
    _finite("core sweep", gate, centre, current)
    if not gate.size == centre.size == current.size:
        raise MeasurementError("core sweep: columns differ in length")
    keep = (current >= span[0]) & (current <= span[1])
    if np.count_nonzero(keep) < 5:
        raise MeasurementError(f"core sweep: fewer than five points between "
                               f"{span[0] * 1e3:g} and {span[1] * 1e3:g} mA")
    gate, centre, current = gate[keep], centre[keep], current[keep]

    # ---- pair, at the tank nodes' DC level
    common = centre - r_half * current / 2
    slope, intercept = np.polyfit(common, np.sqrt(current), 1)
    if slope <= 0:
        raise MeasurementError("core sweep: pair current does not rise with common mode")
    pair_beta, pair_vt = float(slope ** 2), float(-intercept / slope)
    pair_error = float(np.max(np.abs(pair_beta * (common - pair_vt) ** 2 / current - 1)))

    # ---- follower, from Vcnt2 to CT
    drop = gate - centre
    basis = np.column_stack((np.ones_like(current), np.sqrt(current), current))
    (vt, root, resistance), *_ = np.linalg.lstsq(basis, drop, rcond=None)
    if root <= 0:
        raise MeasurementError("core sweep: follower drop does not rise with current")
    follower_error = float(np.max(np.abs(basis @ (vt, root, resistance) - drop)))
    follower = Follower(float(2 / root ** 2), float(vt), float(max(resistance, 0.0)), follower_error)
    return follower, Pair(pair_beta, pair_vt, pair_error)


# ---- Open-loop tank ---------------------------------------------------------

@dataclass(frozen=True)
class TankRest:
    """Differential capacitance (F) and conductance (S) of the tank less its coil, at f0."""

    capacitance: float
    conductance: float


def tank_rest(frequency, impedance, f0, l_half=COIL_L_HALF, r_half=COIL_R_HALF):
    """The open-loop tank's admittance at f0, less that of the coil."""
    frequency = np.asarray(frequency, dtype=float).ravel()
    impedance = np.asarray(impedance, dtype=complex).ravel()
    _finite("open-loop impedance", frequency, np.abs(impedance))
    if not frequency[0] < f0 < frequency[-1]:
        raise MeasurementError(f"f0 {f0:.6g} Hz lies outside the sweep")
    omega = 2 * np.pi * frequency
    rest = 1 / impedance - 1 / (2 * r_half + 1j * omega * 2 * l_half)
    capacitance = float(np.interp(f0, frequency, rest.imag / omega))
    conductance = float(np.interp(f0, frequency, rest.real))
    if capacitance <= 0:
        raise MeasurementError("open-loop tank has no positive capacitance besides the coil")
    return TankRest(capacitance, conductance)


# ---- Parameter set ----------------------------------------------------------

def parameters(junction, well, follower, pair, c_ct, rest, reverse, frequency, noise_factor, offset):
    """Model parameters, in the order of model/kustun_vco.va.

    rest is the tank less its coil at the reverse bias (V) and frequency
    (Hz) of the tank runs. The bank's capacitance and loss there are taken
    out of it to leave the fixed part.
    """
    fixed = 2 * rest.capacitance - float(junction.capacitance(reverse))
    if fixed <= 0:
        raise MeasurementError(f"bank at {reverse:.3f} V holds more than the whole tank")
    if not noise_factor >= 1:
        raise MeasurementError(f"noise factor {noise_factor!r} below 1")
    if not c_ct >= 0:
        raise MeasurementError(f"CT capacitance {c_ct!r} is negative")
    loss = rest.conductance - bank_conductance(junction, well, reverse, frequency)
    return {
        "l_half": COIL_L_HALF,
        "r_half": COIL_R_HALF,
        "cj": junction.cj,
        "phi": junction.phi,
        "mj": junction.mj,
        "c_overlap": junction.c_overlap,
        "r_bank": well,
        "c_fixed": fixed,
        "g_loss": max(loss, 0.0),
        "beta_f": follower.beta,
        "vt_f": follower.vt,
        "r_f": follower.r,
        "c_ct": float(c_ct),
        "beta_p": pair.beta,
        "vt_p": pair.vt,
        "noise_factor": float(noise_factor),
        "offset": float(offset),
    }


def model_card(parameters):
    """The parameters as the body of a .model line."""
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value!r}")
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
