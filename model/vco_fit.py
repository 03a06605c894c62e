"""Varactor trim fit and band figures for the VCO bench, printed as name = value lines."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, band_overlap, common_mode_share_pct, coverage,  # noqa: E402
                     crossings, frequency, frequency_curve, kvco, kvco_deviation_pct,
                     peak_ratio, read_table, read_waves, settled_frequency, window_gain_ratio)

CODES = 64
CENTRAL = (-0.64, -0.16)
CENTRE = -0.4
TRIPS = (-0.65, -0.12)
COIL_HENRY = 1.2e-9


class FitError(ValueError):
    """Raised when the trim cannot be fitted or lands outside the DAC."""


class StepOutside(FitError):
    """Raised when a step sits at one end of its sweep; side is -1 below it and +1 above."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def dac_code(value, name="code"):
    """A DAC code as an int, refusing anything but a whole number in 0..63."""
    try:
        code = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(code) or code != round(code):
        raise FitError(f"{name} {value!r} is not a whole number")
    if not 0 <= code <= CODES - 1:
        raise FitError(f"{name} {int(code)} is outside 0..{CODES - 1}")
    return int(code)


# pair model

def step(vd, centre, width):
    """Share of a pair's frequency step reached at vd (logistic)."""
    return 1.0 / (1.0 + np.exp(-(np.asarray(vd, dtype=float) - centre) / width))


def step_slope(vd, centre, width):
    share = step(vd, centre, width)
    return share * (1.0 - share) / width


def fit_step(vd, freq):
    """One logistic step on a gently curved background, from one segment's sweep.

    Returns offset (Hz), slope (Hz/V), curvature (Hz/V^2), amplitude (Hz),
    centre (V), width (V) and the rms misfit as a share of the frequency span.
    """
    vd = np.asarray(vd, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vd.size != freq.size:
        raise FitError(f"{vd.size} control points but {freq.size} frequencies")
    if vd.size < 10:
        raise FitError(f"need at least 10 points on a ramp, got {vd.size}")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(freq))):
        raise FitError("ramp holds NaN or infinity")
    span = freq.max() - freq.min()
    if not span > 0:
        raise FitError("frequency does not move over the ramp")
    low, high = vd.min(), vd.max()
    x = vd - CENTRE

    def residual(params):
        offset, slope, curvature, amplitude, centre, width = params
        model = offset + slope * x + curvature * x ** 2 + amplitude * step(vd, centre, width)
        return (model * span + freq.min() - freq) / span

    # the background can hide the step, so start from several centres
    best = None
    bounds = ([-np.inf, -np.inf, -np.inf, 0.0, low, 0.02], [np.inf, np.inf, np.inf, np.inf, high, 0.5])
    for centre in np.linspace(low + 0.1, high - 0.1, 6):
        for width in (0.08, 0.2):
            result = least_squares(residual, [0.0, 0.0, 0.0, 0.5, centre, width],
                                   bounds=bounds, x_scale="jac")
            if best is None or result.cost < best.cost:
                best = result
    offset, slope, curvature, amplitude, centre, width = best.x
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > 0.02:
        raise FitError(f"one step misses the ramp by {100 * rms:.1f} % of its span")
    if not low + 0.05 < centre < high - 0.05:
        raise StepOutside(f"the step at {centre:.3f} V is not inside the ramp {low:.2f} to {high:.2f} V",
                          -1 if centre <= low + 0.05 else 1)
    return {"offset": offset * span + freq.min(), "slope": slope * span,
            "curvature": curvature * span, "amplitude": amplitude * span,
            "centre": centre, "width": width, "rms": rms}


# turn-on points against code

def guess_threshold(kind, process, temp):
    """Rough switch threshold with body effect, only for aiming the fit ramps."""
    base = {"n": 0.6, "p": 0.7}[kind]
    shift = {"ss": 0.04, "ff": -0.04}.get(process, 0.0)
    return base + shift - 1.0e-3 * (temp - 27.0)


def ideal_code(kind, vd, vdd, vtn):
    """Real-valued DAC code that puts a segment's turn-on at vd, from the square-law picture."""
    vcm = vdd / 2
    if kind == "n":
        level = vcm - vtn - vd / 2
    elif kind == "p":
        level = vcm + vtn + vd / 2
    else:
        raise FitError(f"segment kind {kind!r} is neither n nor p")
    return level / vdd * CODES


