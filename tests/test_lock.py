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


# count, sign and read-back of the whole deck

COUNT_RELEASE = 12e-9
COUNT_STEP = 4e-12
VDD = 1.2
CODES = {"band": 57, "dp1": 20, "dp2": 6, "dn1": 41, "dn2": 59, "icp": 3, "n31": 0}
C1, C2 = 30e-12, 1.9e-12
GAIN = 500e-6
STEP_AT = COUNT_RELEASE + 2.25 * PERIOD
OPENED = COUNT_RELEASE + 1.75 * PERIOD


def code_text(codes=CODES):
    return ",".join(f"{name}={value}" for name, value in codes.items())


def count_columns(errors=None, offset=0.0, tank_ppm=0.0, divide=None, charge_scale=1.0, split=False):
    """Columns of a count run: reference edges every period, feedback errors as given, the tank at
    tank_ppm from N fref, and the pump's charge scaled from the charge gain against error less offset."""
    time = np.arange(0, COUNT_RELEASE + 14 * PERIOD, COUNT_STEP)
    ref_edges = COUNT_RELEASE + 0.5 * PERIOD + PERIOD * np.arange(-3, 14)
    counted = ref_edges[ref_edges > STEP_AT]
    if errors is None:
        errors = np.full(counted.size, 45e-12)
    errors = np.resize(np.asarray(errors, dtype=float), counted.size)
    frequency = TARGET * (1 + tank_ppm * 1e-6)
    tank = np.sin(2 * np.pi * frequency * (time - 3.3e-12))
    if divide is None:
        fb_edges = np.concatenate((ref_edges[(ref_edges > COUNT_RELEASE) & (ref_edges < STEP_AT)] + 100e-12,
                                   counted + errors))
    else:
        # a working divider on an off-frequency tank: one edge every divide tank cycles
        first = counted[0] + errors[0]
        fb_edges = first + (divide / frequency) * np.arange(-2, counted.size)
        fb_edges = fb_edges[fb_edges > COUNT_RELEASE]

    # charge steps at each counted reference edge, on C1 and C2 alike unless split
    vd = np.full_like(time, -0.3)
    pumped = 2 * GAIN * (errors - offset) * charge_scale
    for edge, charge in zip(counted, pumped):
        vd += np.clip((time - edge) / 100e-12, 0, 1) * charge / (C1 + C2)
    c1d = vd.copy()
    if split:
        # Vd moves while C1 gives back the same charge, as when C2 relaxes toward C1
        vd = -0.3 + 0.02 * np.clip((time - OPENED) / (8 * PERIOD), 0, 1)
        c1d = -0.3 - (vd + 0.3) * C2 / C1
    vcm = 0.47 * VDD
    # rint runs from the start of the deck, ref only once ref_en has risen
    columns = {"time": time, "tank": tank, "ref": square(time, ref_edges, 0.5 * PERIOD),
               "rint": square(time, 0.5e-9 + PERIOD * np.arange(0, 20), 0.5 * PERIOD),
               "fb": square(time, fb_edges, 0.15 * PERIOD),
               "vp": vcm + vd / 2, "vn": vcm - vd / 2, "c1p": vcm + c1d / 2, "c1n": vcm - c1d / 2}
    for name, value in CODES.items():
        for bit, net in enumerate(lock.code_nets(name, lock.CODE_WIDTHS[name])):
            columns[net] = np.full_like(time, VDD * ((value >> bit) & 1))
    rise = lambda at: VDD * np.clip((time - at) / 50e-12, 0, 1)
    columns["tank_en"] = np.full_like(time, VDD)
    columns["pump_en"] = np.full_like(time, VDD)
    for net in ("div_en", "ref_en", "out_en"):
        columns[net] = rise(COUNT_RELEASE - 2 * PERIOD)
    columns["run"] = rise(COUNT_RELEASE - 25e-12)
    columns["preset"] = VDD - rise(OPENED)
    return columns


