# ----------------------------------------------------------------------------
# leeson.py
# Leeson phase-noise estimate and tank figures
# ----------------------------------------------------------------------------
"""Phase-noise estimates of the Kustun VCO.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate.  It joins the transient's
differential peak amplitude, the loaded tank from an AC sweep and the
device noise from .noise at the switching bias in Leeson's expression

    L(df) = 10 log10[(2 F k T / Ps) (f0 / (2 QL df))^2],   Ps = A^2 / (2 Rp)

with F = 1 + Sn Rp / (4 k T).  The frequency modulation by the noise of the
control voltage is a separate term, added as power.
"""

from dataclasses import dataclass
import math

import numpy as np

from .errors import MeasurementError

BOLTZMANN = 1.380649e-23     # J/K
ZERO_CELSIUS = 273.15        # K


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating, np.integer))
                and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, got {value!r}")


# ---- Leeson estimate --------------------------------------------------------

def noise_factor(noise_current, rp, temperature):
    """Estimated noise factor F = 1 + Sn Rp / (4 k T).

    noise_current is the differential noise current density Sn of every
    device on the tank (A^2/Hz), rp the tank's parallel resistance (ohm) and
    temperature in kelvin.
    """
    _positive(rp=rp, temperature=temperature)
    if not (math.isfinite(noise_current) and noise_current >= 0):
        raise MeasurementError(f"noise current density must be 0 or more, got {noise_current!r}")
    return 1.0 + noise_current * rp / (4 * BOLTZMANN * temperature)


def signal_power(amplitude, rp):
    """Tank signal power Ps = A^2 / (2 Rp) in W for a differential peak amplitude A."""
    _positive(amplitude=amplitude, rp=rp)
    return amplitude * amplitude / (2 * rp)


def leeson(offset, f0, amplitude, rp, ql, factor, temperature):
    """Estimated phase noise at offset (Hz) from the carrier f0 (Hz), in dBc/Hz.

    amplitude is the differential peak amplitude (V), rp and ql the loaded
    tank's parallel resistance and Q, factor the noise factor F and
    temperature in kelvin.  Only the 1/df^2 region is modelled.
    """
    _positive(offset=offset, f0=f0, ql=ql, factor=factor, temperature=temperature)
    power = signal_power(amplitude, rp)
    ratio = (2 * factor * BOLTZMANN * temperature / power) * (f0 / (2 * ql * offset)) ** 2
    return 10 * math.log10(ratio)


# ---- Tank from an AC sweep --------------------------------------------------

@dataclass(frozen=True)
class Tank:
    """Loaded tank from an impedance sweep: centre f0 (Hz), Rp (ohm), QL, -3 dB edges (Hz)."""

    f0: float
    rp: float
    ql: float
    low: float
    high: float

    @property
    def bandwidth(self):
        return self.high - self.low


def _edge(frequency, magnitude, level, peak, direction):
    # Walk away from the peak and interpolate between the two sweep points
    # that straddle the level
    index = peak
    while 0 <= index + direction < magnitude.size:
        index += direction
        if magnitude[index] < level:
            inner = index - direction
            f0, f1 = frequency[inner], frequency[index]
            m0, m1 = magnitude[inner], magnitude[index]
            return float(f0 + (level - m0) * (f1 - f0) / (m1 - m0))
    raise MeasurementError("sweep does not reach the -3 dB point on both sides of the peak")


def tank_from_impedance(frequency, impedance):
    """Centre, Rp and QL of a tank from its impedance sweep (an estimate).

    impedance may be complex or a magnitude, in ohm.  The peak is refined by
    a parabola through the highest point and its neighbours, Rp is the
    refined peak magnitude, and QL is f0 over the bandwidth between the two
    frequencies where |Z| falls to Rp / sqrt(2), each interpolated linearly
    between sweep points.
    """
    try:
        frequency = np.asarray(frequency, dtype=float).ravel()
        magnitude = np.abs(np.asarray(impedance)).astype(float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"impedance sweep is not numeric ({error})") from None
    if frequency.size != magnitude.size or frequency.size < 5:
        raise MeasurementError("impedance sweep needs at least five points of frequency and |Z|")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("impedance sweep holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("sweep frequency must increase")

    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == magnitude.size - 1:
        raise MeasurementError("impedance peak lies at the end of the sweep")

    x = frequency[peak - 1:peak + 2] - frequency[peak]
    y = magnitude[peak - 1:peak + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a < 0:
        f0 = float(frequency[peak] - b / (2 * a))
        rp = float(c - b * b / (4 * a))
    else:
        f0, rp = float(frequency[peak]), float(magnitude[peak])

    level = rp / math.sqrt(2)
    low = _edge(frequency, magnitude, level, peak, -1)
    high = _edge(frequency, magnitude, level, peak, +1)
    return Tank(f0, rp, f0 / (high - low), low, high)


# ---- Control-voltage term ---------------------------------------------------

def control_noise(offset, sensitivity, noise_voltage):
    """Estimated phase noise from control-voltage noise, in dBc/Hz.

    L_v = 20 log10(Kv vn / (sqrt(2) df)) for a sensitivity Kv (Hz/V) and a
    noise density vn (V/rtHz) at the offset df (Hz).
    """
    _positive(offset=offset, sensitivity=abs(sensitivity), noise_voltage=noise_voltage)
    return 20 * math.log10(abs(sensitivity) * noise_voltage / (math.sqrt(2) * offset))


def power_sum(*levels):
    """Power sum of phase-noise terms given in dBc/Hz."""
    if not levels:
        raise MeasurementError("power sum needs at least one term")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))