def reach(line):
    """Lowest and highest turn-on point that codes 0..63 give a segment."""
    ends = sorted((centre_at(line, 0), centre_at(line, CODES - 1)))
    return ends[0], ends[1]


def code_for(line, target, name="segment"):
    real = line["code"] + (target - line["centre"]) / line["per_code"]
    if not 0 <= round(real) <= CODES - 1:
        low, high = reach(line)
        raise FitError(f"{name} cannot turn on at {target:.3f} V: that needs code {round(real)}, "
                       f"outside 0..{CODES - 1}, and its reach is {low:.3f} to {high:.3f} V")
    return dac_code(round(real), f"{name} code for a turn-on at {target:.3f} V")


def centre_at(line, code):
    return line["centre"] + line["per_code"] * (code - line["code"])


# trim

def predicted_gain(vd, lines, centres, background):
    slope, curvature = background
    gain = slope + 2 * curvature * (np.asarray(vd, dtype=float) - CENTRE)
    for name, line in lines.items():
        gain = gain + line["amplitude"] * step_slope(vd, centres[name], line["width"])
    return gain


def flatness_pct(vd, gain):
    mean = gain.mean()
    return 100.0 * np.max(np.abs(gain - mean)) / abs(mean)


def fit_trim(lines, background, window=CENTRAL, reach=(-0.8, 0.0), resolution=0.005):
    """Pair turn-on points, and their codes, that make KVCO,diff flattest over the window.

    lines maps n1, p1, n2, p2 to turn-on lines against code and background is the
    (slope, curvature) of what the segments leave; the n and p segment
    of a pair share one turn-on point, searched inside reach where the DACs
    can place it. Returns the codes, the two turn-on points and the
    predicted deviation in percent. Raises FitError when no placement is
    inside 0..63.
    """
    missing = {"n1", "p1", "n2", "p2"} - set(lines)
    if missing:
        raise FitError(f"segments {sorted(missing)} were not measured")
    vd = np.linspace(window[0], window[1], 97)
    points = np.arange(reach[0], reach[1] + resolution / 2, resolution)

    # placements whose codes the DACs can reach
    reachable = np.ones_like(points, dtype=bool), np.ones_like(points, dtype=bool)
    for name in lines:
        line = lines[name]
        real = line["code"] + (points - line["centre"]) / line["per_code"]
        inside = (np.round(real) >= 0) & (np.round(real) <= CODES - 1)
        reachable[int(name[1]) - 1][:] &= inside
    first, second = np.meshgrid(points, points, indexing="ij")
    keep = (first <= second) & reachable[0][:, None] & reachable[1][None, :]
    if not keep.any():
        raise FitError(f"every turn-on point from {reach[0]} to {reach[1]} V needs a code outside 0..63")
    if not (reachable[0] & (points >= window[0]) & (points <= window[1])).any() \
            or not (reachable[1] & (points >= window[0]) & (points <= window[1])).any():
        raise FitError(f"a pair cannot turn on anywhere from {window[0]} to {window[1]} V with codes 0..63")
    first, second = first[keep], second[keep]
    gain = np.tile(predicted_gain(vd, {}, {}, background), (first.size, 1))
    for name, position in (("n1", first), ("p1", first), ("n2", second), ("p2", second)):
        line = lines[name]
        gain += line["amplitude"] * step_slope(vd[None, :], position[:, None], line["width"])
    mean = gain.mean(axis=1)
    deviation = 100.0 * np.max(np.abs(gain - mean[:, None]), axis=1) / np.abs(mean)
    best = int(np.argmin(deviation))
    targets = {1: first[best], 2: second[best]}

    codes = {name: code_for(lines[name], targets[int(name[1])], name) for name in lines}
    centres = {name: centre_at(lines[name], code) for name, code in codes.items()}
    predicted = flatness_pct(vd, predicted_gain(vd, lines, centres, background))
    return codes, targets, predicted


# band edges

def read_schedule(path):
    table = read_table(path, 4)
    schedule = []
    for code, vd, start, stop in table:
        if code != round(code) or not 0 <= code <= 127:
            raise MeasureError(f"{path}: bank code {code} is not in 0..127")
        if stop <= start:
            raise MeasureError(f"{path}: window {start} to {stop} is empty")
        schedule.append((int(code), vd, start, stop))
    return schedule


