"""Reference spur of the oscillator from the ripple on its control lines.

    python3 model/spur.py FILE --kvco HZ_PER_V --fref HZ --periods M [--kvco-cm HZ_PER_V]

FILE is an ngspice wrdata file written with wr_singlescale: time and Vd, and the common mode
as a third column where --kvco-cm is given.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

POINTS = 2048


def _gain(name, value, positive=True):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} {value} is not a number")
    if positive and not value > 0:
        raise measure.MeasureError(f"{name} {value} must be above zero")
    return float(value)


def period_means(time, signal, starts, period):
    means = []
    for start in starts:
        inside = np.linspace(start, start + period, POINTS + 1)
        means.append(np.trapezoid(np.interp(inside, time, signal), inside) / period)
    return np.array(means)


def window(time, fref, periods):
    """Starts of the last whole reference periods of a record."""
    if int(periods) != periods or periods < 1:
        raise measure.MeasureError(f"{periods} is not a whole number of periods, one or more")
    periods = int(periods)
    period = 1.0 / fref
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise measure.MeasureError(
            f"the record spans {(time[-1] - time[0]) / period:.3f} reference periods, fewer than {periods}")
    return max(start, time[0]) + period * np.arange(periods)


def _detrended(time, signal, starts, period):
    """Signal less the line through its mean over each reference period.

    For a ripple that repeats every period the line is flat at the mean. A slow drift of the
    lines across the window is taken out with it, so that it does not leak into the sideband.
    """
    means = period_means(time, signal, starts, period)
    centres = starts + period / 2
    if len(means) > 1:
        slope, offset = np.polyfit(centres, means, 1)
    else:
        slope, offset = 0.0, means[0]
    return signal - (offset + slope * time)


def sidebands(time, vd, kvco, fref, periods, cm=None, kvco_cm=0.0, harmonics=(1, 2)):
    """Sideband over carrier of exp(j phi) at each harmonic of fref, as {k: (lower, upper)}.

    phi is 2 pi times KVCO times the integral of the control less its drift, over the last
    whole reference periods of the record.
    """
    kvco = _gain("KVCO,diff", kvco)
    fref = _gain("reference frequency", fref)
    signals = [("Vd", vd)] + ([("common mode", cm)] if cm is not None else [])
    time, signals = measure._waveform(time, *signals)
    starts = window(time, fref, periods)
    period, start = 1.0 / fref, starts[0]
    periods = starts.size

    rate = 2 * np.pi * kvco * _detrended(time, signals[0], starts, period)
    if cm is not None:
        kvco_cm = _gain("KVCO,CM", kvco_cm, positive=False)
        rate = rate + 2 * np.pi * kvco_cm * _detrended(time, signals[1], starts, period)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) * (rate[1:] + rate[:-1]) / 2)])

    grid = start + np.arange(periods * POINTS) * (period / POINTS)
    carrier = np.exp(1j * np.interp(grid, time, phase))
    coefficient = lambda k: np.mean(carrier * np.exp(-2j * np.pi * k * fref * (grid - start)))
    centre = abs(coefficient(0))
    if not centre > 0:
        raise measure.MeasureError("the carrier vanishes: the phase swing is too large to read a sideband")
    return {k: (abs(coefficient(-k)) / centre, abs(coefficient(k)) / centre) for k in harmonics}


def dbc(ratio):
    return 20 * math.log10(max(ratio, 1e-30))


def read(path, columns):
    table = measure.read_table(path, columns)
    return table[:, 0], [table[:, index] for index in range(1, columns)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("data")
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--kvco-cm", type=float)
    args = parser.parse_args(argv)
    try:
        time, columns = read(args.data, 2 if args.kvco_cm is None else 3)
        cm = columns[1] if args.kvco_cm is not None else None
        bands = sidebands(time, columns[0], args.kvco, args.fref, args.periods, cm, args.kvco_cm or 0.0)
        starts = window(time, args.fref, args.periods)
        means = period_means(time, columns[0], starts, 1.0 / args.fref)
        inside = time >= starts[0]
    except measure.MeasureError as error:
        sys.exit(f"spur: {error}")
    lower, upper = bands[1]
    print(f"spur_lower_dbc = {dbc(lower):.3f}")
    print(f"spur_upper_dbc = {dbc(upper):.3f}")
    print(f"spur_dbc = {dbc(max(lower, upper)):.3f}")
    print(f"spur2_dbc = {dbc(max(bands[2])):.3f}")
    print(f"ripple_pp_mv = {np.ptp(columns[0][inside]) * 1e3:.4f}")
    print(f"vd_drift_mv = {(means[-1] - means[0]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
