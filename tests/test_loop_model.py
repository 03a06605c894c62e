import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / model.REFERENCE_HZ

# second-order loop solved by hand: fn = 1 MHz, N = 30, C1 = 15 pF, 200 uA each way
OMEGA = 2 * math.pi * 1e6
N = 30
C1 = 15e-12
ICP = 200e-6
KVCO = OMEGA ** 2 * N * C1 / (2 * ICP)


def second_order(damping, c2=0.0):
    return {"r": 2 * damping / (C1 * OMEGA), "c1": C1, "c2": c2}


# bandwidth and phase margin

def test_bandwidth_of_second_order_loop():
    # damping 1/sqrt(2): w3dB = wn sqrt(2 + sqrt(5))
    width = model.bandwidth(KVCO, ICP, N, second_order(1 / math.sqrt(2)), fref=None)
    assert width == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=2e-3)


def test_phase_margin_of_second_order_loop():
    # |G| = 1 where x^4 = 1 + 2 x^2, so x^2 = 1 + sqrt(2) and the margin is atan(sqrt(2) x)
    margin = model.phase_margin(KVCO, ICP, N, second_order(1 / math.sqrt(2)), fref=None)
    expected = math.degrees(math.atan(math.sqrt(2) * math.sqrt(1 + math.sqrt(2))))
    assert margin == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("damping", [0.5, 1.0])
def test_second_order_loop_at_other_dampings(damping):
    # w3dB = wn sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1)); |G| = 1 at x^2 = 2z^2 + sqrt(4z^4 + 1), margin atan(2 z x)
    filt = second_order(damping)
    width = model.bandwidth(KVCO, ICP, N, filt, fref=None)
    base = 1 + 2 * damping ** 2
    assert width == pytest.approx(1e6 * math.sqrt(base + math.sqrt(base ** 2 + 1)), rel=2e-3)
    x = math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = model.phase_margin(KVCO, ICP, N, filt, fref=None)
    assert margin == pytest.approx(math.degrees(math.atan(2 * damping * x)), abs=0.1)


def third_order_margin(kvco, icp, n, filt, fref):
    """Crossover and margin of 2 Icp KVCO Z / (N s) with Z's zero and pole, from the cubic in w^2."""
    r, c1, c2 = filt["r"], filt["c1"], filt["c2"]
    zero, pole = r * c1, r * c1 * c2 / (c1 + c2)
    gain = 2 * icp * kvco / (n * (c1 + c2))
    roots = np.roots([pole ** 2, 1.0, -(gain * zero) ** 2, -gain ** 2])
    square = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    omega = math.sqrt(square)
    margin = math.atan(omega * zero) - math.atan(omega * pole) - omega / (2 * fref)
    return omega / (2 * math.pi), math.degrees(margin)


@pytest.mark.parametrize("kvco, icp", [(33e6, 230e-6), (16.5e6, 230e-6), (33e6, 460e-6)])
def test_margin_with_ripple_capacitor_and_sampling(kvco, icp):
    filt = {"r": 11.5e3, "c1": 30e-12, "c2": 1.9e-12}
    unity, margin = third_order_margin(kvco, icp, 30, filt, model.REFERENCE_HZ)
    assert model.crossover(kvco, icp, 30, filt) == pytest.approx(unity, rel=2e-3)
    assert model.phase_margin(kvco, icp, 30, filt) == pytest.approx(margin, abs=0.1)


def test_ripple_capacitor_and_sampling_cost_margin():
    filt = second_order(1 / math.sqrt(2))
    with_c2 = model.phase_margin(KVCO, ICP, N, dict(filt, c2=C1 / 16), fref=None)
    sampled = model.phase_margin(KVCO, ICP, N, dict(filt, c2=C1 / 16))
    unity = model.crossover(KVCO, ICP, N, dict(filt, c2=C1 / 16))
    assert with_c2 - sampled == pytest.approx(math.degrees(math.pi * unity * PERIOD), abs=0.05)


@pytest.mark.parametrize("kvco, icp, n", [(-33e6, 230e-6, 30), (33e6, 0.0, 30), (33e6, 230e-6, 0)])
def test_refuses_a_loop_without_gain(kvco, icp, n):
    with pytest.raises(model.ModelError):
        model.bandwidth(kvco, icp, n, {"r": 23e3, "c1": 15e-12, "c2": 0.95e-12})


# pump code

def test_code_from_geometric_mean():
    # 8200 / sqrt(30 * 40) = 236.7 uA, nearest 160 * 1.12^3 = 224.8 uA on a log scale
    assert model.pump_code(30e6, 40e6) == (3, pytest.approx(224.8e-6, rel=1e-3))
    assert model.pump_code(40e6, 30e6)[0] == 3


def test_code_aims_at_the_centre_of_the_bandwidth_row():
    # 8200 / 33 = 248.5 uA takes code 4 (251.8 uA); the old 7,600 aim would have taken code 3
    assert model.GAIN_PRODUCT == 8200.0
    assert model.pump_code(33e6, 33e6)[0] == 4


def test_code_rounds_on_a_log_scale():
    # 8200 / 34.44 = 238.1 uA lies above the geometric mean of codes 3 and 4 (237.9 uA)
    # but below their arithmetic mean (238.3 uA)
    assert model.pump_code(34.44e6, 34.44e6)[0] == 4
    assert model.pump_code(34.60e6, 34.60e6)[0] == 3


