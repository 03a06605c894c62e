import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import vco_fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from segments import segment_fit  # noqa: E402
from vco_fit import (FitError, band_figures, band_table, centre_at, code_for, dac_code,  # noqa: E402
                     fit_step, fit_trim, step)

# each segment's turn-on against its code, as measured at two codes
TRUE = {
    "n1": {"code": 24, "centre": -0.62, "per_code": -0.044, "amplitude": 6e6, "width": 0.12},
    "p1": {"code": 45, "centre": -0.58, "per_code": 0.030, "amplitude": 7e6, "width": 0.10},
    "n2": {"code": 24, "centre": -0.60, "per_code": -0.043, "amplitude": 6e6, "width": 0.12},
    "p2": {"code": 45, "centre": -0.61, "per_code": 0.031, "amplitude": 7e6, "width": 0.10},
}
SECOND = {"n1": 14, "p1": 55, "n2": 14, "p2": 55}


def synthetic_ramp(centre, amplitude=6e6, width=0.12, slope=1.5e6, offset=7.35e9):
    vd = np.linspace(-0.95, 0.15, 40)
    return vd, offset + slope * (vd + 0.4) + amplitude * step(vd, centre, width)


def synthetic_fits(name):
    line = TRUE[name]
    fits = []
    for code in (line["code"], SECOND[name]):
        vd, freq = synthetic_ramp(centre_at(line, code), line["amplitude"], line["width"])
        fits.append((code, fit_step(vd, freq)))
    return fits


# dac codes

@pytest.mark.parametrize("value", [0, 63, "17", 5.0])
def test_codes_inside_the_dac(value):
    assert dac_code(value) == int(float(value))


@pytest.mark.parametrize("value", [-1, 64, 100, 2.5, "x", None, float("nan")])
def test_codes_outside_the_dac_are_refused(value):
    with pytest.raises(FitError):
        dac_code(value)


# one pair's ramp

def test_step_fit_recovers_a_known_pair_curve():
    vd, freq = synthetic_ramp(-0.47, amplitude=12e6, width=0.1, slope=2e6)
    fit = fit_step(vd, freq)
    assert fit["centre"] == pytest.approx(-0.47, abs=0.002)
    assert fit["amplitude"] == pytest.approx(12e6, rel=0.01)
    assert fit["width"] == pytest.approx(0.1, rel=0.01)
    assert fit["slope"] == pytest.approx(2e6, rel=0.02)
    assert fit["rms"] < 1e-4


def test_step_fit_sees_a_step_on_a_curved_background():
    vd, freq = synthetic_ramp(-0.3, amplitude=8e6, width=0.15, slope=-12e6)
    fit = fit_step(vd, freq + 5e6 * (vd + 0.4) ** 2)
    assert fit["centre"] == pytest.approx(-0.3, abs=0.01)
    assert fit["amplitude"] == pytest.approx(8e6, rel=0.05)
    assert fit["curvature"] == pytest.approx(5e6, rel=0.1)


def test_step_fit_refuses_a_step_outside_the_ramp():
    vd, freq = synthetic_ramp(-1.4, width=0.08)
    with pytest.raises(FitError):
        fit_step(vd, freq)


def test_step_fit_refuses_garbled_ramps():
    vd, freq = synthetic_ramp(-0.4)
    freq[10] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit_step(vd, freq)
    with pytest.raises(FitError):
        fit_step(vd[:20], freq[:30])
    with pytest.raises(FitError, match="misses"):
        vd, freq = synthetic_ramp(-0.4)
        fit_step(vd, freq + 3e6 * np.sin(40 * vd))


# trim

def identical_lines():
    lines = {}
    for name in ("n1", "n2"):
        lines[name] = {"code": 32, "centre": -0.9, "per_code": -0.045, "amplitude": 6e6, "width": 0.1}
    for name in ("p1", "p2"):
        lines[name] = {"code": 32, "centre": -1.0, "per_code": 0.03, "amplitude": 6e6, "width": 0.1}
    return lines


