"""Loop-bench figures from ngspice wrdata files written with wr_singlescale.

    python3 model/lock.py lockpoint FILE TARGET_HZ START_S CYCLES [STEP_S]   time, tank difference, vd
    python3 model/lock.py offset OFFSETS_S CHARGES_VP CHARGES_VN     comma-separated, one a phase offset
    python3 model/lock.py gain FILE START_S CYCLES LOW_V HIGH_V     time, tank difference, vd
    python3 model/lock.py reference FILE PERIOD_S AT_S              time, ref
    python3 model/lock.py start FILE PERIOD_S RELEASE_S             time, ref, fb
    python3 model/lock.py settle FILE PERIOD_S RELEASE_S            time, ref, fb
    python3 model/lock.py count FILE --period S --target HZ --vdd V --offset-ps PS --charge-gain-ua UA
        --c1 F --c2 F --step-at S --codes band=B,dp1=..,icp=I,n31=0 --settle SETTLE.phase
                                                                    columns named by wr_vecnames
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import measure


def waves(path, count):
    table = measure.read_table(path, count + 1)
    return table[:, 0], [table[:, index + 1] for index in range(count)]


def edges(time, signal):
    level = 0.5 * (signal.max() + signal.min())
    return measure.crossings(time, signal, level)


def curve(path, start, cycles):
    time, (tank, vd) = waves(path, 2)
    settled = time >= start
    control, freq = measure.frequency_curve(time[settled], tank[settled], vd[settled], cycles=cycles)
    order = np.argsort(control)
    return control[order], freq[order]


def corrected(freq, step):
    """Frequency of an oscillator read at a trapezoidal step, without the rule's slow-down."""
    angle = np.pi * freq * step
    if step <= 0 or np.any(angle >= np.pi / 2):
        raise measure.MeasureError(f"a step of {step} s cannot be corrected at {freq.max():.6g} Hz")
    return np.tan(angle) / (np.pi * step)


def lock_point(path, target, start, cycles, step=None):
    control, freq = curve(path, start, cycles)
    if step is not None:
        freq = corrected(freq, step)
    print(f"osc_mid_hz = {np.interp(np.median(control), control, freq):.6g}")
    if not freq.min() <= target <= freq.max():
        print(f"lock point outside the ramp: {freq.min() / 1e9:.5f} to {freq.max() / 1e9:.5f} GHz")
        print(f"lock_side = {1 if target > freq.max() else -1}")
        return
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"{path}: frequency is not monotonic in vd over the ramp")
    vd_lock = float(np.interp(target, freq, control))
    fit = np.polyfit(control - vd_lock, freq - target, 2)
    print("lock_side = 0")
    print(f"vd_lock = {vd_lock:.6f}")
    print(f"osc_offset_hz = {fit[2]:.6g}")
    print(f"osc_gain_hz_per_v = {fit[1]:.6g}")
    print(f"osc_curvature_hz_per_v2 = {fit[0]:.6g}")


def gain(path, start, cycles, low, high):
    control, freq = curve(path, start, cycles)
    if control[0] > low or control[-1] < high:
        raise measure.MeasureError(
            f"{path}: the ramp covers {control[0]:.3f} to {control[-1]:.3f} V, not {low} to {high} V")
    slope = measure.kvco(control, freq)
    inside = slope[(control >= low) & (control <= high)]
    if inside.size < 3:
        raise measure.MeasureError(f"{path}: {inside.size} points between {low} and {high} V")
    if inside.min() <= 0:
        raise measure.MeasureError(f"{path}: the gain is {inside.min():.4g} Hz/V, not positive, in the window")
    print(f"kvco_low_hz_per_v = {inside.min():.6g}")
    print(f"kvco_high_hz_per_v = {inside.max():.6g}")


def paired(ref, fb, period):
    """Reference edges matched one to one with the feedback edges, from the first feedback edge on."""
    ref = ref[ref > fb[0] - period / 2]
    count = min(ref.size, fb.size)
    return ref[:count], fb[:count]


