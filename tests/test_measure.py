import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from measure import (MeasureError, band_overlap, common_mode_share_pct, coverage, crossings,
                     drift, frequency, frequency_curve, kvco, kvco_deviation_pct, lock_error,
                     peak_ratio, phase_errors, read_table, read_waves, settled_frequency,
                     window_gain_ratio)

F0 = 7.3728e9


def uneven_time(cycles, per_cycle=60, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * per_cycle) / (per_cycle * F0)
    return np.concatenate(([0.0], np.cumsum(steps)))


# crossings

def test_rising_and_falling_edges_of_a_sine():
    time = uneven_time(20)
    signal = 0.4 * np.sin(2 * np.pi * F0 * time + 0.3)
    rising = crossings(time, signal)
    falling = crossings(time, signal, rising=False)
    start = (1 - 0.3 / (2 * np.pi)) / F0
    assert rising[:3] == pytest.approx(start + np.arange(3) / F0, abs=0.05e-12)
    assert falling[:3] == pytest.approx(start - 0.5 / F0 + np.arange(3) / F0, abs=0.05e-12)


def test_crossing_above_zero_level():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, [0.0, 1.0, 0.0], level=0.25) == pytest.approx([0.25])
    assert crossings(time, [0.0, 1.0, 0.0], level=0.25, rising=False) == pytest.approx([1.75])


@pytest.mark.parametrize("time, signal, message", [
    ([], [], "time is empty"),
    ([0.0], [1.0], "at least two samples"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "signal has 2 samples but time has 3"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "signal holds NaN"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "time is not strictly increasing at index 2"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "time is not strictly increasing"),
])
def test_crossings_refuse_bad_input(time, signal, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, signal)


# frequency

def test_frequency_of_an_unevenly_sampled_sine():
    time = uneven_time(40)
    signal = np.sin(2 * np.pi * F0 * time + 1.0)
    assert frequency(time, signal) == pytest.approx(F0, rel=1e-5)
    assert frequency(time, signal, start=10 / F0, stop=20 / F0) == pytest.approx(F0, rel=1e-5)


def test_frequency_needs_two_whole_cycles():
    time = uneven_time(40)
    signal = np.sin(2 * np.pi * F0 * time + 1.0)
    with pytest.raises(MeasureError, match="need two whole cycles in the window, found 1"):
        frequency(time, signal, start=10 / F0, stop=12 / F0)
    with pytest.raises(MeasureError, match="stop .* is not after start"):
        frequency(time, signal, start=12 / F0, stop=10 / F0)


# gain

def chirp(gain, ramp=(-0.8, 0.0), cycles=1500):
    time = uneven_time(cycles, per_cycle=100)
    span = time[-1]
    control = ramp[0] + (ramp[1] - ramp[0]) * time / span
    rate = gain * (ramp[1] - ramp[0]) / span
    signal = np.sin(2 * np.pi * (F0 * time + rate * time**2 / 2))
    return time, signal, control


@pytest.mark.parametrize("gain", [80e6, -80e6])
def test_curve_and_gain_of_a_linear_chirp(gain):
    time, signal, control = chirp(gain)
    voltage, freq = frequency_curve(time, signal, control, cycles=25)
    assert freq == pytest.approx(F0 + gain * (voltage + 0.8), rel=5e-7)
    assert kvco(voltage, freq) == pytest.approx(np.full(voltage.size, gain), rel=2e-3)


def test_curve_on_a_falling_ramp():
    time, signal, control = chirp(80e6, ramp=(0.0, -0.8))
    voltage, freq = frequency_curve(time, signal, control, cycles=25)
    assert np.all(np.diff(voltage) < 0)
    assert kvco(voltage, freq) == pytest.approx(np.full(voltage.size, 80e6), rel=2e-3)


def test_curve_needs_enough_cycles():
    time, signal, control = chirp(80e6, cycles=10)
    with pytest.raises(MeasureError, match="need 20 whole cycles for one point"):
        frequency_curve(time, signal, control, cycles=20)
    with pytest.raises(MeasureError, match="control has 3 samples"):
        frequency_curve(time, signal, control[:3])


def test_gain_of_a_parabola_on_uneven_steps():
    control = np.array([-0.8, -0.7, -0.45, -0.4, -0.1, 0.0])
    assert kvco(control, 3e8 * control**2) == pytest.approx(6e8 * control)


@pytest.mark.parametrize("control, message", [
    ([0.0, 0.1, 0.1, 0.2], "control repeats the value 0.1 at index 2"),
    ([0.0, 0.2, 0.1, 0.3], "control is not monotonic"),
    ([0.0, 0.1], "need at least three points"),
])
def test_gain_refuses_bad_control(control, message):
    with pytest.raises(MeasureError, match=message):
        kvco(control, np.arange(len(control), dtype=float))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("inside", [[120, 64, 76, 70, 70], [40, 96, 84, 90, 90]])