def half_cycle_frequency(time, signal, start, stop):
    """Mean frequency from rising and falling crossings of a differential signal in a window.

    Counting half cycles lets a window of two periods give three or more of
    them, where whole cycles might give only one.
    """
    edges = np.sort(np.concatenate((crossings(time, signal), crossings(time, signal, rising=False))))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError(f"need three half cycles from {start} to {stop} s, found {max(edges.size - 1, 0)}")
    return (edges.size - 1) / (2 * (edges[-1] - edges[0]))


def slot_frequencies(time, signal, schedule):
    return [(code, vd, half_cycle_frequency(time, signal, start, stop))
            for code, vd, start, stop in schedule]


def band_table(measured, vd_low=-0.8, vd_high=0.0):
    """(code, f_low, f_high) rows in code order from (code, vd, f) slots."""
    edges = {}
    for code, vd, freq in measured:
        if np.isclose(vd, vd_low):
            edges.setdefault(code, {})["low"] = freq
        elif np.isclose(vd, vd_high):
            edges.setdefault(code, {})["high"] = freq
        else:
            raise MeasureError(f"slot of code {code} at Vd = {vd} is neither band edge")
    rows = []
    for code in sorted(edges):
        if set(edges[code]) != {"low", "high"}:
            raise MeasureError(f"code {code} lacks a band edge")
        rows.append((code, edges[code]["low"], edges[code]["high"]))
    return rows


def band_figures(rows, target=7.3728e9, inside=(7.32e9, 7.68e9), steps=(7.2e9, 7.8e9)):
    """Coverage about target, least overlap inside and largest step across the given ranges."""
    cover_low, cover_high = coverage(rows, target)

    def block(keep):
        chosen = [row for row in rows if keep(row)]
        if len(chosen) < 2:
            raise MeasureError("fewer than two bands in the range")
        codes = [row[0] for row in chosen]
        if codes != list(range(codes[0], codes[0] + len(codes))):
            raise MeasureError(f"bands in the range are not adjacent codes: {codes}")
        return chosen

    overlap, _ = band_overlap(block(lambda row: row[2] >= inside[0] and row[1] <= inside[1]))
    _, step_max = band_overlap(block(lambda row: steps[0] <= (row[1] + row[2]) / 2 <= steps[1]))
    return {"cover_low_ghz": cover_low / 1e9, "cover_high_ghz": cover_high / 1e9,
            "overlap_pct": overlap, "step_max_mhz": step_max / 1e6}



# ramps

def ramp_curve(path, start, cycles=10):
    time, (signal, control) = read_waves(path, 2)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: no samples after {start} s")
    return frequency_curve(time[keep], signal[keep], control[keep], cycles)


def envelope_start(time, signal, settle_fraction=0.9):
    """Time at which the peak of each cycle first reaches a share of its final value."""
    edges = crossings(time, signal)
    if edges.size < 6:
        raise MeasureError(f"the oscillator made {max(edges.size - 1, 0)} cycles")
    peaks = np.array([np.max(np.abs(signal[(time >= a) & (time < b)]))
                      for a, b in zip(edges[:-1], edges[1:])])
    final = np.median(peaks[-4:])
    reached = np.flatnonzero(peaks >= settle_fraction * final)
    return edges[reached[0] + 1], final


# commands

def trapezoidal(freq, step):
    """Frequency of a linear LC tank that trapezoidal steps of step seconds read as freq."""
    return np.tan(np.pi * freq * step) / (np.pi * step)


def settle_time(time, signal, stop, cycles, limit, every=0.5e-9, start=0.0):
    """First time after which the drift between adjacent groups of cycles stays under limit.

    Groups are counted from start, so a disturbance at start does not reach back into them.
    """
    ends = start + np.arange(every, stop - start + every / 2, every)
    drifts = []
    for end in ends:
        try:
            drifts.append(settled_frequency(time, signal, start, end, cycles)[1])
        except MeasureError:
            drifts.append(np.inf)
    drifts = np.array(drifts)
    late = np.flatnonzero(np.abs(drifts) > limit)
    first = 0 if late.size == 0 else late[-1] + 1
    if first >= drifts.size:
        raise MeasureError(f"the drift was still {drifts[-1] / 1e6:.3f} MHz at {ends[-1]:.3g} s")
    return ends[first], drifts[first:]