def test_code_follows_gain_down():
    assert model.pump_code(20e6, 24e6)[0] == 7
    assert model.pump_code(50e6, 60e6)[0] == 0
    assert model.pump_code(30e6, 30e6)[0] > model.pump_code(40e6, 40e6)[0]


def test_code_refuses_negative_gain():
    with pytest.raises(model.ModelError):
        model.pump_code(-30e6, 40e6)


# time response

def test_step_response_of_critically_damped_loop():
    # e(t) = e0 (1 - wn t) exp(-wn t), with a small C2 standing in for none
    times, errors = model.step_response(KVCO, ICP, N, second_order(1.0, C1 / 200), 30e-12, 2e-6)
    expected = 30e-12 * (1 - OMEGA * times) * np.exp(-OMEGA * times)
    assert np.max(np.abs(errors - expected)) < 0.05 * 30e-12
    assert errors[0] == pytest.approx(30e-12, abs=0.2e-12)


def test_step_response_sign_follows_the_step():
    times, early = model.step_response(KVCO, ICP, N, second_order(1.0, C1 / 200), -30e-12, 1e-6)
    _, late = model.step_response(KVCO, ICP, N, second_order(1.0, C1 / 200), 30e-12, 1e-6)
    assert early[0] < 0 < late[0]
    assert np.allclose(early, -late, atol=0.05 * 30e-12)


def test_run_length_of_critically_damped_loop():
    # at 0.8 of the gain, e = 37 ps times the continuous response; last time |e| >= 1 ps, plus ten cycles
    from scipy import signal
    filt = second_order(1.0, C1 / 200)
    length, residual = model.run_length(KVCO, ICP, N, filt)
    wn = OMEGA * math.sqrt(0.8)
    damping = math.sqrt(0.8)
    times = np.linspace(0, 5e-6, 50001)
    _, response = signal.step(([1, 0, 0], [1, 2 * damping * wn, wn ** 2]), T=times)
    outside = np.flatnonzero(np.abs(37e-12 * response) >= 1e-12)
    expected = times[outside[-1]] + 10 * PERIOD
    assert length == pytest.approx(expected, rel=0.05)
    assert residual < 1e-12


def test_run_length_grows_as_the_loop_slows():
    filt = {"r": 23e3, "c1": 15e-12, "c2": 0.95e-12}
    fast, _ = model.run_length(44e6, 230e-6, 30, filt)
    slow, _ = model.run_length(22e6, 230e-6, 30, filt)
    assert slow > 1.3 * fast


# comparison with a transient

