import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import segments  # noqa: E402
from measure import MeasureError  # noqa: E402
from segments import (bracket, capacitance, half_point, large_signal_turn_on, parse_layout, read_sweep,  # noqa: E402
                      segment_fit, segment_reach, settled_swing, step_hz, swing_average, tank_swing,
                      trim_from_sweep, turn_on)
from vco_fit import FitError, step  # noqa: E402

FREQUENCY = 7.3728e9
OMEGA = 2 * np.pi * FREQUENCY

# turn-on against code of each kind, in Vd
LINES = {"n": (20, -0.45, -0.040), "p": (40, -0.35, 0.030)}


def centre(kind, code):
    reference, vd, per_code = LINES[kind]
    return vd + per_code * (code - reference)


def segment_cap(vd, kind, code, size=1.2e-15, width=0.08):
    """A segment that holds size more capacitance below its turn-on than above it."""
    return size * (1 - step(vd, centre(kind, code), width))


def sweep_file(path, layout, vd, caps, reference=10e-15, divider=(0.57, 0.55)):
    """A sweep file as the deck writes it, from capacitances in layout order."""
    rows = []
    for index, point in enumerate(vd):
        row = [FREQUENCY, point, 0.0, -OMEGA * reference]
        for cap in caps:
            row += [-2e-4, -OMEGA * cap[index], 0.0, 0.5 * divider[0], 0.5 * divider[1], 0.0]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(rows) + "\n")
    return path


def known_sweep(kinds="np", codes=(8, 16, 24, 32, 40, 48, 56)):
    vd = np.linspace(-1.9, 1.1, 151)
    background = 200e-15 - 0.1e-15 * vd
    layout = [("parked", None)]
    caps = [background]
    for kind in kinds:
        for code in codes:
            if abs(centre(kind, code) + 0.4) < 0.75:
                layout.append((f"{kind}1", code))
                caps.append(background + segment_cap(vd, kind, code))
    return vd, layout, caps


def flat_nodes(layout, vd, share=0.57):
    return {kind: np.full((len(layout), np.size(vd)), share) for kind in "np"}


def layout_text(layout):
    return ",".join("parked" if name == "parked" else f"{name}={code}" for name, code in layout)


# capacitance from the drive current

def test_capacitance_of_a_known_capacitor():
    assert capacitance(-OMEGA * 10e-15, FREQUENCY) == pytest.approx(10e-15, rel=1e-9)
    assert capacitance(OMEGA * 10e-15, FREQUENCY) == pytest.approx(-10e-15, rel=1e-9)


def test_capacitance_refuses_a_frequency_of_zero():
    with pytest.raises(MeasureError):
        capacitance(-1e-4, 0.0)


def test_sweep_reads_each_instance_and_the_divider(tmp_path):
    vd, layout, caps = known_sweep()
    points, read, divider = read_sweep(sweep_file(tmp_path / "s.txt", layout, vd, caps), layout, FREQUENCY)
    assert np.allclose(points, vd)
    assert np.allclose(read, caps, rtol=1e-8)
    assert divider["n"].shape == divider["p"].shape == (len(layout), vd.size)
    assert np.allclose(divider["n"], 0.57)
    assert np.allclose(divider["p"], 0.55)


@pytest.mark.parametrize("reference", [20e-15, 5e-15, -10e-15])
def test_sweep_refuses_a_reference_off_its_value(tmp_path, reference):
    vd, layout, caps = known_sweep()
    path = sweep_file(tmp_path / "s.txt", layout, vd, caps, reference=reference)
    with pytest.raises(MeasureError, match="reference"):
        read_sweep(path, layout, FREQUENCY)


def test_sweep_refuses_missing_garbled_and_short_files(tmp_path):
    vd, layout, caps = known_sweep()
    with pytest.raises(MeasureError, match="no such file"):
        read_sweep(tmp_path / "none.txt", layout, FREQUENCY)
    path = sweep_file(tmp_path / "s.txt", layout, vd, caps)
    with pytest.raises(MeasureError, match="columns"):
        read_sweep(path, layout[:-1], FREQUENCY)
    lines = path.read_text().splitlines()
    (tmp_path / "g.txt").write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]))
    with pytest.raises(MeasureError):
        read_sweep(tmp_path / "g.txt", layout, FREQUENCY)
    (tmp_path / "short.txt").write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(MeasureError, match="20 points"):
        read_sweep(tmp_path / "short.txt", layout, FREQUENCY)
    with pytest.raises(MeasureError, match="frequency"):
        read_sweep(path, layout, 2 * FREQUENCY)


