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


def woken(lock_vd, release_error, length=3e-6):
    """Loop released one period in, from the preset at -0.4 V, on a band that locks at lock_vd."""
    osc = oscillator()
    osc.band = (osc.frequency(lock_vd, 27, 0) - TARGET) / osc.band_step
    period = 1 / model.REFERENCE_HZ
    loop = model.CycleLoop(FILTER, 230e-6, 30, osc)
    loop.start(2 * period, -0.4, release_error, release=period)
    loop.run(length)
    return loop, period


def test_tracker_waits_64_clk_after_a_release():
    loop, release = woken(0.05, 0.0)
    start = release + 64 / model.CLOCK_HZ
    assert len(loop.steps) == 1 and loop.steps[0][1] == -1
    assert start < loop.steps[0][0] < start + 9 / model.CLOCK_HZ


def test_tracker_steps_up_when_woken_below_the_lo_trip():
    loop, _ = woken(-0.85, 0.0)
    assert [direction for _, direction in loop.steps] == [1]


def test_long_pulses_restart_the_start_wait():
    quiet, _ = woken(0.05, 0.0)
    loop, _ = woken(0.05, -1.2e-9)
    longest = max(start + abs(width) for start, width in loop.pulses if abs(width) > 500e-12)
    assert len(loop.steps) == 1
    assert loop.steps[0][0] > longest + 64 / model.CLOCK_HZ
    assert loop.steps[0][0] > quiet.steps[0][0]


@pytest.mark.parametrize("lock_vd, release_error", [(-0.2, 1.0e-9), (-0.3, 1.5e-9)])
def test_no_step_while_the_release_transient_crosses_the_hi_trip(lock_vd, release_error):
    loop, _ = woken(lock_vd, release_error)
    assert any(hi for _, hi, _ in loop.samples)
    assert loop.steps == []


@pytest.mark.parametrize("release", [float("nan"), 3e-9])
def test_release_after_the_start_or_garbled_fails(release):
    loop = model.CycleLoop(FILTER, 230e-6, 30, oscillator())
    with pytest.raises(model.ModelError):
        loop.start(2e-9, -0.4, 0.0, release=release)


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
    times = [float(line.split(": ")[1].split(" ns")[0]) for line in seen if line.startswith("relock from")]
    assert len(times) == 4
    assert worst * 1e9 == pytest.approx(max(times), abs=1)


def test_relock_slows_with_the_pump():
    fast = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=lambda text: None)
    slow = relock.relock(oscillator(), FILTER, 80e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=lambda text: None)
    assert slow is None or slow > 1.3 * fast


def test_relock_past_the_hi_trip_takes_one_step_after_the_start_wait():
    # -40 ppm/C over 20 C moves the lock point from -0.12 V to +0.05 V, past the hi trip
    done, needed, steps = relock.case(oscillator(), FILTER, 230e-6, 30, 27, -0.12, 20.0, -0.4, 110e-12, 0.0, 0.0)
    assert needed == pytest.approx(0.0485, abs=2e-3)
    assert [direction for _, direction in steps] == [-1]
    # counted from a release one reference period after the wake request
    shift = relock.release_delay(relock.start_wait()) - 1 / model.REFERENCE_HZ
    assert 0.9e-6 < done - shift < 1.5e-6


def test_relock_waits_for_a_step_due_after_the_loop_has_settled(monkeypatch):
    # with a 512-cycle start wait the loop asserts locked on its way past the lo trip, long before the step
    monkeypatch.setattr(model, "TRACK_START_WAIT", 512)
    done, needed, steps = relock.case(oscillator(), FILTER, 400e-6, 30, 27, -0.70, -4.0, -0.4, 110e-12, 0.0,
                                      -1.5e-9)
    assert needed < -0.70
    assert [direction for _, direction in steps] == [1]
    assert steps[0][0] > 512 / model.CLOCK_HZ
    assert done > steps[0][0]


def test_release_follows_the_sequencer():
    # 33 clk cycles from the wake write to run, then half a reference period to the ref edge
    clock = 2 / model.REFERENCE_HZ
    assert relock.release_delay(32) == pytest.approx(33 * clock + clock / 4, rel=1e-12)
    assert relock.release_delay(32) * 1e9 == pytest.approx(270.6, abs=0.1)
    assert relock.release_delay(8) < relock.release_delay(32)
    with pytest.raises(model.ModelError):
        relock.release_delay(0)


def test_start_wait_is_read_from_the_logic(tmp_path):
    assert relock.logic_parameter("OSC_WAIT") == 32
    top = tmp_path / "top.sv"
    top.write_text("module top #(\n    parameter int BIAS_WAIT = 256,\n    parameter int OSC_WAIT = 12,\n"
                   "    parameter int PUMP_LEAD = 20\n) ();\n")
    assert relock.logic_parameter("OSC_WAIT", top) == 12
    assert relock.logic_parameter("BIAS_WAIT", top) == 256
    assert relock.start_wait(top) == 20
    top.write_text("parameter int OSC_WAIT = 32,\nparameter int PUMP_LEAD = 20)")
    assert relock.start_wait(top) == 32


@pytest.mark.parametrize("text", ["", "parameter int OSC_WAIT = x,", "parameter int OSC_WAIT = 4,\nparameter int OSC_WAIT = 5,"])
def test_oscillator_wait_missing_or_garbled_fails(tmp_path, text):
    top = tmp_path / "top.sv"
    top.write_text(text)
    with pytest.raises(model.ModelError):
        relock.logic_parameter("OSC_WAIT", top)
    with pytest.raises(model.ModelError):
        relock.logic_parameter("OSC_WAIT", tmp_path / "absent.sv")


def test_relock_counts_the_oscillator_wait():
    # the same start released a period or the sequencer's delay after the wake request
    args = (oscillator(), FILTER, 230e-6, 30, 27, -0.12, 20.0, -0.4, 110e-12, 0.0, 0.0)
    early, _, _ = relock.case(*args, release=1 / model.REFERENCE_HZ)
    late, _, _ = relock.case(*args)
    shift = relock.release_delay(relock.start_wait()) - 1 / model.REFERENCE_HZ
    assert late - early == pytest.approx(shift, abs=5e-9)