def test_deviation_finds_the_worst_point_either_way(inside, order):
    # mean 80 MHz/V inside [-0.64, -0.16], worst 40 above or below it, outer points ignored
    control = np.linspace(-0.8, 0.0, 9)
    gain = np.array([500, 80, *inside, 80, -900])[::order] * 1e6
    assert kvco_deviation_pct(control, gain, -0.64, -0.16) == pytest.approx(50.0)


@pytest.mark.parametrize("gain, message", [
    ([80, 80, 80, -80, 80], "gain changes sign"),
    ([0, 0, 0, 0, 0], "mean gain is zero"),
])
def test_deviation_refuses_a_meaningless_mean(gain, message):
    with pytest.raises(MeasureError, match=message):
        kvco_deviation_pct(np.linspace(-0.8, 0.0, 5), gain, -0.8, 0.0)


def test_deviation_refuses_a_falling_curve():
    # a -30 MHz/V chirp is flat, but frequency must rise with Vd
    time, signal, control = chirp(-30e6)
    voltage, freq = frequency_curve(time, signal, control, cycles=25)
    with pytest.raises(MeasureError, match="below zero"):
        kvco_deviation_pct(voltage, kvco(voltage, freq), -0.64, -0.16)


@pytest.mark.parametrize("order", [1, -1])
def test_window_gain_ratio_takes_highest_over_lowest_either_way(order):
    control = np.linspace(-0.8, 0.0, 9)
    gain = np.array([5, 31, 45, 40, 36, 33, 30, 31, -9])[::order] * 1e6
    assert window_gain_ratio(control[::order], gain, -0.70, -0.12) == pytest.approx(1.5)


def test_window_gain_ratio_refuses_a_gain_of_zero_or_below():
    control = np.linspace(-0.8, 0.0, 9)
    for low in (0.0, -2e6):
        gain = np.array([30, 30, 45, 40, low, 33, 31, 30, 30]) * 1e6
        with pytest.raises(MeasureError, match="not above zero"):
            window_gain_ratio(control, gain, -0.70, -0.12)


@pytest.mark.parametrize("cm_gain", [6e6, -6e6])
def test_common_mode_share(cm_gain):
    assert common_mode_share_pct(cm_gain, 40e6) == pytest.approx(15.0)
    with pytest.raises(MeasureError, match="not above zero"):
        common_mode_share_pct(cm_gain, -40e6)
    with pytest.raises(MeasureError):
        common_mode_share_pct(float("nan"), 40e6)


def test_peak_ratio_either_way():
    trimmed = np.array([38, 42, 40, 39]) * 1e6
    single = np.array([10, 84, 30, 5]) * 1e6
    assert peak_ratio(trimmed, single) == pytest.approx(0.5)
    assert peak_ratio(single, trimmed) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="no peak"):
        peak_ratio(-trimmed, single)


@pytest.mark.parametrize("gain", [80e6, -80e6])
def test_drift_of_a_known_chirp(gain):
    # control moves 0.8 V over the chirp, so half the span apart the frequency moves gain * 0.4 V
    time, signal, control = chirp(gain)
    assert drift(time, signal, 0.0, time[-1]) == pytest.approx(gain * 0.4, rel=0.01)
    with pytest.raises(MeasureError, match="not after"):
        drift(time, signal, time[-1], 0.0)


def test_settled_frequency_cancels_a_load_every_six_cycles():
    # one cycle in six 4 MHz slow, as the running prescaler makes it, on a steady 7.4 GHz
    periods = np.tile([1 / 7.404e9] * 5 + [1 / 7.38e9], 40)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(0, edges[-1], 200 * edges.size)
    signal = np.sin(2 * np.pi * np.interp(time, edges, np.arange(edges.size)))
    mean = 6 / (5 / 7.404e9 + 1 / 7.38e9)
    freq, change = settled_frequency(time, signal, 0.0, edges[-1] * 0.999, 6)
    assert freq == pytest.approx(mean, rel=1e-6)
    assert abs(change) < 1e3
    _, aliased = settled_frequency(time, signal, 0.0, edges[-1] * 0.999, 5)
    assert abs(aliased) > 0.5e6


@pytest.mark.parametrize("gain", [80e6, -80e6])
def test_settled_frequency_drift_of_a_chirp(gain):
    # 0.8 V over the chirp, so six cycles later the frequency has moved gain * 0.8 V * 6 / 1500
    time, signal, control = chirp(gain)
    _, change = settled_frequency(time, signal, 0.0, time[-1], 6)
    assert change == pytest.approx(gain * 0.8 * 6 / 1500, rel=0.05)
    with pytest.raises(MeasureError, match="whole cycles"):
        settled_frequency(time, signal, 0.0, 1e-9, 6)