def write_edges(path, ref, fb, vdd=1.2, lines=None):
    time = np.sort(np.concatenate([ref, ref + PERIOD / 2, fb, fb + PERIOD / 2, ref - 1e-12, fb - 1e-12]))
    time = np.unique(np.concatenate([time, [0.0]]))

    def wave(edges):
        phase = np.zeros_like(time)
        for edge in edges:
            phase[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
        return phase

    rows = np.column_stack([time, wave(ref), wave(fb)])
    with open(path, "w") as stream:
        for row in rows:
            stream.write(f"{row[0]:.15e} {row[1]:.6e} {row[2]:.6e}\n")
        for line in lines or []:
            stream.write(line + "\n")
    return path


def transient(kvco, offset=-7e-12, step=37e-12, cycles=240):
    filt = {"r": 23e3, "c1": 15e-12, "c2": 0.95e-12}
    times, errors = model.step_response(kvco, 230e-6, 30, filt, step, cycles * PERIOD)
    ref = 10e-9 + np.arange(errors.size) * PERIOD
    return ref, ref + errors + offset, filt


def test_compare_agrees_with_itself():
    ref, fb, filt = transient(33e6)
    assert model.compare(ref, fb, PERIOD, 33e6, 230e-6, 30, filt) < 2


def test_compare_sees_a_loop_half_as_fast():
    ref, fb, filt = transient(16.5e6)
    assert model.compare(ref, fb, PERIOD, 33e6, 230e-6, 30, filt) > 20


def test_compare_reads_an_edges_file(tmp_path):
    ref, fb, filt = transient(33e6)
    found_ref, found_fb = model.read_edges(write_edges(tmp_path / "settle.txt", ref, fb))
    assert found_ref.size == ref.size
    assert np.allclose(found_fb - fb, -0.5e-12, atol=0.3e-12)


def test_garbled_edges_file_fails(tmp_path):
    ref, fb, _ = transient(33e6)
    path = write_edges(tmp_path / "settle.txt", ref, fb, lines=["1.0e-6 0.0 garbled"])
    with pytest.raises(MeasureError):
        model.read_edges(path)


def test_missing_edges_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_edges(tmp_path / "none.txt")


# filter from the netlist

def test_filter_of_the_committed_netlist():
    # ngspice .op and .ac of the kit's rppd and cap_cmim at typ, 27 C: 11529 ohm, 7.509 + 1.9035 pF
    filt = model.read_filter(ROOT / "circuits" / "filter.spice")
    assert filt["r"] == pytest.approx(11529, rel=1e-3)
    assert filt["c1"] == pytest.approx(4 * 7.509e-12, rel=1e-3)
    assert filt["c2"] == pytest.approx(1.9035e-12, rel=1e-3)


def test_filter_at_the_slow_corner():
    # the same deck at res_wcs, cap_wcs and 125 C gave 12926 ohm and 8.262 + 2.094 pF
    filt = model.read_filter(ROOT / "circuits" / "filter.spice", {"res": "wcs", "cap": "wcs", "temp": 125})
    assert filt["r"] == pytest.approx(12926, rel=1e-3)
    assert filt["c2"] == pytest.approx(2.094e-12, rel=2e-3)


def test_filter_resistor_drawn_in_two_pieces(tmp_path):
    path = tmp_path / "filter.spice"
    path.write_text(".subckt filter vp vn vss\n"
                    "xra vp mid vss rppd w=1u l=44.6u b=0 m=1\nxrb mid c1p vss rppd w=1u l=44.6u b=0 m=1\n"
                    "xc1 c1p vss cap_cmim w=70.7u l=70.7u m=2\nxc2 vp vss cap_cmim w=25.15u\n+ l=25.15u m=1\n"
                    "xrn vn c1n vss rppd w=1u l=89.2u b=0 m=1\n"
                    "xc1n c1n vss cap_cmim w=70.7u l=70.7u m=2\nxc2n vn vss cap_cmim w=25.15u l=25.15u m=1\n"
                    ".ends filter\n")
    filt = model.read_filter(path)
    assert filt["r"] == pytest.approx(22987 + 35, rel=1e-3)
    assert filt["c1"] == pytest.approx(2 * 7.509e-12, rel=1e-3)


@pytest.mark.parametrize("ports", ["vp vn vss", "vp vn c1p c1n vss"])
def test_filter_with_or_without_c1_ports(tmp_path, ports):
    path = tmp_path / "filter.spice"
    path.write_text(f".subckt filter {ports}\n"
                    "xrp vp c1p vss rppd w=1u l=44.6u b=0 m=1\nxc1p c1p vss cap_cmim w=70.7u l=70.7u m=2\n"
                    "xc2p vp vss cap_cmim w=25.15u l=25.15u m=1\n"
                    "xrn vn c1n vss rppd w=1u l=89.2u b=0 m=1\nxc1n c1n vss cap_cmim w=70.7u l=70.7u m=4\n"
                    "xc2n vn vss cap_cmim w=25.15u l=25.15u m=1\n.ends filter\n")
    filt = model.read_filter(path)
    assert filt["r"] == pytest.approx(1.5 * 11511, rel=2e-3)
    assert filt["c1"] == pytest.approx(3 * 7.509e-12, rel=1e-3)


def test_filter_with_four_ports_fails(tmp_path):
    path = (ROOT / "circuits" / "filter.spice").read_text()
    path = re.sub(r"(?m)^\.subckt filter .*$", ".subckt filter vp vn c1p vss", path)
    (tmp_path / "filter.spice").write_text(path)
    with pytest.raises(model.ModelError):
        model.read_filter(tmp_path / "filter.spice")


def test_netlist_without_a_filter_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pump up dn vp vn vss\n.ends pump\n")
    with pytest.raises(model.ModelError):
        model.read_filter(path)


def test_filter_without_c1_fails(tmp_path):
    path = tmp_path / "filter.spice"
    path.write_text(".subckt filter vp vn vss\nxc2 vp vss cap_cmim w=25u l=25u\nxc2n vn vss cap_cmim w=25u l=25u\n"
                    ".ends filter\n")
    with pytest.raises(model.ModelError):
        model.read_filter(path)


def test_filter_with_a_foreign_device_fails(tmp_path):
    path = (ROOT / "circuits" / "filter.spice").read_text().replace("xc2n vn vss cap_cmim", "cc2n vn vss 1p ;")
    (tmp_path / "filter.spice").write_text(path)
    with pytest.raises(model.ModelError):
        model.read_filter(tmp_path / "filter.spice")


def test_corner_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_bcs\n.temp -40\n")
    assert model.read_corner(header) == {"res": "wcs", "cap": "bcs", "temp": -40.0}
    header.write_text(".lib /kit/cornerRES.lib res_typ\n.temp 27\n")
    with pytest.raises(model.ModelError):
        model.read_corner(header)


# ramps and parameters

def ramp_file(path, slope, curvature=0.0, start=-0.8, stop=0.0, freq=7.3728e9, length=20e-9):
    step = 1 / (8.5e9 * 50)
    time = np.arange(0, length, step)
    vd = start + (stop - start) * time / length
    rate = freq + slope * (vd + 0.4) + curvature * (vd + 0.4) ** 2
    phase = 2 * np.pi * np.cumsum(rate) * step
    with open(path, "w") as stream:
        for t, value, control in zip(time, np.sin(phase), vd):
            stream.write(f"{t:.15e} {value:.9e} {t:.15e} {control:.9e}\n")
    return path


def test_window_gains_of_a_rising_slope(tmp_path):
    grid, freq = model.ramp_curve(ramp_file(tmp_path / "r.txt", 35e6, 20e6), 0.0, 1 / (8.5e9 * 50))
    gains = model.window_gains(grid, freq, trips=(-0.70, -0.12))
    # slope 35 + 40 (vd + 0.4) MHz/V: 23 at -0.70 and 46.2 at -0.12
    assert gains["kvco_lo_edge"] == pytest.approx(23e6, rel=0.03)
    assert gains["kvco_hi_edge"] == pytest.approx(46.2e6, rel=0.03)
    assert gains["kvco_low"] == pytest.approx(gains["kvco_lo_edge"], rel=1e-6)
    assert gains["kvco_high"] == pytest.approx(gains["kvco_hi_edge"], rel=1e-6)


def test_window_gains_of_a_falling_slope(tmp_path):
    grid, freq = model.ramp_curve(ramp_file(tmp_path / "r.txt", 35e6, -20e6), 0.0, 1 / (8.5e9 * 50))
    gains = model.window_gains(grid, freq, trips=(-0.70, -0.12))
    assert gains["kvco_low"] == pytest.approx(gains["kvco_hi_edge"], rel=1e-6)
    assert gains["kvco_high"] == pytest.approx(gains["kvco_lo_edge"], rel=1e-6)
    assert gains["kvco_high"] == pytest.approx(47e6, rel=0.03)


def test_oscillator_refuses_a_falling_curve():
    with pytest.raises(model.ModelError):
        model.Oscillator({27: ([-0.8, -0.4, 0.0], [7.4e9, 7.38e9, 7.37e9])})


def test_oscillator_between_temperatures():
    osc = model.Oscillator({-40: ([-1, 0, 1], [7.0e9, 7.1e9, 7.2e9]), 27: ([-1, 0, 1], [6.9e9, 7.0e9, 7.1e9]),
                            125: ([-1, 0, 1], [6.7e9, 6.8e9, 6.9e9])}, band_step_hz=10e6)
    assert osc.frequency(0.0, 27) == pytest.approx(7.0e9)
    assert osc.frequency(0.5, -40, band=2) == pytest.approx(7.15e9 - 20e6)
    assert osc.lock_vd(7.05e9, 27) == pytest.approx(0.5, abs=1e-6)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("temp 27\nicp_30 2.3e-4\n")
    params = model.read_params(path)
    with pytest.raises(model.ModelError):
        model._param(params, "reset_s")
    path.write_text("temp 27 C\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "none.params")


# command line

def test_code_command(capsys):
    model.main(["code", "--kvco-low", "33e6", "--kvco-high", "33e6"])
    out = capsys.readouterr().out
    assert "icp_code = 4" in out
    assert "icp_ua = 251.76" in out


def test_runlength_command_needs_a_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main(["runlength", "--kvco", "33e6", "--icp", "230e-6", "--n", "30",
                    "--netlist", str(ROOT / "circuits" / "filter.spice")])
    assert "header" in str(stop.value)


def test_code_counts_the_charge_gain_ratio():
    # 8200 / (1.42 * 34.64) = 166.7 uA nominal, nearest 160 uA
    assert model.pump_code(30e6, 40e6, 1.42)[0] == 0
    assert model.pump_code(30e6, 40e6, 0.7)[0] > model.pump_code(30e6, 40e6)[0]
    assert model.pump_code(30e6, 40e6, 2.66)[0] == 0
    with pytest.raises(model.ModelError):
        model.pump_code(30e6, 40e6, 0.0)
    # the pump bench reads up to 6 times nominal near the static offset at tt
    assert model.pump_code(30e6, 40e6, 6.0)[0] == 0
    with pytest.raises(model.ModelError):
        model.pump_code(30e6, 40e6, 12.0)


# release and window runs

def test_release_error_takes_the_largest_in_size_in_either_order():
    # 4173.6 ps is 104.6 ps past the 4069 ps reference edge, 4061.8 ps is 7.3 ps short of it
    delays = [4173.6e-12, 4061.8e-12, 3990.0e-12]
    errors, worst = model.release_error(delays)
    assert errors == pytest.approx([104.6e-12, -7.3e-12, -79.0e-12], abs=0.1e-12)
    assert worst == 0
    errors, worst = model.release_error(list(reversed(delays)))
    assert worst == 2
    _, worst = model.release_error([4061.8e-12, 3940.0e-12])
    assert worst == 1


@pytest.mark.parametrize("delays", [[], [4.1e-9, -1.0], [4.1e-9, float("nan")]])
def test_release_without_a_feedback_edge_fails(delays):
    with pytest.raises(model.ModelError):
        model.release_error(delays)


def test_trips_are_the_mean_of_assert_and_clear():
    low, high = model.window_trips(-0.703, -0.697, -0.118, -0.124)
    assert low == pytest.approx(-0.700)
    assert high == pytest.approx(-0.121)


@pytest.mark.parametrize("values", [(9, -0.697, -0.118, -0.124), (-0.703, -0.697, -0.40, -0.124),
                                    (-0.703, -0.697, -0.118, 0.05)])
def test_trips_outside_their_ramp_fail(values):
    with pytest.raises(model.ModelError):
        model.window_trips(*values)


def test_trips_command(capsys):
    model.main(["trips", "--lo-on", "-0.703", "--lo-off", "-0.697", "--hi-on", "-0.118", "--hi-off", "-0.124"])
    out = capsys.readouterr().out
    assert "trip_lo_v = -0.70000" in out and "trip_hi_v = -0.12100" in out


def sawtooth(phases, wrap, slow=0.0):
    """Release delays that fall 22.6 ps each 60 deg and step up one tank cycle just past wrap."""
    delays = []
    for phase in phases:
        past = (phase - wrap) % 360
        delays.append(4.2e-9 - 22.6e-12 * past / 60 + (slow if past < 15 else 0.0))
    return delays


@pytest.mark.parametrize("wrap, expected", [(30, [10, 20, 30, 40, 50]), (330, [310, 320, 330, 340, 350]),
                                            (100, [70, 80, 90, 100, 110])])
def test_release_refinement_fills_the_step(wrap, expected):
    phases = [0, 60, 120, 180, 240, 300]
    assert model.release_refinement(phases, sawtooth(phases, wrap)) == pytest.approx(expected)
    assert model.release_refinement(phases[::-1], sawtooth(phases[::-1], wrap)) == pytest.approx(expected)


def test_release_refinement_finds_the_slow_release():
    # a release 20 deg in resolves 270 ps late, as at ss_hot: only the refined phases see it
    phases = [0, 60, 120, 180, 240, 300]
    fine = model.release_refinement(phases, sawtooth(phases, 15, 270e-12))
    errors, worst = model.release_error(sawtooth(phases + fine, 15, 270e-12))
    assert (phases + fine)[worst] == pytest.approx(20)
    assert errors[worst] == pytest.approx(4.2e-9 - 22.6e-12 * 5 / 60 + 270e-12 - 1 / model.REFERENCE_HZ)


@pytest.mark.parametrize("phases, delays", [([0, 60], [4.1e-9, 4.2e-9]), ([0, 60, 120], [4.1e-9, 4.2e-9]),
                                            ([0, 60, 120], [4.1e-9, 4.1e-9, 4.1e-9]), ([0, 360, 120], [4.1e-9, 4.2e-9, 4.0e-9])])
def test_release_refinement_refuses_a_grid_without_a_step(phases, delays):
    with pytest.raises(model.ModelError):
        model.release_refinement(phases, delays)


# charge curve

NOMINAL = 160e-6


def curve_points(offset=-5e-12, gain=2.5, extra=0.0, errors=None):
    """Charges of a pump with a small-signal gain about offset and a fixed extra charge beyond it."""
    errors = np.array(errors if errors is not None else
                      [-1000e-12, -500e-12, -100e-12, -20e-12, 0.0, 20e-12, 100e-12, 500e-12, 1000e-12])
    error = errors - offset
    net = NOMINAL * gain * error
    wide = np.abs(error) > 30e-12
    net[wide] = NOMINAL * error[wide] + np.sign(error[wide]) * (NOMINAL * (gain - 1) * 30e-12 + extra)
    return errors, net


def test_charge_curve_of_a_linear_pump():
    errors = np.linspace(-100e-12, 100e-12, 11)
    curve = model.ChargeCurve(errors, NOMINAL * 2.5 * (errors + 5e-12), NOMINAL)
    assert curve.offset == pytest.approx(-5e-12, abs=1e-16)
    assert curve.small_signal() == pytest.approx(2.5 * NOMINAL, rel=1e-6)
    assert curve.side_gain(-20e-12) == pytest.approx(2.5, rel=1e-6)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-20)


def test_charge_curve_falls_to_nominal_at_large_errors():
    errors, net = curve_points()
    curve = model.ChargeCurve(errors, net, NOMINAL)
    assert curve.offset == pytest.approx(-5e-12, abs=1e-15)
    # beyond 30 ps the pump adds a fixed 1.5 x 160 uA x 30 ps = 7.2 fC
    assert curve.side_gain(495e-12) == pytest.approx(1 + 7.2e-15 / (NOMINAL * 495e-12), rel=1e-3)
    assert curve(2e-9) - curve(1.005e-9) == pytest.approx(NOMINAL * 0.995e-9, rel=1e-9)
    assert curve(-2e-9) - curve(-0.995e-9) == pytest.approx(-NOMINAL * 1.005e-9, rel=1e-9)


def test_charge_gains_on_each_side_in_either_order(capsys):
    # extra charge on the late side only, then on the early side only
    errors, net = curve_points(offset=0.0)
    late = net.copy()
    late[errors > 50e-12] += 10e-15
    early = net.copy()
    early[errors < -50e-12] -= 10e-15
    for values, larger in ((late, "p"), (early, "m")):
        curve = model.ChargeCurve(errors, values, NOMINAL)
        plus, minus = curve.side_gain(100e-12), curve.side_gain(-100e-12)
        assert (plus > minus) == (larger == "p")
        assert abs(plus - minus) == pytest.approx(10e-15 / (NOMINAL * 100e-12), rel=1e-6)
        model.main(["charge", "--errors=" + ",".join(f"{value:.6e}" for value in errors),
                    "--charges-p=" + ",".join(f"{value:.6e}" for value in values),
                    "--charges-n=" + ",".join(f"{-value:.6e}" for value in values), "--nominal", str(NOMINAL)])
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(out["gain_p100"]) == pytest.approx(plus, rel=1e-3)
        assert float(out["gain_m100"]) == pytest.approx(minus, rel=1e-3)
        assert float(out["static_offset_ps"]) == pytest.approx(0.0, abs=1e-3)


def test_charge_command_halves_the_differential_charge(capsys):
    errors, net = curve_points(offset=3e-12, gain=2.0)
    common = 4e-15
    model.main(["charge", "--errors=" + ",".join(f"{value:.6e}" for value in errors),
                "--charges-p=" + ",".join(f"{value + common:.6e}" for value in net),
                "--charges-n=" + ",".join(f"{-value + common:.6e}" for value in net), "--nominal", str(NOMINAL)])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["static_offset_ps"]) == pytest.approx(3.0, abs=1e-3)
    assert float(out["gain_small"]) == pytest.approx(2.0, rel=1e-3)
    assert float(out["icp_small_a"]) == pytest.approx(2.0 * NOMINAL, rel=1e-3)


