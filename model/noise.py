"""Oscillator and pump noise, and the integrated jitter estimate.

    python3 model/noise.py isf WAVES SCHEDULE --phases K --out ISF.json --coil COIL.spice
    python3 model/noise.py bias ISF.json --out TABLE
    python3 model/noise.py oscillator ISF.json --spectra PREFIX --temp C --coil COIL.spice --out OSC.json
    python3 model/noise.py pump IDLE DUMMY ADMITTANCE --held ON --pulse S --period S --icp-code C --vd V --temp C --out PUMP.json
    python3 model/noise.py jitter --kvco HZ_PER_V --icp A --n N --netlist FILE --oscillator OSC.json --pump PUMP.json

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
phase noise and jitter figure here is an estimate from simulated sensitivities and .noise.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 245.76e6
REFERENCE_FLOOR_DBC = -150.0
BAND = (1e4, 30e6)

COIL = Path(__file__).resolve().parents[1] / "bench" / "coil.spice"

NODES = ["tankp", "tankn", "gn1", "gn2", "gp1", "gp2", "ib_vco"]
HARMONICS = 3


# input checks

def spice_value(text, name):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasureError(f"{name} = {text} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_coil(path=COIL):
    """L and series R of the coil subcircuit: its one inductor and the resistor on its inner node."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such coil file")
    lines = [line.split(";")[0].split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    heads = [index for index, words in enumerate(lines) if words[0].lower() == ".subckt" and words[1:2] == ["coil"]]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} subcircuits named coil, not one")
    ports, devices = lines[heads[0]][2:], []
    for words in lines[heads[0] + 1:]:
        if words[0].lower() == ".ends":
            break
        devices.append(words)
    inductors = [words for words in devices if words[0].lower().startswith("l")]
    if len(inductors) != 1 or len(inductors[0]) != 4:
        raise MeasureError(f"{path}: the coil needs exactly one inductor line, name, two nodes and a value")
    henry = spice_value(inductors[0][3], inductors[0][0])
    inner = [node for node in inductors[0][1:3] if node not in ports]
    if len(inner) != 1:
        raise MeasureError(f"{path}: the inductor has no inner node for a series resistor")
    series = [words for words in devices if words[0].lower().startswith("r") and inner[0] in words[1:3]]
    if len(series) != 1 or len(series[0]) != 4:
        raise MeasureError(f"{path}: {len(series)} resistors on the inductor's inner node {inner[0]}, not one")
    ohm = spice_value(series[0][3], series[0][0])
    if not henry > 0 or not ohm > 0:
        raise MeasureError(f"{path}: coil of {henry} H and {ohm} ohm")
    return henry, ohm


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value}")
    return value


