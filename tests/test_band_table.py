import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from band_table import (TableError, apply, calibrate, calibrated_edges, edge_chains, main,  # noqa: E402
                        read_resonances, read_sweeps, resonance, subset_above, superset_below)
from measure import MeasureError  # noqa: E402

HENRY = 1.2e-9


def tank(freq, capacitance, conductance=2e-3):
    omega = 2 * np.pi * np.asarray(freq)
    return 1.0 / (conductance + 1j * omega * capacitance + 1.0 / (1j * omega * HENRY))


def tank_frequency(capacitance):
    return 1.0 / (2 * np.pi * np.sqrt(HENRY * capacitance))


# resonance

@pytest.mark.parametrize("conductance", [2e-3, -1e-3])
@pytest.mark.parametrize("start", [6.0e9, 6.013e9])
def test_resonance_of_a_tank(conductance, start):
    freq = start + 50e6 * np.arange(73)
    capacitance = 390e-15
    found = resonance(freq, tank(freq, capacitance, conductance))
    assert found == pytest.approx(tank_frequency(capacitance), abs=50e3)


def test_resonance_follows_the_capacitance():
    freq = 6.0e9 + 50e6 * np.arange(73)
    small, large = (resonance(freq, tank(freq, c)) for c in (350e-15, 420e-15))
    assert small > large
    assert small / large == pytest.approx(np.sqrt(420 / 350), rel=1e-5)


def test_resonance_refuses_a_peak_at_the_end():
    freq = 6.0e9 + 50e6 * np.arange(20)
    with pytest.raises(TableError, match="end of the sweep"):
        resonance(freq, tank(freq, 390e-15))


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "zero"])
def test_resonance_refuses_garbled_sweeps(garble):
    freq = 6.0e9 + 50e6 * np.arange(73)
    response = tank(freq, 390e-15)
    if garble == "nan":
        response[10] = np.nan
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "short":
        freq, response = freq[:4], response[:4]
    else:
        response[3] = 0
    with pytest.raises(TableError):
        resonance(freq, response)


def sweep_file(path, entries, start=6.0e9):
    freq = start + 50e6 * np.arange(73)
    with open(path, "w") as stream:
        for vd, code, capacitance in entries:
            for f, z in zip(freq, tank(freq, capacitance)):
                stream.write(f"{f:.12e} {vd:.3f} {code} {z.real:.12e} {z.imag:.12e}\n")
    return path


def test_read_sweeps_keys_each_sweep(tmp_path):
    path = sweep_file(tmp_path / "ac.txt", [(-0.4, 32, 380e-15), (-0.4, 33, 385e-15), (0.0, 32, 370e-15)])
    table = read_sweeps(path)
    assert set(table) == {(-0.4, 32), (-0.4, 33), (0.0, 32)}
    assert table[(-0.4, 32)] == pytest.approx(tank_frequency(380e-15), abs=50e3)
    assert table[(0.0, 32)] > table[(-0.4, 32)] > table[(-0.4, 33)]


def test_read_sweeps_refuses_a_repeated_sweep(tmp_path):
    path = sweep_file(tmp_path / "ac.txt", [(-0.4, 32, 380e-15), (-0.4, 33, 385e-15), (-0.4, 32, 380e-15)])
    with pytest.raises(TableError, match="twice"):
        read_sweeps(path)


def test_read_sweeps_refuses_a_cut_sweep(tmp_path):
    path = sweep_file(tmp_path / "ac.txt", [(-0.4, 32, 380e-15), (-0.4, 33, 385e-15)])
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-30]))
    with pytest.raises(TableError, match="one length"):
        read_sweeps(path)