def test_layout_parsing():
    assert parse_layout("parked,n1=12,p2=40") == [("parked", None), ("n1", 12), ("p2", 40)]
    for text in ("n1=12,p1=40", "parked,parked,n1=3", "parked,x1=3", "parked,n1=64", "parked,n1"):
        with pytest.raises(FitError):
            parse_layout(text)


# swing average

def test_swing_average_keeps_a_straight_line():
    vd = np.linspace(-2, 2, 201)
    points, averaged = swing_average(vd, 3e-15 + 1e-15 * vd, 0.5)
    assert points[0] == pytest.approx(-1.5) and points[-1] == pytest.approx(1.5)
    assert np.allclose(averaged, 3e-15 + 1e-15 * points, rtol=1e-6)


def test_swing_average_of_a_parabola():
    # the mean of (A cos t)^2 weighted by 2 sin^2 t is A^2 / 4
    vd = np.linspace(-3, 3, 601)
    points, averaged = swing_average(vd, vd ** 2, 2.0)
    assert averaged[np.argmin(np.abs(points))] == pytest.approx(1.0, rel=2e-3)


def test_swing_average_without_swing_is_the_small_signal_curve():
    vd = np.linspace(-1, 1, 101)
    cap = segment_cap(vd, "n", 20)
    points, averaged = swing_average(vd, cap, 0.0)
    assert np.allclose(averaged, cap)


def test_swing_widens_a_step_but_keeps_its_centre():
    vd = np.linspace(-2.5, 1.5, 401)
    cap = segment_cap(vd, "n", 20, width=0.05)
    points, averaged = swing_average(vd, cap, 0.6)
    narrow = turn_on(*swing_average(vd, cap, 0.0))
    wide = turn_on(points, averaged)
    assert wide["centre"] == pytest.approx(-0.45, abs=0.01)
    assert narrow["width"] == pytest.approx(0.05, rel=0.02)
    assert wide["width"] > 3 * narrow["width"]


def test_swing_average_refuses_bad_input():
    vd = np.linspace(-1, 1, 41)
    with pytest.raises(MeasureError, match="fewer than 10"):
        swing_average(vd, vd, 0.9)
    with pytest.raises(MeasureError, match="negative"):
        swing_average(vd, vd, -0.1)
    with pytest.raises(MeasureError, match="rising"):
        swing_average(vd[::-1], vd, 0.1)
    with pytest.raises(MeasureError, match="NaN"):
        swing_average(vd, np.where(vd > 0.5, np.nan, vd), 0.1)
    with pytest.raises(MeasureError):
        swing_average(vd, vd[:-1], 0.1)


# turn-on of one segment

@pytest.mark.parametrize("kind,code", [("n", 12), ("n", 26), ("p", 35), ("p", 50)])
def test_turn_on_of_a_known_step(kind, code):
    vd = np.linspace(-1.3, 0.5, 91)
    fit = turn_on(vd, 100e-15 + segment_cap(vd, kind, code))
    assert fit["centre"] == pytest.approx(centre(kind, code), abs=0.003)
    assert fit["amplitude"] == pytest.approx(1.2e-15, rel=0.02)
    assert fit["width"] == pytest.approx(0.08, rel=0.05)


def test_turn_on_refuses_a_rising_capacitance():
    vd = np.linspace(-1.3, 0.5, 91)
    with pytest.raises(FitError, match="falling"):
        turn_on(vd, 1.2e-15 * step(vd, -0.4, 0.08))


def test_turn_on_refuses_a_flat_or_short_sweep():
    vd = np.linspace(-1.3, 0.5, 91)
    with pytest.raises(FitError, match="move"):
        turn_on(vd, np.full(vd.size, 1e-15))
    with pytest.raises(MeasureError):
        turn_on(vd, segment_cap(vd[:-3], "n", 20))


def test_large_signal_turn_on_takes_the_node_swing_at_the_turn_on():
    vd = np.linspace(-2.0, 1.2, 321)
    cap = segment_cap(vd, "n", 20, width=0.05)

    # the switch nodes carry 0.6 of the drive when open and 0.3 when closed
    divider = 0.3 + 0.3 * step(vd, centre("n", 20), 0.05)
    fit = large_signal_turn_on(vd, cap, divider, 0.5)
    assert fit["node_swing"] == pytest.approx(0.225, rel=0.01)
    assert fit["centre"] == pytest.approx(-0.45, abs=0.01)
    wide = turn_on(*swing_average(vd, cap, 0.45))
    assert fit["width"] == pytest.approx(wide["width"], rel=0.01)
    assert fit["width"] > 1.5 * turn_on(vd, cap)["width"]
    with pytest.raises(MeasureError, match="fewer than 10"):
        large_signal_turn_on(vd, cap, divider * 20, 0.5)


