"""Phase-domain model of the differential charge-pump loop."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import vco_fit  # noqa: E402

REFERENCE_HZ = 245.76e6
CLOCK_HZ = REFERENCE_HZ / 2
TRIPS = vco_fit.TRIPS

CODE_CURRENT_A = 160e-6
CODE_RATIO = 1.12
CODES = 8
GAIN_PRODUCT = 8200.0  # uA MHz/V

START_ERROR_S = 30e-12
OFFSET_S = 7e-12
SETTLED_S = 1e-12
SLOW_GAIN = 0.8

SMALL_ERROR_S = 30e-12
GAIN_ERRORS_S = (20e-12, 100e-12, 500e-12)
SERVO_V = 10e-3
BALANCE_GAIN = 0.25
BALANCE_REACH_S = 50e-12

SUBSTEPS = 16
COUNT_WINDOW = 16
HUNT_S = 64e-6
LOCK_WINDOWS = 4
LOGIC = Path(__file__).resolve().parents[1] / "logic"


class ModelError(ValueError):
    """Raised when an input cannot give a trustworthy model figure."""


# tracker constants from the RTL

def module_defaults(path, module):
    """Integer parameter defaults in the #( ... ) header of one module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{module}\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not match:
        raise ModelError(f"{path} has no parameter header for module {module}")
    defaults = {}
    for item in match[1].split(","):
        found = re.fullmatch(r"\s*parameter\s+int\s+(\w+)\s*=\s*(\d+)\s*", item)
        if not found:
            raise ModelError(f"{path}: cannot read the parameter {item.strip()!r} of {module}")
        defaults[found[1]] = int(found[2])
    return defaults


def tracker_constants(logic=LOGIC):
    """HOLD, WAIT and START_WAIT of the drift tracker as the top level instantiates it."""
    logic = Path(logic)
    values = module_defaults(logic / "drift_tracker.sv", "drift_tracker")
    try:
        top = (logic / "pll_logic.sv").read_text()
    except OSError as error:
        raise ModelError(f"cannot read {logic / 'pll_logic.sv'}: {error}") from error
    instances = re.findall(r"\bdrift_tracker\s*(#\s*\(.*?\))?\s*\w+\s*\(", top, re.S)
    if len(instances) != 1:
        raise ModelError(f"{logic / 'pll_logic.sv'} has {len(instances)} drift_tracker instances, not one")
    for name, value in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instances[0]):
        if name not in values or not value.isdigit():
            raise ModelError(f"{logic / 'pll_logic.sv'} sets the tracker's {name} to {value!r}, not a number")
        values[name] = int(value)
    for name in ("HOLD", "WAIT", "START_WAIT"):
        if name not in values or values[name] < 1:
            raise ModelError(f"the drift tracker has no usable {name}")
    return {"samples": values["HOLD"], "wait": values["WAIT"], "start_wait": values["START_WAIT"]}


_TRACKER = tracker_constants()
TRACK_SAMPLES = _TRACKER["samples"]
TRACK_WAIT = _TRACKER["wait"]
TRACK_START_WAIT = _TRACKER["start_wait"]


# kit passives

RPPD_HEAD_OHM_M = 35e-6
RPPD_WIDTH_GROWTH = 0.012e-6
RPPD_TC = (170e-6, 0.4e-6)
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18
CMIM_TC = (3.6e-6, 2e-9)
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
AREA = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
NOMINAL_C = 27.0


def read_corner(header):
    """Passive corners and temperature named by a corner's header file."""
    path = Path(header)
    if not path.is_file():
        raise ModelError(f"{path}: no such header")
    text = path.read_text()
    found = {}
    for kind in ("res", "cap"):
        match = re.search(rf"corner{kind.upper()}\.lib\s+{kind}_([a-z]+)", text)
        if not match or match[1] not in SHEET:
            raise ModelError(f"{path}: no {kind} corner of the kit (typ, bcs or wcs)")
        found[kind] = match[1]
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M)
    if not match:
        raise ModelError(f"{path}: no .temp line")
    found["temp"] = float(match[1])
    return found