def write_count(tmp_path, columns):
    names = list(columns)
    path = tmp_path / "count.txt"
    with path.open("w") as stream:
        stream.write(" ".join(name if name in ("time", "tank", "ref", "rint", "c1p", "c1n") else f"v({name})"
                              for name in names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path


def settle_phase(tmp_path, peak=0.6):
    # 30 ps falling to 5 ps, the share moved by cycle 10 set by peak
    cycles = np.arange(60)
    rate = -np.log(1 - peak) / 10
    errors = 5e-12 + 25e-12 * np.exp(-rate * cycles)
    path = tmp_path / "settle.phase"
    np.savetxt(path, np.column_stack([cycles * PERIOD, errors]), fmt="%.6e")
    return path


def count_run(tmp_path, capsys, columns, offset=0.0, codes=None, move_limit=0.35, peak=0.6, step_at=STEP_AT):
    path = write_count(tmp_path, columns)
    return run(capsys, "count", path, "--period", PERIOD, "--target", TARGET, "--vdd", VDD,
               "--offset-ps", offset * 1e12, "--charge-gain-ua", GAIN * 1e6, "--c1", C1, "--c2", C2,
               "--step-at", step_at, "--codes", code_text(codes or CODES),
               "--settle", settle_phase(tmp_path, peak), "--move-limit", move_limit)


def test_count_of_ten_cycles_in_lock(tmp_path, capsys):
    values = count_run(tmp_path, capsys, count_columns())
    assert values["count_min"] == 30 and values["count_max"] == 30
    assert values["count_cycles"] == 10
    assert abs(values["tank_frequency_error_ppm"]) < 1
    assert values["transistor_start_error_ps"] == pytest.approx(45, abs=1)
    assert values["correction_sign"] == 1
    assert values["codes_read"] == 1 and values["enables_read"] == 1
    assert values["band_read"] == 57 and values["dn2_read"] == 59 and values["icp_read"] == 3
    assert values["ref_drift_ps"] < 0.01
    assert values["predicted_move_cycles"] == pytest.approx(45e-12 * TARGET * 0.6, rel=0.02)


@pytest.mark.parametrize("ppm", [10000, -10000])
def test_count_fails_a_tank_off_frequency_behind_a_working_divider(tmp_path, capsys, ppm):
    # the divider still gives one fb edge every 30 tank cycles, which counting between fb edges reads as 30
    values = count_run(tmp_path, capsys, count_columns(tank_ppm=ppm, divide=30), move_limit=1.0)
    assert (values["count_min"], values["count_max"]) != (30, 30)
    assert values["count_max"] == (31 if ppm > 0 else 30)
    assert values["count_min"] == (30 if ppm > 0 else 29)
    assert values["tank_frequency_error_ppm"] == pytest.approx(ppm, rel=0.01)


def test_count_reads_a_small_frequency_error(tmp_path, capsys):
    values = count_run(tmp_path, capsys, count_columns(tank_ppm=300))
    assert values["count_min"] == 30 and values["count_max"] == 30
    assert values["tank_frequency_error_ppm"] == pytest.approx(300, abs=5)
    # 300 ppm of 300 cycles, and the same from the release on
    assert values["tank_phase_move_cycles"] == pytest.approx(0.09, abs=0.002)
    assert values["start_frequency_error_mhz"] == pytest.approx(300e-6 * TARGET / 1e6, abs=0.05)


def test_count_windows_start_between_tank_edges(tmp_path, capsys):
    # a tank edge a hair after each reference edge would flip counts in a window started at the edge
    columns = count_columns()
    shift = (columns["time"] - 0.5e-12)
    columns["tank"] = np.sin(2 * np.pi * TARGET * (shift - (COUNT_RELEASE + 0.5 * PERIOD)))
    values = count_run(tmp_path, capsys, columns)
    assert values["count_min"] == 30 and values["count_max"] == 30


@pytest.mark.parametrize("error, scale, sign", [(60e-12, 1, 1), (-60e-12, 1, 1), (60e-12, -1, -1), (-60e-12, -1, -1)])
def test_correction_sign(tmp_path, capsys, error, scale, sign):
    values = count_run(tmp_path, capsys, count_columns(np.full(11, error), charge_scale=scale), move_limit=1.0)
    assert values["correction_sign"] == sign
    assert values["transistor_mean_error_ps"] == pytest.approx(error * 1e12, abs=1)


def test_sign_near_one_ps_is_judged_against_the_static_offset(tmp_path, capsys):
    # +1 ps of error with the static offset at -14 ps: the pump still raises Vd
    columns = count_columns(np.full(11, 1e-12), offset=-14e-12)
    values = count_run(tmp_path, capsys, columns, offset=-14e-12)
    assert values["correction_sign"] == 1
    assert values["charge_ratio_min"] == pytest.approx(1, rel=0.05)


def test_sign_near_one_ps_without_an_offset_is_refused(tmp_path, capsys):
    with pytest.raises(MeasureError, match="from the static offset"):
        count_run(tmp_path, capsys, count_columns(np.full(11, 1e-12)))


def test_vd_move_without_pump_charge_fails_the_sign(tmp_path, capsys):
    values = count_run(tmp_path, capsys, count_columns(charge_scale=0, split=True))
    assert values["vd_change_mv"] > 10
    assert values["correction_sign"] == 0


@pytest.mark.parametrize("scale", [0.25, 4.0])
def test_sign_needs_the_charge_within_a_factor_of_the_gain(tmp_path, capsys, scale):
    values = count_run(tmp_path, capsys, count_columns(charge_scale=scale))
    assert values["correction_sign"] == 0


def counted_edges():
    edges = COUNT_RELEASE + 0.5 * PERIOD + PERIOD * np.arange(-3, 14)
    return edges[edges > STEP_AT]


@pytest.mark.parametrize("where", [2, 9])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_charge_ratio_picks_the_worst_cycle_in_either_place(tmp_path, capsys, where, factor):
    columns = count_columns()
    vd = np.full_like(columns["time"], -0.3)
    for index, edge in enumerate(counted_edges()[:10]):
        scale = factor if index == where else 1.0
        vd += np.clip((columns["time"] - edge) / 100e-12, 0, 1) * 2 * GAIN * 45e-12 * scale / (C1 + C2)
    vcm = 0.47 * VDD
    for name, value in (("vp", vcm + vd / 2), ("vn", vcm - vd / 2), ("c1p", vcm + vd / 2), ("c1n", vcm - vd / 2)):
        columns[name] = value
    values = count_run(tmp_path, capsys, columns)
    assert values["charge_ratio_max"] == pytest.approx(max(factor, 1), rel=0.02)
    assert values["charge_ratio_min"] == pytest.approx(min(factor, 1), rel=0.02)
    assert values["correction_sign"] == 1


@pytest.mark.parametrize("where", [0, 9])
@pytest.mark.parametrize("slip", [1, -1])
def test_count_sees_one_odd_cycle_in_either_place(tmp_path, capsys, where, slip):
    columns = count_columns()
    edges = counted_edges()
    begin, end = edges[where] + 0.25 * PERIOD, edges[where] + 0.75 * PERIOD
    extra = slip * np.clip((columns["time"] - begin) / (end - begin), 0, 1)
    columns["tank"] = np.sin(2 * np.pi * (TARGET * (columns["time"] - 3.3e-12) + extra))
    values = count_run(tmp_path, capsys, columns)
    assert values["count_min"] == (30 if slip > 0 else 29)
    assert values["count_max"] == (31 if slip > 0 else 30)


def test_wrong_band_code_fails_the_read_back(tmp_path, capsys):
    with pytest.raises(MeasureError, match="band 57 for 56"):
        count_run(tmp_path, capsys, count_columns(), codes={**CODES, "band": 56})


def test_code_changing_while_locked_fails_the_read_back(tmp_path, capsys):
    columns = count_columns()
    columns["dp1_2"] = np.where(columns["time"] > COUNT_RELEASE + 5 * PERIOD, 0.0, columns["dp1_2"])
    with pytest.raises(MeasureError, match="dp1_2 moves"):
        count_run(tmp_path, capsys, columns)


@pytest.mark.parametrize("net", ["div_en", "ref_en", "out_en"])
def test_enable_held_from_the_start_fails(tmp_path, capsys, net):
    columns = count_columns()
    columns[net] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError, match=f"{net} starts at 1"):
        count_run(tmp_path, capsys, columns)


def test_enable_rising_after_the_release_fails(tmp_path, capsys):
    columns = count_columns()
    columns["div_en"] = VDD * np.clip((columns["time"] - COUNT_RELEASE - 0.5e-9) / 50e-12, 0, 1)
    with pytest.raises(MeasureError, match="div_en rises after the release"):
        count_run(tmp_path, capsys, columns)


def test_preset_that_never_opens_fails(tmp_path, capsys):
    columns = count_columns()
    columns["preset"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError, match="preset"):
        count_run(tmp_path, capsys, columns)


def test_start_of_the_deck_is_left_out(tmp_path, capsys):
    # d_cosim's outputs start at zero for a few hundred ps before the logic's levels reach them
    columns = count_columns()
    early = columns["time"] < 0.3e-9
    for net in ("tank_en", "pump_en", "preset"):
        columns[net] = np.where(early, 0.0, columns[net])
    values = count_run(tmp_path, capsys, columns)
    assert values["enables_read"] == 1


def test_tank_enable_dropping_fails(tmp_path, capsys):
    columns = count_columns()
    columns["tank_en"] = np.where(np.abs(columns["time"] - 30e-9) < 1e-9, 0.0, VDD)
    with pytest.raises(MeasureError, match="tank_en"):
        count_run(tmp_path, capsys, columns)


def test_predicted_move_over_the_limit_is_refused(tmp_path, capsys):
    # 60 ps with all of it removed in ten cycles moves the tank 0.44 cycle
    with pytest.raises(MeasureError, match="predicted"):
        count_run(tmp_path, capsys, count_columns(np.full(11, 60e-12)), peak=0.999)


def test_phase_step_before_the_release_is_refused(tmp_path, capsys):
    with pytest.raises(MeasureError, match="before the release"):
        count_run(tmp_path, capsys, count_columns(), step_at=COUNT_RELEASE - 1e-9)


def test_count_needs_eleven_reference_edges(tmp_path, capsys):
    columns = count_columns()
    keep = columns["time"] < COUNT_RELEASE + 10.5 * PERIOD
    with pytest.raises(MeasureError, match="need 11"):
        count_run(tmp_path, capsys, {name: values[keep] for name, values in columns.items()})


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_count_needs_a_release_request(tmp_path, capsys, level):
    columns = count_columns()
    columns["run"] = np.full_like(columns["time"], level)
    with pytest.raises(MeasureError, match="release request"):
        count_run(tmp_path, capsys, columns)


@pytest.mark.parametrize("net", ["c1p", "band3", "preset", "rint"])
def test_count_needs_every_column(tmp_path, capsys, net):
    columns = count_columns()
    del columns[net]
    with pytest.raises(MeasureError, match=f"no column {net}"):
        count_run(tmp_path, capsys, columns)


def test_count_refuses_a_garbled_row(tmp_path, capsys):
    path = write_count(tmp_path, count_columns())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        run(capsys, "count", path, "--period", PERIOD, "--target", TARGET, "--vdd", VDD, "--offset-ps", 0,
            "--charge-gain-ua", GAIN * 1e6, "--c1", C1, "--c2", C2, "--step-at", STEP_AT,
            "--codes", code_text(), "--settle", settle_phase(tmp_path))


def test_count_refuses_a_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        run(capsys, "count", tmp_path / "none.txt", "--period", PERIOD, "--target", TARGET, "--vdd", VDD,
            "--offset-ps", 0, "--charge-gain-ua", GAIN * 1e6, "--c1", C1, "--c2", C2, "--step-at", STEP_AT,
            "--codes", code_text(), "--settle", settle_phase(tmp_path))


@pytest.mark.parametrize("text", ["band=57,dp1=20", "band=128,dp1=20,dp2=6,dn1=41,dn2=59,icp=3,n31=0",
                                  "band=x,dp1=20,dp2=6,dn1=41,dn2=59,icp=3,n31=0"])
def test_codes_must_be_whole(text):
    with pytest.raises(MeasureError):
        lock.parse_codes(text)


# static offset

def test_static_offset_is_the_zero_of_the_net_charge(capsys):
    # net charge -30, +10 and +50 fC at -20, 0 and +20 ps: zero at -5 ps
    values = run(capsys, "offset", "-20e-12,0,20e-12", "10e-15,40e-15,70e-15", "40e-15,30e-15,20e-15")
    assert values["static_offset_ps"] == pytest.approx(-5, abs=0.01)


def test_static_offset_follows_the_sign_of_the_charge(capsys):
    values = run(capsys, "offset", "-20e-12,0,20e-12", "10e-15,20e-15,60e-15", "40e-15,30e-15,20e-15")
    assert values["static_offset_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("up, down", [("10e-15,20e-15,30e-15", "50e-15,45e-15,40e-15"),
                                      ("70e-15,40e-15,10e-15", "20e-15,30e-15,40e-15"),
                                      ("10e-15,x,70e-15", "40e-15,30e-15,20e-15"),
                                      ("10e-15,40e-15", "40e-15,30e-15,20e-15")])
