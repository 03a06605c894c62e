"""Measurements on ngspice waveforms for the oscillator and loop benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Raised when a waveform or table cannot give a trustworthy figure."""


# input checks

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} holds NaN or infinity at index {bad[0]}")
    return array


def _increasing(name, array):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        raise MeasureError(f"{name} is not strictly increasing at index {bad[0] + 1}")


def _waveform(time, *signals):
    time = _vector("time", time)
    checked = []
    for name, values in signals:
        array = _vector(name, values)
        if array.size != time.size:
            raise MeasureError(
                f"{name} has {array.size} samples but time has {time.size}")
        checked.append(array)
    if time.size < 2:
        raise MeasureError("need at least two samples")
    _increasing("time", time)
    return time, checked


# crossings and frequency

def crossings(time, signal, level=0.0, rising=True):
    """Times where the signal passes level, linearly interpolated.

    A sample exactly at level counts as above it.
    """
    time, (signal,) = _waveform(time, ("signal", signal))
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def frequency(time, signal, start=None, stop=None, level=0.0):
    """Mean frequency over the whole cycles between start and stop."""
    edges = crossings(time, signal, level, rising=True)
    if start is not None and stop is not None and stop <= start:
        raise MeasureError(f"window stop {stop} is not after start {start}")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(
            f"need two whole cycles in the window, found {max(edges.size - 1, 0)}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _window_mean(time, values, starts, stops):
    # exact time-weighted mean of the piecewise-linear trace, so uneven
    # simulator steps do not bias the average
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)


