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


def square(time, edges_at, width, vdd=1.2):
    wave = np.zeros_like(time)
    for edge in edges_at:
        wave[(time >= edge) & (time < edge + width)] = vdd
    return wave


def run(capsys, *argv):
    lock.main(["lock.py", *map(str, argv)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# lock point

def chirp(tmp_path, gain, centre=-0.3):
    time = np.arange(0, 40e-9, 0.5e-12)
    vd = -0.6 + 0.4 * np.clip((time - 10e-9) / 30e-9, 0, None)
    freq = TARGET + gain * (vd - centre)
    phase = 2 * np.pi * np.cumsum(freq) * 0.5e-12
    return write(tmp_path / "ramp.txt", time, np.sin(phase), vd)


def test_lock_point_finds_the_control_voltage(tmp_path, capsys):
    values = run(capsys, "lockpoint", chirp(tmp_path, 40e6), TARGET, 10e-9)
    assert values["lock_side"] == 0
    assert values["vd_lock"] == pytest.approx(-0.3, abs=2e-3)
    assert values["osc_gain_hz_per_v"] == pytest.approx(40e6, rel=0.05)


def test_lock_point_off_the_ramp_gives_the_side(tmp_path, capsys):
    above = run(capsys, "lockpoint", chirp(tmp_path, 40e6, centre=0.1), TARGET, 10e-9)
    below = run(capsys, "lockpoint", chirp(tmp_path, 40e6, centre=-0.9), TARGET, 10e-9)
    assert above["lock_side"] == 1 and below["lock_side"] == -1
    assert "vd_lock" not in above and "vd_lock" not in below


def test_lock_point_refuses_a_falling_curve(tmp_path, capsys):
    with pytest.raises(MeasureError, match="not monotonic"):
        run(capsys, "lockpoint", chirp(tmp_path, -40e6), TARGET, 10e-9)


# phase error

def edges(tmp_path, offsets):
    time = np.arange(0, 12 * PERIOD, 2e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(11)
    fb_edges = ref_edges + np.asarray(offsets)
    return write(tmp_path / "edges.txt", time, square(time, ref_edges, 0.5 * PERIOD), square(time, fb_edges, 0.15 * PERIOD))


def test_settle_reports_start_and_last_ten_cycles(tmp_path, capsys):
    offsets = np.array([30, 20, 12, 8, -6, 4, 3, 2, 1, 0, -1]) * 1e-12
    values = run(capsys, "settle", edges(tmp_path, offsets), PERIOD)
    assert values["start_error_ps"] == pytest.approx(30, abs=2.5)
    assert values["lock_error_ps"] == pytest.approx(20, abs=2.5)
    assert values["cycles"] == 11


def test_settle_sees_early_feedback_as_negative(tmp_path, capsys):
    values = run(capsys, "settle", edges(tmp_path, np.full(11, -40e-12)), PERIOD)
    assert values["start_error_ps"] == pytest.approx(-40, abs=2.5)
    assert values["lock_error_ps"] == pytest.approx(40, abs=2.5)


def test_start_reads_the_first_edge_only(tmp_path, capsys):
    values = run(capsys, "start", edges(tmp_path, [50e-12] + [0.0] * 10), PERIOD)
    assert values["start_error_ps"] == pytest.approx(50, abs=2.5)


def test_garbled_table_fails(tmp_path, capsys):
    path = tmp_path / "bad.txt"
    path.write_text("0 0 0\n1e-12 x 0\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        run(capsys, "settle", path, PERIOD)


def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        run(capsys, "start", tmp_path / "none.txt", PERIOD)


def test_wrong_arguments_stop():
    with pytest.raises(SystemExit):
        lock.main(["lock.py", "settle"])


# count and correction

def counted(tmp_path, count, vd_slope, offset):
    step = 1e-12
    time = np.arange(0, 6e-9 + 5.5 * PERIOD, step)
    tank_period = PERIOD / count
    tank = np.sin(2 * np.pi * time / tank_period + 0.1)
    fb_edges = 6e-9 + offset + PERIOD * np.arange(1, 6)
    ref_edges = fb_edges - offset
    vd = -0.3 + vd_slope * time
    return write(tmp_path / "count.txt", time, square(time, ref_edges, 0.5 * PERIOD),
                 square(time, fb_edges, 0.15 * PERIOD), tank, vd)


def test_count_and_right_correction(tmp_path, capsys):
    values = run(capsys, "count", counted(tmp_path, 30, 1e6, 60e-12), PERIOD, TARGET, 6e-9)
    assert values["count_min"] == 30 and values["count_max"] == 30
    assert values["correction_sign"] == 1
    assert values["transistor_start_error_ps"] == pytest.approx(60, abs=2.5)
    assert abs(values["start_frequency_error_mhz"]) < 1


def test_count_sees_a_wrong_ratio_and_a_wrong_sign(tmp_path, capsys):
    values = run(capsys, "count", counted(tmp_path, 31, -1e6, 60e-12), PERIOD, TARGET, 6e-9)
    assert values["count_min"] == 31
    assert values["correction_sign"] == -1
    assert values["start_frequency_error_mhz"] == pytest.approx(TARGET / 30 / 1e6, rel=0.01)


def test_count_needs_three_feedback_edges(tmp_path, capsys):
    path = counted(tmp_path, 30, 1e6, 60e-12)
    table = np.loadtxt(path)
    table = table[table[:, 0] < 6e-9 + 2.2 * PERIOD]
    np.savetxt(path, table, fmt="%.15e")
    with pytest.raises(MeasureError, match="three or more"):
        run(capsys, "count", path, PERIOD, TARGET, 6e-9)