def _number(text, name):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.lower())
    if not match:
        raise ModelError(f"{name}={text} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def rppd_ohm(width, length, bends=0, multiplier=1, res="typ", temp=NOMINAL_C):
    if bends:
        raise ModelError("a bent rppd is not modelled")
    rise = temp - NOMINAL_C
    body = SHEET[res] * length / (width + RPPD_WIDTH_GROWTH)
    factor = 1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2
    return (body * factor + 2 * RPPD_HEAD_OHM_M / width) / multiplier


def cmim_farad(width, length, multiplier=1, cap="typ", temp=NOMINAL_C):
    rise = temp - NOMINAL_C
    w, l = width * 1e6, length * 1e6
    value = AREA[cap] * CMIM_AREA_F_UM2 * w * l + CMIM_EDGE_F_UM * 2 * (w + l)
    return value * (1 + CMIM_TC[0] * rise + CMIM_TC[1] * rise ** 2) * multiplier


def _subckt(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = [words[2:], []]
        elif inside is not None and words[0].lower() == ".ends":
            return inside
        elif inside is not None:
            inside[1].append(words)
    raise ModelError(f"{path}: no complete subcircuit {name}")


def _resistance(resistors, start, end):
    """Resistance between two nodes of a resistor network, from its conductance matrix."""
    reached = _component(resistors, start)
    if end not in reached:
        raise ModelError(f"no resistor path from {start} to {end}")
    resistors = [item for item in resistors if item[0] in reached]
    nodes = sorted(reached)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    keep = [number for number, node in enumerate(nodes) if node != end]
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    try:
        volts = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise ModelError(f"no resistor path from {start} to {end}") from None
    return float(volts[keep.index(index[start])])


def read_filter(netlist, corner=None):
    """R, C1 and C2 of one side of the filter subcircuit, the mean of the vp and vn sides.

    The C1 nodes may be ports of their own, after the two lines and before the ground.

    Values follow the kit's rppd and cap_cmim equations with the sheet figures of the
    corner's passives at its temperature (checked against an ngspice .op to 0.05 %).
    """
    corner = corner or {"res": "typ", "cap": "typ", "temp": NOMINAL_C}
    ports, devices = _subckt(netlist, "filter")
    if len(ports) not in (3, 5):
        raise ModelError(f"filter has ports {ports}, expected vp vn vss or vp vn c1p c1n vss")
    lines, ground = ports[:2], ports[-1]
    resistors, capacitors = [], []
    for words in devices:
        cell = next((word for word in words[1:] if word in ("rppd", "cap_cmim")), None)
        if cell is None:
            raise ModelError(f"filter device {words[0]} is neither rppd nor cap_cmim")
        nodes = words[1:words.index(cell)]
        values = dict(word.split("=", 1) for word in words[words.index(cell) + 1:] if "=" in word)
        for key in ("w", "l"):
            if key not in values:
                raise ModelError(f"filter device {words[0]} has no {key}")
        width, length = _number(values["w"], "w"), _number(values["l"], "l")
        multiplier = _number(values.get("m", "1"), "m")
        if cell == "rppd":
            ohm = rppd_ohm(width, length, _number(values.get("b", "0"), "b"), multiplier,
                           corner["res"], corner["temp"])
            resistors.append((nodes[0], nodes[1], ohm))
        else:
            capacitors.append((nodes[0], nodes[1], cmim_farad(width, length, multiplier,
                                                               corner["cap"], corner["temp"])))
    sides = []
    for port in lines:
        grounded = {}
        for a, b, farad in capacitors:
            if ground not in (a, b):
                raise ModelError(f"filter capacitor between {a} and {b} does not go to {ground}")
            node = b if a == ground else a
            grounded[node] = grounded.get(node, 0.0) + farad
        if port not in grounded:
            raise ModelError(f"filter has no C2 on {port}")
        reach = _component(resistors, port)
        reached = [node for node in grounded if node not in lines and node in reach]
        if len(reached) != 1:
            raise ModelError(f"filter side {port} has {len(reached)} C1 nodes, expected one")
        sides.append({"r": _resistance(resistors, port, reached[0]),
                      "c1": grounded[reached[0]], "c2": grounded[port]})
    return {key: 0.5 * (sides[0][key] + sides[1][key]) for key in ("r", "c1", "c2")}


def _component(resistors, start):
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for a, b, _ in resistors:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen:
                    seen.add(there)
                    todo.append(there)
    return seen


# loop in the s domain

def filter_impedance(s, filt):
    r, c1, c2 = filt["r"], filt["c1"], filt["c2"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq_hz, kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ):
    """Loop gain at freq_hz. Icp flows into vp and out of vn, so Vd sees 2 Icp Z.

    The pump acts once a reference period, shown as half a period of delay; fref=None drops it.
    """
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    gain = 2 * icp_a * kvco_hz_per_v * filter_impedance(s, filt) / (n * s)
    if fref:
        gain = gain * np.exp(-s / (2 * fref))
    return gain


def _check_loop(kvco_hz_per_v, icp_a, n):
    if not kvco_hz_per_v > 0:
        raise ModelError(f"KVCO,diff {kvco_hz_per_v} Hz/V is not positive")
    if not icp_a > 0:
        raise ModelError(f"pump current {icp_a} A is not positive")
    if not n > 0:
        raise ModelError(f"division {n} is not positive")


def _grid():
    return np.logspace(3, 9, 6001)


def crossover(kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ):
    _check_loop(kvco_hz_per_v, icp_a, n)
    freq = _grid()
    magnitude = np.abs(open_loop(freq, kvco_hz_per_v, icp_a, n, filt, fref))
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross unity between 1 kHz and 1 GHz")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(freq[k - 1] * (freq[k] / freq[k - 1]) ** fraction)


def phase_margin(kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ):
    """Degrees above -180 at the unity-gain frequency."""
    unity = crossover(kvco_hz_per_v, icp_a, n, filt, fref)
    return float(180.0 + np.degrees(np.angle(open_loop(unity, kvco_hz_per_v, icp_a, n, filt, fref))))


def closed_loop(freq_hz, kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ):
    gain = open_loop(freq_hz, kvco_hz_per_v, icp_a, n, filt, fref)
    return gain / (1 + gain)


def bandwidth(kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ):
    """Highest frequency at which the closed loop is still within 3 dB of its DC gain."""
    _check_loop(kvco_hz_per_v, icp_a, n)
    freq = _grid()
    magnitude = np.abs(closed_loop(freq, kvco_hz_per_v, icp_a, n, filt, fref))
    above = np.flatnonzero(magnitude >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] == freq.size - 1:
        raise ModelError("the closed loop has no -3 dB point between 1 kHz and 1 GHz")
    k = above[-1]
    level = 1 / math.sqrt(2)
    fraction = (magnitude[k] - level) / (magnitude[k] - magnitude[k + 1])
    return float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)


def pump_code(kvco_low, kvco_high, charge_ratio=1.0):
    """Pump code whose Icp g KVCO is nearest GAIN_PRODUCT on a log scale.

    KVCO is the geometric mean of the lowest and highest KVCO,diff over the trip window, and
    charge_ratio (g) the pump bench's small-signal charge gain over the nominal current of the
    code it was measured at, which the PFD's pulse-width gain lifts above 1.
    """
    for value in (kvco_low, kvco_high):
        if not value > 0:
            raise ModelError(f"KVCO,diff {value} Hz/V is not positive")
    if not 0.25 < charge_ratio < 10.0:
        raise ModelError(f"charge gain ratio {charge_ratio} is outside 0.25 to 10")
    mean = math.sqrt(kvco_low * kvco_high) / 1e6
    currents = CODE_CURRENT_A * CODE_RATIO ** np.arange(CODES) * 1e6
    code = int(np.argmin(np.abs(np.log(charge_ratio * currents * mean / GAIN_PRODUCT))))
    return code, float(currents[code] * 1e-6)


# charge against phase error and the lines' range, from the pump bench

class ChargeCurve:
    """Charge a reference period into each side against the error from the static offset.

    errors are fb less ref at the PFD pins and net the charge into vp less that into vn, halved,
    a period. The curve is shifted so that its zero, the static offset, sits at zero error, and
    beyond the measured errors it goes on at the nominal current. The small-signal gain is the
    slope of the points within SMALL_ERROR_S of the static offset.

    fine lists the errors of a run about the static offset. Inside their span the curve is those
    points alone, because a run with another history of errors reads other charges there.
    """

    def __init__(self, errors, net, nominal, fine=None):
        errors = measure._vector("errors", errors)
        net = measure._vector("charges", net)
        if errors.size != net.size or errors.size < 3:
            raise ModelError(f"{errors.size} errors and {net.size} charges: need the same count, three or more")
        measure._increasing("errors", errors)
        if not nominal > 0:
            raise ModelError(f"nominal current {nominal} A is not above zero")
        if fine is not None:
            inside = np.isin(errors, measure._vector("fine errors", fine))
            if np.count_nonzero(inside) < 2:
                raise ModelError(f"fewer than two of the fine errors {fine} are among the curve's errors")
            span = errors[inside]
            keep = inside | (errors < span.min()) | (errors > span.max())
            errors, net = errors[keep], net[keep]
        self.nominal = float(nominal)
        self.offset = zero_crossing(errors, net)
        self.errors, self.net = errors - self.offset, net
        near = np.abs(self.errors) <= SMALL_ERROR_S
        self.small = float(np.polyfit(self.errors[near], net[near], 1)[0]) if np.count_nonzero(near) >= 2 else None

    def small_signal(self):
        """Slope of the charges within SMALL_ERROR_S of the static offset, in ampere."""
        if self.small is None:
            raise ModelError(f"fewer than two charges within {SMALL_ERROR_S * 1e12:.0f} ps of the static offset "
                             f"{self.offset * 1e12:.1f} ps")
        return self.small

    def __call__(self, error):
        """Charge at an error from the static offset, in coulomb, signed as the error."""
        low, high = self.errors[0], self.errors[-1]
        if error < low:
            return float(self.net[0] + self.nominal * (error - low))
        if error > high:
            return float(self.net[-1] + self.nominal * (error - high))
        return float(np.interp(error, self.errors, self.net))

    def side_gain(self, error):
        """Charge at one signed error over the nominal current times that error."""
        if error == 0 or not self.errors[0] <= error <= self.errors[-1]:
            raise ModelError(f"the charge curve from {self.errors[0] * 1e12:.1f} to {self.errors[-1] * 1e12:.1f} ps "
                             f"about the static offset does not reach {error * 1e12:+.0f} ps")
        return self(error) / (error * self.nominal)


def zero_crossing(errors, net):
    """Error where the net charge crosses zero, once, rising, between two measured points."""
    signs = np.sign(net)
    if np.any(signs == 0):
        return float(errors[np.flatnonzero(signs == 0)[0]])
    changes = np.flatnonzero(np.diff(signs) != 0)
    if changes.size != 1 or net[changes[0]] > 0:
        raise ModelError(f"the net charge {net} does not cross zero once, rising, over the errors {errors}")
    k = changes[0]
    return float(errors[k] - net[k] * (errors[k + 1] - errors[k]) / (net[k + 1] - net[k]))


def common_mode_current(errors, charges_p, charges_n, period, nominal):
    """Static offset and the lines' mean current there, from charges a period into each held line.

    Lines through the differential charge (qp - qn) / 2 and the common-mode charge (qp + qn) / 2
    against the error give the offset, where the first is zero, and the second's current there.
    Where the differential charge rises by less than BALANCE_GAIN of the nominal current, or its
    zero lies over BALANCE_REACH_S outside the errors, as near and beyond the end of the lines'
    range, there is no offset (None) and the current is read at the errors' mean.
    """
    errors = measure._vector("errors", errors)
    up, down = measure._vector("charges on vp", charges_p), measure._vector("charges on vn", charges_n)
    if not errors.size == up.size == down.size or errors.size < 2:
        raise ModelError(f"{errors.size} errors, {up.size} and {down.size} charges: need the same count, two or more")
    if np.ptp(errors) <= 0:
        raise ModelError(f"the errors {errors} do not span an interval")
    if not period > 0 or not nominal > 0:
        raise ModelError(f"period {period} s and nominal current {nominal} A must be above zero")
    slope, intercept = np.polyfit(errors, (up - down) / 2, 1)
    if slope <= -BALANCE_GAIN * nominal:
        raise ModelError(f"the differential charge falls by {-slope * 1e6:.1f} uA a second of error: the pump "
                         "works the wrong way")
    offset = float(-intercept / slope) if slope >= BALANCE_GAIN * nominal else None
    if offset is not None and not errors.min() - BALANCE_REACH_S <= offset <= errors.max() + BALANCE_REACH_S:
        offset = None
    at = float(np.mean(errors)) if offset is None else offset
    common = np.polyval(np.polyfit(errors, (up + down) / 2, 1), at)
    return offset, float(common / period)


def balance_level(levels, currents):
    """Common-mode level where the net current into the lines falls through zero, once."""
    levels = measure._vector("levels", levels)
    currents = measure._vector("currents", currents)
    if levels.size != currents.size or levels.size < 2:
        raise ModelError(f"{levels.size} levels and {currents.size} currents: need the same count, two or more")
    order = np.argsort(levels)
    levels, currents = levels[order], currents[order]
    if np.any(np.diff(levels) <= 0):
        raise ModelError(f"the levels {levels} repeat")
    signs = np.sign(currents)
    changes = np.flatnonzero(signs[:-1] * signs[1:] <= 0)
    if changes.size != 1 or currents[changes[0]] < currents[changes[0] + 1]:
        raise ModelError(f"the net current {currents} does not fall through zero once over the levels {levels}")
    k = changes[0]
    if currents[k] == currents[k + 1]:
        return float(levels[k])
    return float(levels[k] - currents[k] * (levels[k + 1] - levels[k]) / (currents[k + 1] - currents[k]))


def _sweep(path):
    """Line voltage, fixed source and sink currents and dummy errors of a dc sweep file."""
    table = measure.read_table(path, 6)[:, 1:]
    measure._increasing(f"{path}: the line voltage", table[:, 0])
    return table


def _end(volts, values, start, limit, rising):
    """First swept voltage from start, up or down, where values passes limit, interpolated."""
    order = np.flatnonzero(volts >= start) if rising else np.flatnonzero(volts <= start)[::-1]
    if order.size < 2:
        raise ModelError(f"the sweep has no points {'above' if rising else 'below'} {start:.3f} V")
    for previous, index in zip(order[:-1], order[1:]):
        if values[index] > limit:
            fraction = (limit - values[previous]) / (values[index] - values[previous])
            return float(volts[previous] + fraction * (volts[index] - volts[previous]))
    return float(volts[order[-1]])


def line_range(reset_vp, reset_vn, up_vp, up_vn, vcm, drop=0.1, servo_v=SERVO_V):
    """Each line's range and the Vd range about vcm from the pump's dc sweeps.

    Each table holds the swept line, the fixed source and sink currents and the two dummy nodes
    less their lines. The fixed source on vp and sink on vn end where their current falls by drop
    of its value at vcm; the servoed sink on vp and source on vn end where the servo's dummy node
    moves servo_v from where it sits at vcm.
    """
    if not 0 < drop < 1:
        raise ModelError(f"a current drop of {drop} is not a share between 0 and 1")
    ends = {}
    for key, table, column, rising in (("vp_high", up_vp, 1, True), ("vn_low", up_vn, 2, False)):
        volts, current = table[:, 0], table[:, column]
        start = float(np.interp(vcm, volts, current))
        if not start > 0:
            raise ModelError(f"no pump current at vcm for {key}")
        ends[key] = _end(volts, -current, vcm, -(1 - drop) * start, rising)
    for key, table, column, rising in (("vp_low", reset_vp, 3, False), ("vn_high", reset_vn, 4, True)):
        volts, error = table[:, 0], table[:, column]
        moved = np.abs(error - np.interp(vcm, volts, error))
        ends[key] = _end(volts, moved, vcm, servo_v, rising)
    ends["vd_max"] = min(2 * (ends["vp_high"] - vcm), 2 * (vcm - ends["vn_low"]))
    ends["vd_min"] = max(2 * (ends["vp_low"] - vcm), 2 * (vcm - ends["vn_high"]))
    if not ends["vd_min"] < ends["vd_max"]:
        raise ModelError(f"the lines leave no Vd range: {ends}")
    return ends


# cycle by cycle

class Oscillator:
    """Frequency against Vd and temperature at one band, with bank steps about it.

    curves maps a temperature to (vd, f) points. band counts bank codes up from the curves'
    own code, and each code up lowers the frequency by band_step_hz, or with a table (bank
    code to frequency) by that code's own step. Beyond the measured Vd the end slopes carry
    on, and between the temperatures the curves are joined by a polynomial through all of them.
    offset_hz moves every band alike, to place a lock point exactly.
    """

    def __init__(self, curves, band_step_hz=0.0, band=0, points=401, table=None, code=None):
        if not curves:
            raise ModelError("no oscillator curve")
        self.temps = np.array(sorted(curves), dtype=float)
        measured = []
        for temp in sorted(curves):
            vd, freq = (np.asarray(values, dtype=float) for values in curves[temp])
            if vd.size != freq.size:
                raise ModelError(f"the curve at {temp} C has {vd.size} Vd points and {freq.size} frequencies")
            order = np.argsort(vd)
            vd, freq = vd[order], freq[order]
            if vd.size < 3 or np.any(np.diff(vd) <= 0):
                raise ModelError(f"the curve at {temp} C needs three distinct Vd points")
            if np.any(np.diff(freq) <= 0):
                raise ModelError(f"frequency does not rise with Vd everywhere at {temp} C")
            measured.append((vd, freq))
        self.low = max(vd[0] for vd, _ in measured)
        self.high = min(vd[-1] for vd, _ in measured)
        self.grid = np.linspace(self.low, self.high, points)
        self.table = np.array([np.interp(self.grid, vd, freq) for vd, freq in measured])
        self.band_step = band_step_hz
        self.band = band
        self.offset = 0.0
        self.bank = None
        if table is not None:
            codes = np.array(sorted(table), dtype=float)
            freq = np.array([table[key] for key in sorted(table)], dtype=float)
            if codes.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) >= 0):
                raise ModelError("the band table needs two or more codes with the frequency falling as the code rises")
            if code is None or not codes[0] <= code <= codes[-1]:
                raise ModelError(f"the curves' code {code} is outside the band table")
            # capacitance, so 1 / f^2, is what a bank code adds
            self.bank = (codes, 1.0 / freq ** 2)
            self.code = code
            self.band_step = self.shift(1)
        self._cache = {}

    def _table_frequency(self, code):
        codes, inverse = self.bank
        if code < codes[0]:
            value = inverse[0] + (code - codes[0]) * (inverse[1] - inverse[0]) / (codes[1] - codes[0])
        elif code > codes[-1]:
            value = inverse[-1] + (code - codes[-1]) * (inverse[-1] - inverse[-2]) / (codes[-1] - codes[-2])
        else:
            value = np.interp(code, codes, inverse)
        return 1.0 / math.sqrt(value)

    def shift(self, band):
        """Fall in frequency from the curves' code to band codes up."""
        if self.bank is None:
            return band * self.band_step
        return self._table_frequency(self.code) - self._table_frequency(self.code + band)

    def band_for(self, fall):
        """Band, fractional where it falls between codes, whose shift is fall."""
        if self.bank is None:
            if self.band_step <= 0:
                raise ModelError(f"band step {self.band_step} Hz is not positive")
            return fall / self.band_step
        low, high = -256.0, 256.0
        if not self.shift(low) <= fall <= self.shift(high):
            raise ModelError(f"the band table does not reach a shift of {fall / 1e6:.1f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.shift(middle) < fall:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def place(self, vd, target, temp):
        """Nearest whole band, and the offset, that put the lock point for target at vd."""
        self.offset = 0.0
        self.band = int(round(self.band_for(self.frequency(vd, temp, 0) - target)))
        self.offset = target - self.frequency(vd, temp)

    def curve(self, temp):
        key = round(float(temp), 4)
        if key not in self._cache:
            weights = np.ones(self.temps.size)
            for i, ti in enumerate(self.temps):
                for j, tj in enumerate(self.temps):
                    if i != j:
                        weights[i] *= (key - tj) / (ti - tj)
            curve = weights @ self.table
            if np.any(np.diff(curve) <= 0):
                raise ModelError(f"frequency does not rise with Vd at {key:.1f} C")
            ends = ((curve[1] - curve[0]) / (self.grid[1] - self.grid[0]),
                    (curve[-1] - curve[-2]) / (self.grid[-1] - self.grid[-2]))
            if len(self._cache) > 64:
                self._cache.clear()
            self._cache[key] = (curve, ends)
        return self._cache[key]

    def frequency(self, vd, temp, band=None):
        band = self.band if band is None else band
        curve, (low_slope, high_slope) = self.curve(temp)
        if vd < self.low:
            base = curve[0] + (vd - self.low) * low_slope
        elif vd > self.high:
            base = curve[-1] + (vd - self.high) * high_slope
        else:
            base = float(np.interp(vd, self.grid, curve))
        return base - self.shift(band) + self.offset

    def gain(self, vd, temp, band=None, delta=2e-3):
        return (self.frequency(vd + delta, temp, band) - self.frequency(vd - delta, temp, band)) / (2 * delta)

    def lock_vd(self, target, temp, band=None, low=-2.0, high=1.0):
        """Vd at which the band meets target, by bisection."""
        f_low, f_high = self.frequency(low, temp, band), self.frequency(high, temp, band)
        if not f_low <= target <= f_high:
            raise ModelError(f"band {band} does not reach {target / 1e9:.5f} GHz at {temp:.1f} C")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle, temp, band) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class CycleLoop:
    """Tri-state PFD, pump, filter and oscillator stepped in time, hi and lo sampled on clk.

    Vd is the differential control. The differential network has each side's R, C1 and C2,
    and a pump pulse puts Icp into vp and takes Icp from vn, so it sees 2 Icp.
    """

    def __init__(self, filt, icp, n, oscillator, temp=lambda t: NOMINAL_C, fref=REFERENCE_HZ,
                 reset_s=0.0, leak_a=0.0, trips=TRIPS):
        self.r, self.c1, self.c2 = filt["r"], filt["c1"], filt["c2"]
        self.total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.total
        self.icp = icp if callable(icp) else (lambda temp, value=icp: value)
        self.curve = getattr(icp, "curve", None)
        self.vd_range = getattr(icp, "vd_range", None)
        self.n, self.osc, self.temp = n, oscillator, temp
        self.period = 1.0 / fref
        self.reset_s, self.leak, self.trips = reset_s, leak_a, trips

    def start(self, time, vd, phase_error_s=0.0, c1_vd=None):
        """Start half a period before a reference edge at time, fb due phase_error_s after it."""
        if not abs(phase_error_s) < 0.5 * self.period:
            raise ModelError(f"a start error of {phase_error_s * 1e12:.0f} ps is over half a period")
        c1_vd = vd if c1_vd is None else c1_vd
        self.t = time - 0.5 * self.period
        self.charge = self.c1 * c1_vd + self.c2 * vd
        self.split = vd - c1_vd
        freq = self.osc.frequency(vd, self.temp(time))
        self.phase = -(0.5 * self.period + phase_error_s) * freq / self.n
        self.state, self.pulse_start = 0, None
        self.ref_edges, self.fb_edges, self.pulses = [], [], []
        self.samples = []
        self.last_ref = time - self.period
        self.substep = SUBSTEPS // 2

    def vd(self):
        return (self.charge + self.c1 * self.split) / self.total

    def _advance(self, dt, current):
        """Exact network step under a constant current, with the phase by Simpson's rule."""
        temp = self.temp(self.t)
        v0 = self.vd()
        settle = current * self.r * self.c1 / self.total
        decay = math.exp(-dt / self.tau)
        split_mid = settle + (self.split - settle) * math.exp(-dt / (2 * self.tau))
        charge_mid = self.charge + current * dt / 2
        self.split = settle + (self.split - settle) * decay
        self.charge += current * dt
        v_mid = (charge_mid + self.c1 * split_mid) / self.total
        v1 = self.vd()
        f0, fm, f1 = (self.osc.frequency(v, temp) for v in (v0, v_mid, v1))
        self.t += dt
        self._limit()
        return dt * (f0 + 4 * fm + f1) / (6 * self.n)

    def _limit(self):
        """Take back the charge that a pulse put past the end of the lines' range."""
        if self.vd_range is None or not self.state:
            return
        excess = self.vd() - self.vd_range[1 if self.state > 0 else 0]
        if excess * self.state > 0:
            self.charge -= excess * (self.c2 if self.c2 > 0 else self.c1)
            if self.c2 > 0:
                self.split -= excess

    def _clamped(self):
        """A pulse that would drive the lines past their range delivers nothing."""
        if self.vd_range is None or not self.state:
            return False
        vd = self.vd()
        return vd >= self.vd_range[1] if self.state > 0 else vd <= self.vd_range[0]

    def _current(self):
        if not self.state or self._clamped():
            return self.leak
        return 2 * self.state * self.icp(self.temp(self.t)) + self.leak

    def _edge(self, kind, time):
        if kind == "ref":
            self.ref_edges.append(time)
            if self.state == -1:
                self._close(time)
            elif self.state == 0:
                self.state, self.pulse_start = 1, time
        else:
            self.fb_edges.append(time)
            if self.state == 1:
                self._close(time)
            elif self.state == 0:
                self.state, self.pulse_start = -1, time

    def _close(self, time):
        width = self.state * (time - self.pulse_start) + 0.0
        self.pulses.append((self.pulse_start, width))
        if self.curve is not None and not self._clamped():
            # the pulse ran at the small-signal gain, so the rest of the curve's charge goes in at its end
            temp = self.temp(time)
            extra = 2 * (self.icp.scale(temp) * self.curve(width) - self.icp(temp) * width)
            self.charge += extra
            if self.c2 > 0:
                self.split += extra / self.c2
            self._limit()
        self.state, self.pulse_start = 0, None

    def _sample(self):
        vd = self.vd()
        self.samples.append((self.t, vd > self.trips[1], vd < self.trips[0]))

    def _to(self, end):
        while self.t < end - 1e-18:
            saved = (self.t, self.charge, self.split)
            gained = self._advance(end - self.t, self._current())
            if math.floor(self.phase + gained) == math.floor(self.phase):
                self.phase += gained
                continue
            # back to the feedback edge, found on a linear phase
            target = math.floor(self.phase + gained) - self.phase
            dt = (end - saved[0]) * target / gained
            self.t, self.charge, self.split = saved
            self._advance(dt, self._current())
            self.phase = float(math.floor(self.phase) + 1)
            self._edge("fb", self.t)
        self.t = end

    def run(self, until):
        """Run to time until on a grid of SUBSTEPS a reference period."""
        h = self.period / SUBSTEPS
        while self.t < until - 1e-18:
            self.substep += 1
            self._to(self.last_ref + self.substep * h)
            if self.substep == SUBSTEPS:
                self.last_ref += self.period
                self.substep = 0
                self._edge("ref", self.last_ref)
            elif self.substep == SUBSTEPS // 2 and len(self.ref_edges) % 2 == 0:
                # clk rises on every other falling edge of ref
                self._sample()
        return self

    # figures

    def errors(self):
        """Feedback edge minus the nearest reference edge, with its reference time."""
        ref = np.array(self.ref_edges)
        fb = np.array(self.fb_edges)
        if fb.size == 0:
            raise ModelError("the model made no feedback edge")
        nearest = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
        choice = np.where(np.abs(fb - ref[nearest - 1]) <= np.abs(fb - ref[nearest]), nearest - 1, nearest)
        return ref[choice], fb - ref[choice]