@pytest.mark.parametrize("net", [
    [-3e-15, -2e-15, -1e-15],                    # no crossing
    [-2e-15, 1e-15, -1e-15, 2e-15],              # three crossings
    [2e-15, 1e-15, -1e-15],                      # falling
    [-2e-15, float("nan"), 2e-15],               # not a number
])
def test_charge_curve_without_one_rising_zero_fails(net):
    errors = np.linspace(-20e-12, 20e-12, len(net))
    with pytest.raises((model.ModelError, MeasureError)):
        model.ChargeCurve(errors, net, NOMINAL)


def test_the_fine_run_alone_sets_the_curve_about_its_zero():
    # a coarse point 6 ps past the zero with another history reads 3 fC less
    errors = np.array([-1000e-12, -100e-12, -20e-12, 0.0, 8e-12, 20e-12, 1000e-12])
    net = NOMINAL * 2.0 * (errors - 2e-12)
    net[4] -= 3e-15
    mixed = model.ChargeCurve(errors, net, NOMINAL)
    fine = model.ChargeCurve(errors, net, NOMINAL, fine=[-20e-12, 0.0, 20e-12])
    assert fine.small_signal() == pytest.approx(2.0 * NOMINAL, rel=1e-6)
    assert fine.offset == pytest.approx(2e-12, abs=1e-16)
    assert fine.side_gain(-20e-12) == pytest.approx(2.0, rel=1e-6)
    assert abs(mixed.small_signal() - 2.0 * NOMINAL) > 0.05 * NOMINAL
    assert abs(mixed.offset - 2e-12) > 1e-12
    assert fine(-500e-12) == pytest.approx(mixed(-500e-12), rel=1e-9)
    with pytest.raises(MeasureError):
        model.ChargeCurve(errors, net, NOMINAL, fine=[float("nan")])
    with pytest.raises(model.ModelError, match="fine errors"):
        model.ChargeCurve(errors, net, NOMINAL, fine=[-30e-12, 30e-12])


