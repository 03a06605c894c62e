import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import vco_fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from vco_fit import (FitError, band_figures, band_table, centre_at, code_for, dac_code,  # noqa: E402
                     fit_step, fit_trim, segment_line, step)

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


def test_segment_line_through_two_codes():
    line = segment_line(*synthetic_fits("n1"))
    assert line["centre"] == pytest.approx(-0.62, abs=0.002)
    assert line["per_code"] == pytest.approx(-0.044, rel=0.01)
    assert code_for(line, -0.4) == 19
    assert code_for(line, -0.62) == 24
    assert centre_at(line, 19) == pytest.approx(-0.40, abs=0.003)


def test_segment_line_needs_two_codes_that_move_the_turn_on():
    (code, fit), _ = synthetic_fits("p1")
    with pytest.raises(FitError, match="only"):
        segment_line((code, fit), (code, fit))
    with pytest.raises(FitError, match="only"):
        segment_line((code, fit), (code + 10, fit))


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
    lines = {name: segment_line(*synthetic_fits(name)) for name in TRUE}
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
    assert vco_fit.main(["kvco", str(path), "--start", "0", "--cycles", "5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kvco_mean"]) == pytest.approx(80e6, rel=0.01)
    assert float(printed["kvco_dev_pct"]) < 2


def test_kvco_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    path.write_text(" 0.0 0.1 0.0 -0.8\n 1e-12 0.2 1e-12\n")
    assert vco_fit.main(["kvco", str(path), "--start", "0"]) != 0
    assert "columns" in capsys.readouterr().err


def test_kvco_command_fails_on_a_missing_file(tmp_path):
    assert vco_fit.main(["kvco", str(tmp_path / "none.txt"), "--start", "0"]) != 0


def write_fit_transient(path, centres, hold=2e-9, sweep=15e-9):
    # vn sweeps the n segment, then vp the p segment, as the bench does
    time = np.arange(0, hold + 2 * sweep, 1 / (7.4e9 * 50))
    vd_n = np.interp(time, [0, hold, hold + sweep], [-0.95, -0.95, 0.15])
    vd_p = np.interp(time, [0, hold + sweep, hold + 2 * sweep], [-0.95, -0.95, 0.15])
    freq = 7.3e9 + 1.5e6 * (vd_n + vd_p)
    for control, (centre, amplitude, width) in zip((vd_n, vd_p), centres):
        freq = freq + amplitude * step(control, centre, width)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(time))))
    with open(path, "w") as stream:
        for t, s, n, p in zip(time, 0.5 * np.sin(phase), vd_n, vd_p):
            stream.write(f" {t:.15e} {s:.15e} {t:.15e} {n:.15e} {t:.15e} {p:.15e}\n")


def test_trim_command_finds_the_trim_of_known_segments(tmp_path, capsys):
    arguments = []
    for pair in (1, 2):
        n, p = TRUE[f"n{pair}"], TRUE[f"p{pair}"]
        for codes in ((n["code"], p["code"]), (SECOND[f"n{pair}"], SECOND[f"p{pair}"])):
            path = tmp_path / f"fit_{pair}_{codes[0]}.txt"
            write_fit_transient(path, [(centre_at(n, codes[0]), n["amplitude"], n["width"]),
                                       (centre_at(p, codes[1]), p["amplitude"], p["width"])])
            arguments += ["--ramp", f"{path}@n{pair}={codes[0]},p{pair}={codes[1]}"]
    status = vco_fit.main(["trim", *arguments, "--cycles", "5",
                           "--n-window", "2.5e-9,17e-9", "--p-window", "17.3e-9,32e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    true, _, _ = fit_trim(TRUE, (3e6, 0.0))
    for name, code in true.items():
        assert abs(int(printed[name]) - code) <= 1
    assert float(printed["n1_volts_per_code"]) == pytest.approx(-0.044, rel=0.05)
    assert float(printed["p2_volts_per_code"]) == pytest.approx(0.031, rel=0.05)


def test_trim_command_refuses_a_ramp_without_its_pair(tmp_path):
    assert vco_fit.main(["trim", "--ramp", f"{tmp_path / 'x.txt'}@n1=3,p2=4",
                         "--n-window", "0,1", "--p-window", "1,2"]) != 0


@pytest.mark.parametrize("spec", ["@n1=64,p1=3", "@n1=-1,p1=3", "@n1=2.5,p1=3", "n1=3,p1=3"])
def test_trim_command_refuses_codes_outside_the_dac(tmp_path, spec):
    path = tmp_path / "fit.txt"
    write_fit_transient(path, [(-0.5, 6e6, 0.1), (-0.5, 6e6, 0.1)])
    assert vco_fit.main(["trim", "--ramp", f"{path}{spec}",
                         "--n-window", "2.5e-9,17e-9", "--p-window", "17.3e-9,32e-9"]) != 0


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