def command_coarse(args):
    time, (signal, _) = read_waves(args.data, 2)
    schedule = read_schedule(args.schedule)
    settled, drifts = settle_time(time, signal, schedule[0][2], args.period, args.drift_limit)
    print(f"settled_s = {settled:.4e}")
    print(f"settled_drift_hz = {np.max(np.abs(drifts)):.4e}")
    for code, _, start, stop in schedule:
        freq, change = settled_frequency(time, signal, start, stop, args.period)
        print(f"drift_{code} = {change:.4e}")
        print(f"f_{code} = {trapezoidal(freq, args.step):.9e}")
    first_stop = schedule[0][3]
    window = time <= first_stop
    startup, peak = envelope_start(time[window], signal[window])
    print(f"startup_s = {startup:.4e}")
    print(f"amplitude_v = {peak / 2:.4f}")


def command_capacitance(args):
    codes = np.array([float(item.split(":")[0]) for item in args.points.split(",")])
    freqs = np.array([float(item.split(":")[1]) for item in args.points.split(",")])
    side = 2.0 / ((2 * np.pi * freqs) ** 2 * COIL_HENRY)
    unit, base = np.polyfit(codes, side, 1)
    print(f"base_ff = {base * 1e15:.1f}")
    print(f"unit_ff = {unit * 1e15:.3f}")


def command_code(args):
    real = ideal_code(args.kind, args.target, args.vdd,
                      guess_threshold(args.kind, args.process, args.temp))
    # aims at the rails are clamped: they only place a fit ramp
    print(f"code = {int(np.clip(round(real), 0, CODES - 1))}")


def command_edges(args):
    time, (signal, _) = read_waves(args.data, 2)
    schedule = read_schedule(args.schedule)
    edges = []
    for code, vd, start, stop in schedule:
        name = "low" if np.isclose(vd, -0.8) else "high" if np.isclose(vd, 0.0) else None
        label = f"{name}_{code}" if name else f"vd_{code}_{round(vd * 1000):+d}".replace("+", "p").replace("-", "m")
        freq, change = settled_frequency(time, signal, start, stop, args.period)
        print(f"drift_{label} = {change:.4e}")
        freq = trapezoidal(freq, args.step)
        if name:
            edges.append((code, vd, freq))
        else:
            print(f"f_{label} = {freq:.9e}")
    for code, low, high in band_table(edges):
        print(f"low_{code} = {low:.9e}")
        print(f"high_{code} = {high:.9e}")

    # a slot that waited the release wait follows a step that switched bank bits off
    if args.release_wait is not None:
        for previous, row in zip(schedule[:-1], schedule[1:]):
            code, _, start, stop = row
            if start - previous[3] < 0.999 * args.release_wait:
                continue
            keep = (time >= previous[3]) & (time <= stop)
            try:
                settled, _ = settle_time(time[keep], signal[keep], stop, args.period, args.drift_limit,
                                         every=0.1e-9, start=previous[3])
            except MeasureError:
                print(f"release_open_{code} = 1")
                continue
            print(f"release_settled_{code} = {settled - previous[3]:.4e}")


