import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import lock  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 245.76e6
TARGET = 30 / PERIOD


def write(path, time, *signals):
    np.savetxt(path, np.column_stack([time, *signals]), fmt="%.15e")
    return path


def square(time, edges_at, width, vdd=1.2, rise=20e-12):
    # linear edges, so a crossing falls between samples exactly where it was put
    wave = np.zeros_like(time)
    for edge in edges_at:
        wave += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return vdd * wave


def run(capsys, *argv):
    lock.main(["lock.py", *map(str, argv)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# lock point

def chirp(tmp_path, gain, centre=-0.3, curvature=0.0):
    time = np.arange(0, 40e-9, 0.5e-12)
    vd = -0.6 + 0.4 * np.clip((time - 10e-9) / 30e-9, 0, None)
    freq = TARGET + gain * (vd - centre) + curvature * (vd - centre) ** 2
    phase = 2 * np.pi * np.cumsum(freq) * 0.5e-12
    return write(tmp_path / "ramp.txt", time, np.sin(phase), vd)


def test_lock_point_finds_the_control_voltage(tmp_path, capsys):
    values = run(capsys, "lockpoint", chirp(tmp_path, 40e6), TARGET, 10e-9, 10)
    assert values["lock_side"] == 0
    assert values["vd_lock"] == pytest.approx(-0.3, abs=2e-3)
    assert values["osc_gain_hz_per_v"] == pytest.approx(40e6, rel=0.05)


def test_lock_point_off_the_ramp_gives_the_side(tmp_path, capsys):
    above = run(capsys, "lockpoint", chirp(tmp_path, 40e6, centre=0.1), TARGET, 10e-9, 10)
    below = run(capsys, "lockpoint", chirp(tmp_path, 40e6, centre=-0.9), TARGET, 10e-9, 10)
    assert above["lock_side"] == 1 and below["lock_side"] == -1
    assert "vd_lock" not in above and "vd_lock" not in below


def test_lock_point_refuses_a_falling_curve(tmp_path, capsys):
    with pytest.raises(MeasureError, match="not monotonic"):
        run(capsys, "lockpoint", chirp(tmp_path, -40e6), TARGET, 10e-9, 10)


# gain over the tracking window

def test_gain_gives_the_lowest_and_highest_slope_in_the_window(tmp_path, capsys):
    # slope 40 MHz/V at -0.3 V falling to 20 MHz/V at -0.5 V
    values = run(capsys, "gain", chirp(tmp_path, 40e6, curvature=50e6), 10e-9, 10, -0.5, -0.3)
    assert values["kvco_low_hz_per_v"] == pytest.approx(20e6, rel=0.1)
    assert values["kvco_high_hz_per_v"] == pytest.approx(40e6, rel=0.05)


def test_gain_needs_the_whole_window(tmp_path, capsys):
    with pytest.raises(MeasureError, match="not -0.7 to -0.12 V"):
        run(capsys, "gain", chirp(tmp_path, 40e6), 10e-9, 10, -0.7, -0.12)


def test_gain_refuses_a_falling_curve(tmp_path, capsys):
    with pytest.raises(MeasureError, match="not positive"):
        run(capsys, "gain", chirp(tmp_path, -40e6), 10e-9, 10, -0.5, -0.3)


# phase error

RELEASE = 1e-9 + 1.5 * PERIOD


def edges(tmp_path, offsets, periods=None):
    time = np.arange(0, 12 * PERIOD, 2e-12)
    if periods is None:
        periods = np.full(10, PERIOD)
    ref_edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    fb_edges = ref_edges + np.asarray(offsets)
    return write(tmp_path / "edges.txt", time, square(time, ref_edges, 0.5 * PERIOD), square(time, fb_edges, 0.15 * PERIOD))


def test_settle_reports_start_and_last_ten_cycles(tmp_path, capsys):
    offsets = np.array([30, 20, 12, 8, -6, 4, 3, 2, 1, 0, -1]) * 1e-12
    values = run(capsys, "settle", edges(tmp_path, offsets), PERIOD, RELEASE)
    assert values["start_error_ps"] == pytest.approx(30, abs=2.5)
    assert values["lock_error_ps"] == pytest.approx(20, abs=2.5)
    assert values["cycles"] == 11


def test_settle_sees_early_feedback_as_negative(tmp_path, capsys):
    values = run(capsys, "settle", edges(tmp_path, np.full(11, -40e-12)), PERIOD, RELEASE)
    assert values["start_error_ps"] == pytest.approx(-40, abs=2.5)
    assert values["lock_error_ps"] == pytest.approx(40, abs=2.5)


def test_start_reads_the_first_edge_only(tmp_path, capsys):
    values = run(capsys, "start", edges(tmp_path, [50e-12] + [0.0] * 10), PERIOD, RELEASE)
    assert values["start_error_ps"] == pytest.approx(50, abs=2.5)


def test_garbled_table_fails(tmp_path, capsys):
    path = tmp_path / "bad.txt"
    path.write_text("0 0 0\n1e-12 x 0\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        run(capsys, "settle", path, PERIOD, RELEASE)


def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        run(capsys, "start", tmp_path / "none.txt", PERIOD, RELEASE)


def test_wrong_arguments_stop():
    with pytest.raises(SystemExit):
        lock.main(["lock.py", "settle"])
    with pytest.raises(SystemExit):
        lock.main(["lock.py", "settle", "edges.txt", str(PERIOD)])


# reference drift at release

def test_steady_reference_has_no_drift(tmp_path, capsys):
    values = run(capsys, "settle", edges(tmp_path, np.zeros(11)), PERIOD, RELEASE)
    assert values["ref_drift_ps"] < 0.01


def test_alternate_periods_are_not_drift(tmp_path, capsys):
    periods = PERIOD + 0.36e-12 * (-1.0) ** np.arange(10)
    values = run(capsys, "settle", edges(tmp_path, np.zeros(11), periods), PERIOD, RELEASE)
    assert values["ref_drift_ps"] < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_drift_is_the_period_change_a_cycle(tmp_path, capsys, sign):
    # 0.4 ps a cycle under the alternation of the clk divider
    periods = PERIOD + sign * 0.4e-12 * np.arange(10) + 0.36e-12 * (-1.0) ** np.arange(10)
    path = edges(tmp_path, np.zeros(11), periods)
    values = run(capsys, "settle", path, PERIOD, RELEASE)
    assert values["ref_drift_ps"] == pytest.approx(0.4, abs=0.05)
    np.savetxt(tmp_path / "ref.txt", np.loadtxt(path)[:, :2], fmt="%.15e")
    values = run(capsys, "reference", tmp_path / "ref.txt", PERIOD, RELEASE)
    assert values["ref_drift_ps"] == pytest.approx(0.4, abs=0.05)


def test_reference_drift_needs_edges_near_release(tmp_path, capsys):
    with pytest.raises(MeasureError, match="need four or more"):
        run(capsys, "settle", edges(tmp_path, np.zeros(11)), PERIOD, 30 * PERIOD)


# count and correction

COUNT_RELEASE = 10e-9


def counted(tmp_path, counts, vd_slope, offset, release=COUNT_RELEASE, start_error_hz=2e6):
    counts = np.asarray(counts)
    step = 1e-12
    time = np.arange(0, release + 12.5 * PERIOD, step)
    fb_edges = release + offset + PERIOD * np.arange(1, counts.size + 2)
    ref_edges = release + PERIOD * np.arange(-2, counts.size + 2)

    # tank phase in cycles: off target before release, start_error_hz off until the
    # first feedback edge, then counts[k] cycles between feedback edges k and k + 1
    at_fb = 1000.25 + np.concatenate(([0], np.cumsum(counts)))
    at_release = at_fb[0] - (TARGET + start_error_hz) * (fb_edges[0] - release)
    at_zero = at_release - (TARGET + 50e6) * release
    knots = np.concatenate(([0, release], fb_edges))
    phases = np.concatenate(([at_zero, at_release], at_fb))
    slope_after = TARGET
    phase = np.where(time <= knots[-1], np.interp(time, knots, phases), phases[-1] + slope_after * (time - knots[-1]))
    tank = np.sin(2 * np.pi * phase)
    vd = -0.3 + vd_slope * time
    run_request = 1.2 * np.clip((time - release) / 50e-12, 0, 1)
    return write(tmp_path / "count.txt", time, square(time, ref_edges, 0.5 * PERIOD),
                 square(time, fb_edges, 0.15 * PERIOD), tank, vd, run_request)


def test_count_of_ten_cycles_in_lock(tmp_path, capsys):
    values = run(capsys, "count", counted(tmp_path, [30] * 10, 1e6, 60e-12), PERIOD, TARGET)
    assert values["count_min"] == 30 and values["count_max"] == 30
    assert values["count_cycles"] == 10
    assert values["transistor_start_error_ps"] == pytest.approx(60, abs=2.5)
    assert values["start_frequency_error_mhz"] == pytest.approx(2, abs=0.05)
    assert values["ref_drift_ps"] < 0.01


@pytest.mark.parametrize("where", [0, 9])
def test_count_sees_one_short_cycle_in_either_place(tmp_path, capsys, where):
    counts = [30] * 10
    counts[where] = 29
    values = run(capsys, "count", counted(tmp_path, counts, 1e6, 60e-12), PERIOD, TARGET)
    assert values["count_min"] == 29
    assert values["count_max"] == 30


@pytest.mark.parametrize("where", [0, 9])
def test_count_sees_one_long_cycle_in_either_place(tmp_path, capsys, where):
    counts = [30] * 10
    counts[where] = 31
    values = run(capsys, "count", counted(tmp_path, counts, 1e6, 60e-12), PERIOD, TARGET)
    assert values["count_min"] == 30
    assert values["count_max"] == 31


def test_count_sees_a_wrong_ratio(tmp_path, capsys):
    values = run(capsys, "count", counted(tmp_path, [31] * 10, 1e6, 60e-12), PERIOD, TARGET)
    assert values["count_min"] == 31 and values["count_max"] == 31


@pytest.mark.parametrize("offset, vd_slope, sign", [
    (60e-12, 1e6, 1), (-60e-12, -1e6, 1), (60e-12, -1e6, -1), (-60e-12, 1e6, -1)])
def test_correction_sign(tmp_path, capsys, offset, vd_slope, sign):
    values = run(capsys, "count", counted(tmp_path, [30] * 10, vd_slope, offset), PERIOD, TARGET)
    assert values["correction_sign"] == sign
    assert values["transistor_mean_error_ps"] == pytest.approx(offset * 1e12, abs=2.5)


def test_count_needs_eleven_feedback_edges(tmp_path, capsys):
    path = counted(tmp_path, [30] * 10, 1e6, 60e-12)
    table = np.loadtxt(path)
    table = table[table[:, 0] < COUNT_RELEASE + 10.5 * PERIOD]
    np.savetxt(path, table, fmt="%.15e")
    with pytest.raises(MeasureError, match="need 11"):
        run(capsys, "count", path, PERIOD, TARGET)


@pytest.mark.parametrize("release", [10e-9, 37e-9])
def test_count_reads_the_release_from_the_run_line(tmp_path, capsys, release):
    values = run(capsys, "count", counted(tmp_path, [30] * 10, 1e6, 60e-12, release=release), PERIOD, TARGET)
    assert values["release_ns"] == pytest.approx(release * 1e9 + 0.025, abs=0.002)
    # read from time zero, the 50 MHz before the release would pull this to about 40 MHz
    assert values["start_frequency_error_mhz"] == pytest.approx(2, abs=0.05)


def test_count_leaves_out_feedback_edges_before_the_release(tmp_path, capsys):
    path = counted(tmp_path, [30] * 10, 1e6, 60e-12)
    table = np.loadtxt(path)
    early = (table[:, 0] > 2e-9) & (table[:, 0] < 3e-9)
    table[early, 2] = 1.2
    np.savetxt(path, table, fmt="%.15e")
    values = run(capsys, "count", path, PERIOD, TARGET)
    assert values["count_min"] == 30 and values["count_max"] == 30
    assert values["transistor_start_error_ps"] == pytest.approx(60, abs=2.5)


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_count_needs_a_release_request(tmp_path, capsys, level):
    path = counted(tmp_path, [30] * 10, 1e6, 60e-12)
    table = np.loadtxt(path)
    table[:, 5] = level
    np.savetxt(path, table, fmt="%.15e")
    with pytest.raises(MeasureError, match="release request"):
        run(capsys, "count", path, PERIOD, TARGET)


def test_count_needs_the_run_column(tmp_path, capsys):
    path = counted(tmp_path, [30] * 10, 1e6, 60e-12)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :5], fmt="%.15e")
    with pytest.raises(MeasureError):
        run(capsys, "count", path, PERIOD, TARGET)