def linear_oscillator(kvco_hz_per_v, n, fref=REFERENCE_HZ, vd=-0.4):
    target = n * fref
    return Oscillator({NOMINAL_C: ([vd - 2, vd, vd + 2], [target - 2 * kvco_hz_per_v, target,
                                                          target + 2 * kvco_hz_per_v])})


def step_response(kvco_hz_per_v, icp_a, n, filt, step_s, stop_s, fref=REFERENCE_HZ):
    """Phase error of each feedback edge after a start step_s late, from lock, no tracking."""
    loop = CycleLoop(filt, icp_a, n, linear_oscillator(kvco_hz_per_v, n, fref), fref=fref)
    loop.start(0.0, -0.4, step_s)
    loop.run(stop_s)
    return loop.errors()


def run_length(kvco_hz_per_v, icp_a, n, filt, start_s=START_ERROR_S, offset_s=OFFSET_S,
               fref=REFERENCE_HZ, limit_s=20e-6):
    """Run from release after which the transient stays under SETTLED_S at SLOW_GAIN of the loop gain.

    Returns the run length and the largest residual at the model's own gain over its last ten cycles.
    """
    step = start_s + offset_s
    stop = limit_s
    times, errors = step_response(SLOW_GAIN * kvco_hz_per_v, icp_a, n, filt, step, stop, fref)
    outside = np.flatnonzero(np.abs(errors) >= SETTLED_S)
    if outside.size and outside[-1] >= errors.size - 10:
        raise ModelError(f"the transient is not under {SETTLED_S * 1e12:g} ps within {limit_s * 1e6:g} us")
    end = times[outside[-1] + 1] if outside.size else times[0]
    length = end + 10 / fref
    times, errors = step_response(kvco_hz_per_v, icp_a, n, filt, step, length + 1 / fref, fref)
    last = errors[(times > length - 10.5 / fref) & (times <= length)]
    return float(length), float(np.max(np.abs(last)))