def drift(ref, at, period, span=3):
    """Largest change of the reference period from one period to the next within span periods of at.

    Periods two apart are compared, because the clk divider in refbuf makes alternate periods
    differ by a fraction of a picosecond on every corner. The run's first edge is left out,
    since it follows the operating point and not a whole cycle.
    """
    ref = ref[1:]
    near = ref[(ref >= at - span * period) & (ref <= at + span * period)]
    if near.size < 4:
        raise measure.MeasureError(
            f"{near.size} reference edges within {span} periods of {at}, need four or more")
    periods = np.diff(near)
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise measure.MeasureError(f"a reference period near {at} is more than 10 % off {period}")
    return float(np.max(np.abs(periods[2:] - periods[:-2])) / 2)


def reference(path, period, at):
    time, (ref_wave,) = waves(path, 1)
    print(f"ref_drift_ps = {drift(edges(time, ref_wave), at, period) * 1e12:.4f}")


def start(path, period, release):
    time, (ref_wave, fb_wave) = waves(path, 2)
    ref, fb = edges(time, ref_wave), edges(time, fb_wave)
    print(f"ref_drift_ps = {drift(ref, release, period) * 1e12:.4f}")
    if fb.size == 0:
        raise measure.MeasureError(f"{path}: no feedback edge in the run")
    before = ref[ref < fb[0] + period / 2]
    if before.size == 0:
        raise measure.MeasureError(f"{path}: no reference edge near the first feedback edge")
    print(f"start_error_ps = {(fb[0] - before[-1]) * 1e12:.3f}")


def settle(path, period, release):
    time, (ref_wave, fb_wave) = waves(path, 2)
    ref_all = edges(time, ref_wave)
    print(f"ref_drift_ps = {drift(ref_all, release, period) * 1e12:.4f}")
    ref, fb = paired(ref_all, edges(time, fb_wave), period)
    errors = measure.phase_errors(ref, fb, period)
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"lock_error_ps = {measure.lock_error(ref, fb, period) * 1e12:.3f}")
    print(f"cycles = {errors.size}")
    np.savetxt(Path(path).with_suffix(".phase"), np.column_stack([ref, errors]), fmt="%.6e")


def release_time(time, run):
    """First rising crossing of the release request through half its swing."""
    if run.max() - run.min() < 0.1:
        raise measure.MeasureError("the release request never switches")
    rising = measure.crossings(time, run, 0.5 * (run.max() + run.min()))
    if rising.size == 0:
        raise measure.MeasureError("the release request never rises")
    return float(rising[0])


def numbers(text):
    try:
        values = np.array([float(field) for field in text.split(",")])
    except ValueError:
        raise measure.MeasureError(f"{text!r} is not a comma-separated list of numbers") from None
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{text!r} holds NaN or infinity")
    return values


def static_offset(offsets, up, down):
    """Phase offset where the pump's net charge into the lines crosses zero.

    Charge into vp rises and charge into vn falls with late feedback, so the net charge is up less
    down. The crossing is interpolated between the two offsets around it, since the PFD's gain is
    not linear, and refused outside the measured offsets.
    """
    offsets, up, down = (np.asarray(values, dtype=float) for values in (offsets, up, down))
    if not offsets.size == up.size == down.size or offsets.size < 2:
        raise measure.MeasureError(
            f"{offsets.size} offsets, {up.size} and {down.size} charges: need the same count, two or more")
    measure._increasing("offsets", offsets)
    net = up - down
    if np.any(np.diff(net) <= 0):
        raise measure.MeasureError(f"the net charge {net} does not rise with the offset")
    if not net[0] <= 0 <= net[-1]:
        raise measure.MeasureError(
            f"the net charge does not cross zero between {offsets[0]} and {offsets[-1]} s")
    return float(np.interp(0.0, net, offsets))