def command_figures(args):
    rows = []
    for code, low, high in read_table(args.table, 3):
        if code != round(code):
            raise MeasureError(f"{args.table}: bank code {code} is not a whole number")
        rows.append((int(code), low, high))
    figures = band_figures(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.span is not None:
        print(f"window_step_ratio = {window_step_ratio(args.span, figures['step_max_mhz'] * 1e6):.4f}")








def hold_drift(path, hold, cycles):
    time, (signal, _) = read_waves(path, 2)
    return settled_frequency(time, signal, 0.0, hold, cycles)[1]


def window_step_ratio(span, step_max):
    if not step_max > 0:
        raise MeasureError(f"largest band step {step_max} Hz is not above zero")
    if not span > 0:
        raise MeasureError(f"the trip window spans {span / 1e6:.3f} MHz, not above zero")
    return span / step_max


def command_kvco(args):
    print(f"drift_hz = {hold_drift(args.data, args.hold, args.period):.4e}")
    vd, freq = ramp_curve(args.data, args.start, args.cycles)
    gain = kvco(vd, freq)
    low, high = CENTRAL
    inside = (vd >= low) & (vd <= high)
    deviation = kvco_deviation_pct(vd, gain, low, high)
    print(f"kvco_mean = {gain[inside].mean():.6e}")
    print(f"kvco_dev_pct = {deviation:.4f}")
    print(f"kvco_peak = {gain.max():.6e}")
    print(f"f_centre = {np.interp(CENTRE, vd, freq):.9e}")
    if vd.min() <= TRIPS[0] and vd.max() >= TRIPS[1]:
        span = np.interp(TRIPS[1], vd, freq) - np.interp(TRIPS[0], vd, freq)
        inside = (vd >= TRIPS[0]) & (vd <= TRIPS[1])
        print(f"window_span_hz = {span:.6e}")
        print(f"window_min_hz_per_v = {gain[inside].min():.6e}")
        # a gain of zero or below in the window is reported by the bench, so the row figures still print
        if gain[inside].min() > 0:
            print(f"window_kvco_ratio = {window_gain_ratio(vd, gain, *TRIPS):.4f}")


def command_cm(args):
    print(f"drift_hz = {hold_drift(args.data, args.hold, args.period):.4e}")
    vcm, freq = ramp_curve(args.data, args.start, args.cycles)
    kvco(vcm, freq)  # input checks
    slope = np.polyfit(vcm, freq, 1)[0]
    print(f"kvco_cm = {slope:.6e}")
    if args.diff is not None:
        print(f"kvco_cm_pct = {common_mode_share_pct(slope, args.diff):.4f}")


def command_peak(args):
    gains = []
    for path in (args.trimmed, args.single):
        vd, freq = ramp_curve(path, args.start, args.cycles)
        gains.append(kvco(vd, freq))
    print(f"kvco_peak_ratio = {peak_ratio(*gains):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    coarse = commands.add_parser("coarse", help="frequency of each slot at a coarse step")
    coarse.add_argument("data")
    coarse.add_argument("schedule")
    coarse.add_argument("--step", type=float, required=True, help="largest time step (s)")
    coarse.add_argument("--period", type=int, default=1, help="cycles of the tank in one period of its load")
    coarse.add_argument("--drift-limit", type=float, default=0.2e6, help="Hz between adjacent groups")
    coarse.set_defaults(run=command_coarse)

    capacitance = commands.add_parser("capacitance", help="tank capacitance per side")
    capacitance.add_argument("points", help="code:frequency,...")
    capacitance.set_defaults(run=command_capacitance)

    code = commands.add_parser("code", help="DAC code for a turn-on point")
    code.add_argument("--kind", choices=("n", "p"), required=True)
    code.add_argument("--target", type=float, required=True)
    code.add_argument("--vdd", type=float, required=True)
    code.add_argument("--process", default="tt")
    code.add_argument("--temp", type=float, default=27.0)
    code.set_defaults(run=command_code)

    edges = commands.add_parser("edges", help="band edges from the stepped transient")
    edges.add_argument("data")
    edges.add_argument("schedule")
    edges.add_argument("--step", type=float, required=True, help="largest time step (s)")
    edges.add_argument("--period", type=int, default=1, help="cycles of the tank in one period of its load")
    edges.add_argument("--release-wait", type=float, help="wait after a step that switches bank bits off (s)")
    edges.add_argument("--drift-limit", type=float, default=0.2e6, help="drift bound for the release settling (Hz)")
    edges.set_defaults(run=command_edges)

    figures = commands.add_parser("figures", help="coverage, overlap and step from a band table")
    figures.add_argument("table", help="code f_low f_high, one band a line")
    figures.add_argument("--span", type=float, help="frequency span of the trip window at the lock band (Hz)")
    figures.set_defaults(run=command_figures)

    gain = commands.add_parser("kvco", help="KVCO,diff from a Vd ramp")
    gain.add_argument("data")
    gain.add_argument("--start", type=float, required=True)
    gain.add_argument("--cycles", type=int, default=10)
    gain.add_argument("--hold", type=float, required=True, help="end of the hold before the ramp (s)")
    gain.add_argument("--period", type=int, default=1, help="cycles of the tank in one period of its load")
    gain.set_defaults(run=command_kvco)

    common = commands.add_parser("cm", help="KVCO,CM from a common-mode ramp")
    common.add_argument("data")
    common.add_argument("--start", type=float, required=True)
    common.add_argument("--cycles", type=int, default=10)
    common.add_argument("--hold", type=float, required=True, help="end of the hold before the ramp (s)")
    common.add_argument("--period", type=int, default=1, help="cycles of the tank in one period of its load")
    common.add_argument("--diff", type=float, help="mean KVCO,diff for the share (Hz/V)")
    common.set_defaults(run=command_cm)

    peak = commands.add_parser("peak", help="peak KVCO,diff of the trim over that of one turn-on point")
    peak.add_argument("trimmed")
    peak.add_argument("single")
    peak.add_argument("--start", type=float, required=True)
    peak.add_argument("--cycles", type=int, default=10)
    peak.set_defaults(run=command_peak)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MeasureError, FitError) as failure:
        print(f"vco_fit: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