def test_trim_places_identical_pairs_symmetrically():
    lines = identical_lines()
    codes, targets, predicted = fit_trim(lines, (0.0, 0.0))
    assert targets[1] + targets[2] == pytest.approx(-0.8, abs=0.011)
    assert targets[2] - targets[1] > 0.1

    # both segments of a pair aimed at its turn-on point
    for name, code in codes.items():
        assert code == round(32 + (targets[int(name[1])] - lines[name]["centre"]) / lines[name]["per_code"])
    assert predicted < 30


def test_trim_from_fitted_ramps_matches_trim_from_the_true_lines():
    lines = {name: segment_fit(name, synthetic_fits(name)) for name in TRUE}
    fitted, _, _ = fit_trim(lines, (3e6, 0.0))
    true, _, _ = fit_trim(TRUE, (3e6, 0.0))
    for name in true:
        assert abs(fitted[name] - true[name]) <= 1


def test_trim_refuses_a_turn_on_the_dac_cannot_reach():
    # thresholds so high that the n segments would need a code below 0
    lines = identical_lines()
    for name in ("n1", "n2"):
        lines[name]["centre"] = -2.6
    with pytest.raises(FitError, match="outside 0..63"):
        fit_trim(lines, (0.0, 0.0))


def test_trim_keeps_to_turn_on_points_the_dacs_can_reach():
    # the p segments run out of code above about -0.3 V
    lines = identical_lines()
    for name in ("p1", "p2"):
        lines[name]["centre"] = -1.25
    codes, targets, _ = fit_trim(lines, (0.0, 0.0))
    assert max(targets.values()) <= -0.25
    assert all(0 <= code <= 63 for code in codes.values())
    unlimited, _, _ = fit_trim(identical_lines(), (0.0, 0.0))
    assert max(unlimited.values()) <= 63


def test_trim_names_the_reach_of_an_unreachable_turn_on():
    line = {"code": 32, "centre": -0.9, "per_code": -0.045, "amplitude": 6e6, "width": 0.1}
    with pytest.raises(FitError, match="n1 cannot turn on at 0.600 V.*reach is -2.295"):
        code_for(line, 0.6, "n1")


def test_trim_refuses_a_pair_that_cannot_reach_the_central_range():
    # p segments whose highest turn-on is -0.70 V
    lines = identical_lines()
    for name in ("p1", "p2"):
        lines[name]["centre"] = -1.0 - 0.03 * 31 - 0.70 + 1.0
    with pytest.raises(FitError, match="cannot turn on anywhere"):
        fit_trim(lines, (0.0, 0.0))


def test_trim_needs_every_segment():
    lines = identical_lines()
    del lines["p2"]
    with pytest.raises(FitError, match="p2"):
        fit_trim(lines, (0.0, 0.0))


# band edges and figures

def test_band_table_pairs_the_two_edges():
    measured = [(40, -0.8, 7.30e9), (40, 0.0, 7.34e9), (41, 0.0, 7.33e9), (41, -0.8, 7.29e9)]
    assert band_table(measured) == [(40, 7.30e9, 7.34e9), (41, 7.29e9, 7.33e9)]


def test_band_table_refuses_a_missing_edge():
    with pytest.raises(MeasureError, match="lacks"):
        band_table([(40, -0.8, 7.30e9), (40, 0.0, 7.34e9), (41, 0.0, 7.33e9)])


def test_band_figures_on_a_known_bank():
    # bank code up, frequency down 12 MHz a code, fine span 48 MHz
    rows = [(code, 7.85e9 - 12e6 * (code - 20), 7.85e9 - 12e6 * (code - 20) + 48e6)
            for code in range(20, 76)]
    figures = band_figures(rows)
    assert figures["step_max_mhz"] == pytest.approx(12.0)
    assert figures["overlap_pct"] == pytest.approx(75.0)
    assert figures["cover_low_ghz"] == pytest.approx(rows[-1][1] / 1e9)
    assert figures["cover_high_ghz"] == pytest.approx(rows[0][2] / 1e9)


