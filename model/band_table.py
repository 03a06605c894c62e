"""Bank tables of the oscillator from .ac resonances, calibrated by transient readings."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_table  # noqa: E402


class TableError(ValueError):
    """Raised when a resonance, a calibration or a predicted table cannot be had."""


# resonance of one sweep

def resonance(freq, response):
    """Frequency at which the susceptance across the tank changes sign.

    response is the complex voltage across the tank for a unit current. The imaginary part of
    its inverse is interpolated by a parabola through the three points about the sign change
    nearest the peak of the magnitude.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise TableError(f"{freq.size} frequencies but {response.size} responses")
    if freq.size < 5:
        raise TableError(f"need at least 5 points in a sweep, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise TableError("sweep holds NaN or infinity")
    if not np.all(np.diff(freq) > 0):
        raise TableError("sweep frequencies do not rise")
    if np.any(response == 0):
        raise TableError("the tank voltage is zero at some frequency")
    susceptance = (1.0 / response).imag
    peak = int(np.argmax(np.abs(response)))
    if peak == 0 or peak == freq.size - 1:
        raise TableError(f"the response peaks at the end of the sweep, {freq[peak] / 1e9:.4f} GHz")
    turns = np.flatnonzero((susceptance[:-1] > 0) & (susceptance[1:] <= 0)
                           | (susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if turns.size == 0:
        raise TableError("the susceptance never changes sign over the sweep")
    turn = int(turns[np.argmin(np.abs(turns + 0.5 - peak))])
    if abs(turn + 0.5 - peak) > 2:
        raise TableError(f"the susceptance changes sign {abs(turn + 0.5 - peak):.1f} points from the peak")

    # parabola through three points, the root inside the bracketing pair
    middle = min(max(turn, 1), freq.size - 2)
    points = slice(middle - 1, middle + 2)
    scale = freq[turn + 1] - freq[turn]
    offset = freq[turn]
    coefficients = np.polyfit((freq[points] - offset) / scale, susceptance[points], 2)
    roots = np.roots(coefficients)
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
    if roots.size != 1:
        # a straight line between the pair where the parabola does not settle it
        share = susceptance[turn] / (susceptance[turn] - susceptance[turn + 1])
        return float(offset + share * scale)
    return float(offset + roots[0] * scale)


def read_sweeps(path):
    """Resonance of every (vd, code) sweep of an ngspice wrdata file of freq, vd, code, re, im rows."""
    data = read_table(path, 5)
    keys = data[:, 1:3]
    starts = np.flatnonzero(np.r_[True, np.any(keys[1:] != keys[:-1], axis=1)])
    ends = np.r_[starts[1:], len(data)]
    lengths = set((ends - starts).tolist())
    if len(lengths) != 1:
        raise TableError(f"{path}: sweeps of {sorted(lengths)} points, not one length")
    table = {}
    for start, end in zip(starts, ends):
        vd, code = keys[start]
        if code != round(code) or not 0 <= code <= 127:
            raise TableError(f"{path}: bank code {code} is not a whole number in 0..127")
        key = (round(float(vd), 4), int(code))
        if key in table:
            raise TableError(f"{path}: code {key[1]} at Vd {key[0]} V is swept twice")
        block = data[start:end]
        try:
            table[key] = resonance(block[:, 0], block[:, 3] + 1j * block[:, 4])
        except TableError as failure:
            raise TableError(f"{path}, code {key[1]} at Vd {key[0]} V: {failure}") from None
    return table


def write_resonances(table, path):
    with open(path, "w") as stream:
        for (vd, code), freq in sorted(table.items()):
            stream.write(f"{vd:+.4f} {code} {freq:.9e}\n")


def read_resonances(path):
    table = {}
    for vd, code, freq in read_table(path, 3):
        if code != round(code) or not 0 <= code <= 127:
            raise TableError(f"{path}: bank code {code} is not a whole number in 0..127")
        if not freq > 0:
            raise TableError(f"{path}: code {int(code)} resonates at {freq} Hz")
        table[(round(float(vd), 4), int(code))] = freq
    return table


def at_vd(table, vd):
    """code -> .ac resonance at one control voltage."""
    chosen = {code: freq for (level, code), freq in table.items() if np.isclose(level, vd)}
    if not chosen:
        raise TableError(f"no .ac resonance at Vd {vd} V")
    return chosen


# calibration

def calibrate(resonances, readings):
    """Map from .ac resonance to transient frequency, 1/f^2 = a + b/f_ac^2.

    The tank's large-signal capacitance is its small-signal one scaled and offset, so the map is
    a straight line in 1/f^2. resonances maps code -> .ac frequency and readings code ->
    transient frequency; every reading needs a resonance and two codes are the least.
    Returns a and b and the residuals of the readings in Hz, in code order.
    """
    codes = sorted(readings)
    if len(codes) < 2:
        raise TableError(f"a calibration needs two codes read, got {codes}")
    missing = [code for code in codes if code not in resonances]
    if missing:
        raise TableError(f"codes {missing} were read but have no .ac resonance")
    ac = np.array([resonances[code] for code in codes], dtype=float)
    measured = np.array([readings[code] for code in codes], dtype=float)
    if not (np.all(np.isfinite(measured)) and np.all(measured > 0)):
        raise TableError(f"readings {measured} are not all above zero")
    if np.ptp(ac) < 1e-4 * ac.mean():
        raise TableError(f"the codes {codes} resonate too close together to calibrate a slope")
    # in 1/GHz^2, so that both columns are of order one
    design = np.column_stack((np.ones_like(ac), 1e18 / ac ** 2))
    (offset, slope), *_ = np.linalg.lstsq(design, 1e18 / measured ** 2, rcond=None)
    offset *= 1e-18
    if not slope > 0:
        raise TableError(f"the calibration slope {slope:.4g} is not above zero")
    residuals = apply(offset, slope, ac) - measured
    return offset, slope, residuals


def apply(offset, slope, freq):
    inverse_square = offset + slope / np.asarray(freq, dtype=float) ** 2
    if not np.all(inverse_square > 0):
        raise TableError("the calibration gives a tank with no positive 1/f^2")
    return 1.0 / np.sqrt(inverse_square)


def calibrated_edges(resonances, readings, held_out, first, last):
    """Band edges of first..last from one .ac resonance a code, calibrated at each Vd end.

    The bank's share of the tank does not depend on Vd and the varactor's does not depend on
    the bank code, so one .ac sweep a code gives the shape at both ends and the calibration
    carries the varactor. resonances maps code -> .ac frequency and readings code ->
    (f at Vd -0.8 V, f at 0 V) from transients. The held-out codes are kept out of the
    calibration. Returns the predicted rows (code, f_low, f_high), the rms residual of the codes
    that calibrated and the largest gap at a held-out code, both in Hz over both ends.
    """
    held_out = set(held_out)
    if not held_out:
        raise TableError("no held-out code to check the prediction against")
    missing = sorted(held_out - set(readings))
    if missing:
        raise TableError(f"held-out codes {missing} were not read")
    outside = sorted(code for code in readings if not first <= code <= last)
    if outside:
        raise TableError(f"codes {outside} were read outside {first} to {last}")
    codes = list(range(first, last + 1))
    lacking = [code for code in codes if code not in resonances]
    if lacking:
        raise TableError(f"codes {lacking} have no .ac resonance")
    fitted = sorted(set(readings) - held_out)
    predicted = []
    residuals = []
    gaps = []
    for edge in (0, 1):
        offset, slope, misses = calibrate(resonances, {code: readings[code][edge] for code in fitted})
        predicted.append(apply(offset, slope, [resonances[code] for code in codes]))
        residuals.append(misses)
        gaps.extend(abs(float(apply(offset, slope, resonances[code])) - readings[code][edge])
                    for code in sorted(held_out))
    table = [(code, float(predicted[0][index]), float(predicted[1][index])) for index, code in enumerate(codes)]
    rms = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))
    return table, rms, max(gaps)


# calibration codes

def superset_below(code, last):
    """Largest code at or below last that keeps every bit of code."""
    if code > last:
        raise TableError(f"code {code} is above {last}")
    for bit in reversed(range(7)):
        if not code >> bit & 1 and code | 1 << bit <= last:
            code |= 1 << bit
    return code


def subset_above(code, first):
    """Smallest code at or above first whose bits are all in code."""
    if code < first:
        raise TableError(f"code {code} is below {first}")
    for bit in reversed(range(7)):
        if code >> bit & 1 and code & ~(1 << bit) >= first:
            code &= ~(1 << bit)
    return code


def edge_chains(first, last, held_out):
    """Bit-adding chains that read the held-out codes and a calibration code near each end.

    The held-out codes are split where a step would switch a bank bit off. The first chain
    starts at the smallest subset of its first code inside the range and the last chain ends
    at the largest superset of its last code. An end that this leaves more than a third of the
    range away gets a chain of its own at the end code, read first.
    """
    held_out = sorted(set(held_out))
    if not held_out:
        raise TableError("no held-out codes")
    if not 0 <= first < last <= 127 or held_out[0] < first or held_out[-1] > last:
        raise TableError(f"held-out codes {held_out} are not inside {first} to {last}")
    chains = [[held_out[0]]]
    for code in held_out[1:]:
        if code & chains[-1][-1] == chains[-1][-1]:
            chains[-1].append(code)
        else:
            chains.append([code])
    low = subset_above(chains[0][0], first)
    high = superset_below(chains[-1][-1], last)
    if low != chains[0][0]:
        chains[0].insert(0, low)
    if high != chains[-1][-1]:
        chains[-1].append(high)
    fitted = set(code for chain in chains for code in chain) - set(held_out)
    reach = (last - first) / 3
    if not any(code >= last - reach for code in fitted):
        chains.insert(0, [last])
    if not any(code <= first + reach for code in fitted):
        chains.insert(0, [first])
    return chains


# commands

def readings_option(text):
    readings = {}
    for item in text.split(","):
        code, separator, freq = item.partition(":")
        try:
            if not separator:
                raise ValueError
            readings[int(code)] = float(freq)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{item!r} is not CODE:HZ") from None
    return readings


def codes_option(text):
    try:
        return [int(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of bank codes") from None


def command_resonance(args):
    table = read_sweeps(args.data)
    write_resonances(table, args.out)
    print(f"sweeps = {len(table)}")
    print(f"lowest_hz = {min(table.values()):.6e}")
    print(f"highest_hz = {max(table.values()):.6e}")


def command_calibrate(args):
    ac = at_vd(read_resonances(args.table), args.vd)
    offset, slope, residuals = calibrate(ac, args.reading)
    with open(args.out, "w") as stream:
        for code in sorted(ac):
            stream.write(f"{code} {float(apply(offset, slope, ac[code])):.9e}\n")
    print(f"offset = {offset:.6e}")
    print(f"slope = {slope:.6f}")
    print(f"worst_residual_hz = {np.max(np.abs(residuals)):.4e}")
    for code, freq in sorted(args.reading.items()):
        print(f"ac_shift_{code}_hz = {freq - ac[code]:.4e}")


def command_chains(args):
    chains = edge_chains(args.first, args.last, args.held_out)
    with open(args.out, "w") as stream:
        for chain in chains:
            stream.write(" ".join(str(code) for code in chain) + "\n")
    print(f"chains = {len(chains)}")
    print(f"fitted_codes = {len(set(code for chain in chains for code in chain) - set(args.held_out))}")


def command_edges(args):
    rows = read_table(args.read, 3)
    readings = {}
    for code, low, high in rows:
        if code != round(code) or not 0 <= code <= 127:
            raise TableError(f"{args.read}: bank code {code} is not a whole number in 0..127")
        if int(code) in readings:
            raise TableError(f"{args.read}: code {int(code)} appears twice")
        readings[int(code)] = (low, high)
    resonances = at_vd(read_resonances(args.table), args.ac_vd)
    table, rms, gap = calibrated_edges(resonances, readings, args.held_out, args.first, args.last)
    with open(args.out, "w") as stream:
        for code, low, high in table:
            stream.write(f"{code} {low:.9e} {high:.9e}\n")
    print(f"edge_fit_rms_mhz = {rms / 1e6:.4f}")
    print(f"edge_fit_error_mhz = {gap / 1e6:.4f}")
    if gap > args.limit * 1e6:
        raise TableError(f"the calibrated .ac table misses a held-out band edge by {gap / 1e6:.3f} MHz, "
                         f"over the bound of {args.limit:.3f} MHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("resonance", help="resonance of each .ac sweep")
    sweep.add_argument("data", help="wrdata rows of freq, vd, code, re, im")
    sweep.add_argument("--out", required=True, help="vd code f, one sweep a line")
    sweep.set_defaults(run=command_resonance)

    calibration = commands.add_parser("calibrate", help="bank table at one Vd from the resonances and readings")
    calibration.add_argument("table", help="vd code f from the resonance command")
    calibration.add_argument("--vd", type=float, required=True)
    calibration.add_argument("--reading", type=readings_option, required=True, help="CODE:HZ,... read by transient")
    calibration.add_argument("--out", required=True, help="code f, one code a line")
    calibration.set_defaults(run=command_calibrate)

    chains = commands.add_parser("chains", help="bit-adding chains for the band-edge transient")
    chains.add_argument("--first", type=int, required=True)
    chains.add_argument("--last", type=int, required=True)
    chains.add_argument("--held-out", type=codes_option, required=True)
    chains.add_argument("--out", required=True, help="chains, one a line")
    chains.set_defaults(run=command_chains)

    edges = commands.add_parser("edges", help="band edges from the resonances, calibrated at both Vd ends")
    edges.add_argument("read", help="code f_low f_high of the codes read by transient")
    edges.add_argument("--table", required=True, help="vd code f from the resonance command")
    edges.add_argument("--first", type=int, required=True)
    edges.add_argument("--last", type=int, required=True)
    edges.add_argument("--held-out", type=codes_option, required=True)
    edges.add_argument("--ac-vd", type=float, default=-0.4, help="Vd of the .ac sweeps (V)")
    edges.add_argument("--out", required=True, help="predicted table, code f_low f_high")
    edges.add_argument("--limit", type=float, default=1.0, help="largest held-out gap (MHz)")
    edges.set_defaults(run=command_edges)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MeasureError, TableError) as failure:
        print(f"band_table: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
