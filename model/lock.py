"""Loop-bench figures from ngspice wrdata files written with wr_singlescale.

    python3 model/lock.py lockpoint FILE TARGET_HZ START_S CYCLES   time, tank difference, vd
    python3 model/lock.py gain FILE START_S CYCLES LOW_V HIGH_V     time, tank difference, vd
    python3 model/lock.py reference FILE PERIOD_S AT_S              time, ref
    python3 model/lock.py start FILE PERIOD_S RELEASE_S             time, ref, fb
    python3 model/lock.py settle FILE PERIOD_S RELEASE_S            time, ref, fb
    python3 model/lock.py count FILE PERIOD_S TARGET_HZ             time, ref, fb, tank difference, vd, run
"""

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


def lock_point(path, target, start, cycles):
    control, freq = curve(path, start, cycles)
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


def count(path, period, target, cycles=10):
    time, (ref_wave, fb_wave, tank, vd, run) = waves(path, 5)
    release = release_time(time, run)
    print(f"release_ns = {release * 1e9:.4f}")
    fb_all = edges(time, fb_wave)
    fb_all = fb_all[fb_all > release]
    if fb_all.size < cycles + 1:
        raise measure.MeasureError(
            f"{path}: {fb_all.size} feedback edges after the release, need {cycles + 1} for {cycles} reference cycles")
    tank_edges = measure.crossings(time, tank, 0.0)
    counts = np.diff(np.searchsorted(tank_edges, fb_all[: cycles + 1]))
    print(f"count_min = {counts.min()}")
    print(f"count_max = {counts.max()}")
    print(f"count_cycles = {counts.size}")

    ref_all = edges(time, ref_wave)
    print(f"ref_drift_ps = {drift(ref_all, release, period) * 1e12:.4f}")
    ref, fb = paired(ref_all, fb_all[: cycles + 1], period)
    errors = measure.phase_errors(ref, fb, period)
    early = (time > release) & (time < fb[0])
    start_frequency = measure.frequency(time[early], tank[early])
    first, last = np.interp([fb[0], fb[-1]], time, vd)
    mean_error = float(np.mean(errors))
    # late feedback must raise vd
    sign = int(np.sign(last - first) * np.sign(mean_error))
    print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"transistor_mean_error_ps = {mean_error * 1e12:.3f}")
    print(f"vd_change_mv = {(last - first) * 1e3:.4f}")
    print(f"correction_sign = {sign}")
    print(f"start_frequency_error_mhz = {(start_frequency - target) / 1e6:.4f}")


def main(argv):
    commands = {"lockpoint": (lock_point, 3), "gain": (gain, 4), "reference": (reference, 2), "start": (start, 2),
                "settle": (settle, 2), "count": (count, 2)}
    if len(argv) < 3 or argv[1] not in commands or len(argv) != 3 + commands[argv[1]][1]:
        raise SystemExit(__doc__)
    function, _ = commands[argv[1]]
    function(argv[2], *(float(value) for value in argv[3:]))


if __name__ == "__main__":
    main(sys.argv)