def test_band_figures_find_the_largest_step_in_either_order():
    rows = [(code, 7.85e9 - 12e6 * (code - 20), 7.85e9 - 12e6 * (code - 20) + 48e6)
            for code in range(20, 76)]
    for gap_code in (30, 60):
        shifted = [(c, lo - 9e6, hi - 9e6) if c >= gap_code else (c, lo, hi) for c, lo, hi in rows]
        assert band_figures(shifted)["step_max_mhz"] == pytest.approx(21.0)


def test_window_to_step_ratio():
    assert vco_fit.window_step_ratio(21e6, 14e6) == pytest.approx(1.5)
    assert vco_fit.window_step_ratio(14e6, 21e6) == pytest.approx(2 / 3)
    for span, step_max in ((21e6, 0.0), (-5e6, 14e6)):
        with pytest.raises(MeasureError):
            vco_fit.window_step_ratio(span, step_max)


def test_trapezoidal_correction_inverts_the_rule():
    # trapezoidal steps of h read a tank at (2 / h) atan(w h / 2)
    step_size = 1 / (7.5e9 * 50)
    read = np.arctan(np.pi * 7.5e9 * step_size) / (np.pi * step_size)
    assert read == pytest.approx(7.5e9 * (1 - 1316e-6), rel=2e-5)
    assert vco_fit.trapezoidal(read, step_size) == pytest.approx(7.5e9, rel=1e-12)


def settling_wave(tau, total=24e-9, drop=12e6):
    time = np.arange(0, total, 1 / (7.4e9 * 50))
    freq = 7.45e9 + drop * np.exp(-time / tau)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time))))
    return time, np.sin(phase)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_settle_time_of_a_known_exponential(tau):
    # groups of six cycles 0.805 ns apart see 12 MHz (1 - e^(-0.805 / tau)) e^(-t / tau), under
    # 0.1 MHz at a known time, and the later group ends 0.805 ns after it
    time, signal = settling_wave(tau)
    settled, drifts = vco_fit.settle_time(time, signal, 24e-9, 6, 0.1e6)
    expected = tau * np.log(12e6 * (np.exp(0.805e-9 / tau) - 1) / 0.1e6) + 0.805e-9
    assert expected - 0.6e-9 <= settled <= expected + 0.6e-9
    assert np.all(np.abs(drifts) <= 0.1e6)


def test_settle_time_refuses_a_hold_that_never_settles():
    time, signal = settling_wave(20e-9)
    with pytest.raises(MeasureError, match="still"):
        vco_fit.settle_time(time, signal, 24e-9, 6, 0.1e6)


def test_half_cycles_read_a_short_window():
    time = np.arange(0, 1e-9, 1 / (7.3e9 * 200))
    signal = 0.4 * np.sin(2 * np.pi * 7.3e9 * time + 1.0)
    assert vco_fit.half_cycle_frequency(time, signal, 0.31e-9, 0.61e-9) == pytest.approx(7.3e9, rel=1e-4)
    with pytest.raises(MeasureError, match="half cycles"):
        vco_fit.half_cycle_frequency(time, signal, 0.31e-9, 0.45e-9)


# command line on a synthetic waveform file

def write_waves(path, time, signal, control):
    with open(path, "w") as stream:
        for t, s, c in zip(time, signal, control):
            stream.write(f" {t:.15e} {s:.15e} {t:.15e} {c:.15e}\n")