def test_deviation_needs_three_points_inside():
    with pytest.raises(MeasureError, match="need at least three points in"):
        kvco_deviation_pct([-0.8, -0.5, -0.3, 0.0], [1.0, 1.0, 1.0, 1.0], -0.64, -0.16)


# bands

BANDS = [(10, 7.300e9, 7.348e9), (11, 7.336e9, 7.376e9), (12, 7.358e9, 7.406e9)]


@pytest.mark.parametrize("flip", [False, True])
def test_overlap_and_step_either_way(flip):
    # overlaps 12 of the narrower 40 MHz (30 %) and 18 of 40 (45 %), steps 32 and 26 MHz
    bands = BANDS
    if flip:
        mirrored = [(14.7e9 - high, 14.7e9 - low) for code, low, high in BANDS[::-1]]
        bands = [(10 + index, low, high) for index, (low, high) in enumerate(mirrored)]
    overlap, step = band_overlap(bands)
    assert overlap == pytest.approx(30.0)
    assert step == pytest.approx(32e6)


def test_gap_between_bands_is_negative_overlap():
    overlap, _ = band_overlap([(0, 1.0, 2.0), (1, 2.5, 3.5)])
    assert overlap == pytest.approx(-50.0)


@pytest.mark.parametrize("bands, message", [
    ([(1, 1.0, 2.0), (0, 1.5, 2.5)], "not in increasing order at code 0"),
    ([(0, 1.0, 2.0), (2, 1.5, 2.5)], "band code 1 is missing"),
    ([(0, 1.0, 2.0), (1, 2.5, 2.5)], "band 1 has f_high 2.5 not above f_low 2.5"),
    ([(0, 1.0, 2.0)], "need at least two bands"),
])
def test_bands_refuse_bad_tables(bands, message):
    with pytest.raises(MeasureError, match=message):
        band_overlap(bands)


def test_coverage_stops_at_a_gap():
    bands = BANDS + [(13, 7.41e9, 7.45e9), (14, 7.44e9, 7.48e9)]
    assert coverage(bands, 7.34e9) == pytest.approx((7.300e9, 7.406e9))
    assert coverage(bands, 7.46e9) == pytest.approx((7.41e9, 7.48e9))
    with pytest.raises(MeasureError, match="no band holds 7408000000"):
        coverage(bands, 7.408e9)


# phase error

PERIOD = 1 / 245.76e6


def test_phase_errors_keep_their_sign():
    ref = np.arange(12) * PERIOD
    offsets = np.array([30, -20, 10, 5, -3, 2, 0, 1, -1, 0, 0.5, -0.5]) * 1e-12
    assert phase_errors(ref, ref + offsets, PERIOD) == pytest.approx(offsets, abs=1e-18)
    assert phase_errors(ref, ref[1:] + offsets[1:], PERIOD) == pytest.approx(offsets[1:], abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_error_takes_the_worst_of_the_last_ten(order):
    ref = np.arange(14) * PERIOD
    late = np.array([1, -4, 2, 0, 3, 1, -1, 2, 0, 1]) * 1e-12
    offsets = np.concatenate(([50e-12] * 4, late[::order]))
    assert lock_error(ref, ref + offsets, PERIOD) == pytest.approx(4e-12, rel=1e-6)


EVEN = np.arange(10) * PERIOD


@pytest.mark.parametrize("ref, fb, message", [
    (EVEN, EVEN[:8], "edges are missing: 10 reference and 8 feedback"),
    (np.delete(EVEN, 5), EVEN, "feedback edge 5 .* more than half a period"),
    (EVEN, np.r_[EVEN[:-1], 9.7 * PERIOD], "feedback edge 9 .* more than half a period"),
    (EVEN, np.r_[0, 0.2 * PERIOD, EVEN[2:]], "pair with the same reference edge"),
    (EVEN, [], "feedback edges is empty"),
])
def test_phase_errors_refuse_bad_edges(ref, fb, message):
    with pytest.raises(MeasureError, match=message):
        phase_errors(ref, fb, PERIOD)


# wrdata files

def test_read_waves(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text(" 0.0e+00  1.0e-01  0.0e+00 -2.0e-01\n 1.0e-12  3.0e-01  1.0e-12 -4.0e-01\n")
    time, (outp, outn) = read_waves(path, 2)
    assert time == pytest.approx([0.0, 1e-12])
    assert outp == pytest.approx([0.1, 0.3])
    assert outn == pytest.approx([-0.2, -0.4])


@pytest.mark.parametrize("text, message", [
    (None, "osc.txt: no such file"),
    ("", "osc.txt: empty file"),
    ("0.0 1.0\n1.0 x\n", r"osc.txt, line 2: non-numeric field"),
    ("0.0 1.0\n1.0 2.0 3.0\n", r"osc.txt, line 2: 3 columns, expected 2"),
    ("0.0 nan\n", r"osc.txt, line 1: NaN or infinity"),
])
def test_read_table_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "osc.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path, 2)