def frequency_curve(time, signal, control, cycles=10, level=0.0):
    """Frequency against a slowly ramped control, one point per group of cycles.

    Returns (control, frequency), where control is the time-weighted mean of
    the control voltage over the cycles that gave each frequency.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    time, (signal, control) = _waveform(time, ("signal", signal), ("control", control))
    edges = crossings(time, signal, level, rising=True)
    groups = (edges.size - 1) // cycles
    if groups < 1:
        raise MeasureError(
            f"need {cycles} whole cycles for one point, found {max(edges.size - 1, 0)}")
    bounds = edges[: groups * cycles + 1 : cycles]
    starts, stops = bounds[:-1], bounds[1:]
    return _window_mean(time, control, starts, stops), cycles / (stops - starts)


# oscillator gain

def kvco(control, frequency):
    """Gain df/dv by central differences (second order at the ends)."""
    control = _vector("control", control)
    frequency = _vector("frequency", frequency)
    if control.size != frequency.size:
        raise MeasureError(
            f"control has {control.size} points but frequency has {frequency.size}")
    if control.size < 3:
        raise MeasureError(f"need at least three points, got {control.size}")
    steps = np.diff(control)
    repeated = np.flatnonzero(steps == 0)
    if repeated.size:
        index = repeated[0] + 1
        raise MeasureError(f"control repeats the value {control[index]} at index {index}")
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("control is not monotonic")
    return np.gradient(frequency, control, edge_order=2)


def kvco_deviation_pct(control, gain, low, high):
    """Largest deviation of the gain from its mean over [low, high], in percent."""
    control = _vector("control", control)
    gain = _vector("gain", gain)
    if control.size != gain.size:
        raise MeasureError(f"control has {control.size} points but gain has {gain.size}")
    if high <= low:
        raise MeasureError(f"window high {high} is not above low {low}")
    inside = gain[(control >= low) & (control <= high)]
    if inside.size < 3:
        raise MeasureError(
            f"need at least three points in [{low}, {high}], found {inside.size}")
    if np.any(inside > 0) and np.any(inside < 0):
        raise MeasureError(f"gain changes sign in [{low}, {high}]")
    mean = inside.mean()
    if mean == 0:
        raise MeasureError(f"mean gain is zero in [{low}, {high}]")
    # frequency must rise with Vd, so a falling curve is a fault and not a flat gain
    if mean < 0:
        raise MeasureError(f"mean gain {mean:.4g} Hz/V in [{low}, {high}] is below zero")
    return float(100.0 * np.max(np.abs(inside - mean)) / mean)


def window_gain_ratio(control, gain, low, high):
    """Highest over lowest gain across [low, high], refusing a gain of zero or below there."""
    control = _vector("control", control)
    gain = _vector("gain", gain)
    if control.size != gain.size:
        raise MeasureError(f"control has {control.size} points but gain has {gain.size}")
    if high <= low:
        raise MeasureError(f"window high {high} is not above low {low}")
    inside = gain[(control >= low) & (control <= high)]
    if inside.size < 3:
        raise MeasureError(
            f"need at least three points in [{low}, {high}], found {inside.size}")
    if inside.min() <= 0:
        where = control[(control >= low) & (control <= high)][np.argmin(inside)]
        raise MeasureError(f"gain {inside.min():.4g} Hz/V at {where:.3f} V is not above zero")
    return float(inside.max() / inside.min())


def common_mode_share_pct(cm_gain, diff_gain):
    """KVCO,CM as a share of a positive KVCO,diff, in percent."""
    for name, value in (("common-mode gain", cm_gain), ("differential gain", diff_gain)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if diff_gain <= 0:
        raise MeasureError(f"differential gain {diff_gain:.4g} Hz/V is not above zero")
    return float(100.0 * abs(cm_gain) / diff_gain)


def peak_ratio(trimmed, single):
    """Peak of the trimmed gain over the peak of the single-point gain."""
    trimmed = _vector("trimmed gain", trimmed)
    single = _vector("single gain", single)
    if trimmed.max() <= 0 or single.max() <= 0:
        raise MeasureError("a gain curve has no peak above zero")
    return float(trimmed.max() / single.max())


def drift(time, signal, start, stop, level=0.0):
    """Frequency of the second half of [start, stop] less that of the first half, in Hz."""
    if stop <= start:
        raise MeasureError(f"window stop {stop} is not after start {start}")
    middle = (start + stop) / 2
    return frequency(time, signal, middle, stop, level) - frequency(time, signal, start, middle, level)


def settled_frequency(time, signal, start, stop, cycles, level=0.0):
    """Frequency of the last 2 x cycles whole cycles before stop, and its drift.

    The drift is the frequency of the last group of cycles less that of the group before
    it. A load that disturbs the tank once every few cycles drops out when cycles is a
    multiple of its period.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    if stop <= start:
        raise MeasureError(f"window stop {stop} is not after start {start}")
    edges = crossings(time, signal, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 * cycles + 1:
        raise MeasureError(
            f"need {2 * cycles} whole cycles from {start} to {stop} s, found {max(edges.size - 1, 0)}")
    edges = edges[-(2 * cycles + 1):]
    first = cycles / (edges[cycles] - edges[0])
    second = cycles / (edges[-1] - edges[cycles])
    return float(2 * cycles / (edges[-1] - edges[0])), float(second - first)


# bands

def _bands(bands):
    rows = list(bands)
    if len(rows) < 2:
        raise MeasureError(f"need at least two bands, got {len(rows)}")
    codes = []
    for row in rows:
        if len(row) != 3:
            raise MeasureError(f"band {row!r} is not (code, f_low, f_high)")
        code, low, high = row
        if int(code) != code:
            raise MeasureError(f"band code {code!r} is not a whole number")
        if not (np.isfinite(low) and np.isfinite(high)):
            raise MeasureError(f"band {code} has a non-finite edge")
        if high <= low:
            raise MeasureError(f"band {code} has f_high {high} not above f_low {low}")
        codes.append(int(code))
    for previous, code in zip(codes, codes[1:]):
        if code <= previous:
            raise MeasureError(f"band codes are not in increasing order at code {code}")
        if code != previous + 1:
            raise MeasureError(f"band code {previous + 1} is missing")
    low = np.array([row[1] for row in rows], dtype=float)
    high = np.array([row[2] for row in rows], dtype=float)
    return low, high


def _adjacent_overlap_pct(low, high):
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * overlap / narrower


def band_overlap(bands):
    """Least adjacent overlap (percent of the narrower fine span) and largest centre step (Hz).

    A gap between adjacent bands gives a negative overlap.
    """
    low, high = _bands(bands)
    centre = (low + high) / 2
    return float(_adjacent_overlap_pct(low, high).min()), float(np.abs(np.diff(centre)).max())


def coverage(bands, target):
    """Low and high ends of the run of overlapping adjacent bands that holds target."""
    low, high = _bands(bands)
    holding = np.flatnonzero((low <= target) & (target <= high))
    if holding.size == 0:
        raise MeasureError(f"no band holds {target}")

    # runs break where adjacent bands do not overlap
    breaks = np.flatnonzero(_adjacent_overlap_pct(low, high) <= 0) + 1
    run = np.searchsorted(breaks, np.arange(low.size), side="right")
    members = np.isin(run, run[holding])
    return float(low[members].min()), float(high[members].max())


# phase error

def pair_edges(ref_edges, fb_edges, period):
    """Index of the nearest reference edge for every feedback edge."""
    ref = _vector("reference edges", ref_edges)
    fb = _vector("feedback edges", fb_edges)
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    _increasing("reference edges", ref)
    _increasing("feedback edges", fb)
    if abs(ref.size - fb.size) > 1:
        raise MeasureError(
            f"edges are missing: {ref.size} reference and {fb.size} feedback")

    after = np.searchsorted(ref, fb)
    left = np.clip(after - 1, 0, ref.size - 1)
    right = np.clip(after, 0, ref.size - 1)
    nearest = np.where(np.abs(fb - ref[left]) <= np.abs(fb - ref[right]), left, right)
    error = fb - ref[nearest]
    far = np.flatnonzero(np.abs(error) > period / 2)
    if far.size:
        index = far[0]
        raise MeasureError(
            f"feedback edge {index} at {fb[index]} is {error[index]} s from the nearest "
            f"reference edge, more than half a period")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        raise MeasureError(
            f"feedback edges {shared[0]} and {shared[0] + 1} pair with the same reference edge")
    return nearest


def phase_errors(ref_edges, fb_edges, period):
    """Feedback minus nearest reference edge, in seconds (positive = feedback late)."""
    nearest = pair_edges(ref_edges, fb_edges, period)
    return np.asarray(fb_edges, dtype=float) - np.asarray(ref_edges, dtype=float)[nearest]


def lock_error(ref_edges, fb_edges, period, last=10):
    """Largest absolute phase error over the last reference cycles."""
    errors = phase_errors(ref_edges, fb_edges, period)
    if errors.size < last:
        raise MeasureError(f"need {last} paired edges, found {errors.size}")
    return float(np.max(np.abs(errors[-last:])))


# ngspice wrdata files

def read_table(path, columns):
    """Numeric table from an ngspice wrdata file, one row a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"{path}, line {number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
            if not all(np.isfinite(values)):
                raise MeasureError(f"{path}, line {number}: NaN or infinity in {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty file")
    return np.array(rows)


def read_waves(path, count):
    """Time and count signals from wrdata's time value time value ... layout."""
    table = read_table(path, 2 * count)
    time = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of signal {index + 1} differs from the first")
    return time, [table[:, 2 * index + 1] for index in range(count)]