def test_charge_curve_refuses_unsorted_or_short_input():
    with pytest.raises(MeasureError):
        model.ChargeCurve([0.0, -20e-12, 20e-12], [0.0, -1e-15, 1e-15], NOMINAL)
    with pytest.raises(model.ModelError):
        model.ChargeCurve([-20e-12, 20e-12], [-1e-15, 1e-15], NOMINAL)
    with pytest.raises(model.ModelError):
        model.ChargeCurve([-20e-12, 0.0, 20e-12], [-1e-15, 0.0, 1e-15], 0.0)


def test_charge_gain_outside_the_curve_fails():
    errors = np.linspace(-20e-12, 20e-12, 5)
    curve = model.ChargeCurve(errors, NOMINAL * 2 * errors, NOMINAL)
    with pytest.raises(model.ModelError):
        curve.side_gain(100e-12)
    with pytest.raises(model.ModelError):
        curve.side_gain(-100e-12)


def test_charge_curve_without_points_near_its_zero_has_no_small_signal_gain(capsys):
    errors = np.array([-500e-12, -100e-12, 100e-12, 500e-12])
    curve = model.ChargeCurve(errors, NOMINAL * (errors + 40e-12), NOMINAL)
    assert curve.offset == pytest.approx(-40e-12, abs=1e-16)
    with pytest.raises(model.ModelError, match="static offset"):
        curve.small_signal()
    model.main(["charge", "--errors=" + ",".join(f"{value:.6e}" for value in errors),
                "--charges-p=" + ",".join(f"{value:.6e}" for value in NOMINAL * (errors + 40e-12)),
                "--charges-n=" + ",".join(f"{value:.6e}" for value in -NOMINAL * (errors + 40e-12)),
                "--nominal", str(NOMINAL)])
    out = capsys.readouterr().out
    assert "static_offset_ps = -40.000" in out
    assert "gain_small" not in out