def test_kvco_command_reads_a_known_slope(tmp_path, capsys):
    # 7.3 GHz plus 80 MHz/V over a Vd ramp from -0.8 to 0 V in 20 ns
    rate = 0.8 / 20e-9
    time = np.arange(0, 20e-9, 1 / (7.4e9 * 50))
    vd = -0.8 + rate * time
    phase = 2 * np.pi * (7.3e9 * time + 80e6 * (-0.8 * time + rate * time ** 2 / 2))
    path = tmp_path / "ramp.txt"
    write_waves(path, time, 0.5 * np.sin(phase), vd)
    assert vco_fit.main(["kvco", str(path), "--start", "0", "--cycles", "5", "--hold", "2e-9",
                         "--period", "6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kvco_mean"]) == pytest.approx(80e6, rel=0.01)
    assert float(printed["kvco_dev_pct"]) < 2
    assert float(printed["window_kvco_ratio"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["window_span_hz"]) == pytest.approx(80e6 * 0.53, rel=0.01)

    # the ramp rises 40 mV a nanosecond, so 80 MHz/V drifts 3.2 MHz a nanosecond, and six cycles
    # near 7.242 GHz are 0.829 ns apart
    assert float(printed["drift_hz"]) == pytest.approx(3.2e15 * 6 / 7.242e9, rel=0.03)


def write_chirp(path, gain, start=7.3e9, first=-0.8, last=0.0, length=20e-9):
    rate = (last - first) / length
    time = np.arange(0, length, 1 / (7.4e9 * 50))
    control = first + rate * time
    phase = 2 * np.pi * (start * time + gain * (first * time + rate * time ** 2 / 2))
    write_waves(path, time, 0.5 * np.sin(phase), control)


def test_kvco_command_refuses_a_falling_ramp(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    write_chirp(path, -30e6)
    assert vco_fit.main(["kvco", str(path), "--start", "0", "--cycles", "5", "--hold", "2e-9"]) != 0
    assert "below zero" in capsys.readouterr().err


def test_kvco_command_reports_a_gain_that_falls_to_zero_in_the_window(tmp_path, capsys):
    # 40 MHz/V falling to zero at -0.14 V, inside the trip window but above the central range
    rate = 0.8 / 20e-9
    time = np.arange(0, 20e-9, 1 / (7.4e9 * 50))
    vd = -0.8 + rate * time
    freq = 7.3e9 + 40e6 * (vd + 0.8) - 40e6 * (vd + 0.8) ** 2 / (2 * 0.66)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time))))
    path = tmp_path / "ramp.txt"
    write_waves(path, time, 0.5 * np.sin(phase), vd)
    assert vco_fit.main(["kvco", str(path), "--start", "0", "--cycles", "5", "--hold", "2e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "window_kvco_ratio" not in printed
    assert float(printed["window_min_hz_per_v"]) < 0
    with pytest.raises(MeasureError, match="not above zero"):
        vco_fit.window_gain_ratio(*vco_fit.ramp_curve(path, 0, 5)[:1],
                                  vco_fit.kvco(*vco_fit.ramp_curve(path, 0, 5)), *vco_fit.TRIPS)


@pytest.mark.parametrize("cm_gain", [6e6, -6e6])
def test_cm_command_reads_a_known_common_mode_gain(tmp_path, capsys, cm_gain):
    # common mode from vdd/2 - 0.1 to vdd/2 + 0.1 V in 8 ns, against 40 MHz/V differential
    path = tmp_path / "cm.txt"
    write_chirp(path, cm_gain, first=0.5, last=0.7, length=8e-9)
    assert vco_fit.main(["cm", str(path), "--start", "0", "--cycles", "5", "--hold", "2e-9",
                         "--diff", "40e6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kvco_cm"]) == pytest.approx(cm_gain, rel=0.02)
    assert float(printed["kvco_cm_pct"]) == pytest.approx(15.0, rel=0.02)


def test_cm_command_refuses_a_differential_gain_of_zero_or_below(tmp_path):
    path = tmp_path / "cm.txt"
    write_chirp(path, 6e6, first=0.5, last=0.7, length=8e-9)
    for diff in ("0", "-40e6"):
        assert vco_fit.main(["cm", str(path), "--start", "0", "--cycles", "5", "--hold", "2e-9",
                             f"--diff={diff}"]) != 0


def test_peak_command_on_known_curves(tmp_path, capsys):
    # trimmed: flat 40 MHz/V; one turn-on point: a 40 MHz logistic step of width 0.2 V, peak 50 MHz/V
    rate = 0.8 / 20e-9
    time = np.arange(0, 20e-9, 1 / (7.4e9 * 50))
    vd = -0.8 + rate * time
    paths = []
    for name, freq in (("trimmed", 7.3e9 + 40e6 * vd),
                       ("single", 7.3e9 + 40e6 * step(vd, -0.4, 0.2))):
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time))))
        paths.append(tmp_path / f"{name}.txt")
        write_waves(paths[-1], time, 0.5 * np.sin(phase), vd)
    assert vco_fit.main(["peak", *map(str, paths), "--start", "0", "--cycles", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kvco_peak_ratio"]) == pytest.approx(0.8, rel=0.03)
    assert vco_fit.main(["peak", *map(str, paths[::-1]), "--start", "0", "--cycles", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kvco_peak_ratio"]) == pytest.approx(1.25, rel=0.03)


def test_kvco_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    path.write_text(" 0.0 0.1 0.0 -0.8\n 1e-12 0.2 1e-12\n")
    assert vco_fit.main(["kvco", str(path), "--start", "0", "--hold", "1e-12"]) != 0
    assert "columns" in capsys.readouterr().err


def test_kvco_command_fails_on_a_missing_file(tmp_path):
    assert vco_fit.main(["kvco", str(tmp_path / "none.txt"), "--start", "0", "--hold", "2e-9"]) != 0


def test_figures_command_on_a_band_table(tmp_path, capsys):
    path = tmp_path / "bands.table"
    path.write_text("".join(f"{code} {7.85e9 - 12e6 * (code - 20)} {7.85e9 - 12e6 * (code - 20) + 48e6}\n"
                            for code in range(20, 76)))
    assert vco_fit.main(["figures", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overlap_pct"]) == pytest.approx(75.0)
    assert float(printed["step_max_mhz"]) == pytest.approx(12.0)


@pytest.mark.parametrize("text", ["20 7.3e9 7.34e9\n21.5 7.29e9 7.33e9\n",
                                  "20 7.3e9 7.34e9\n22 7.29e9 7.33e9\n",
                                  "20 7.3e9 7.34e9\n21 7.29e9\n", ""])
def test_figures_command_fails_on_a_garbled_table(tmp_path, text):
    path = tmp_path / "bands.table"
    path.write_text(text)
    assert vco_fit.main(["figures", str(path)]) != 0


def write_release(tmp_path, tau, step_time=6.3e-9, wait=15e-9, drop=12e6):
    # code 10 steady, then code 9 released at step_time and settling exponentially
    time = np.arange(0, 26e-9, 1 / (7.4e9 * 50))
    after = np.clip(time - step_time, 0, None)
    freq = np.where(time < step_time, 7.40e9, 7.45e9 + drop * np.exp(-after / tau))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time))))
    write_waves(tmp_path / "edges.txt", time, np.sin(phase), np.zeros_like(time))
    start = step_time + wait
    rows = [(10, -0.8, 2e-9, 4e-9), (10, 0.0, 4.3e-9, step_time),
            (9, -0.8, start, start + 2e-9), (9, 0.0, start + 2.3e-9, start + 4.3e-9)]
    (tmp_path / "edges.schedule").write_text("".join(f"{c} {v} {a:.6e} {b:.6e}\n" for c, v, a, b in rows))
    return ["edges", str(tmp_path / "edges.txt"), str(tmp_path / "edges.schedule"), "--step", "1e-15",
            "--period", "6", "--release-wait", f"{wait}", "--drift-limit", "0.1e6"]


def test_edges_command_times_the_settling_after_a_release(tmp_path, capsys):
    assert vco_fit.main(write_release(tmp_path, 2e-9)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 2e-9 * np.log(12e6 * (np.exp(0.805e-9 / 2e-9) - 1) / 0.1e6) + 0.805e-9
    assert expected - 0.4e-9 <= float(printed["release_settled_9"]) <= expected + 0.4e-9
    assert "release_settled_10" not in printed
    assert float(printed["low_9"]) == pytest.approx(7.45e9, rel=2e-5)
    assert float(printed["high_10"]) == pytest.approx(7.40e9, rel=2e-5)


def test_edges_command_names_a_release_that_never_settles(tmp_path, capsys):
    assert vco_fit.main(write_release(tmp_path, 20e-9)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["release_open_9"] == "1"
    assert "release_settled_9" not in printed