def read_named(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, by name; v(x) is named x."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    with path.open() as stream:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in stream.readline().split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise measure.MeasureError(f"{path}: the first line names no time column or repeats a name")
    table = np.atleast_2d(read_rows(path, len(names)))
    columns = dict(zip(names, table.T))
    measure._increasing("time", columns["time"])
    return columns


def read_rows(path, width):
    rows = []
    with Path(path).open() as stream:
        next(stream)
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise measure.MeasureError(f"{path}, line {number}: {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise measure.MeasureError(f"{path}, line {number}: non-numeric field") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: NaN or infinity")
    return table


def column(columns, name):
    if name not in columns:
        raise measure.MeasureError(f"the count data holds no column {name}")
    return columns[name]


CODE_WIDTHS = {"band": 7, "dp1": 6, "dp2": 6, "dn1": 6, "dn2": 6, "icp": 3, "n31": 1}


def code_nets(name, width):
    if name == "n31":
        return ["n31"]
    if name in ("band", "icp"):
        return [f"{name}{bit}" for bit in range(width)]
    return [f"{name}_{bit}" for bit in range(width)]


def parse_codes(text):
    codes = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in CODE_WIDTHS or not value.isdigit() or int(value) >= 1 << CODE_WIDTHS[name]:
            raise measure.MeasureError(f"{item!r} is not a code of {sorted(CODE_WIDTHS)} within its width")
        codes[name] = int(value)
    if set(codes) != set(CODE_WIDTHS):
        raise measure.MeasureError(f"codes {sorted(codes)} given, need {sorted(CODE_WIDTHS)}")
    return codes


def level(wave, vdd, net):
    """1 or 0 where a line stays beyond 0.7 or 0.3 of vdd over every sample given, else an error."""
    if wave.min() > 0.7 * vdd:
        return 1
    if wave.max() < 0.3 * vdd:
        return 0
    raise measure.MeasureError(
        f"{net} moves between {wave.min():.3f} and {wave.max():.3f} V where it must hold a level")


def read_back(columns, codes, vdd, release, settle=1e-9):
    """Codes that the logic drives from the hand-over on, checked against the codes it was given.

    The wrapper hands over to the logic's registers two clk edges before it raises run, so every
    line is read from a nanosecond after the release to the end of the run.
    """
    time = column(columns, "time")
    after = time >= release + settle
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("no samples after the release")
    read = {}
    for name, width in CODE_WIDTHS.items():
        value = 0
        for bit, net in enumerate(code_nets(name, width)):
            value |= level(column(columns, net)[after], vdd, net) << bit
        read[name] = value
        print(f"{name}_read = {value}")
    wrong = {name: (read[name], codes[name]) for name in codes if read[name] != codes[name]}
    if wrong:
        raise measure.MeasureError(
            "the logic drives " + ", ".join(f"{name} {got} for {given}" for name, (got, given) in wrong.items()))
    print("codes_read = 1")


def enables(columns, vdd, release, settle=1e-9):
    """Enables and preset from the logic's sequence, with the rise or fall of each printed.

    tank_en and pump_en are held high from the start of the deck, since the tank and the pump's
    servos take longer to start than the deck runs before the release. div_en, ref_en and out_en must
    rise once before the release, run once, and the preset must open once after it. d_cosim gives
    every output zero for the first few hundred ps of a deck, so lines are read from settle on.
    """
    time = column(columns, "time")
    live = time >= time[0] + settle
    start = live & (time <= time[0] + 2 * settle)
    for net in ("tank_en", "pump_en"):
        if level(column(columns, net)[live], vdd, net) != 1:
            raise measure.MeasureError(f"{net} is not high over the run")
    for net, rising in (("div_en", True), ("ref_en", True), ("out_en", True), ("run", True), ("preset", False)):
        wave = column(columns, net)
        moves = measure.crossings(time[live], wave[live], vdd / 2, rising=rising)
        others = measure.crossings(time[live], wave[live], vdd / 2, rising=not rising)
        first = level(wave[start], vdd, net)
        if first != (0 if rising else 1) or moves.size != 1 or others.size != 0:
            raise measure.MeasureError(
                f"{net} starts at {first} and switches {moves.size + others.size} times, not once")
        if rising and net != "run" and moves[0] >= release:
            raise measure.MeasureError(f"{net} rises after the release")
        if not rising and moves[0] < release:
            raise measure.MeasureError(f"{net} opens before the release")
        level(wave[time >= max(moves[0], release) + settle], vdd, net)
        print(f"{net}_{'rise' if rising else 'fall'}_ns = {moves[0] * 1e9:.3f}")
    print("enables_read = 1")
    return float(measure.crossings(time[live], column(columns, "preset")[live], vdd / 2, rising=False)[0])


def nearest_errors(ref, fb, period):
    """fb less the nearest fb edge within half a period of every reference edge."""
    errors = []
    for edge in ref:
        near = fb[np.abs(fb - edge) < period / 2]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} feedback edges within half a period of the reference edge at {edge}")
        errors.append(near[0] - edge)
    return np.array(errors)