def test_charge_command_with_unequal_lists_fails():
    with pytest.raises(SystemExit):
        model.main(["charge", "--errors=-2e-11,0,2e-11", "--charges-p=-1e-15,1e-15",
                    "--charges-n=1e-15,0,-1e-15", "--nominal", "160e-6"])


# lines' range

def sweep_table(path, vdd=1.14, source_end=0.95, sink_end=0.30, servo_low=0.05, servo_high=0.88):
    """Sweep file of a pump whose fixed currents fall linearly past their ends and whose
    servo errors grow 0.1 V a volt past theirs."""
    volts = np.arange(0.0, vdd + 1e-9, 0.01)
    source = 140e-6 * np.clip(1 - (volts - source_end) / 0.2, 0, None) ** (volts > source_end)
    sink = 137e-6 * np.clip(1 - (sink_end - volts) / 0.2, 0, None) ** (volts < sink_end)
    dummy_p = 4e-3 + np.where(volts < servo_low, 0.5 * (servo_low - volts), 0.0)
    dummy_n = 5e-3 + np.where(volts > servo_high, 0.5 * (volts - servo_high), 0.0)
    np.savetxt(path, np.column_stack([volts + 1e-4, volts, source, sink, dummy_p, dummy_n]), fmt="%.9e")
    return path


def test_line_range_of_known_ends(tmp_path):
    path = sweep_table(tmp_path / "sweep.txt")
    table = model._sweep(path)
    ends = model.line_range(table, table, table, table, vcm=0.536, drop=0.1)
    # 10 % of the current is lost 0.02 V past each end, and 10 mV of servo error 0.02 V past theirs
    assert ends["vp_high"] == pytest.approx(0.97, abs=1e-3)
    assert ends["vn_low"] == pytest.approx(0.28, abs=1e-3)
    assert ends["vp_low"] == pytest.approx(0.03, abs=1e-3)
    assert ends["vn_high"] == pytest.approx(0.90, abs=1e-3)
    assert ends["vd_max"] == pytest.approx(min(2 * (0.97 - 0.536), 2 * (0.536 - 0.28)), abs=2e-3)
    assert ends["vd_min"] == pytest.approx(max(2 * (0.03 - 0.536), 2 * (0.536 - 0.90)), abs=2e-3)


