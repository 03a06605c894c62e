"""Varactor trim from .ac sweeps of tank_array, printed as name = value lines."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, read_table, read_waves  # noqa: E402
from vco_fit import (CENTRAL, CENTRE, CODES, COIL_HENRY, FitError, StepOutside, centre_at,  # noqa: E402
                     code_for, dac_code, fit_step, fit_trim, flatness_pct, predicted_gain, reach)

SEGMENTS = ("n1", "p1", "n2", "p2")

# points of the swing average, Gauss-Chebyshev of the second kind
NODES = 24


def capacitance(imag, frequency):
    """Differential capacitance (F) from the imaginary part of the positive drive source's current.

    The deck drives each side with half a volt in antiphase, so the differential
    drive is 1 V, and ngspice gives the current flowing into the source's
    positive terminal, which is minus the current into the tank.
    """
    if not frequency > 0:
        raise MeasureError(f"analysis frequency {frequency} Hz is not above zero")
    return -np.asarray(imag, dtype=float) / (2 * np.pi * frequency)


def parse_layout(text):
    """Instances of the sweep deck from 'parked,n1=12,p1=40,...', in deck order."""
    layout = []
    for item in text.split(","):
        item = item.strip()
        if item == "parked":
            layout.append(("parked", None))
            continue
        name, _, code = item.partition("=")
        if name not in SEGMENTS or not code:
            raise FitError(f"instance {item!r} is neither 'parked' nor a segment with its code")
        layout.append((name, dac_code(code, f"{name} code")))
    if sum(name == "parked" for name, _ in layout) != 1:
        raise FitError(f"layout {text!r} needs exactly one parked instance")
    return layout


def read_sweep(path, layout, frequency, reference=10e-15):
    """Control points, capacitance of each instance and its switch nodes' share of the drive.

    Columns: frequency, Vd, the real and imaginary parts of the reference
    capacitor's drive current, then for each instance in layout order those
    of its drive current and of its n and p switch node voltages. The
    reference must read within 1 % of its value, so a scale or sign error in
    the deck stops the fit.
    """
    count = len(layout)
    table = read_table(path, 4 + 6 * count)
    if not np.allclose(table[:, 0], frequency, rtol=1e-6):
        raise MeasureError(f"{path}: analysis frequency is not {frequency:.6g} Hz throughout")
    vd = table[:, 1]
    if vd.size < 20 or np.any(np.diff(vd) <= 0):
        raise MeasureError(f"{path}: Vd does not rise through at least 20 points")
    measured = capacitance(table[:, 3], frequency)
    error = np.max(np.abs(measured / reference - 1))
    if not error < 0.01:
        raise MeasureError(f"{path}: the {reference * 1e15:.1f} fF reference reads "
                           f"{measured.min() * 1e15:.3f} to {measured.max() * 1e15:.3f} fF")
    parts = table[:, 4:].reshape(vd.size, count, 3, 2)
    caps = capacitance(parts[:, :, 0, 1], frequency).T

    # each side of the tank is driven with half a volt
    nodes = np.abs(parts[:, :, 1:, 0] + 1j * parts[:, :, 1:, 1]).transpose(1, 2, 0) / 0.5
    return vd, caps, {"n": nodes[:, 0, :], "p": nodes[:, 1, :]}


def swing_average(vd, cap, amplitude):
    """Large-signal capacitance over a sinusoidal swing of the given amplitude in Vd.

    The fundamental of the charge q(V + A cos t) over A is the mean of
    C(V + A cos t) weighted by 2 sin^2 t, the describing function of a
    nonlinear capacitor. Returns the Vd points at least one amplitude inside
    the sweep and the averaged capacitance there.
    """
    vd = np.asarray(vd, dtype=float)
    cap = np.asarray(cap, dtype=float)
    if vd.shape != cap.shape or vd.ndim != 1:
        raise MeasureError(f"{vd.size} control points but {cap.size} capacitances")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(cap))):
        raise MeasureError("capacitance sweep holds NaN or infinity")
    if np.any(np.diff(vd) <= 0):
        raise MeasureError("capacitance sweep is not in rising Vd")
    if not amplitude >= 0:
        raise MeasureError(f"swing amplitude {amplitude} V is negative")
    keep = (vd >= vd[0] + amplitude - 1e-9) & (vd <= vd[-1] - amplitude + 1e-9)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"a swing of {amplitude:.3f} V leaves fewer than 10 points of the "
                           f"sweep {vd[0]:.2f} to {vd[-1]:.2f} V")
    angles = np.arange(1, NODES + 1) * np.pi / (NODES + 1)
    weights = 2.0 / (NODES + 1) * np.sin(angles) ** 2
    points = vd[keep][:, None] + amplitude * np.cos(angles)[None, :]
    return vd[keep], np.interp(points, vd, cap) @ weights


def turn_on(vd, cap):
    """Logistic fit of one segment's falling capacitance: centre, width and step (F), background.

    A segment turns off as Vd rises for either kind, so a capacitance that
    rises with Vd is refused.
    """
    vd = np.asarray(vd, dtype=float)
    cap = np.asarray(cap, dtype=float)
    if vd.shape != cap.shape:
        raise MeasureError(f"{vd.size} control points but {cap.size} capacitances")
    scale = np.ptp(cap)
    if not scale > 0:
        raise FitError("capacitance does not move over the sweep")
    tenth = max(1, cap.size // 10)
    if not cap[:tenth].mean() > cap[-tenth:].mean():
        raise FitError("no falling step: the capacitance at the top of the sweep is not below that at its foot")

    # scaled and negated into the rising step that fit_step expects
    fit = fit_step(vd, -cap / scale)
    if fit["amplitude"] < 0.5:
        raise FitError(f"no falling step: it holds {100 * fit['amplitude']:.0f} % of the sweep's span")
    return {"centre": fit["centre"], "width": fit["width"], "amplitude": fit["amplitude"] * scale,
            "slope": fit["slope"] * scale, "curvature": fit["curvature"] * scale}


def half_point(vd, cap):
    """Vd where a falling capacitance step is half way from its highest level to its level at the top of the sweep."""
    vd = np.asarray(vd, dtype=float)
    cap = np.asarray(cap, dtype=float)
    if vd.shape != cap.shape or vd.size < 10:
        raise MeasureError(f"{vd.size} control points and {cap.size} capacitances, 10 or more of each needed")
    tenth = max(1, cap.size // 10)
    top, bottom = cap.max(), cap[-tenth:].mean()
    if not cap[:tenth].mean() > bottom:
        raise FitError("no falling step: the capacitance at the top of the sweep is not below that at its foot")
    middle = (top + bottom) / 2
    last = np.flatnonzero(cap >= middle)[-1]
    if last >= cap.size - tenth:
        raise StepOutside(f"the step is not half way by the top of the sweep at {vd[-1]:.2f} V", 1)
    return vd[last] + (vd[last + 1] - vd[last]) * (cap[last] - middle) / (cap[last] - cap[last + 1])


def segment_fit(name, readings):
    """Straight line of turn-on against code for one segment, from (code, fit) at two codes or more.

    An n segment moves down in Vd as its code rises and a p segment moves up;
    a line of the other sign means swapped segments or control lines.
    """
    if len(readings) < 2:
        raise FitError(f"segment {name} turned on inside the sweep at {len(readings)} code(s), 2 needed")
    codes = np.array([code for code, _ in readings], dtype=float)
    if np.unique(codes).size < 2:
        raise FitError(f"segment {name} was read at code {int(codes[0])} only")
    centres = np.array([fit["centre"] for _, fit in readings])
    per_code, intercept = np.polyfit(codes, centres, 1)
    sign = -1 if name[0] == "n" else 1
    if not sign * per_code > 0.003:
        raise FitError(f"segment {name} moves {per_code * 1e3:+.2f} mV a code; an {name[0]} segment "
                       f"moves {'down' if sign < 0 else 'up'} by at least 3 mV a code")
    middle = float(np.mean(codes))
    return {"code": middle, "centre": intercept + per_code * middle, "per_code": per_code,
            "amplitude": float(np.mean([fit["amplitude"] for _, fit in readings])),
            "width": float(np.mean([fit["width"] for _, fit in readings])),
            "misfit": float(np.max(np.abs(intercept + per_code * codes - centres)))}


def bracket(readings, target):
    """The two readings whose turn-on points lie either side of target, or the two nearest to it."""
    if len(readings) < 2:
        raise FitError(f"{len(readings)} reading(s) cannot place a turn-on, 2 needed")
    ordered = sorted(readings, key=lambda reading: reading[1]["centre"])
    centres = np.array([fit["centre"] for _, fit in ordered])
    index = int(np.clip(np.searchsorted(centres, target), 1, len(ordered) - 1))
    return ordered[index - 1:index + 1]


def segment_reach(name, readings):
    """Lowest and highest turn-on of codes 0 and 63, each from the two codes read nearest to it."""
    ends = []
    for end in (0, CODES - 1):
        nearest = sorted(readings, key=lambda reading: abs(reading[0] - end))[:2]
        ends.append(centre_at(segment_fit(name, nearest), end))
    return min(ends), max(ends)


def background(vd, cap, window=CENTRAL):
    """Slope and curvature of minus the capacitance about the centre, over the window (F/V, F/V^2)."""
    vd = np.asarray(vd, dtype=float)
    inside = (vd >= window[0]) & (vd <= window[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 points from {window[0]} to {window[1]} V")
    curvature, slope, _ = np.polyfit(vd[inside] - CENTRE, -np.asarray(cap, dtype=float)[inside], 2)
    return slope, curvature


def step_hz(step, frequency, coil=COIL_HENRY):
    """Frequency step of a capacitance step on a tank that resonates at frequency with the coil."""
    total = 1.0 / ((2 * np.pi * frequency) ** 2 * coil)
    return frequency * step / (2 * total)


def large_signal_turn_on(vd, cap, divider, tank):
    """Turn-on of one segment over the swing its switch nodes carry at that point.

    The nodes swing less as the switch closes across them, so the swing is
    the tank amplitude times their share of the drive where the small-signal
    step is half way. In Vd it counts twice, since each switch sees half of Vd.
    """
    node = tank * float(np.interp(half_point(vd, cap), vd, divider))
    fit = turn_on(*swing_average(vd, cap, 2 * node))
    fit["node_swing"] = node
    return fit


def trim_from_sweep(vd, caps, nodes, layout, tank, window=CENTRAL):
    """Segment lines, background and trim from the swept capacitances of the layout's instances."""
    if not tank >= 0:
        raise MeasureError(f"tank amplitude {tank} V is negative")
    parked = [index for index, (name, _) in enumerate(layout) if name == "parked"][0]
    readings = {}
    outside = []
    for index, (name, code) in enumerate(layout):
        if name == "parked":
            continue
        try:
            fit = large_signal_turn_on(vd, caps[index] - caps[parked], nodes[name[0]][index], tank)
        except StepOutside:
            outside.append(f"{name}={code}")
            continue
        readings.setdefault(name, []).append((code, fit))

    # both pairs are one schematic, so a pair measured alone serves for the other
    for name in SEGMENTS:
        if name not in readings:
            twin = name[0] + ("1" if name[1] == "2" else "2")
            if twin not in readings:
                raise FitError(f"segment {name} was not swept")
            readings[name] = readings[twin]
    lines = {name: segment_fit(name, readings[name]) for name in SEGMENTS}
    off = tank * float(np.mean(nodes["n"][parked]))
    slope, curvature = background(*swing_average(vd, caps[parked], 2 * off), window)
    ends = [segment_reach(name, readings[name]) for name in SEGMENTS]
    limits = (max([-0.8] + [low for low, _ in ends]), min([0.0] + [high for _, high in ends]))
    _, targets, _ = fit_trim(lines, (slope, curvature), window, reach=limits)

    # The turn-on bends toward the rails, so each code comes from the two codes read either
    # side of its target rather than from the line through every code.
    local = {name: segment_fit(name, bracket(readings[name], targets[int(name[1])])) for name in SEGMENTS}
    codes = {name: code_for(local[name], targets[int(name[1])], name) for name in SEGMENTS}
    centres = {name: centre_at(local[name], codes[name]) for name in SEGMENTS}
    grid = np.linspace(window[0], window[1], 97)
    predicted = flatness_pct(grid, predicted_gain(grid, lines, centres, (slope, curvature)))
    common = {name: code_for(segment_fit(name, bracket(readings[name], CENTRE)), CENTRE, name)
              for name in SEGMENTS}
    return {"lines": lines, "readings": readings, "outside": outside, "codes": codes,
            "targets": targets, "predicted": predicted, "common": common}