def read_edges(path):
    """Reference and feedback edge times from a settle run's wrdata file (time, ref, fb)."""
    table = measure.read_table(path, 3)
    time, ref, fb = table[:, 0], table[:, 1], table[:, 2]
    edges = []
    for wave in (ref, fb):
        level = 0.5 * (wave.max() + wave.min())
        if wave.max() - wave.min() < 0.1:
            raise ModelError(f"{path}: a column does not switch")
        edges.append(measure.crossings(time, wave, level))
    return edges


def compare(ref_edges, fb_edges, period, kvco_hz_per_v, icp_a, n, filt, fref=REFERENCE_HZ, settled=10):
    """Largest gap between model and transient as a share of the step.

    The step is the first error less the mean of the last `settled` errors, which is the
    static offset that the model does not hold.
    """
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    ref_edges = np.asarray(ref_edges)
    nearest = measure.pair_edges(ref_edges, fb_edges, period)
    times = ref_edges[nearest]
    if errors.size < 3 * settled:
        raise ModelError(f"{errors.size} cycles in the transient, need {3 * settled}")
    offset = float(np.mean(errors[-settled:]))
    step = errors[0] - offset
    if abs(step) < 2e-12:
        raise ModelError(f"the transient's step is {step * 1e12:.2f} ps, too small to compare")
    model_times, model_errors = step_response(kvco_hz_per_v, icp_a, n, filt, step,
                                              times[-1] - times[0] + period, fref)
    model = np.interp(times - times[0], model_times, model_errors)
    gap = np.abs(errors - offset - model)
    return float(100 * np.max(gap) / abs(step))