def test_line_range_takes_the_nearer_line_in_either_order(tmp_path):
    low_sink = model._sweep(sweep_table(tmp_path / "a.txt", source_end=1.0, sink_end=0.40))
    low_source = model._sweep(sweep_table(tmp_path / "b.txt", source_end=0.70, sink_end=0.10))
    first = model.line_range(low_sink, low_sink, low_sink, low_sink, vcm=0.536)
    second = model.line_range(low_source, low_source, low_source, low_source, vcm=0.536)
    assert first["vd_max"] == pytest.approx(2 * (0.536 - 0.38), abs=2e-3)
    assert second["vd_max"] == pytest.approx(2 * (0.72 - 0.536), abs=2e-3)
    late_servo_p = model._sweep(sweep_table(tmp_path / "c.txt", servo_low=0.35, servo_high=0.95))
    late_servo_n = model._sweep(sweep_table(tmp_path / "d.txt", servo_low=0.02, servo_high=0.70))
    first = model.line_range(late_servo_p, late_servo_p, late_servo_p, late_servo_p, vcm=0.536)
    second = model.line_range(late_servo_n, late_servo_n, late_servo_n, late_servo_n, vcm=0.536)
    assert first["vd_min"] == pytest.approx(2 * (0.33 - 0.536), abs=2e-3)
    assert second["vd_min"] == pytest.approx(2 * (0.536 - 0.72), abs=2e-3)


def test_lines_command_with_a_garbled_sweep_fails(tmp_path):
    path = sweep_table(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:2]) + " 1.0e-4 nan 0.0 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        model.main(["lines", str(path), str(path), str(path), str(path), "--vcm", "0.536"])
    with pytest.raises(SystemExit):
        model.main(["lines", str(tmp_path / "none.txt"), str(path), str(path), str(path), "--vcm", "0.536"])


# charge curve and clamp in the cycle loop

FILTER_CLAMP = {"r": 11.7e3, "c1": 30e-12, "c2": 1.9e-12}


def step_errors(icp, step=200e-12, stop=1.5e-6):
    loop = model.CycleLoop(FILTER_CLAMP, icp, 30, model.linear_oscillator(40e6, 30))
    loop.start(0.0, -0.4, step)
    loop.run(stop)
    return loop


def test_a_linear_curve_changes_nothing():
    errors = np.linspace(-1e-9, 1e-9, 201)
    gain = model.PumpGain({27.0: 400e-6}, model.ChargeCurve(errors, 400e-6 * errors, 160e-6))
    plain = step_errors(400e-6).errors()[1]
    curved = step_errors(gain).errors()[1]
    assert np.max(np.abs(curved - plain)) < 1e-15


def test_a_curve_that_falls_to_nominal_slows_a_large_step():
    errors, net = curve_points(offset=0.0, gain=2.5)
    gain = model.PumpGain({27.0: 2.5 * NOMINAL}, model.ChargeCurve(errors, net, NOMINAL))
    plain = step_errors(2.5 * NOMINAL).errors()[1]
    curved = step_errors(gain).errors()[1]
    # pulses over 30 ps carry about 160 uA in place of 400 uA beyond their first 7 fC, so the
    # error falls more slowly, 128 ps against 72 ps 20 cycles on
    assert curved[20] > plain[20] + 40e-12
    assert curved[0] == plain[0]


def extreme_vd(icp, step, stop=0.3e-6):
    """Highest Vd after a late start (step > 0), or lowest after an early one."""
    pick = max if step > 0 else min
    loop = model.CycleLoop(FILTER_CLAMP, icp, 30, model.linear_oscillator(40e6, 30))
    loop.start(0.0, -0.4, step)
    extreme = loop.vd()
    for until in np.arange(PERIOD / 4, stop, PERIOD / 4):
        loop.run(until)
        extreme = pick(extreme, loop.vd())
    return extreme


def test_vd_stops_at_the_top_of_the_lines_range():
    assert extreme_vd(400e-6, 1.5e-9) > -0.35 + 0.05
    assert extreme_vd(model.PumpGain({27.0: 400e-6}, vd_range=(-0.45, -0.35)), 1.5e-9) < -0.35 + 0.02


def test_vd_stops_at_the_bottom_of_the_lines_range():
    assert extreme_vd(400e-6, -1.5e-9) < -0.45 - 0.05
    assert extreme_vd(model.PumpGain({27.0: 400e-6}, vd_range=(-0.45, -0.35)), -1.5e-9) > -0.45 - 0.02


