# ----------------------------------------------------------------------------
# __init__.py
# Kustun VCO measurement package
# ----------------------------------------------------------------------------
"""Figures of the Kustun VCO from ngspice records, and its trim procedure."""

from .errors import KustunError, MeasurementError, NoOscillation, SimulationError, TrimError

__all__ = ["KustunError", "MeasurementError", "NoOscillation", "SimulationError", "TrimError"]