def test_read_sweeps_refuses_a_garbled_line(tmp_path):
    path = sweep_file(tmp_path / "ac.txt", [(-0.4, 32, 380e-15)])
    with open(path, "a") as stream:
        stream.write("7.0e9 -0.4 32 1.0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_sweeps(path)


def test_read_sweeps_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_sweeps(tmp_path / "none.txt")


def test_read_resonances_refuses_a_fractional_code(tmp_path):
    path = tmp_path / "table"
    path.write_text("-0.4000 32.5 7.5e9\n")
    with pytest.raises(TableError, match="whole number"):
        read_resonances(path)


# calibration

def mapped(ac, offset=2.0e-22, slope=1.03):
    return 1.0 / np.sqrt(offset + slope / np.asarray(ac, dtype=float) ** 2)


def test_calibration_recovers_a_known_map():
    ac = {code: 7.8e9 - 10e6 * code for code in range(0, 100, 3)}
    readings = {code: float(mapped(ac[code])) for code in (30, 90)}
    offset, slope, residuals = calibrate(ac, readings)
    assert offset == pytest.approx(2.0e-22, rel=1e-6)
    assert slope == pytest.approx(1.03, rel=1e-9)
    assert np.max(np.abs(residuals)) < 1.0
    assert float(apply(offset, slope, ac[60])) == pytest.approx(float(mapped(ac[60])), abs=1.0)


def test_calibration_lowers_a_frequency_by_the_offset():
    ac = {10: 7.6e9, 20: 7.4e9}
    readings = {code: freq - 20e6 for code, freq in ac.items()}
    offset, slope, residuals = calibrate(ac, readings)
    assert float(apply(offset, slope, 7.5e9)) == pytest.approx(7.48e9, abs=0.2e6)


def test_calibration_needs_two_codes():
    with pytest.raises(TableError, match="two codes"):
        calibrate({10: 7.6e9, 20: 7.4e9}, {10: 7.58e9})


def test_calibration_needs_a_resonance_for_each_reading():
    with pytest.raises(TableError, match="no .ac resonance"):
        calibrate({10: 7.6e9, 20: 7.4e9}, {10: 7.58e9, 30: 7.2e9})


def test_calibration_refuses_a_falling_map():
    with pytest.raises(TableError, match="slope"):
        calibrate({10: 7.6e9, 20: 7.4e9}, {10: 7.38e9, 20: 7.58e9})


def test_calibration_refuses_a_reading_of_zero():
    with pytest.raises(TableError, match="above zero"):
        calibrate({10: 7.6e9, 20: 7.4e9}, {10: 0.0, 20: 7.38e9})


# band edges

def resonance_table(first, last):
    return {code: 7.92e9 - 12e6 * code for code in range(first, last + 1)}


def edge_readings(table, codes, shifts=None):
    shifts = shifts or {}
    return {code: (float(mapped(table[code], offset=2.6e-22)) + shifts.get(code, 0.0),
                   float(mapped(table[code], offset=1.6e-22, slope=1.02))) for code in codes}


def test_calibrated_edges_predict_every_code():
    table = resonance_table(20, 80)
    readings = edge_readings(table, [20, 59, 60, 61, 80])
    rows, rms, gap = calibrated_edges(table, readings, [59, 60, 61], 20, 80)
    assert [row[0] for row in rows] == list(range(20, 81))
    assert rows[30][1] == pytest.approx(float(mapped(table[50], offset=2.6e-22)), abs=1.0)
    assert rows[30][2] == pytest.approx(float(mapped(table[50], offset=1.6e-22, slope=1.02)), abs=1.0)
    assert rows[30][2] - rows[30][1] == pytest.approx(53.3e6, abs=0.1e6)
    assert rms < 1.0
    assert gap < 1.0


@pytest.mark.parametrize("shifts, worst", [({59: 0.3e6, 61: 1.2e6}, 1.2e6), ({59: 1.2e6, 61: 0.3e6}, 1.2e6)])
def test_calibrated_edges_report_the_worst_held_out_gap(shifts, worst):
    table = resonance_table(20, 80)
    readings = edge_readings(table, [20, 59, 60, 61, 80], shifts)
    _, _, gap = calibrated_edges(table, readings, [59, 60, 61], 20, 80)
    assert gap == pytest.approx(worst, abs=1.0)


def test_calibrated_edges_need_a_held_out_code():
    table = resonance_table(20, 80)
    with pytest.raises(TableError, match="held-out"):
        calibrated_edges(table, edge_readings(table, [20, 80]), [], 20, 80)


def test_calibrated_edges_need_the_held_out_readings():
    table = resonance_table(20, 80)
    with pytest.raises(TableError, match="not read"):
        calibrated_edges(table, edge_readings(table, [20, 60, 80]), [59, 60], 20, 80)


def test_calibrated_edges_need_every_resonance():
    table = resonance_table(20, 80)
    del table[44]
    with pytest.raises(TableError, match="44"):
        calibrated_edges(table, edge_readings(table, [20, 60, 80]), [60], 20, 80)


def test_edges_command_refuses_a_miss_over_the_bound(tmp_path, capsys):
    table = resonance_table(20, 80)
    resonances = tmp_path / "resonances"
    resonances.write_text("".join(f"{vd:+.4f} {code} {f:.9e}\n" for vd in (-0.4, 0.0) for code, f in table.items()))
    read = tmp_path / "read"
    readings = edge_readings(table, [20, 59, 60, 61, 80], {60: 1.5e6})
    read.write_text("".join(f"{code} {low:.9e} {high:.9e}\n" for code, (low, high) in readings.items()))
    out = tmp_path / "out"
    arguments = ["edges", str(read), "--table", str(resonances), "--first", "20", "--last", "80",
                 "--held-out", "59,60,61", "--out", str(out)]
    assert main(arguments) == 1
    assert "misses a held-out band edge by 1.500 MHz" in capsys.readouterr().err
    assert main(arguments + ["--limit", "2"]) == 0
    assert "edge_fit_error_mhz = 1.5000" in capsys.readouterr().out
    assert len(out.read_text().splitlines()) == 61


# chains

def test_superset_and_subset_inside_a_range():
    assert superset_below(61, 80) == 63
    assert superset_below(60, 127) == 127
    assert superset_below(61, 127) == 127
    assert superset_below(33, 80) == 33 | 2 | 4 | 8 | 16
    assert subset_above(59, 20) == 24
    assert subset_above(59, 0) == 0
    assert subset_above(60, 40) == 40


def test_edge_chains_split_where_a_bit_goes_off():
    # 59 to 60 switches bits 0, 1 and 3 off, 60 to 61 only adds bit 0
    assert edge_chains(20, 80, [59, 60, 61]) == [[24, 59], [60, 61, 63]]
    # 62 to 63 adds bit 0, 63 to 64 switches five bits off
    assert edge_chains(20, 100, [62, 63, 64]) == [[20, 62, 63], [64, 100]]


def test_edge_chains_read_a_far_end_first():
    # the subset of 73 in range is 64, more than a third of 40 to 100 above 40
    assert edge_chains(40, 100, [73, 74, 75]) == [[40], [64, 73], [74, 75, 95]]
    # the superset of 62 up to 100 is 63, more than a third of 21 to 100 below 100
    assert edge_chains(21, 100, [60, 61, 62]) == [[100], [24, 60, 61], [62, 63]]


def test_edge_chains_read_both_ends_where_the_held_out_codes_reach_no_further():
    # 63 keeps no superset up to 65, and the subset 60 of 61 calibrates the low end
    assert edge_chains(59, 65, [61, 62, 63]) == [[65], [60, 61], [62, 63]]
    # a superset of 63 would need bit 6, beyond 80
    assert edge_chains(26, 80, [61, 62, 63]) == [[80], [28, 61], [62, 63]]


def test_edge_chains_refuse_held_out_codes_outside():
    with pytest.raises(TableError, match="not inside"):
        edge_chains(20, 60, [59, 60, 61])


# run kind from the run folder

ROOT = Path(__file__).resolve().parents[1]


def temperature_end(folder, tmp_path):
    path = tmp_path / "case.tcl"
    path.write_text(f"source {ROOT}/bench/sim.tcl\nsource {ROOT}/bench/vco.tcl\n"
                    f"puts [vco::temperature_end {{{folder}}}]\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("folder, end", [
    ("build/signoff/spec/vco/ff_cold_temp_-40", "1"),
    ("build/signoff/spec/vco/ss_hot_temp_125", "1"),
    ("build/signoff/spec/vco/tt_temp_125.0", "1"),
    ("build/signoff/spec/vco/ff_cold", "0"),
    ("build/signoff/spec/vco/tt_sample_1", "0"),
    ("build/signoff/spec/vco/tt_band_64.0", "0"),
    ("build/signoff/spec/vco/tt_temp_x", "0"),
])
def test_a_temperature_end_is_told_by_its_folder(folder, end, tmp_path):
    assert temperature_end(folder, tmp_path) == end
