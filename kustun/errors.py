# ----------------------------------------------------------------------------
# errors.py
# Exception classes of the measurement package
# ----------------------------------------------------------------------------


class KustunError(Exception):
    """Base of every error raised by the kustun package."""


class MeasurementError(KustunError):
    """A record is missing, garbled or cannot give the asked figure."""


class NoOscillation(MeasurementError):
    """A record holds no oscillation: too small a swing or too few crossings."""


class TrimError(KustunError):
    """A tester read is invalid or the readings contradict the search."""


class SimulationError(KustunError):
    """An ngspice run failed, timed out or left an output missing."""