# oscillator ramps

def ramp_curve(path, start, step, cycles=6, degree=4):
    """Smooth frequency against Vd from a vco::ramp file, corrected for the trapezoidal slow-down."""
    vd, freq = vco_fit.ramp_curve(path, start, cycles)
    freq = freq * (1.0 + (2 * np.pi * freq * step) ** 2 / 12)
    if vd.size < 3 * (degree + 1):
        raise ModelError(f"{path}: {vd.size} points on the ramp, need {3 * (degree + 1)}")
    centre, scale = vd.mean(), np.ptp(vd) / 2
    fit = np.polyfit((vd - centre) / scale, freq, degree)
    misfit = np.std(freq - np.polyval(fit, (vd - centre) / scale))
    grid = np.linspace(vd.min(), vd.max(), 161)
    smooth = np.polyval(fit, (grid - centre) / scale)
    if misfit > 0.01 * np.ptp(freq):
        raise ModelError(f"{path}: the ramp is not smooth in Vd ({misfit / 1e6:.2f} MHz rms misfit)")
    return grid, smooth


def window_gains(grid, freq, trips=TRIPS, points=25):
    """KVCO,diff at the trip points and its lowest and highest value between them."""
    if grid[0] > trips[0] or grid[-1] < trips[1]:
        raise ModelError(f"the ramp from {grid[0]:.2f} to {grid[-1]:.2f} V does not span the trip window")
    slope = np.gradient(freq, grid)
    inside = np.linspace(trips[0], trips[1], points)
    values = np.interp(inside, grid, slope)
    return {"kvco_lo_edge": float(values[0]), "kvco_hi_edge": float(values[-1]),
            "kvco_low": float(values.min()), "kvco_high": float(values.max())}