@pytest.mark.parametrize("kind,code", [("n", 12), ("p", 50)])
def test_half_point_of_a_known_step(kind, code):
    vd = np.linspace(-1.9, 1.1, 101)
    assert half_point(vd, 50e-15 + segment_cap(vd, kind, code)) == pytest.approx(centre(kind, code), abs=0.002)


def test_half_point_refuses_a_rising_step_or_one_beyond_the_sweep():
    vd = np.linspace(-1.9, 1.1, 101)
    with pytest.raises(FitError, match="falling"):
        half_point(vd, 1.2e-15 * step(vd, -0.4, 0.08))
    with pytest.raises(FitError, match="half way"):
        half_point(vd, 1.2e-15 * (1 - step(vd, 1.3, 0.08)))
    with pytest.raises(MeasureError):
        half_point(vd[:5], vd[:5])


# turn-on against code

def readings(kind, codes):
    return [(code, {"centre": centre(kind, code), "amplitude": 1.2e-15, "width": 0.1}) for code in codes]


def test_segment_line_of_each_kind():
    n = segment_fit("n1", readings("n", (10, 20, 30)))
    p = segment_fit("p2", readings("p", (30, 45)))
    assert n["per_code"] == pytest.approx(-0.040)
    assert p["per_code"] == pytest.approx(0.030)
    assert n["centre"] + 0.040 * (n["code"] - 20) == pytest.approx(-0.45)
    assert n["misfit"] == pytest.approx(0.0, abs=1e-9)


def test_segment_line_refuses_swapped_kinds():
    with pytest.raises(FitError, match="down"):
        segment_fit("n1", readings("p", (30, 45)))
    with pytest.raises(FitError, match="up"):
        segment_fit("p1", readings("n", (10, 20)))


def test_segment_line_needs_two_codes():
    with pytest.raises(FitError, match="1 code"):
        segment_fit("n1", readings("n", (10,)))
    with pytest.raises(FitError, match="only"):
        segment_fit("n1", readings("n", (10, 10)))


def test_segment_line_refuses_a_turn_on_that_does_not_move():
    still = [(code, {"centre": -0.4, "amplitude": 1.2e-15, "width": 0.1}) for code in (10, 20)]
    with pytest.raises(FitError, match="0.00 mV"):
        segment_fit("n1", still)


def test_bracket_takes_the_codes_either_side_of_the_target():
    chosen = bracket(readings("n", (5, 10, 15, 20, 25)), -0.30)
    assert sorted(code for code, _ in chosen) == [15, 20]
    chosen = bracket(readings("p", (30, 40, 50)), 0.5)
    assert sorted(code for code, _ in chosen) == [40, 50]


def test_reach_of_a_bent_segment_comes_from_the_codes_at_its_ends():
    bent = readings("n", (2, 10, 30, 40))
    bent[0] = (2, dict(bent[0][1], centre=bent[0][1]["centre"] - 0.1))
    low, high = segment_reach("n1", bent)
    assert low == pytest.approx(centre("n", 63))
    assert high == pytest.approx(centre("n", 2) - 0.1 + 2 * (centre("n", 2) - 0.1 - centre("n", 10)) / 8)


# trim from a whole sweep

def test_trim_from_a_known_sweep(tmp_path):
    vd, layout, caps = known_sweep()
    points, read, _ = read_sweep(sweep_file(tmp_path / "s.txt", layout, vd, caps), layout, FREQUENCY)
    result = trim_from_sweep(points, read, flat_nodes(layout, vd), layout, 0.0)
    targets = result["targets"]
    assert targets[1] + targets[2] == pytest.approx(-0.8, abs=0.03)
    assert targets[2] - targets[1] > 0.2
    for name, code in result["codes"].items():
        kind = name[0]
        reference, vd0, per_code = LINES[kind]
        assert code == round(reference + (targets[int(name[1])] - vd0) / per_code)

    # the n code falls and the p code rises toward the upper turn-on
    assert result["codes"]["n1"] > result["codes"]["n2"]
    assert result["codes"]["p1"] < result["codes"]["p2"]
    assert result["common"]["n1"] == round(20 + (-0.4 + 0.45) / -0.040)
    assert result["common"]["p1"] == round(40 + (-0.4 + 0.35) / 0.030)
    assert result["predicted"] < 30


