import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import drift  # noqa: E402
import loop_model as model  # noqa: E402
import relock  # noqa: E402

FILTER = {"r": 23e3, "c1": 15e-12, "c2": 0.95e-12}
TARGET = 30 * model.REFERENCE_HZ


def oscillator(gain=35e6, drift_per_c=-40e-6, step=12e6):
    vd = np.linspace(-1.0, 0.2, 25)
    curves = {temp: (vd, TARGET * (1 + drift_per_c * (temp - 27)) + gain * (vd + 0.4)) for temp in (-40, 27, 125)}
    return model.Oscillator(curves, step)


# lock rules

def test_hunt_needs_opposite_steps_within_64_us():
    assert drift.hunts([(0.0, 1), (30e-6, -1)]) == 1
    assert drift.hunts([(0.0, -1), (30e-6, 1)]) == 1
    assert drift.hunts([(0.0, 1), (100e-6, -1)]) == 0
    assert drift.hunts([(0.0, 1), (30e-6, 1)]) == 0


def test_lost_on_a_wrong_count_or_a_long_pulse():
    windows = [(1.0, True, True, True), (2.0, False, True, True), (3.0, True, False, True), (4.0, True, True, False)]
    assert [window[0] for window in model.lost(windows)] == [2.0, 3.0]
    assert model.lost(list(reversed(windows)))[0][0] == 3.0


def test_locked_after_four_clean_windows_in_a_row():
    clean = (0.0, True, True, True)
    windows = [clean] * 3 + [(0.0, True, True, False)] + [clean] * 4
    windows = [(float(index), *window[1:]) for index, window in enumerate(windows)]
    assert model.locked_at(windows) == 7.0
    assert model.locked_at(windows[:7]) is None


def test_count_window_sees_a_slipped_cycle():
    # fb 2 MHz slow at the reference (60 MHz at the tank) with no pump slips a cycle every 0.5 us
    osc = model.Oscillator({27: ([-1.0, 0.0, 1.0], [TARGET - 60e6 - 35e6, TARGET - 60e6, TARGET - 60e6 + 35e6])})
    loop = model.CycleLoop(FILTER, 1e-12, 30, osc, tracking=False)
    loop.start(0.0, 0.0)
    loop.run(1.2e-6)
    assert model.lost(loop.windows(0.0))


def test_clean_loop_loses_nothing():
    loop = model.CycleLoop(FILTER, 230e-6, 30, model.linear_oscillator(35e6, 30), tracking=False)
    loop.start(0.0, -0.4, 20e-12)
    loop.run(2e-6)
    windows = loop.windows(0.0)
    assert not model.lost(windows)
    assert model.locked_at(windows) is not None


def test_tracker_steps_toward_the_window():
    # locked above the hi trip: hi holds, so the band steps down to raise the frequency
    osc = oscillator()
    osc.band = (osc.frequency(-0.05, 27, 0) - TARGET) / osc.band_step
    first = osc.band
    loop = model.CycleLoop(FILTER, 230e-6, 30, osc)
    loop.start(0.0, -0.05)
    loop.run(0.3e-6)
    assert loop.steps and loop.steps[0][1] == -1
    assert osc.band == pytest.approx(first - 1)


# drift

def test_drift_ramp_with_a_small_step_holds_lock():
    result = drift.ramp(oscillator(), FILTER, 230e-6, 30, 110e-12, log=lambda text: None)
    assert result["losses"] == 0
    assert result["hunts"] == 0
    # -40 ppm/C over 165 C is 48.7 MHz, four 12 MHz steps
    assert result["steps"] == 4


def test_drift_ramp_with_a_large_step_and_a_slow_loop_loses_lock():
    result = drift.ramp(oscillator(80e6, step=40e6), FILTER, 40e-6, 30, 110e-12, log=lambda text: None)
    assert result["losses"] >= 1


def test_drift_direction_follows_the_sign_of_the_drift():
    warming = drift.ramp(oscillator(drift_per_c=-40e-6), FILTER, 230e-6, 30, 110e-12, log=lambda text: None)
    cooling = drift.ramp(oscillator(drift_per_c=40e-6), FILTER, 230e-6, 30, 110e-12, log=lambda text: None)
    assert warming["segments"][0][1] > warming["segments"][-1][1]
    assert cooling["segments"][0][1] < cooling["segments"][-1][1]


def test_brute_force_segment_agrees_with_the_analytic_ramp():
    osc = oscillator()
    result = drift.ramp(osc, FILTER, 230e-6, 30, 110e-12, log=lambda text: None)
    at, band, _ = result["segments"][0]
    gap, bad = drift.cross_check(osc, FILTER, 230e-6, 30, 110e-12, at, band, length=20e-6)
    assert abs(gap) < 1e-3
    assert bad == 0


def test_drift_refuses_a_bank_without_steps():
    with pytest.raises(model.ModelError):
        drift.ramp(oscillator(step=0.0), FILTER, 230e-6, 30, 110e-12, log=lambda text: None)


# relock

def test_relock_from_the_preset_is_under_two_us_with_an_aligned_release():
    worst = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=lambda text: None)
    assert 0.3e-6 < worst < 2e-6


def test_relock_is_the_worst_case():
    seen = []
    worst = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append)
    times = [float(line.split(": ")[1].split(" ns")[0]) for line in seen]
    assert len(times) == 4
    assert worst * 1e9 == pytest.approx(max(times), abs=1)


def test_relock_slows_with_the_pump():
    fast = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=lambda text: None)
    slow = relock.relock(oscillator(), FILTER, 80e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=lambda text: None)
    assert slow is None or slow > 1.3 * fast