def read_json(path, kind, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("kind") != kind:
        raise MeasureError(f"{path}: not a {kind} noise file")
    missing = [key for key in keys if key not in data]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return data


def spectrum(frequency, density, name):
    """Checked (frequency, one-sided density) arrays, frequency strictly increasing."""
    frequency = measure._vector(f"{name} frequency", frequency)
    density = measure._vector(f"{name} density", density)
    if frequency.size != density.size:
        raise MeasureError(f"{name}: {frequency.size} frequencies but {density.size} densities")
    if frequency.size < 2:
        raise MeasureError(f"{name}: need at least two points")
    measure._increasing(f"{name} frequency", frequency)
    if frequency[0] <= 0 or np.any(density < 0):
        raise MeasureError(f"{name}: frequencies must be positive and densities not negative")
    return frequency, density


def loglog(frequency, density, at, name):
    """Density at the frequencies at, by straight lines on log-log axes, never extrapolated."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{name} covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {at.min():.4g} to {at.max():.4g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


# impulse sensitivity

def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients [dc, a1, b1, a2, b2, ...] of a least-squares Fourier series in phase."""
    phase = measure._vector("phase", phase)
    values = measure._vector("values", values)
    if phase.size != values.size:
        raise MeasureError("phase and values differ in length")
    if phase.size < 2 * harmonics + 2:
        raise MeasureError(f"{phase.size} samples are too few for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(_fourier_matrix(phase, harmonics), values, rcond=None)
    return coefficients


def _fourier_matrix(phase, harmonics):
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    return _fourier_matrix(np.atleast_1d(phase), (len(coefficients) - 1) // 2) @ coefficients


def fourier_rms_dc(coefficients):
    dc = coefficients[0]
    return float(math.sqrt(dc ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2))), float(dc)


def isf_fits(phases, shifts, charges, harmonics=HARMONICS):
    """ISF per coulomb, the step that every kick leaves whatever its charge, each size's fit and the worst gap.

    The shifts are fitted as charge times a Fourier series in phase, plus one constant
    shift that does not scale with the charge. The constant is what the transient's own
    steps around a kick leave. Each size's ISF is then fitted on its shifts less that
    constant, and the gap is the rms difference of one size's fit from the common fit as a
    share of the common fit's rms, largest over the sizes.
    """
    phases = measure._vector("phase", phases)
    shifts = measure._vector("shifts", shifts)
    charges = np.asarray(charges, dtype=float)
    sizes = np.unique(charges)
    if sizes.size < 2:
        raise MeasureError("linearity needs kicks of two sizes")
    scale = float(sizes.max())
    matrix = np.column_stack([(charges / scale)[:, None] * _fourier_matrix(phases, harmonics), np.ones_like(phases)])
    if phases.size < matrix.shape[1] + 2:
        raise MeasureError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    solution, *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    overall, constant = solution[:-1] / scale, float(solution[-1])
    fits = {float(size): fourier_fit(phases[charges == size], (shifts[charges == size] - constant) / size, harmonics)
            for size in sizes}
    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    reference = fourier_eval(overall, grid)
    size = math.sqrt(np.mean(reference ** 2))
    gaps = [math.sqrt(np.mean((fourier_eval(fit, grid) - reference) ** 2)) for fit in fits.values()]
    return overall, constant, fits, 100 * max(gaps) / size


def kick_shifts(time, diff, kick_times, skip=2, order=2):
    """Phase each kick leaves, and the phase within the cycle where it landed.

    Around each kick the rising crossings of the differential tank voltage, from the end of the
    previous kick's recovery to the next kick, are fitted as a polynomial in the cycle
    count (the slow drift of the bias) plus a step. The skip crossings after a kick are left
    out while the amplitude recovers. Returns phases (rad from the rising crossing), shifts
    (rad, advance positive), the median period and the rms fit residual in seconds.
    """
    edges = measure.crossings(time, diff, 0.0, rising=True)
    kick_times = measure._vector("kick times", kick_times)
    measure._increasing("kick times", kick_times)
    if edges.size < 4 or kick_times[0] <= edges[1] or kick_times[-1] >= edges[-1]:
        raise MeasureError("the kicks do not lie between settled crossings of the tank")
    last = np.searchsorted(edges, kick_times) - 1
    least = order + 2
    if np.any(np.diff(last) < skip + least):
        raise MeasureError(f"kicks closer than {skip + least} cycles")
    if edges.size - 1 - last[-1] < skip + least or last[0] + 1 < least:
        raise MeasureError("too few crossings before the first kick or after the last")

    shifts = np.empty(kick_times.size)
    residuals = []
    for column, before in enumerate(last):
        first = last[column - 1] + 1 + skip if column else max(0, before - 7)
        final = last[column + 1] if column + 1 < last.size else min(edges.size - 1, before + skip + 8)
        index = np.concatenate([np.arange(first, before + 1), np.arange(before + 1 + skip, final + 1)])
        cycles = (index - before).astype(float)
        matrix = np.column_stack([cycles ** power for power in range(order + 1)] + [(index > before).astype(float)])
        solution, *_ = np.linalg.lstsq(matrix, edges[index], rcond=None)
        residuals.append(edges[index] - matrix @ solution)
        local = edges[before] - edges[before - 1]
        shifts[column] = -2 * np.pi * solution[-1] / local

    residual = np.concatenate(residuals)
    period = edges[last] - edges[last - 1]
    phases = 2 * np.pi * (kick_times - edges[last]) / period
    return phases, shifts, float(np.median(period)), float(np.sqrt(np.mean(residual ** 2)))


def bias_cycle(time, columns, before, count):
    """Node values at count phases of the last whole cycle that ends before the time before."""
    diff = columns[0] - columns[1]
    edges = measure.crossings(time, diff, 0.0, rising=True)
    edges = edges[edges < before]
    if edges.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    phases = 2 * np.pi * np.arange(count) / count
    at = start + (stop - start) * phases / (2 * np.pi)
    return phases, np.column_stack([np.interp(at, time, column) for column in columns])


def isf_command(args):
    table = measure.read_table(args.waves, 1 + len(NODES))
    time = table[:, 0]
    columns = [table[:, index + 1] for index in range(len(NODES))]
    schedule = measure.read_table(args.schedule, 2)
    kick_times, charges = schedule[:, 0], schedule[:, 1]
    if np.any(charges <= 0):
        raise MeasureError(f"{args.schedule}: a kick charge is not positive")

    phases, shifts, period, residual = kick_shifts(time, columns[0] - columns[1], kick_times)
    sensitivity = shifts / charges
    overall, constant, fits, linearity = isf_fits(phases, shifts, charges)

    # the normalised isf takes qmax from one side's swing on its share of the tank capacitance
    frequency = 1.0 / period
    settled = (time > kick_times[0] - 3 * period) & (time < kick_times[0])
    amplitude = 0.5 * float(np.ptp(columns[0][settled]))
    henry, _ = read_coil(args.coil)
    capacitance = 2.0 / ((2 * np.pi * frequency) ** 2 * henry)
    qmax = capacitance * amplitude
    rms, dc = fourier_rms_dc(overall)

    bias_phases, bias = bias_cycle(time, columns, kick_times[0] - 0.05 * period, args.phases)
    result = {
        "kind": "isf",
        "frequency_hz": frequency,
        "coefficients": overall.tolist(),
        "coefficients_by_charge": {f"{size:.3g}": fit.tolist() for size, fit in fits.items()},
        "kick_phase_rad": phases.tolist(),
        "kick_sensitivity_rad_per_c": sensitivity.tolist(),
        "kick_charge_c": charges.tolist(),
        "kick_step_rad": constant,
        "amplitude_v": amplitude,
        "qmax_c": qmax,
        "nodes": NODES,
        "bias_phase_rad": bias_phases.tolist(),
        "bias_v": bias.tolist(),
    }
    Path(args.out).write_text(json.dumps(result, indent=1))
    print(f"kicks = {len(kick_times)}")
    print(f"fit_residual_fs = {residual * 1e15:.4g}")
    print(f"kick_step_fs = {constant / (2 * np.pi * frequency) * 1e15:.4g}")
    print(f"frequency_ghz = {frequency / 1e9:.6g}")
    print(f"isf_rms_rad_per_fc = {rms * 1e-15:.4g}")
    print(f"isf_dc_rad_per_fc = {dc * 1e-15:.4g}")
    print(f"isf_rms = {rms * qmax:.4g}")
    print(f"isf_dc = {dc * qmax:.4g}")
    print(f"isf_linearity_pct = {linearity:.3g}")


def bias_command(args):
    data = read_json(args.isf, "isf", ["bias_phase_rad", "bias_v", "nodes"])
    lines = [" ".join(["phase"] + data["nodes"])]
    for phase, row in zip(data["bias_phase_rad"], data["bias_v"]):
        lines.append(" ".join([f"{phase:.6f}"] + [f"{value:.6f}" for value in row]))
    Path(args.out).write_text("\n".join(lines) + "\n")


# oscillator phase noise

def oscillator_phase_noise(coefficients, phases, frequency, densities, carrier, offsets, coil=0.0):
    """Free-running L(f) in dBc/Hz, and its part from noise near the carrier and its harmonics.

    densities holds three arrays of shape (phases, frequency): the one-sided short-circuit
    noise current density (A^2/Hz) into tankp, into tankn, and of their sum, with the tank held
    at each bias phase. coefficients is the ISF of a kick into tankp, and that of tankn is taken as
    the same half a cycle later. Each side's noise is treated as one device noise modulated
    over the cycle: the dc term of its effective isf carries the density at the offset, and
    the harmonics carry the density at the carrier. The two sides' low-frequency noise is
    correlated as their sum shows. coil is a white differential density across the tank.
    """
    phases = np.asarray(phases, dtype=float)
    sides = [np.asarray(density, dtype=float) for density in densities]
    if len(sides) != 3 or any(side.shape != (phases.size, len(frequency)) for side in sides):
        raise MeasureError(f"expected three sets of {phases.size} spectra of {len(frequency)} points")
    offsets = np.asarray(offsets, dtype=float)

    def sample(side, at):
        return np.array([loglog(frequency, row, at, f"tank noise at phase {k}") for k, row in enumerate(side)])

    low = [sample(side, offsets) for side in sides]
    high = [sample(side, [carrier])[:, 0] for side in sides[:2]]
    weights = [fourier_eval(coefficients, phases), fourier_eval(coefficients, phases + np.pi)]

    mean_low = [np.mean(weight[:, None] * np.sqrt(density), axis=0) for weight, density in zip(weights, low)]
    cross = np.sqrt(low[0] * low[1])
    correlation = np.where(cross > 0, (low[2] - low[0] - low[1]) / (2 * np.maximum(cross, 1e-300)), 0.0)
    correlation = np.clip(np.mean(correlation, axis=0), -1.0, 1.0)
    dc = mean_low[0] ** 2 + mean_low[1] ** 2 + 2 * correlation * mean_low[0] * mean_low[1]
    harmonics = sum(np.mean(weight ** 2 * density) - np.mean(weight * np.sqrt(density)) ** 2
                    for weight, density in zip(weights, high))
    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    across = np.mean((fourier_eval(coefficients, grid) - fourier_eval(coefficients, grid + np.pi)) ** 2) * coil
    scale = 8 * np.pi ** 2 * offsets ** 2
    return 10 * np.log10((dc + harmonics + across) / scale), 10 * np.log10((harmonics + across) / scale)


def coil_density(frequency, temp_c, henry, ohm):
    """White noise current density across the tank from the coil's loss, as its parallel resistance."""
    parallel = (2 * np.pi * frequency * henry) ** 2 / ohm
    return 4 * BOLTZMANN * (temp_c + 273.15) / parallel


def corner_frequency(frequency, density, low, high, power=1):
    """Corner fc of density = B (1 + fc / f^power) fitted between low and high, relative error weighted.

    power 1 gives the flicker corner of a current density, and for L(f) scaled by f^2 the
    corner between the 1/f^3 and 1/f^2 regions.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3 or np.any(density[band] <= 0):
        raise MeasureError(f"too few positive points between {low:.3g} and {high:.3g} Hz for a corner")
    f, value = frequency[band], density[band]
    matrix = np.column_stack([1 / (f ** power * value), 1 / value])
    (slope, floor), *_ = np.linalg.lstsq(matrix, np.ones(f.size), rcond=None)
    if floor <= 0 or slope <= 0:
        raise MeasureError(f"no corner between {low:.3g} and {high:.3g} Hz: fitted floor {floor:.3g}, slope {slope:.3g}")
    return float((slope / floor) ** (1 / power))


def read_spectrum(path, name):
    table = measure.read_table(path, 2)
    return spectrum(table[:, 0], table[:, 1] ** 2, name)


def oscillator_command(args):
    isf = read_json(args.isf, "isf", ["coefficients", "bias_phase_rad", "frequency_hz"])
    phases = np.asarray(isf["bias_phase_rad"], dtype=float)
    carrier = float(isf["frequency_hz"])
    frequency = None
    densities = {"p": [], "n": [], "s": []}
    for sense, rows in densities.items():
        for index in range(1, len(phases) + 1):
            path = f"{args.spectra}_{sense}_{index}.txt"
            f, density = read_spectrum(path, path)
            if frequency is not None and not np.allclose(f, frequency):
                raise MeasureError(f"{path}: frequencies differ from the first spectrum")
            frequency = f
            rows.append(density)
    densities = [np.array(rows) for rows in densities.values()]

    dac = []
    for name in ("dp1", "dp2", "dn1", "dn2"):
        f, density = read_spectrum(f"{args.spectra}_{name}.txt", f"{name} noise")
        if not np.allclose(f, frequency):
            raise MeasureError(f"{args.spectra}_{name}.txt: frequencies differ from the tank spectra")
        dac.append(density)
    dac = np.max(dac, axis=0)

    offsets = np.logspace(3, 8, 51)
    coil = coil_density(carrier, args.temp, *read_coil(args.coil))
    total, white = oscillator_phase_noise(isf["coefficients"], phases, frequency, densities, carrier, offsets, coil)
    mean = np.mean(densities[0], axis=0)
    at_carrier = loglog(frequency, mean, carrier, "mean tank noise")[0]
    baseband = loglog(frequency, mean, 3e6, "mean tank noise")[0]
    tank_corner = corner_frequency(frequency, mean, 1e3, 1e6)
    phase_corner = corner_frequency(offsets, 10 ** (total / 10) * offsets ** 2, 1e4, 3e6)

    result = {
        "kind": "oscillator",
        "source": "schematic",
        "estimate": True,
        "frequency_hz": carrier,
        "offset_hz": offsets.tolist(),
        "phase_noise_dbc": total.tolist(),
        "phase_noise_white_dbc": white.tolist(),
        "tank_noise_a2_per_hz": at_carrier,
        "tank_baseband_a2_per_hz": baseband,
        "coil_noise_a2_per_hz": coil,
        "tank_flicker_corner_hz": tank_corner,
        "phase_noise_corner_hz": phase_corner,
        "dac_frequency_hz": frequency.tolist(),
        "dac_v2_per_hz": dac.tolist(),
    }
    Path(args.out).write_text(json.dumps(result, indent=1))
    print(f"tank_noise_pa_per_rthz = {math.sqrt(at_carrier) * 1e12:.4g}")
    print(f"tank_baseband_pa_per_rthz = {math.sqrt(baseband) * 1e12:.4g}")
    print(f"coil_noise_pa_per_rthz = {math.sqrt(coil) * 1e12:.4g}")
    print(f"tank_flicker_corner_hz = {tank_corner:.4g}")
    print(f"phase_noise_corner_hz = {phase_corner:.4g}")
    print(f"phase_noise_1mhz_dbc = {np.interp(6.0, np.log10(offsets), total):.2f}")
    print(f"dac_noise_1mhz_nv_per_rthz = {math.sqrt(loglog(frequency, dac, 1e6, 'dac noise')[0]) * 1e9:.4g}")


# pump

def gated_pump(frequency, on, off, fraction, white_from=50e6):
    """Pump output noise averaged over the reference cycle.

    The switched part (on minus off) flows for the fraction of the cycle: its white part
    is scaled by the fraction and its low-frequency excess, slow against the reference,
    by the fraction squared. The off part flows all the time.
    """
    if not 0 < fraction < 1:
        raise MeasureError(f"on-time fraction {fraction} is outside 0 to 1")
    switched = np.maximum(on - off, 0.0)
    band = (frequency >= white_from) & (frequency <= REFERENCE_HZ / 2)
    if not np.any(band):
        raise MeasureError(f"the pump spectrum has no point between {white_from:.3g} Hz and half the reference")
    white = float(np.median(switched[band]))
    excess = np.maximum(switched - white, 0.0)
    return off + fraction * np.minimum(switched, white) + fraction ** 2 * excess, white


def pulse_noise(frequency, dummy, admittance):
    """Noise current of a pulse (A^2/Hz) from the dummy voltage noise (V^2/Hz) and |Y| (S)."""
    return np.asarray(admittance, dtype=float) ** 2 * np.asarray(dummy, dtype=float)


def pump_command(args):
    f_off, off = read_spectrum(args.off, "pump idle")
    f_dummy, dummy = read_spectrum(args.dummy, "pump dummy")
    table = measure.read_table(args.admittance, 2)
    f_y, admittance = spectrum(table[:, 0], table[:, 1], "pump admittance")
    f_held, held = read_spectrum(args.held, "pump held on")
    for f, name in ((f_dummy, "dummy"), (f_held, "held on")):
        if f.size != f_off.size or not np.allclose(f, f_off):
            raise MeasureError(f"the pump {name} frequencies differ from the idle spectrum's")

    # the ac sweep steps differently from .noise, so the admittance is interpolated where it reaches
    keep = (f_off >= f_y[0]) & (f_off <= f_y[-1])
    f_off, off, dummy, held = f_off[keep], off[keep], dummy[keep], held[keep]
    on = pulse_noise(f_off, dummy, loglog(f_y, admittance, f_off, "pump admittance"))
    pulse = _positive("pulse", args.pulse)
    period = _positive("period", args.period)
    fraction = pulse / period
    gated, white = gated_pump(f_off, on, off, fraction)
    result = {
        "kind": "pump",
        "source": "schematic",
        "estimate": True,
        "frequency_hz": f_off.tolist(),
        "on_a2_per_hz": on.tolist(),
        "on_held_a2_per_hz": held.tolist(),
        "off_a2_per_hz": off.tolist(),
        "gated_a2_per_hz": gated.tolist(),
        "on_fraction": fraction,
        "icp_code": args.icp_code,
        "vd_v": args.vd,
        "temp_c": args.temp,
    }
    Path(args.out).write_text(json.dumps(result, indent=1))

    def at(values):
        return math.sqrt(loglog(f_off, values, 1e6, "pump")[0]) * 1e12

    print(f"on_fraction = {fraction:.4g}")
    print(f"pump_on_white_pa_per_rthz = {math.sqrt(white) * 1e12:.4g}")
    print(f"pump_on_1mhz_pa_per_rthz = {at(on):.4g}")
    print(f"pump_on_held_1mhz_pa_per_rthz = {at(held):.4g}")
    print(f"pump_off_1mhz_pa_per_rthz = {at(off):.4g}")
    print(f"pump_gated_1mhz_pa_per_rthz = {at(gated):.4g}")


# closed loop

def filter_values(filt):
    """R, C1 and C2 of one side of the filter from what read_filter returns."""
    values = []
    for name in ("r", "c1", "c2"):
        if isinstance(filt, dict):
            found = [value for key, value in filt.items() if key.lower() == name]
        else:
            found = [getattr(filt, key) for key in dir(filt) if key.lower() == name]
        if len(found) != 1:
            raise MeasureError(f"the filter has no single value {name}")
        values.append(_positive(name, found[0]))
    return values


def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (s * c2 + 1.0 / (r + 1.0 / (s * c1)))


def budget(frequency, gain, n, kvco, filt, oscillator, pump, temp_c):
    """One-sided output phase spectra (rad^2/Hz) by source, on the grid frequency.

    gain is the complex open-loop gain on the grid. Pump and filter currents are the
    difference of the two lines' currents, which Vd sees through one side's impedance.
    """
    frequency = np.asarray(frequency, dtype=float)
    r, c1, c2 = filter_values(filt)
    impedance = filter_impedance(frequency, r, c1, c2)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    to_phase = (kvco * np.abs(impedance) / frequency) ** 2 * np.abs(error) ** 2

    offsets = np.asarray(oscillator["offset_hz"], dtype=float)
    oscillator_dbc = np.interp(np.log(frequency), np.log(offsets), np.asarray(oscillator["phase_noise_dbc"], dtype=float))
    if frequency.min() < offsets.min() or frequency.max() > offsets.max():
        raise MeasureError("the oscillator phase noise does not cover the integration band")
    pump_f, pump_density = spectrum(pump["frequency_hz"], pump["gated_a2_per_hz"], "gated pump")
    # a trim dac moves its segment's turn-on as the line does, 2 Hz/V of Vd for each Hz/V of
    # that segment's share; the whole KVCO,diff in one segment bounds the four dacs together
    if "dac_v2_per_hz" in oscillator:
        dac_f, dac_density = spectrum(oscillator["dac_frequency_hz"], oscillator["dac_v2_per_hz"], "dac noise")
        dac = (2 * kvco / frequency) ** 2 * loglog(dac_f, dac_density, frequency, "dac noise") * np.abs(error) ** 2
    else:
        dac = np.zeros_like(frequency)
    resistor = 2 * 4 * BOLTZMANN * (temp_c + 273.15) * r / np.abs(r + 1 / (2j * np.pi * frequency * c1)) ** 2
    return {
        "reference": 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * n ** 2 * np.abs(closed) ** 2,
        "pump": loglog(pump_f, pump_density, frequency, "gated pump") * to_phase,
        "filter": resistor * to_phase,
        "oscillator": 2 * 10 ** (oscillator_dbc / 10) * np.abs(error) ** 2,
        "dac": dac,
    }


def rms_jitter(frequency, phase_density, carrier):
    """Rms jitter in seconds from a one-sided phase spectrum (rad^2/Hz) over its grid."""
    frequency, phase_density = spectrum(frequency, phase_density, "phase noise")
    return math.sqrt(np.trapezoid(phase_density, frequency)) / (2 * np.pi * carrier)


def grid():
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 801)


def jitter_command(args):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import loop_model

    oscillator = read_json(args.oscillator, "oscillator", ["offset_hz", "phase_noise_dbc"])
    pump = read_json(args.pump, "pump", ["frequency_hz", "gated_a2_per_hz", "temp_c"])
    kvco = _positive("kvco", args.kvco)
    icp = _positive("icp", args.icp)
    n = int(args.n)
    filt = loop_model.read_filter(args.netlist)
    frequency = grid()
    gain = np.array([loop_model.open_loop(f, kvco, icp, n, filt) for f in frequency], dtype=complex)
    sources = budget(frequency, gain, n, kvco, filt, oscillator, pump, float(pump["temp_c"]))
    carrier = n * REFERENCE_HZ
    parts = {name: rms_jitter(frequency, density, carrier) for name, density in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    print("jitter from 10 kHz to 30 MHz: estimates from the isf, .noise and a -150 dBc/Hz reference floor, not from a noisy transient")
    print(f"jitter_fs = {total * 1e15:.4g}")
    for name, value in parts.items():
        print(f"jitter_{name}_fs = {value * 1e15:.4g}")
    density = loglog(np.asarray(pump["frequency_hz"], dtype=float), np.asarray(pump["gated_a2_per_hz"], dtype=float), 1e6, "gated pump")[0]
    print(f"pump_input_1mhz_dbc = {10 * math.log10(density * (np.pi / icp) ** 2 / 2):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    isf = commands.add_parser("isf")
    isf.add_argument("waves")
    isf.add_argument("schedule")
    isf.add_argument("--phases", type=int, default=16)
    isf.add_argument("--out", required=True)
    isf.add_argument("--coil", required=True)

    bias = commands.add_parser("bias")
    bias.add_argument("isf")
    bias.add_argument("--out", required=True)

    oscillator = commands.add_parser("oscillator")
    oscillator.add_argument("isf")
    oscillator.add_argument("--spectra", required=True)
    oscillator.add_argument("--temp", type=float, required=True)
    oscillator.add_argument("--coil", required=True)
    oscillator.add_argument("--out", required=True)

    pump = commands.add_parser("pump")
    pump.add_argument("off")
    pump.add_argument("dummy")
    pump.add_argument("admittance")
    pump.add_argument("--held", required=True)
    pump.add_argument("--pulse", type=float, required=True)
    pump.add_argument("--period", type=float, required=True)
    pump.add_argument("--icp-code", type=int, required=True)
    pump.add_argument("--vd", type=float, required=True)
    pump.add_argument("--temp", type=float, required=True)
    pump.add_argument("--out", required=True)

    jitter = commands.add_parser("jitter")
    jitter.add_argument("--kvco", type=float, required=True)
    jitter.add_argument("--icp", type=float, required=True)
    jitter.add_argument("--n", type=int, required=True)
    jitter.add_argument("--netlist", required=True)
    jitter.add_argument("--oscillator", required=True)
    jitter.add_argument("--pump", required=True)

    args = parser.parse_args(argv)
    handlers = {"isf": isf_command, "bias": bias_command, "oscillator": oscillator_command,
                "pump": pump_command, "jitter": jitter_command}
    try:
        handlers[args.command](args)
    except MeasureError as error:
        raise SystemExit(f"noise {args.command}: {error}")


if __name__ == "__main__":
    main()