def response_peak(path, cycles):
    """Largest share of a phase step that the loop removes within the given cycles, from a settle run."""
    table = measure.read_table(path, 2)
    errors = table[:, 1]
    if errors.size < cycles + 11:
        raise measure.MeasureError(f"{path}: {errors.size} cycles, need {cycles + 11}")
    step = errors[0] - np.mean(errors[-10:])
    if abs(step) < 5e-12:
        raise measure.MeasureError(f"{path}: a step of {step * 1e12:.2f} ps gives no response")
    return float(np.max(np.abs(errors[0] - errors[: cycles + 1]) / abs(step)))


def tank_phase(tank_edges, at):
    if at[0] < tank_edges[0] or at[-1] > tank_edges[-1]:
        raise measure.MeasureError("the tank's edges do not cover the counted cycles")
    return np.interp(at, tank_edges, np.arange(tank_edges.size))


def count(columns, period, target, vdd, offset, charge_gain, c1, c2, codes, response, step_at,
          cycles=10, move_limit=0.35, factor=3.0, least_error=10e-12, least_cycles=3):
    time = column(columns, "time")
    release = release_time(time, column(columns, "run"))
    print(f"release_ns = {release * 1e9:.4f}")
    read_back(columns, codes, vdd, release)
    opened = enables(columns, vdd, release)
    if step_at <= release:
        raise measure.MeasureError(f"the phase step at {step_at} s comes before the release at {release} s")

    # reference drift at the release, on refbuf's own edges up to the phase step
    rint = edges(time, column(columns, "rint"))
    print(f"ref_drift_ps = {drift(rint[rint < step_at], release, period, span=4) * 1e12:.4f}")

    # windows of one reference period from the first edge after the step, started mid-way between tank edges
    ref = edges(time, column(columns, "ref"))
    ref = ref[ref > step_at][: cycles + 1]
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"{ref.size} reference edges after the phase step, need {cycles + 1}")
    tank_edges = measure.crossings(time, column(columns, "tank"), 0.0)
    after = np.searchsorted(tank_edges, ref[0])
    if after == 0 or after == tank_edges.size:
        raise measure.MeasureError("no tank edge on both sides of the first counted reference edge")
    starts = ref + 0.5 * (tank_edges[after - 1] + tank_edges[after]) - ref[0]
    phase = tank_phase(tank_edges, starts)
    counts = np.diff(np.searchsorted(tank_edges, starts))
    print(f"count_min = {counts.min()}")
    print(f"count_max = {counts.max()}")
    print(f"count_cycles = {counts.size}")
    mean_frequency = (phase[-1] - phase[0]) / (starts[-1] - starts[0])
    print(f"tank_frequency_error_ppm = {(mean_frequency / target - 1) * 1e6:.2f}")
    drifted = phase - phase[0] - target * (starts - starts[0])
    print(f"tank_phase_move_cycles = {np.max(np.abs(drifted)):.4f}")
    early = (time > release) & (time < ref[0])
    start_frequency = measure.frequency(time[early], column(columns, "tank")[early])
    print(f"start_frequency_error_mhz = {(start_frequency - target) / 1e6:.4f}")

    # phase errors of the counted cycles and the move that the loop's response predicts from the first
    fb = edges(time, column(columns, "fb"))
    errors = nearest_errors(ref[:cycles], fb[fb > release], period)
    moved = abs(errors[0] - offset) * response * target
    print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"transistor_mean_error_ps = {np.mean(errors) * 1e12:.3f}")
    print(f"predicted_move_cycles = {moved:.4f}")
    if moved > move_limit:
        raise measure.MeasureError(
            f"a start {errors[0] * 1e12:.1f} ps from the static offset moves the tank by a predicted "
            f"{moved:.3f} cycles, over {move_limit}")
    vd = column(columns, "vp") - column(columns, "vn")
    first, last = np.interp([ref[0], ref[-1]], time, vd)
    print(f"vd_change_mv = {(last - first) * 1e3:.4f}")

    # pump charge of each cycle on both capacitors of each side, sampled a quarter period before
    # each reference edge. The sum does not move with the C2 split, so only the preset's opening
    # is waited out.
    charge = c1 * (column(columns, "c1p") - column(columns, "c1n")) + c2 * vd
    samples = np.interp(ref - 0.25 * period, time, charge)
    pumped = np.diff(samples)
    expected = 2 * charge_gain * (errors - offset)
    judged = (ref[:cycles] - 0.25 * period >= opened + period) & (np.abs(errors - offset) >= least_error)
    if np.count_nonzero(judged) < least_cycles:
        raise measure.MeasureError(
            f"{np.count_nonzero(judged)} cycles after the preset opened lie {least_error * 1e12:.0f} ps or more "
            f"from the static offset, need {least_cycles}")
    ratios = pumped[judged] / expected[judged]
    print(f"sign_cycles = {ratios.size}")
    print(f"charge_ratio_min = {ratios.min():.4f}")
    print(f"charge_ratio_max = {ratios.max():.4f}")
    if np.all((ratios >= 1 / factor) & (ratios <= factor)):
        sign = 1
    elif np.all((-ratios >= 1 / factor) & (-ratios <= factor)):
        sign = -1
    else:
        sign = 0
    print(f"correction_sign = {sign}")