def test_static_offset_refuses_bad_charges(capsys, up, down):
    with pytest.raises(MeasureError):
        run(capsys, "offset", "-20e-12,0,20e-12", up, down)


# lock point corrected for the trapezoidal slow-down

def test_corrected_lock_point_undoes_the_slow_down(tmp_path, capsys):
    step = 1 / (50 * TARGET)
    time = np.arange(0, 40e-9, 0.5e-12)
    vd = -0.6 + 0.6 * np.clip((time - 10e-9) / 30e-9, 0, None)
    true = TARGET + 40e6 * (vd + 0.3)
    read = np.arctan(np.pi * true * step) / (np.pi * step)
    phase = 2 * np.pi * np.cumsum(read) * 0.5e-12
    path = write(tmp_path / "ramp.txt", time, np.sin(phase), vd)
    slow = run(capsys, "lockpoint", path, TARGET, 10e-9, 10)
    fixed = run(capsys, "lockpoint", path, TARGET, 10e-9, 10, step)
    assert fixed["vd_lock"] == pytest.approx(-0.3, abs=2e-3)
    # 1,316 ppm of the target at 40 MHz/V
    assert slow["vd_lock"] - fixed["vd_lock"] == pytest.approx(0.00131 * TARGET / 40e6, rel=0.05)


def test_response_peak_reads_the_share_moved(tmp_path):
    assert lock.response_peak(settle_phase(tmp_path, 0.6), 10) == pytest.approx(0.6, rel=0.01)
    with pytest.raises(MeasureError, match="need 21"):
        path = tmp_path / "short.phase"
        np.savetxt(path, np.column_stack([np.arange(15.0), np.linspace(30e-12, 5e-12, 15)]))
        lock.response_peak(path, 10)