# release and window runs

def release_error(delays, period=1 / REFERENCE_HZ):
    """Each delay's error to the nearest reference edge, and the index of the largest in size."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 1 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ModelError(f"release delays {delays.tolist()} are not all positive")
    errors = delays - np.round(delays / period) * period
    return errors, int(np.argmax(np.abs(errors)))


def release_refinement(phases, delays, count=5):
    """Phases that split evenly the step, cyclic in phase, where the delay rises the most."""
    phases, delays = np.asarray(phases, dtype=float), np.asarray(delays, dtype=float)
    if phases.size < 3 or phases.size != delays.size or np.unique(phases % 360).size != phases.size:
        raise ModelError(f"release phases {phases.tolist()} and delays {delays.tolist()} do not pair up")
    order = np.argsort(phases % 360)
    phases, delays = phases[order] % 360, delays[order]
    rises = np.roll(delays, -1) - delays
    start = int(np.argmax(rises))
    if not rises[start] > 0:
        raise ModelError("the release delay never rises with the tank phase, so the release never moved an edge")
    gap = (phases[(start + 1) % phases.size] - phases[start]) % 360
    return [float((phases[start] + gap * (index + 1) / (count + 1)) % 360) for index in range(count)]


def window_trips(lo_on, lo_off, hi_on, hi_off, lo_span=(-0.85, -0.55), hi_span=(-0.27, 0.03)):
    """Trips as the mean of the Vd where each flag asserts and where it clears."""
    for name, value, (low, high) in (("lo asserts", lo_on, lo_span), ("lo clears", lo_off, lo_span),
                                     ("hi asserts", hi_on, hi_span), ("hi clears", hi_off, hi_span)):
        if not low < value < high:
            raise ModelError(f"{name} at Vd {value:+.3f} V, not inside its ramp from {low:+.2f} to {high:+.2f} V")
    return 0.5 * (lo_on + lo_off), 0.5 * (hi_on + hi_off)


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}, line {number}: expected a name and a value")
        params[words[0]] = words[1]
    return params


def _param(params, name, kind=float):
    if name not in params:
        raise ModelError(f"the parameter file has no {name}")
    try:
        return kind(params[name])
    except ValueError:
        raise ModelError(f"parameter {name} = {params[name]!r} is not a number") from None


def read_band_table(path):
    """Bank code and frequency at Vd -0.4 V, one pair a line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such band table")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            code, freq = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ModelError(f"{path}, line {number}: expected a bank code and a frequency") from None
        if len(words) != 2 or code in table or not 0 <= code <= 127 or not freq > 0:
            raise ModelError(f"{path}, line {number}: expected one new code of 0 to 127 and a frequency")
        table[code] = freq
    if len(table) < 2:
        raise ModelError(f"{path}: fewer than two codes")
    return table


def _temp_of(text):
    return float(text.replace("m", "-"))


def _oscillator(params, n):
    start, step = _param(params, "ramp_start"), _param(params, "ramp_step")
    cycles = _param(params, "ramp_cycles", int)
    curves = {}
    for name, value in params.items():
        match = re.fullmatch(rf"ramp_{n}_(m?[0-9]+)", name)
        if match:
            curves[_temp_of(match[1])] = ramp_curve(value, start, step, cycles)
    if not curves:
        raise ModelError(f"no ramp for N = {n} in the parameter file")
    table = read_band_table(_param(params, "band_table", str))
    return Oscillator(curves, table=table, code=_param(params, f"band_code_{n}", int))


def _trips(params):
    trips = (_param(params, "trip_lo_v"), _param(params, "trip_hi_v"))
    if not -1.2 < trips[0] < trips[1] < 0.6:
        raise ModelError(f"trips lo {trips[0]} V and hi {trips[1]} V are not an ordered window")
    return trips


class PumpGain:
    """Charge gain against temperature through the pump runs, a line or a parabola.

    A charge curve, where there is one, gives the charge of a pulse at curve_temp, scaled to other
    temperatures as the gain is, and vd_range the Vd that the lines can reach.
    """

    def __init__(self, points, curve=None, vd_range=None, curve_temp=NOMINAL_C):
        if not points or any(not value > 0 for value in points.values()):
            raise ModelError(f"charge gains {points} are not all positive")
        if vd_range is not None and not vd_range[0] < vd_range[1]:
            raise ModelError(f"Vd range {vd_range} is not ordered")
        self.curve, self.vd_range, self.curve_temp = curve, vd_range, curve_temp
        self.points = dict(sorted(points.items()))
        temps = np.array(list(self.points), dtype=float)
        values = np.array(list(self.points.values()), dtype=float)
        self.coefficients = [float(c) for c in np.polyfit(temps, values, min(2, temps.size - 1))]

    def __call__(self, temp):
        value = 0.0
        for coefficient in self.coefficients:
            value = value * temp + coefficient
        return value

    def scale(self, temp):
        """The charge curve's factor at temp: the gain there over the gain where it was measured."""
        return self(temp) / self(self.curve_temp)


def pump_gain(params, n):
    points = {_param(params, "temp"): _param(params, f"icp_{n}")}
    for name in params:
        match = re.fullmatch(rf"icp_{n}_at_(m?[0-9]+)", name)
        if match:
            points[_temp_of(match[1])] = _param(params, name)
    curve = vd_range = None
    if "charge_errors_s" in params:
        fine = _floats(_param(params, "charge_fine_s", str)) if "charge_fine_s" in params else None
        curve = ChargeCurve(_floats(_param(params, "charge_errors_s", str)),
                            _floats(_param(params, "charge_net_c", str)), _param(params, "charge_nominal_a"), fine)
    if "vd_min_v" in params:
        vd_range = (_param(params, "vd_min_v"), _param(params, "vd_max_v"))
    return PumpGain(points, curve, vd_range, _param(params, "temp"))


# command line

