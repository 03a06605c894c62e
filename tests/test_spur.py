import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

FREF = 245.76e6
PERIOD = 1 / FREF
KVCO = 40e6


def record(ripple, periods=8, per_period=400, offset=-0.41, jitter=True):
    """Vd sampled at uneven steps, as ngspice writes it, with ripple(t) about offset."""
    count = periods * per_period
    time = np.linspace(0.0, periods * PERIOD, count + 1)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * PERIOD / per_period
    return time, offset + ripple(time)


def tone(amplitude, harmonic=1, shift=0.0):
    return lambda t: amplitude * np.cos(2 * np.pi * harmonic * FREF * t + shift)


# known answers

def test_sinusoidal_ripple_gives_the_bessel_sideband():
    # phi = beta sin(wt) with beta = KVCO A / fref, so each sideband is J1(beta) / J0(beta)
    amplitude = 2e-3
    time, vd = record(tone(amplitude))
    lower, upper = spur.sidebands(time, vd, KVCO, FREF, 8)[1]
    beta = KVCO * amplitude / FREF
    expected = jv(1, beta) / jv(0, beta)
    assert lower == pytest.approx(expected, rel=2e-3)
    assert upper == pytest.approx(expected, rel=2e-3)
    assert spur.dbc(upper) == pytest.approx(20 * math.log10(expected), abs=0.02)


def test_a_large_swing_follows_bessel_not_the_small_angle_rule():
    amplitude = 8.0
    time, vd = record(tone(amplitude), per_period=2000, jitter=False)
    lower, upper = spur.sidebands(time, vd, KVCO, FREF, 8)[1]
    beta = KVCO * amplitude / FREF
    assert upper == pytest.approx(jv(1, beta) / jv(0, beta), rel=2e-3)
    assert abs(upper - beta / 2) > 0.02


def test_spur_moves_6_db_with_double_kvco_or_ripple():
    time, vd = record(tone(1e-3))
    base = spur.dbc(spur.sidebands(time, vd, KVCO, FREF, 8)[1][1])
    double_gain = spur.dbc(spur.sidebands(time, vd, 2 * KVCO, FREF, 8)[1][1])
    time, vd = record(tone(2e-3))
    double_ripple = spur.dbc(spur.sidebands(time, vd, KVCO, FREF, 8)[1][1])
    assert double_gain - base == pytest.approx(20 * math.log10(2), abs=0.02)
    assert double_ripple - base == pytest.approx(20 * math.log10(2), abs=0.02)


def test_second_harmonic_ripple_lands_at_twice_fref():
    amplitude = 2e-3
    time, vd = record(tone(amplitude, harmonic=2))
    bands = spur.sidebands(time, vd, KVCO, FREF, 8)
    beta = KVCO * amplitude / (2 * FREF)
    assert bands[2][1] == pytest.approx(jv(1, beta) / jv(0, beta), rel=2e-3)
    assert max(bands[1]) < 1e-3 * bands[2][1]


def test_common_mode_adds_its_own_gain():
    amplitude = 2e-3
    time, vd = record(tone(amplitude))
    cm = 0.54 + tone(amplitude)(time)
    lower, upper = spur.sidebands(time, vd, KVCO, FREF, 8, cm=cm, kvco_cm=0.5 * KVCO)[1]
    beta = 1.5 * KVCO * amplitude / FREF
    assert upper == pytest.approx(jv(1, beta) / jv(0, beta), rel=2e-3)


def test_steady_drift_is_not_a_spur():
    amplitude = 1e-3
    time, vd = record(lambda t: tone(amplitude)(t) + 2e-3 * t / (8 * PERIOD))
    upper = spur.sidebands(time, vd, KVCO, FREF, 8)[1][1]
    beta = KVCO * amplitude / FREF
    assert upper == pytest.approx(jv(1, beta) / jv(0, beta), rel=5e-3)


# unequal sidebands

def two_tone_sidebands(beta1, beta2, shift):
    """c(-1) and c(+1) of exp(j (beta1 sin x + beta2 sin(2x + shift))) by the Jacobi-Anger sum."""
    def coefficient(k):
        return sum(jv(k - 2 * m, beta1) * jv(m, beta2) * np.exp(1j * m * shift) for m in range(-12, 13))
    centre = abs(coefficient(0))
    return abs(coefficient(-1)) / centre, abs(coefficient(1)) / centre


def two_tone(beta1, beta2, shift):
    # Vd that integrates to beta1 sin(wt) + beta2 sin(2wt + shift)
    w = 2 * np.pi * FREF
    return lambda t: (beta1 * w * np.cos(w * t) + 2 * beta2 * w * np.cos(2 * w * t + shift)) / (2 * np.pi * KVCO)