def tank_swing(time, signal, start, stop):
    """Amplitude a side (V) of a differential tank voltage: a quarter of its mean peak to peak over whole cycles."""
    edges = crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError(f"need three whole cycles from {start} to {stop} s, found {max(edges.size - 1, 0)}")
    spans = []
    for begin, end in zip(edges[:-1], edges[1:]):
        keep = (time >= begin) & (time <= end)
        if np.count_nonzero(keep) < 8:
            raise MeasureError(f"fewer than 8 samples in the cycle at {begin:.4e} s")
        spans.append(np.ptp(signal[keep]))
    return float(np.mean(spans)) / 4


def settled_swing(time, signal, start, stop, limit=0.01):
    """Tank amplitude a side over the window, refused while it still moves by more than limit between its halves."""
    middle = (start + stop) / 2
    early, late = tank_swing(time, signal, start, middle), tank_swing(time, signal, middle, stop)
    if not abs(late / early - 1) <= limit:
        raise MeasureError(f"the tank amplitude moved from {early:.4f} to {late:.4f} V a side "
                           f"between the halves of {start:.3g} to {stop:.3g} s")
    return tank_swing(time, signal, start, stop)


def command_swing(args):
    time, (signal,) = read_waves(args.data, 1)
    print(f"swing_v = {settled_swing(time, signal, args.start, args.stop):.5f}")