def test_trim_refuses_a_sweep_with_n_and_p_swapped(tmp_path):
    vd, layout, caps = known_sweep()
    swapped = [(("p1" if name == "n1" else "n1" if name == "p1" else name), code) for name, code in layout]
    with pytest.raises(FitError):
        trim_from_sweep(vd, caps, flat_nodes(swapped, vd), swapped, 0.0)


def test_trim_refuses_a_kind_that_was_not_swept():
    vd, layout, caps = known_sweep(kinds="n")
    with pytest.raises(FitError, match="not swept"):
        trim_from_sweep(vd, caps, flat_nodes(layout, vd), layout, 0.0)


def test_trim_leaves_out_a_code_whose_turn_on_is_outside_the_sweep():
    vd, layout, caps = known_sweep()
    layout.append(("n1", 2))
    caps.append(caps[0] + 1.2e-15 * (1 - step(vd, 1.08, 0.05)))
    result = trim_from_sweep(vd, caps, flat_nodes(layout, vd), layout, 0.0)
    assert result["outside"] == ["n1=2"]


def test_frequency_step_of_a_capacitance_step():
    # a 1.2 nH coil resonates with 388 fF at 7.3728 GHz, and f moves by half the relative change
    total = 1 / (OMEGA ** 2 * 1.2e-9)
    assert step_hz(0.01 * total, FREQUENCY) == pytest.approx(0.005 * FREQUENCY, rel=1e-9)


# tank swing

def test_tank_swing_is_a_quarter_of_the_differential_peak_to_peak():
    time = np.linspace(0, 4e-9, 4001)
    signal = 1.1 * np.sin(2 * np.pi * 7.4e9 * time)
    assert tank_swing(time, signal, 1e-9, 4e-9) == pytest.approx(0.55, rel=0.01)


def test_tank_swing_needs_whole_cycles():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.sin(2 * np.pi * 7.4e9 * time)
    with pytest.raises(MeasureError, match="cycles"):
        tank_swing(time, signal, 3.8e-9, 4e-9)


def test_swing_is_refused_while_the_amplitude_grows():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.sin(2 * np.pi * 7.4e9 * time)
    assert settled_swing(time, signal, 2e-9, 4e-9) == pytest.approx(0.5, rel=0.01)
    with pytest.raises(MeasureError, match="moved"):
        settled_swing(time, signal * (1 + 0.02e9 * time), 2e-9, 4e-9)


# commands

def test_trim_command_prints_the_codes(tmp_path, capsys):
    vd, layout, caps = known_sweep()
    path = sweep_file(tmp_path / "s.txt", layout, vd, caps)
    assert segments.main(["trim", str(path), "--layout", layout_text(layout), "--frequency", str(FREQUENCY),
                          "--swing", "0.0"]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    for name in ("n1", "p1", "n2", "p2", "common_n1", "turn_on_1", "predicted_dev_pct", "centre_p1_40"):
        assert name in values
    assert float(values["node_swing_n1_16"]) == pytest.approx(0.0)


def test_trim_command_fails_on_a_missing_or_garbled_sweep(tmp_path, capsys):
    vd, layout, caps = known_sweep()
    arguments = ["--layout", layout_text(layout), "--frequency", str(FREQUENCY), "--swing", "0.5"]
    assert segments.main(["trim", str(tmp_path / "none.txt"), *arguments]) == 1
    (tmp_path / "g.txt").write_text("1 2 3\n")
    assert segments.main(["trim", str(tmp_path / "g.txt"), *arguments]) == 1
    assert "segments:" in capsys.readouterr().err


def test_swing_command(tmp_path, capsys):
    time = np.linspace(0, 4e-9, 4001)
    signal = 0.8 * np.sin(2 * np.pi * 7.4e9 * time)
    path = tmp_path / "w.txt"
    path.write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, signal)) + "\n")
    assert segments.main(["swing", str(path), "--start", "2e-9", "--stop", "4e-9"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.4, rel=0.01)
    assert segments.main(["swing", str(tmp_path / "none.txt"), "--start", "2e-9", "--stop", "4e-9"]) == 1