@pytest.mark.parametrize("shift", [0.0, math.pi])
def test_the_larger_sideband_is_reported_in_either_order(shift, tmp_path):
    beta1, beta2 = 0.3, 0.2
    time, vd = record(two_tone(beta1, beta2, shift), per_period=1000)
    lower, upper = spur.sidebands(time, vd, KVCO, FREF, 8)[1]
    expected_lower, expected_upper = two_tone_sidebands(beta1, beta2, shift)
    assert lower == pytest.approx(expected_lower, rel=2e-3)
    assert upper == pytest.approx(expected_upper, rel=2e-3)
    # shift 0 puts the upper sideband below the lower one, shift pi the other way about
    assert (upper < lower) == (shift == 0.0)
    assert abs(spur.dbc(lower) - spur.dbc(upper)) > 1.0

    path = tmp_path / "vd.txt"
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.12e")
    values = run_command(path, "--kvco", str(KVCO), "--fref", str(FREF), "--periods", "8")
    assert values["spur_dbc"] == pytest.approx(spur.dbc(max(expected_lower, expected_upper)), abs=0.02)
    assert values["spur_upper_dbc"] == pytest.approx(spur.dbc(expected_upper), abs=0.02)
    assert values["spur_lower_dbc"] == pytest.approx(spur.dbc(expected_lower), abs=0.02)


def test_drift_is_read_from_the_first_and_last_period_means(tmp_path):
    time, vd = record(lambda t: tone(1e-3)(t) + 2e-3 * t / (8 * PERIOD))
    path = tmp_path / "vd.txt"
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.12e")
    values = run_command(path, *ARGS)
    assert values["vd_drift_mv"] == pytest.approx(2.0 * 7 / 8, abs=1e-3)
    time, vd = record(lambda t: tone(1e-3)(t) - 2e-3 * t / (8 * PERIOD))
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.12e")
    assert run_command(path, *ARGS)["vd_drift_mv"] == pytest.approx(-2.0 * 7 / 8, abs=1e-3)


def test_only_the_last_periods_are_read():
    small, large = tone(1e-3), tone(4e-3)
    time, vd = record(lambda t: np.where(t < 4 * PERIOD, large(t), small(t)), periods=12)
    upper = spur.sidebands(time, vd, KVCO, FREF, 8)[1][1]
    beta = KVCO * 1e-3 / FREF
    assert upper == pytest.approx(jv(1, beta) / jv(0, beta), rel=5e-3)


# refused input

def run_command(path, *args):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "spur.py"), str(path), *args],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_fewer_than_one_whole_period_fails():
    time, vd = record(tone(1e-3), periods=1)
    time, vd = time[:-20], vd[:-20]
    with pytest.raises(MeasureError, match="fewer than 1"):
        spur.sidebands(time, vd, KVCO, FREF, 1)


def test_more_periods_than_recorded_fails():
    time, vd = record(tone(1e-3), periods=4)
    with pytest.raises(MeasureError, match="fewer than 8"):
        spur.sidebands(time, vd, KVCO, FREF, 8)


@pytest.mark.parametrize("periods", [0, -3, 2.5])
def test_bad_period_count_fails(periods):
    time, vd = record(tone(1e-3))
    with pytest.raises(MeasureError):
        spur.sidebands(time, vd, KVCO, FREF, periods)


def test_nan_in_the_record_fails():
    time, vd = record(tone(1e-3))
    vd[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spur.sidebands(time, vd, KVCO, FREF, 8)


@pytest.mark.parametrize("gain", [0.0, -40e6, float("nan")])
def test_bad_kvco_fails(gain):
    time, vd = record(tone(1e-3))
    with pytest.raises(MeasureError):
        spur.sidebands(time, vd, gain, FREF, 8)


def test_time_going_back_fails():
    time, vd = record(tone(1e-3))
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError, match="increasing"):
        spur.sidebands(time, vd, KVCO, FREF, 8)


def test_unequal_lengths_fail():
    time, vd = record(tone(1e-3))
    with pytest.raises(MeasureError, match="samples"):
        spur.sidebands(time, vd[:-1], KVCO, FREF, 8)


def failing_command(path, *args):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "spur.py"), str(path), *args],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spur_dbc" not in result.stdout
    return result.stderr


ARGS = ("--kvco", str(KVCO), "--fref", str(FREF), "--periods", "8")


def test_missing_file_fails(tmp_path):
    assert "no such file" in failing_command(tmp_path / "absent.txt", *ARGS)


def test_garbled_file_fails(tmp_path):
    time, vd = record(tone(1e-3))
    path = tmp_path / "vd.txt"
    lines = [f"{t:.12e} {v:.12e}" for t, v in zip(time, vd)]
    lines[30] = "1.2e-10 garbage"
    path.write_text("\n".join(lines) + "\n")
    assert "non-numeric" in failing_command(path, *ARGS)


def test_missing_column_fails(tmp_path):
    time, vd = record(tone(1e-3))
    path = tmp_path / "vd.txt"
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.12e")
    assert "columns" in failing_command(path, *ARGS, "--kvco-cm", "2e6")


def test_nan_in_file_fails(tmp_path):
    time, vd = record(tone(1e-3))
    vd[40] = np.nan
    path = tmp_path / "vd.txt"
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.12e")
    assert "NaN" in failing_command(path, *ARGS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "vd.txt"
    path.write_text("")
    assert "empty" in failing_command(path, *ARGS)