def _corner(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise ModelError("no corner header: give --header or set SIGNOFF_HEADER")
    return read_corner(header)


def command_code(args):
    code, current = pump_code(args.kvco_low, args.kvco_high, args.charge_ratio)
    print(f"icp_code = {code}")
    print(f"icp_ua = {current * 1e6:.2f}")
    print(f"gain_product = {GAIN_PRODUCT:.0f}")


def command_charge(args):
    errors, up, down = _floats(args.errors), _floats(args.charges_p), _floats(args.charges_n)
    if not len(errors) == len(up) == len(down):
        raise ModelError(f"{len(errors)} errors, {len(up)} and {len(down)} charges: need the same count")
    curve = ChargeCurve(errors, (np.array(up) - np.array(down)) / 2, args.nominal,
                        _floats(args.fine) if args.fine else None)
    print(f"static_offset_ps = {curve.offset * 1e12:.3f}")
    if curve.small is not None:
        print(f"gain_small = {curve.small / curve.nominal:.4f}")
        print(f"icp_small_a = {curve.small:.6e}")
    for error in GAIN_ERRORS_S:
        for sign, name in ((-1, "m"), (1, "p")):
            if curve.errors[0] <= sign * error <= curve.errors[-1]:
                print(f"gain_{name}{error * 1e12:.0f} = {curve.side_gain(sign * error):.4f}")


def command_balance(args):
    offset, current = common_mode_current(_floats(args.errors), _floats(args.charges_p), _floats(args.charges_n),
                                          args.period, args.nominal)
    if offset is not None:
        print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"common_mode_a = {current:.6e}")


def command_level(args):
    print(f"level_v = {balance_level(_floats(args.levels), _floats(args.currents)):.6f}")


def command_lines(args):
    tables = [_sweep(path) for path in (args.reset_vp, args.reset_vn, args.up_vp, args.up_vn)]
    for name, value in line_range(*tables, args.vcm, args.drop).items():
        print(f"{name}_v = {value:.5f}")


def command_runlength(args):
    filt = read_filter(args.netlist, _corner(args))
    length, residual = run_length(args.kvco, args.icp, args.n, filt, args.start_ps * 1e-12,
                                  args.offset_ps * 1e-12)
    print(f"run_ns = {length * 1e9:.0f}")
    print(f"residual_ps = {residual * 1e12:.3f}")


def command_compare(args):
    filt = read_filter(args.netlist, _corner(args))
    ref, fb = read_edges(args.edges)
    ref, fb = _paired(ref, fb, args.period)
    print(f"model_error_pct = {compare(ref, fb, args.period, args.kvco, args.icp, args.n, filt):.3f}")


def _paired(ref, fb, period):
    ref = ref[ref > fb[0] - period / 2]
    count = min(ref.size, fb.size)
    return ref[:count], fb[:count]


def command_filter(args):
    filt = read_filter(args.netlist, _corner(args))
    print(f"filter_r_ohm = {filt['r']:.6g}")
    print(f"filter_c1_f = {filt['c1']:.6g}")
    print(f"filter_c2_f = {filt['c2']:.6g}")


def command_ramp(args):
    grid, freq = ramp_curve(args.data, args.start, args.step, args.cycles)
    for name, value in window_gains(grid, freq, (args.trip_lo, args.trip_hi)).items():
        print(f"{name} = {value:.6e}")
    print(f"f_centre = {np.interp(-0.4, grid, freq):.9e}")
    if freq[0] <= args.target <= freq[-1]:
        vd = np.interp(args.target, freq, grid)
        print(f"vd_lock = {vd:.5f}")
        print(f"kvco_at_lock = {np.interp(vd, grid, np.gradient(freq, grid)):.6e}")
    print(f"lock_side = {0 if freq[0] <= args.target <= freq[-1] else 1 if args.target > freq[-1] else -1}")


def command_release(args):
    errors, worst = release_error(args.delays)
    for index, error in enumerate(errors):
        print(f"release_error_{index}_s = {error:.6e}")
    print(f"release_worst = {worst}")
    print(f"release_error_s = {errors[worst]:.6e}")


def command_refine(args):
    phases = release_refinement(_floats(args.phases), _floats(args.delays))
    print(f"refine_count = {len(phases)}")
    for index, phase in enumerate(phases):
        print(f"refine_phase_{index} = {phase:.4f}")


