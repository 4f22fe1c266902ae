# ----------------------------------------------------------------------------
# measure.py
# Whole-cycle frequency, amplitude, harmonics and start-up time
# ----------------------------------------------------------------------------
"""Figures of a differential oscillator record taken over whole cycles.

Every function takes the record as two arrays, time and value (for the
Kustun tank, v(tp) - v(tn)), with the uneven steps that ngspice writes.  The
record is resampled by linear interpolation onto a uniform grid, and cycles
run from one rising zero crossing of the value minus its mean to the next.

The amplitude is the differential peak amplitude: for every whole cycle,
half of its peak-to-peak value, averaged over the kept cycles.  A 1.0 V
differential peak tone therefore swings 2.0 V peak-to-peak between the tank
nodes.  Each cycle's extremes are taken from the source samples and refined
by a parabola, because the raw samples of a record with 50 points a cycle
read its peaks low by up to 0.2%.

A figure is refused when the envelope is still moving across the kept
cycles, or when the record steps further than its transient's step limit
anywhere in the window.  The straight line that bridges a gap would
otherwise be measured as part of a cycle.
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, NoOscillation

# ---- Limits -----------------------------------------------------------------

MIN_CYCLES           = 5       # whole cycles a figure needs
MIN_AMPLITUDE        = 1e-3    # V, below this the record is not oscillating
MIN_POINTS_PER_CYCLE = 20      # source samples a cycle needs
HYSTERESIS           = 0.1     # of the window's half peak-to-peak
MAX_GRID_POINTS      = 20_000_000

# The benches' windows move by 0.9% at most (the codes bench at ss_cold,
# code 0, 51 to 81 ns), while an envelope still on its way up moves by
# several percent, so 2% splits the two with margin on both sides.
SETTLE_TOLERANCE     = 0.02    # of the mean amplitude, fitted across the kept cycles

# ngspice's steps sit at the step limit almost everywhere, so without that
# limit a step over twice the window's median step is taken as a gap. A
# step may exceed a given limit by rounding alone (under 0.01% seen).
GAP_RATIO            = 2.0     # of the window's median step
STEP_ROUNDING        = 1e-3    # of the given step limit


# ---- Record checks and resampling -------------------------------------------

def clean_record(time, value):
    """Return time and value as float arrays, checked.

    Raises MeasurementError on unequal lengths, fewer than four points, a
    NaN or infinite sample, or a time that decreases.  Repeated time points
    keep their last sample.
    """
    try:
        time = np.asarray(time, dtype=float).ravel()
        value = np.asarray(value, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record is not numeric ({error})") from None
    if time.size != value.size:
        raise MeasurementError(f"record has {time.size} times and {value.size} values")
    if time.size < 4:
        raise MeasurementError(f"record has only {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("record holds NaN or infinite samples")

    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0))
        raise MeasurementError(f"time decreases after {time[index]:.6g} s")

    # Interpolation needs a strictly increasing abscissa, so a repeated time
    # point keeps only its last sample
    keep = np.append(steps > 0, True)
    return time[keep], value[keep]


def resample(time, value, step, start=None, stop=None):
    """Interpolate a checked record linearly onto a uniform grid of the given step."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    if count > MAX_GRID_POINTS:
        raise MeasurementError(f"grid of {count} points is too large; give a coarser step")
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def rising_crossings(time, value, hysteresis):
    """Interpolated times where value rises through zero.

    A crossing counts only once the value has fallen below -hysteresis since
    the previous one, so ripple around zero gives no extra cycles.
    """
    below = value < 0
    candidates = np.flatnonzero(below[:-1] & ~below[1:])
    if candidates.size == 0:
        return candidates.astype(float)

    armed = np.where(value < -hysteresis, np.arange(value.size), -1)
    last_armed = np.maximum.accumulate(armed)[candidates]
    previous = np.concatenate(([-1], candidates[:-1]))
    candidates = candidates[last_armed > previous]

    t0, t1 = time[candidates], time[candidates + 1]
    v0, v1 = value[candidates], value[candidates + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def _vertex(time, value, index):
    # Parabola through a sample and its two neighbours, in time relative to
    # the middle one to keep the squares well scaled
    if index == 0 or index == value.size - 1:
        return value[index]
    before, after = time[index - 1] - time[index], time[index + 1] - time[index]
    rise_before = (value[index - 1] - value[index]) / before
    rise_after = (value[index + 1] - value[index]) / after
    curvature = (rise_after - rise_before) / (after - before)
    if curvature == 0:
        return value[index]
    slope = rise_after - curvature * after
    peak = -slope / (2 * curvature)
    if not before <= peak <= after:
        return value[index]
    return value[index] - slope * slope / (4 * curvature)


def _cycle_extremes(time, value, crossings):
    # The samples of an ngspice record straddle each peak and read it low by
    # about (pi dt / T)^2 / 2, so every extreme is refined by a parabola.
    bounds = np.searchsorted(time, crossings)
    if np.any(np.diff(bounds) < 3):
        raise MeasurementError("record too coarse for its cycle length")
    highs = np.empty(crossings.size - 1)
    lows = np.empty(crossings.size - 1)
    for cycle, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        segment = value[first:last]
        highs[cycle] = _vertex(time, value, first + int(np.argmax(segment)))
        lows[cycle] = _vertex(time, value, first + int(np.argmin(segment)))
    return highs, lows


# ---- Cycle analysis ---------------------------------------------------------

@dataclass(frozen=True)
class CycleAnalysis:
    """Whole-cycle figures of a record.

    frequency is in Hz and amplitude is the differential peak amplitude in
    the record's unit.  crossings holds the kept rising crossings (one more
    than the number of cycles) and cycle_amplitudes the half peak-to-peak
    of each cycle.  time and value are the checked source record.
    """

    frequency: float
    amplitude: float
    offset: float
    crossings: np.ndarray
    cycle_amplitudes: np.ndarray
    time: np.ndarray
    value: np.ndarray

    @property
    def cycles(self):
        return self.crossings.size - 1

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def amplitude_spread(self):
        """Peak-to-peak spread of the cycle amplitudes over their mean."""
        return float(np.ptp(self.cycle_amplitudes) / self.amplitude)

    @property
    def amplitude_trend(self):
        """Change of the cycle amplitudes across the kept cycles over their mean.

        It is the least-squares line of the cycle amplitudes against their
        cycle centres, taken from the first centre to the last.  It is
        positive for a growing envelope and negative for a dying one.
        """
        return amplitude_trend(self.crossings, self.cycle_amplitudes)


def amplitude_trend(crossings, cycle_amplitudes):
    """Fitted change of the cycle amplitudes from the first cycle centre to the last, over their mean."""
    centres = 0.5 * (crossings[:-1] + crossings[1:])
    if centres.size < 2:
        return 0.0
    slope = np.polyfit(centres - centres[0], cycle_amplitudes, 1)[0]
    return float(slope * (centres[-1] - centres[0]) / np.mean(cycle_amplitudes))


def check_steps(time, start, stop, max_step=None):
    """Raise MeasurementError on a step of the window longer than the step limit.

    Every step with an end inside start to stop counts.  max_step is the
    transient's own step limit in seconds.  Without it a step longer than
    GAP_RATIO times the window's median step is a gap.
    """
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    steps = np.diff(time[first:last + 1])
    if steps.size == 0:
        raise MeasurementError(f"no samples between {start:.6g} s and {stop:.6g} s")
    if max_step is None:
        median = float(np.median(steps))
        limit = GAP_RATIO * median
        source = f"{GAP_RATIO:g} times the window's median step of {median:.6g} s"
    else:
        if not max_step > 0:
            raise MeasurementError(f"step limit {max_step!r} is not positive")
        limit = float(max_step) * (1 + STEP_ROUNDING)
        source = f"the step limit of {max_step:.6g} s"
    index = int(np.argmax(steps))
    if steps[index] > limit:
        raise MeasurementError(
            f"record has a gap: step of {steps[index]:.6g} s after {time[first + index]:.6g} s "
            f"exceeds {source}"
        )


def _default_step(time, start, stop):
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size == 0:
        raise MeasurementError(f"no samples between {start:.6g} s and {stop:.6g} s")
    return float(np.median(steps))


def _window(time, start, stop):
    start = time[0] if start is None else max(float(start), time[0])
    stop = time[-1] if stop is None else min(float(stop), time[-1])
    if not stop > start:
        raise MeasurementError(f"empty window {start:.6g} s to {stop:.6g} s")
    return start, stop


def _select(crossings, cycles):
    if cycles is None:
        return crossings
    if crossings.size < cycles + 1:
        raise MeasurementError(
            f"{cycles} cycles asked, record holds {max(crossings.size - 1, 0)}"
        )
    return crossings[-(cycles + 1):]


def _find_cycles(grid, samples, cycles, min_amplitude):
    half_swing = 0.5 * np.ptp(samples)
    if half_swing < min_amplitude:
        raise NoOscillation(
            f"no oscillation: half peak-to-peak {half_swing:.3g} below {min_amplitude:.3g}"
        )
    hysteresis = HYSTERESIS * half_swing

    # The mean of the window is skewed by its partial cycles, so the offset is
    # taken again over the whole cycles found with it.
    offset = float(np.mean(samples))
    crossings = _select(rising_crossings(grid, samples - offset, hysteresis), cycles)
    if crossings.size < 2:
        raise NoOscillation("no oscillation: fewer than two rising crossings")
    inside = (grid >= crossings[0]) & (grid < crossings[-1])
    offset = float(np.mean(samples[inside]))
    crossings = _select(rising_crossings(grid, samples - offset, hysteresis), cycles)
    if crossings.size < 2:
        raise NoOscillation("no oscillation: fewer than two rising crossings")
    return offset, crossings


def analyse_cycles(time, value, *, cycles=None, start=None, stop=None, step=None,
                   max_step=None, settle_tolerance=SETTLE_TOLERANCE,
                   min_cycles=MIN_CYCLES, min_amplitude=MIN_AMPLITUDE):
    """Frequency and differential peak amplitude over whole cycles.

    The window runs from start to stop (seconds, default the whole record),
    and cycles keeps only the last that many whole cycles in it.  step is
    the uniform grid step, by default the median step of the record in the
    window.  The frequency is the number of kept cycles over the time from
    the first to the last kept crossing.

    max_step is the step limit of the transient that wrote the record (the
    .tran max step, seconds), and every caller that knows it must give it.
    Without it a step longer than GAP_RATIO times the window's median step
    counts as a gap.  settle_tolerance bounds the amplitude_trend of the
    kept cycles in either direction, and None turns the check off for a
    record whose envelope is meant to move.

    Raises NoOscillation, a MeasurementError, on a record with no
    oscillation (half peak-to-peak below min_amplitude or fewer than two
    rising crossings), and MeasurementError on a garbled record, a gap in
    the window, fewer than min_cycles whole cycles, fewer than
    MIN_POINTS_PER_CYCLE source samples a cycle, or an envelope that grows
    or dies by more than settle_tolerance across the kept cycles.
    """
    time, value = clean_record(time, value)
    start, stop = _window(time, start, stop)
    check_steps(time, start, stop, max_step)
    step = _default_step(time, start, stop) if step is None else float(step)
    if not step > 0:
        raise MeasurementError(f"grid step {step!r} is not positive")
    grid, samples = resample(time, value, step, start, stop)

    offset, crossings = _find_cycles(grid, samples, cycles, min_amplitude)
    count = crossings.size - 1
    if count < min_cycles:
        raise MeasurementError(f"only {count} whole cycles, {min_cycles} needed")

    source_points = np.count_nonzero((time >= crossings[0]) & (time < crossings[-1]))
    if source_points < MIN_POINTS_PER_CYCLE * count:
        raise MeasurementError(
            f"record too coarse: {source_points / count:.1f} samples a cycle, "
            f"{MIN_POINTS_PER_CYCLE} needed"
        )

    highs, lows = _cycle_extremes(time, value, crossings)
    cycle_amplitudes = 0.5 * (highs - lows)
    amplitude = float(np.mean(cycle_amplitudes))
    if amplitude < min_amplitude:
        raise NoOscillation(f"no oscillation: amplitude {amplitude:.3g} below {min_amplitude:.3g}")

    # Settling
    if settle_tolerance is not None:
        trend = amplitude_trend(crossings, cycle_amplitudes)
        if abs(trend) > settle_tolerance:
            direction = "grows" if trend > 0 else "dies"
            raise MeasurementError(
                f"amplitude not settled: envelope {direction} by {100 * abs(trend):.2f}% across "
                f"{count} cycles, {100 * settle_tolerance:g}% allowed"
            )

    frequency = count / float(crossings[-1] - crossings[0])
    return CycleAnalysis(frequency, amplitude, offset, crossings, cycle_amplitudes, time, value)


# ---- Harmonics --------------------------------------------------------------

def harmonics(analysis, orders=(2, 3), points_per_cycle=64):
    """Level of each harmonic order relative to the fundamental, in dBc.

    The kept whole cycles of an analysis are resampled to exactly
    points_per_cycle points a cycle, Hann-windowed (periodic) and
    transformed.  Every harmonic then falls on a bin, and its power is
    summed over that bin and its two neighbours, which hold the Hann
    window's main lobe.
    """
    orders = [int(order) for order in orders]
    if not orders or min(orders) < 2:
        raise MeasurementError(f"harmonic orders must be 2 or more, got {orders}")
    if points_per_cycle < 2 * max(orders) + 2:
        raise MeasurementError(f"{points_per_cycle} points a cycle cannot resolve order {max(orders)}")
    cycles = analysis.cycles
    if cycles < 2:
        raise MeasurementError("harmonics need at least two whole cycles")

    first, last = analysis.crossings[0], analysis.crossings[-1]
    count = cycles * points_per_cycle
    grid = first + (last - first) * np.arange(count) / count
    samples = np.interp(grid, analysis.time, analysis.value)
    samples -= samples.mean()

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2

    def tone(order):
        centre = order * cycles
        return float(np.sum(power[centre - 1:centre + 2]))

    fundamental = tone(1)
    if fundamental <= 0:
        raise MeasurementError("record has no fundamental")
    levels = {}
    for order in orders:
        level = tone(order)
        levels[order] = 10 * np.log10(level / fundamental) if level > 0 else float("-inf")
    return levels


# ---- Start-up ---------------------------------------------------------------

@dataclass(frozen=True)
class Startup:
    """Start-up figures of a record.

    time is from enable to the first moment the amplitude envelope reaches
    level x final and stays there, in seconds.  final is the mean of the
    last cycle amplitudes.  envelope_time and envelope hold the cycle
    amplitudes at their cycle centres.
    """

    time: float
    final: float
    level: float
    envelope_time: np.ndarray
    envelope: np.ndarray


def startup_time(time, value, *, enable=0.0, level=0.9, final_cycles=10, step=None,
                 max_step=None, settle_tolerance=0.05, min_amplitude=MIN_AMPLITUDE):
    """Time from enable until the envelope reaches level x final amplitude for good.

    The envelope is the half peak-to-peak of every whole cycle after enable,
    placed at the cycle's centre and interpolated linearly between centres.
    final is its mean over the last final_cycles cycles.  The envelope grows
    on purpose here, so the trend check of analyse_cycles is off, and
    settle_tolerance applies to the last cycles alone.  max_step is passed
    to analyse_cycles.

    Raises MeasurementError when the last cycles spread by more than
    settle_tolerance of final (the record ends before the amplitude
    settles), when the envelope is already above the level in the first
    whole cycle, or on any error of analyse_cycles.
    """
    analysis = analyse_cycles(time, value, start=enable, step=step, max_step=max_step,
                              settle_tolerance=None, min_cycles=final_cycles + 1,
                              min_amplitude=min_amplitude)
    envelope = analysis.cycle_amplitudes
    centres = 0.5 * (analysis.crossings[:-1] + analysis.crossings[1:])

    tail = envelope[-final_cycles:]
    final = float(np.mean(tail))
    if np.ptp(tail) > settle_tolerance * final:
        raise MeasurementError(
            f"amplitude not settled: last {final_cycles} cycles spread "
            f"{100 * np.ptp(tail) / final:.1f}% of the final value"
        )

    threshold = level * final
    below = np.flatnonzero(envelope < threshold)
    if below.size == 0:
        raise MeasurementError("envelope is above the level from the first whole cycle")
    index = int(below[-1])
    if index == envelope.size - 1:
        raise MeasurementError("envelope ends below the level")
    t0, t1 = centres[index], centres[index + 1]
    e0, e1 = envelope[index], envelope[index + 1]
    crossing = t0 + (threshold - e0) * (t1 - t0) / (e1 - e0)
    return Startup(float(crossing - enable), final, level, centres, envelope)