def count_command(argv):
    parser = argparse.ArgumentParser(prog="lock.py count")
    parser.add_argument("path")
    for name in ("period", "target", "vdd", "offset-ps", "charge-gain-ua", "c1", "c2", "step-at"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--settle", required=True)
    parser.add_argument("--move-limit", type=float, default=0.35)
    parser.add_argument("--cycles", type=int, default=10)
    args = parser.parse_args(argv)
    if min(args.period, args.target, args.vdd, args.charge_gain_ua, args.c1, args.c2) <= 0:
        raise measure.MeasureError("period, target, vdd, charge gain and capacitors must be positive")
    columns = read_named(args.path)
    response = response_peak(args.settle, args.cycles)
    count(columns, args.period, args.target, args.vdd, args.offset_ps * 1e-12, args.charge_gain_ua * 1e-6,
          args.c1, args.c2, parse_codes(args.codes), response, args.step_at, args.cycles, args.move_limit)


def main(argv):
    if len(argv) >= 2 and argv[1] == "count":
        count_command(argv[2:])
        return
    if len(argv) >= 2 and argv[1] == "offset":
        if len(argv) != 5:
            raise SystemExit(__doc__)
        lists = [numbers(text) for text in argv[2:]]
        print(f"static_offset_ps = {static_offset(*lists) * 1e12:.3f}")
        return
    commands = {"lockpoint": (lock_point, (3, 4)), "gain": (gain, (4,)), "reference": (reference, (2,)),
                "start": (start, (2,)), "settle": (settle, (2,))}
    if len(argv) < 3 or argv[1] not in commands or len(argv) - 3 not in commands[argv[1]][1]:
        raise SystemExit(__doc__)
    function, _ = commands[argv[1]]
    function(argv[2], *(float(value) for value in argv[3:]))


if __name__ == "__main__":
    main(sys.argv)