def test_trips_command_takes_the_ramps_ends(capsys):
    # a lo clear at -0.50 V lies inside a ramp about -0.62 V but outside the default one
    args = ["trips", "--lo-on", "-0.64", "--lo-off", "-0.50", "--hi-on", "-0.10", "--hi-off", "-0.12"]
    with pytest.raises(SystemExit, match="lo clears"):
        model.main(args)
    model.main(args + ["--lo-span=-0.77,-0.47", "--hi-span=-0.26,0.04"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["trip_lo_v"]) == pytest.approx(-0.57)
    assert float(printed["trip_hi_v"]) == pytest.approx(-0.11)


def test_trips_command_refuses_a_falling_span():
    with pytest.raises(SystemExit):
        model.main(["trips", "--lo-on", "-0.64", "--lo-off", "-0.60", "--hi-on", "-0.10", "--hi-off", "-0.12",
                    "--lo-span=-0.47,-0.77"])


# common mode of the lines in lock

def held_lines(offset, gain, common, errors=(-15e-12, 15e-12)):
    """Charges a period into vp and vn of a pump with a static offset and a net common-mode current."""
    errors = np.array(errors)
    net = gain * NOMINAL * (errors - offset)
    return errors, net + common * PERIOD, -net + common * PERIOD


@pytest.mark.parametrize("order", [1, -1])
def test_common_mode_current_at_the_static_offset(order):
    # the common-mode charge leans on the error, so reading it at zero error would be 0.5 uA off
    errors, up, down = held_lines(offset=-6e-12, gain=2.5, common=-1.8e-6, errors=(-15e-12, 0.0, 15e-12))
    lean = 0.5e-6 / 6e-12 * PERIOD * errors
    offset, current = model.common_mode_current(errors[::order], (up + lean)[::order], (down + lean)[::order],
                                                PERIOD, NOMINAL)
    assert offset == pytest.approx(-6e-12, abs=1e-15)
    assert current == pytest.approx(-1.8e-6 - 0.5e-6, rel=1e-6)


def test_common_mode_current_takes_half_the_sum():
    errors, up, down = held_lines(offset=0.0, gain=1.0, common=0.0)
    _, current = model.common_mode_current(errors, up + 2e-15, down, PERIOD, NOMINAL)
    assert current == pytest.approx(1e-15 / PERIOD, rel=1e-6)


def test_common_mode_current_refuses_a_reversed_pump():
    errors, up, down = held_lines(offset=0.0, gain=-2.5, common=-1e-6)
    with pytest.raises(model.ModelError):
        model.common_mode_current(errors, up, down, PERIOD, NOMINAL)


@pytest.mark.parametrize("gain", [0.0, 0.1])
def test_common_mode_current_of_a_pump_without_action_at_the_mean_error(gain):
    # past the lines' range the differential charge stops following the error, so the current is
    # read at the errors' mean, 5 ps here, where the lean adds 0.2 uA
    errors, up, down = held_lines(offset=0.0, gain=gain, common=-1e-6, errors=(-5e-12, 15e-12))
    lean = 0.2e-6 / 5e-12 * PERIOD * errors
    offset, current = model.common_mode_current(errors, up + lean, down + lean, PERIOD, NOMINAL)
    assert offset is None
    assert current == pytest.approx(-1e-6 + 0.2e-6, rel=1e-6)


def test_common_mode_current_of_an_offset_far_outside_the_errors_at_the_mean_error():
    errors, up, down = held_lines(offset=200e-12, gain=2.5, common=-1e-6, errors=(-5e-12, 15e-12))
    lean = 0.2e-6 / 5e-12 * PERIOD * errors
    offset, current = model.common_mode_current(errors, up + lean, down + lean, PERIOD, NOMINAL)
    assert offset is None
    assert current == pytest.approx(-1e-6 + 0.2e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["short", "nan", "same_errors"])
def test_common_mode_current_refuses_garbled_input(change):
    errors, up, down = held_lines(offset=0.0, gain=2.5, common=-1e-6)
    if change == "short":
        up = up[:1]
    elif change == "nan":
        up[0] = float("nan")
    else:
        errors = np.array([5e-12, 5e-12])
    with pytest.raises((model.ModelError, MeasureError)):
        model.common_mode_current(errors, up, down, PERIOD, NOMINAL)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_level_between_unequal_points_in_either_order(order):
    # the figures of a pump whose common mode settles about 0.33 V below vcm
    levels = np.array([0.0, -0.1, -0.2, -0.3, -0.35])
    currents = np.array([-1.78, -0.75, -0.54, -0.45, 0.19]) * 1e-6
    level = model.balance_level(levels[::order], currents[::order])
    assert level == pytest.approx(-0.3 - 0.05 * 0.45 / 0.64, abs=1e-9)


def test_balance_level_of_a_strong_feedback_near_vcm():
    assert model.balance_level([-0.05, 0.0, 0.05], [10e-6, 1e-6, -8e-6]) == pytest.approx(0.05 / 9, abs=1e-9)


@pytest.mark.parametrize("currents", [
    [-3e-6, -2e-6, -1e-6],          # falls everywhere, as with a dead cmfb
    [1e-6, 2e-6, 3e-6],             # rises everywhere
    [-1e-6, 1e-6, 2e-6],            # rising crossing, pushes away from the level
    [1e-6, -1e-6, 1e-6],            # two crossings
])
def test_balance_level_without_one_falling_zero_fails(currents):
    with pytest.raises(model.ModelError):
        model.balance_level([-0.2, -0.1, 0.0], currents)


def test_balance_commands(capsys):
    errors, up, down = held_lines(offset=3e-12, gain=2.0, common=-2e-6)
    model.main(["balance", "--errors=" + ",".join(f"{value:.6e}" for value in errors),
                "--charges-p=" + ",".join(f"{value:.6e}" for value in up),
                "--charges-n=" + ",".join(f"{value:.6e}" for value in down),
                "--period", str(PERIOD), "--nominal", str(NOMINAL)])
    model.main(["level", "--levels=-0.2,-0.1", "--currents=1e-6,-3e-6"])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["static_offset_ps"]) == pytest.approx(3.0, abs=1e-3)
    assert float(out["common_mode_a"]) == pytest.approx(-2e-6, rel=1e-4)
    assert float(out["level_v"]) == pytest.approx(-0.175, abs=1e-6)