def command_trim(args):
    layout = parse_layout(args.layout)
    vd, caps, nodes = read_sweep(args.data, layout, args.frequency)
    result = trim_from_sweep(vd, caps, nodes, layout, args.swing)
    for item in result["outside"]:
        print(f"outside_{item.replace('=', '_')} = 1")
    for name in SEGMENTS:
        for code, fit in result["readings"][name]:
            print(f"centre_{name}_{code} = {fit['centre']:.4f}")
            print(f"node_swing_{name}_{code} = {fit['node_swing']:.4f}")
    for name in SEGMENTS:
        line = result["lines"][name]
        low, high = reach(line)
        print(f"{name}_volts_per_code = {line['per_code']:.5f}")
        print(f"{name}_width = {line['width']:.4f}")
        print(f"{name}_step_ff = {line['amplitude'] * 1e15:.4f}")
        print(f"{name}_step_hz = {step_hz(line['amplitude'], args.frequency):.4e}")
        print(f"{name}_misfit = {line['misfit']:.4f}")
        print(f"{name}_reach_low = {low:.4f}")
        print(f"{name}_reach_high = {high:.4f}")
    for name in SEGMENTS:
        print(f"{name} = {result['codes'][name]}")
    print(f"turn_on_1 = {result['targets'][1]:.4f}")
    print(f"turn_on_2 = {result['targets'][2]:.4f}")
    print(f"predicted_dev_pct = {result['predicted']:.2f}")
    for name in SEGMENTS:
        print(f"common_{name} = {result['common'][name]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    trim = commands.add_parser("trim", help="trim from a capacitance sweep of tank_array")
    trim.add_argument("data")
    trim.add_argument("--layout", required=True, help="instances in deck order: parked,n1=CODE,...")
    trim.add_argument("--frequency", type=float, required=True, help="analysis frequency (Hz)")
    trim.add_argument("--swing", type=float, required=True, help="tank amplitude a side (V)")
    trim.set_defaults(run=command_trim)

    swing = commands.add_parser("swing", help="tank amplitude a side from a transient")
    swing.add_argument("data")
    swing.add_argument("--start", type=float, required=True)
    swing.add_argument("--stop", type=float, required=True)
    swing.set_defaults(run=command_swing)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MeasureError, FitError) as failure:
        print(f"segments: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