def _floats(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise ModelError(f"{text!r} is not a list of numbers") from None


def _span(text):
    try:
        low, high = (float(value) for value in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text} is not two numbers low,high") from error
    if not low < high:
        raise argparse.ArgumentTypeError(f"{text} does not rise")
    return low, high


def command_trips(args):
    low, high = window_trips(args.lo_on, args.lo_off, args.hi_on, args.hi_off, args.lo_span, args.hi_span)
    print(f"trip_lo_v = {low:.5f}")
    print(f"trip_hi_v = {high:.5f}")


def command_bench(args):
    import drift
    import relock
    params = read_params(args.params)
    filt = read_filter(args.netlist, _corner(args))
    temp = _param(params, "temp")
    reset = _param(params, "reset_s")
    trips = _trips(params)
    print(f"filter at the corner: R {filt['r'] / 1e3:.2f} kOhm, C1 {filt['c1'] * 1e12:.2f} pF, "
          f"C2 {filt['c2'] * 1e12:.3f} pF a side (kit equations, {args.netlist})")
    print(f"trips lo {trips[0]:+.3f} V and hi {trips[1]:+.3f} V (window run); tracker HOLD {TRACK_SAMPLES}, "
          f"WAIT {TRACK_WAIT}, START_WAIT {TRACK_START_WAIT} clk cycles (logic/drift_tracker.sv)")

    oscillators = {}
    for n in (30, 31):
        osc = _oscillator(params, n)
        oscillators[n] = osc
        icp = _param(params, f"icp_{n}")
        curve, _ = osc.curve(temp)
        gains = window_gains(osc.grid, curve, trips)
        cases = [(f"Vd {trips[0]:+.3f}", gains["kvco_lo_edge"]), (f"Vd {trips[1]:+.3f}", gains["kvco_hi_edge"])]
        for label, kvco in (("lowest in the window", gains["kvco_low"]), ("highest in the window", gains["kvco_high"])):
            if all(abs(kvco - edge) > 1e-3 * edge for _, edge in cases):
                cases.append((label, kvco))
        for label, kvco in cases:
            width = bandwidth(kvco, icp, n, filt)
            margin = phase_margin(kvco, icp, n, filt)
            print(f"N = {n}, {label}: KVCO,diff {kvco / 1e6:.2f} MHz/V, pump {icp * 1e6:.1f} uA, "
                  f"bandwidth {width / 1e6:.3f} MHz, phase margin {margin:.1f} deg (model)")
            print(f"bandwidth_mhz = {width / 1e6:.4f}")
            print(f"phase_margin_deg = {margin:.3f}")

    osc, icp = oscillators[30], _param(params, "icp_30")
    steps = ", ".join(f"{osc.code + band} to {osc.code + band + 1} {(osc.shift(band + 1) - osc.shift(band)) / 1e6:.2f}"
                      for band in range(-3, 3))
    print(f"band steps in MHz about the N = 30 band {osc.code}: {steps} (band table)")
    target = 30 * REFERENCE_HZ
    osc.band, osc.offset = 0, 0.0
    vd = osc.lock_vd(target, temp)
    length, residual = run_length(osc.gain(vd, temp), icp, 30, filt)
    print(f"loop run for N = 30 at Vd {vd:+.3f} V, KVCO,diff {osc.gain(vd, temp) / 1e6:.2f} MHz/V (model)")
    print(f"run_ns = {length * 1e9:.0f}")
    print(f"residual_ps = {residual * 1e12:.3f}")

    gain = pump_gain(params, 30)
    print("charge gain over temperature: " + ", ".join(f"{value * 1e6:.1f} uA at {at:g} C"
                                                       for at, value in gain.points.items()) + " (pump runs)")
    if gain.curve is not None:
        curve = gain.curve
        print(f"pulse charge from the pump bench's curve over {curve.errors[0] * 1e12:+.0f} to "
              f"{curve.errors[-1] * 1e12:+.0f} ps about its static offset {curve.offset * 1e12:+.2f} ps, "
              f"{curve.nominal * 1e6:.1f} uA beyond it; gain over nominal "
              + ", ".join(f"{curve.side_gain(sign * error):.2f} at {sign * error * 1e12:+.0f} ps"
                          for error in GAIN_ERRORS_S for sign in (-1, 1)
                          if curve.errors[0] <= sign * error <= curve.errors[-1]) + " (model input)")
        small = curve.small_signal()
        widths = [bandwidth(oscillators[30].gain(vd, temp), small, 30, filt) for vd in trips]
        print(f"at the curve's small-signal gain, {small * 1e6:.1f} uA, N = 30 would have a bandwidth of "
              f"{min(widths) / 1e6:.2f} to {max(widths) / 1e6:.2f} MHz at the trips, against "
              f"{icp * 1e6:.1f} uA of charge gain in the rows above (model, not a row figure)")
    if gain.vd_range is not None:
        print(f"Vd held between {gain.vd_range[0]:+.3f} and {gain.vd_range[1]:+.3f} V, the lines' range (model input)")
    print(f"frequency drift at a fixed band and Vd -0.4 V: at most {drift.worst_rate_of(osc, 30):.1f} ppm/C, "
          f"band step {osc.band_step / 1e6:.2f} MHz (model, from the ramps and the band table)")
    result = drift.ramp(osc, filt, gain, 30, reset, trips)
    print(f"drift ramp: {result['steps']} band steps, {result['hunts']} hunts (model)")
    print(f"drift_lock_losses = {result['losses']}")
    if result["segments"]:
        at, band, _ = result["segments"][0]
        gap, bad = drift.cross_check(osc, filt, gain, 30, reset, at, band, trips, length=args.check_us * 1e-6)
        print(f"cross-check, first step run cycle by cycle for {args.check_us:g} us: Vd {gap * 1e3:+.3f} mV "
              f"from the analytic lock point, {bad} lost windows (model)")

    leak = _param(params, "leak_vp_a") - _param(params, "leak_vn_a")
    worst = relock.relock(osc, filt, gain, 30, temp, _param(params, "preset_vd"), reset, leak,
                          _param(params, "release_error_s"), trips)
    if worst is None:
        print(f"no relock within {relock.HORIZON_S * 1e6:g} us: relock_ns is the horizon (model)")
    print(f"relock_ns = {relock.reported(worst) * 1e9:.0f}")
    print(f"model CPU {time.process_time():.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    code = commands.add_parser("code", help="pump code from the trip window's KVCO,diff")
    code.add_argument("--kvco-low", type=float, required=True)
    code.add_argument("--kvco-high", type=float, required=True)
    code.add_argument("--charge-ratio", type=float, default=1.0)
    code.set_defaults(run=command_code)

    charge = commands.add_parser("charge", help="static offset and charge gains from the pump bench's charge runs")
    charge.add_argument("--errors", required=True)
    charge.add_argument("--charges-p", required=True)
    charge.add_argument("--charges-n", required=True)
    charge.add_argument("--nominal", type=float, required=True)
    charge.add_argument("--fine")
    charge.set_defaults(run=command_charge)

    balance = commands.add_parser("balance", help="static offset and common-mode current of charge runs at one level")
    balance.add_argument("--errors", required=True)
    balance.add_argument("--charges-p", required=True)
    balance.add_argument("--charges-n", required=True)
    balance.add_argument("--period", type=float, required=True)
    balance.add_argument("--nominal", type=float, required=True)
    balance.set_defaults(run=command_balance)

    level = commands.add_parser("level", help="common-mode level where the net current into the lines is zero")
    level.add_argument("--levels", required=True)
    level.add_argument("--currents", required=True)
    level.set_defaults(run=command_level)

    lines = commands.add_parser("lines", help="the lines' range from the pump's dc sweeps")
    for name in ("reset_vp", "reset_vn", "up_vp", "up_vn"):
        lines.add_argument(name)
    lines.add_argument("--vcm", type=float, required=True)
    lines.add_argument("--drop", type=float, default=0.1)
    lines.set_defaults(run=command_lines)

    length = commands.add_parser("runlength", help="settle run length from release")
    length.add_argument("--kvco", type=float, required=True)
    length.add_argument("--icp", type=float, required=True)
    length.add_argument("--n", type=int, required=True)
    length.add_argument("--netlist", required=True)
    length.add_argument("--header")
    length.add_argument("--offset-ps", type=float, default=OFFSET_S * 1e12)
    length.add_argument("--start-ps", type=float, default=START_ERROR_S * 1e12)
    length.set_defaults(run=command_runlength)

    agree = commands.add_parser("compare", help="model against a settle run's edges")
    agree.add_argument("edges")
    agree.add_argument("--period", type=float, required=True)
    agree.add_argument("--kvco", type=float, required=True)
    agree.add_argument("--icp", type=float, required=True)
    agree.add_argument("--n", type=int, required=True)
    agree.add_argument("--netlist", required=True)
    agree.add_argument("--header")
    agree.set_defaults(run=command_compare)

    ramp = commands.add_parser("ramp", help="KVCO,diff over the trip window from a vco::ramp file")
    ramp.add_argument("data")
    ramp.add_argument("--start", type=float, required=True)
    ramp.add_argument("--step", type=float, required=True)
    ramp.add_argument("--cycles", type=int, default=6)
    ramp.add_argument("--target", type=float, required=True)
    ramp.add_argument("--trip-lo", type=float, required=True)
    ramp.add_argument("--trip-hi", type=float, required=True)
    ramp.set_defaults(run=command_ramp)

    release = commands.add_parser("release", help="the largest release error over the tank phases")
    release.add_argument("delays", type=float, nargs="+")
    release.set_defaults(run=command_release)

    refine = commands.add_parser("refine", help="release phases inside the step of the delay")
    refine.add_argument("--phases", required=True)
    refine.add_argument("--delays", required=True)
    refine.set_defaults(run=command_refine)

    trips = commands.add_parser("trips", help="window trips from the window run's switching points")
    for name in ("--lo-on", "--lo-off", "--hi-on", "--hi-off"):
        trips.add_argument(name, type=float, required=True)
    for name, default in (("--lo-span", "-0.85,-0.55"), ("--hi-span", "-0.27,0.03")):
        trips.add_argument(name, type=_span, default=_span(default), help="the ramp's ends in Vd, low,high")
    trips.set_defaults(run=command_trips)

    bench = commands.add_parser("bench", help="every model figure from the model bench's parameters")
    bench.add_argument("params")
    bench.add_argument("--netlist", required=True)
    bench.add_argument("--header")
    bench.add_argument("--check-us", type=float, default=20.0)
    bench.set_defaults(run=command_bench)

    values = commands.add_parser("filter", help="filter values of the netlist at the corner")
    values.add_argument("--netlist", required=True)
    values.add_argument("--header")
    values.set_defaults(run=command_filter)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ModelError, measure.MeasureError) as error:
        sys.exit(f"loop_model: {error}")


if __name__ == "__main__":
    main()
