"""Loop-bench figures from ngspice wrdata files written with wr_singlescale.

    python3 model/lock.py lockpoint FILE TARGET_HZ START_S          time, tank difference, vd
    python3 model/lock.py start FILE PERIOD_S                       time, ref, fb
    python3 model/lock.py settle FILE PERIOD_S                      time, ref, fb
    python3 model/lock.py count FILE PERIOD_S TARGET_HZ RELEASE_S   time, ref, fb, tank difference, vd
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


def lock_point(path, target, start):
    time, (tank, vd) = waves(path, 2)
    settled = time >= start
    control, freq = measure.frequency_curve(time[settled], tank[settled], vd[settled], cycles=20)
    order = np.argsort(control)
    control, freq = control[order], freq[order]
    print(f"osc_mid_hz = {np.interp(np.median(control), control, freq):.6g}")
    if not freq.min() <= target <= freq.max():
        print(f"lock point outside the ramp: {freq.min() / 1e9:.5f} to {freq.max() / 1e9:.5f} GHz")
        print(f"lock_side = {1 if target > freq.max() else -1}")
        return
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"{path}: frequency is not monotonic in vd over the ramp")
    vd_lock = float(np.interp(target, freq, control))
    curve = np.polyfit(control - vd_lock, freq - target, 2)
    print("lock_side = 0")
    print(f"vd_lock = {vd_lock:.6f}")
    print(f"osc_offset_hz = {curve[2]:.6g}")
    print(f"osc_gain_hz_per_v = {curve[1]:.6g}")
    print(f"osc_curvature_hz_per_v2 = {curve[0]:.6g}")


def paired(ref, fb, period):
    """Reference edges matched one to one with the feedback edges, from the first feedback edge on."""
    ref = ref[ref > fb[0] - period / 2]
    count = min(ref.size, fb.size)
    return ref[:count], fb[:count]


def start(path, period):
    time, (ref_wave, fb_wave) = waves(path, 2)
    ref, fb = edges(time, ref_wave), edges(time, fb_wave)
    if fb.size == 0:
        raise measure.MeasureError(f"{path}: no feedback edge in the run")
    before = ref[ref < fb[0] + period / 2]
    if before.size == 0:
        raise measure.MeasureError(f"{path}: no reference edge near the first feedback edge")
    print(f"start_error_ps = {(fb[0] - before[-1]) * 1e12:.3f}")


def settle(path, period):
    time, (ref_wave, fb_wave) = waves(path, 2)
    ref, fb = paired(edges(time, ref_wave), edges(time, fb_wave), period)
    errors = measure.phase_errors(ref, fb, period)
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"lock_error_ps = {measure.lock_error(ref, fb, period) * 1e12:.3f}")
    print(f"cycles = {errors.size}")
    np.savetxt(Path(path).with_suffix(".phase"), np.column_stack([ref, errors]), fmt="%.6e")


def count(path, period, target, release):
    time, (ref_wave, fb_wave, tank, vd) = waves(path, 4)
    ref, fb = paired(edges(time, ref_wave), edges(time, fb_wave), period)
    if fb.size < 3:
        raise measure.MeasureError(f"{path}: {fb.size} feedback edges, need three or more")
    errors = measure.phase_errors(ref, fb, period)
    tank_edges = measure.crossings(time, tank, 0.0)
    counts = np.diff(np.searchsorted(tank_edges, fb))
    early = (time > release) & (time < fb[0])
    start_frequency = measure.frequency(time[early], tank[early])
    first, last = np.interp([fb[0], fb[-1]], time, vd)
    mean_error = float(np.mean(errors))
    # late feedback must raise vd
    sign = int(np.sign(last - first) * np.sign(mean_error))
    print(f"count_min = {counts.min()}")
    print(f"count_max = {counts.max()}")
    print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"transistor_mean_error_ps = {mean_error * 1e12:.3f}")
    print(f"vd_change_mv = {(last - first) * 1e3:.4f}")
    print(f"correction_sign = {sign}")
    print(f"start_frequency_error_mhz = {(start_frequency - target) / 1e6:.4f}")


def main(argv):
    commands = {"lockpoint": (lock_point, 2), "start": (start, 1), "settle": (settle, 1), "count": (count, 3)}
    if len(argv) < 3 or argv[1] not in commands or len(argv) != 3 + commands[argv[1]][1]:
        raise SystemExit(__doc__)
    function, _ = commands[argv[1]]
    function(argv[2], *(float(value) for value in argv[3:]))


if __name__ == "__main__":
    main(sys.argv)
