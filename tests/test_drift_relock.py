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


def test_lost_on_a_wrong_count_alone():
    windows = [(1.0, True, True), (2.0, False, True), (3.0, True, False), (4.0, False, False)]
    assert [window[0] for window in drift.lost(windows)] == [2.0, 4.0]
    assert drift.lost(list(reversed(windows)))[0][0] == 4.0


def test_locked_after_four_clean_windows_in_a_row():
    clean = (0.0, True, True)
    windows = [clean] * 3 + [(0.0, True, False)] + [clean] * 4
    windows = [(float(index), *window[1:]) for index, window in enumerate(windows)]
    assert drift.locked_at(windows) == 7.0
    assert drift.locked_at(windows[:7]) is None
    windows[5] = (5.0, False, True)
    assert drift.locked_at(windows) is None


def test_count_window_sees_a_slipped_cycle():
    # fb 2 MHz slow at the reference (60 MHz at the tank) with no pump slips a cycle every 0.5 us
    osc = model.Oscillator({27: ([-1.0, 0.0, 1.0], [TARGET - 60e6 - 35e6, TARGET - 60e6, TARGET - 60e6 + 35e6])})
    loop = drift.TrackedLoop(FILTER, 1e-12, 30, osc, tracking=False)
    loop.start(0.0, 0.0)
    loop.run(1.2e-6)
    assert drift.lost(loop.windows())
    assert not loop.locked


def test_clean_loop_loses_nothing():
    loop = drift.TrackedLoop(FILTER, 230e-6, 30, model.linear_oscillator(35e6, 30), tracking=False)
    loop.start(0.0, -0.4, 20e-12)
    loop.run(2e-6)
    windows = loop.windows()
    assert len(windows) == int(2e-6 * model.REFERENCE_HZ / 16)
    assert not drift.lost(windows)
    assert drift.locked_at(windows) is not None


def test_long_pump_pulses_alone_do_not_stop_a_lock():
    # a leak of a quarter of the pump current holds about 1 ns of static UP, which no flag reports
    period = 1 / model.REFERENCE_HZ
    loop = drift.TrackedLoop(FILTER, 230e-6, 30, model.linear_oscillator(35e6, 30), leak_a=-115e-6,
                             tracking=False)
    loop.start(2 * period, -0.4, 0.0, release=period)
    loop.run(4e-6)
    widths = [abs(width) for start, width in loop.pulses if start > 3e-6]
    assert min(widths) > 500e-12
    assert loop.locked and not drift.lost(loop.windows())


def test_tracker_steps_toward_the_window():
    # locked above the hi trip: hi holds, so the band steps down to raise the frequency
    osc = oscillator()
    osc.band = (osc.frequency(-0.05, 27, 0) - TARGET) / osc.band_step
    first = osc.band
    loop = drift.TrackedLoop(FILTER, 230e-6, 30, osc)
    loop.start(0.0, -0.05)
    loop.run(0.3e-6)
    assert loop.steps and loop.steps[0][1] == -1
    assert osc.band == pytest.approx(first - 1)


def woken(lock_vd, release_error, length=3e-6, wake=True, tracker=None):
    """Loop released one period in, from the preset at -0.4 V, on a band that locks at lock_vd."""
    osc = oscillator()
    osc.band = (osc.frequency(lock_vd, 27, 0) - TARGET) / osc.band_step
    period = 1 / model.REFERENCE_HZ
    loop = drift.TrackedLoop(FILTER, 230e-6, 30, osc, tracker=tracker)
    loop.start(2 * period, -0.4, release_error, release=period, woken=wake)
    loop.run(length)
    return loop, period


def held_from(loop, flag):
    """Time of the first sample of the flag's last unbroken run before the first step."""
    column = 1 if flag == "hi" else 2
    before = [sample for sample in loop.samples if not loop.steps or sample[0] < loop.steps[0][0]]
    start = None
    for sample in before:
        if sample[column]:
            start = sample[0] if start is None else start
        else:
            start = None
    return start


def test_a_start_past_the_hi_trip_steps_only_after_a_wake():
    # past the trip locked never asserts, so a tracker that waits for it never steps
    started, _ = woken(0.05, 0.0, wake=False)
    assert any(hi for _, hi, _ in started.samples) and not started.lock_times
    assert started.steps == []
    loop, _ = woken(0.05, 0.0)
    assert [direction for _, direction in loop.steps] == [-1]


def test_a_woken_tracker_steps_once_hi_has_held_its_start_wait():
    loop, _ = woken(0.05, 0.0)
    held = held_from(loop, "hi")
    clock = 1 / model.CLOCK_HZ
    least = held + (model.TRACK_START_WAIT + model.TRACK_SAMPLES - 1) * clock
    assert least - clock / 2 < loop.steps[0][0] < least + 9 * clock


def test_tracker_steps_up_when_woken_below_the_lo_trip():
    loop, _ = woken(-0.85, 0.0)
    assert [direction for _, direction in loop.steps] == [1]
    assert not any(window[1] is False for window in loop.windows() if window[0] < loop.steps[0][0])


@pytest.mark.parametrize("lock_vd, release_error", [(-0.2, 1.0e-9), (-0.3, 1.5e-9)])
def test_no_step_while_the_release_transient_crosses_the_hi_trip(lock_vd, release_error):
    loop, _ = woken(lock_vd, release_error)
    run, longest = 0, 0
    for _, hi, _ in loop.samples:
        run = run + 1 if hi else 0
        longest = max(longest, run)
    # longer than the tracker's hold, so only the start wait keeps the band
    assert model.TRACK_SAMPLES < longest < model.TRACK_START_WAIT + model.TRACK_SAMPLES
    assert loop.steps == []


@pytest.mark.parametrize("release", [float("nan"), 3e-9])
def test_release_after_the_start_or_garbled_fails(release):
    loop = drift.TrackedLoop(FILTER, 230e-6, 30, oscillator())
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
    # the 40 MHz step slips a cycle at 6 uA (at 10 uA the loop holds it)
    result = drift.ramp(oscillator(80e6, step=40e6), FILTER, 6e-6, 30, 110e-12, trips=(-0.70, -0.12),
                        log=lambda text: None)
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

# critically damped at 200 uA: wn = 2 pi 1 MHz, R = 2 / (C1 wn), C2 small
OMEGA = 2 * np.pi * 1e6
C1 = 15e-12
SECOND_ORDER = {"r": 2 / (C1 * OMEGA), "c1": C1, "c2": C1 / 200}
KVCO = OMEGA ** 2 * 30 * C1 / (2 * 200e-6)
WIDE = (-2.0, 1.0)


def settle_time(icp, step_v):
    """Last time the error of a frequency step is 20 ps or more, from the continuous loop."""
    wn = np.sqrt(2 * icp * KVCO / (30 * C1))
    damping = SECOND_ORDER["r"] * C1 * wn / 2
    rate = KVCO * step_v / TARGET
    times = np.linspace(0, 10e-6, 1000001)
    if damping < 1:
        damped = wn * np.sqrt(1 - damping ** 2)
        errors = rate / damped * np.exp(-damping * wn * times) * np.sin(damped * times)
    else:
        errors = rate * times * np.exp(-wn * times)
    return times[np.flatnonzero(np.abs(errors) >= 20e-12)[-1]]


def linear(gain=KVCO):
    vd = np.linspace(-1.5, 0.5, 25)
    return model.Oscillator({temp: (vd, TARGET + gain * (vd + 0.4)) for temp in (-40, 27, 125)}, 12e6)


@pytest.mark.parametrize("icp", [200e-6, 50e-6])
def test_relock_of_a_frequency_step_meets_the_continuous_loop(icp):
    # preset 0.3 V below the lock point, trips out of reach: 648 ns at 200 uA, 2017 ns at 50 uA (damping 0.5)
    done, needed, steps, due = relock.case(linear(), SECOND_ORDER, icp, 30, 27, -0.3, 20.0, -0.6, 0.0, 0.0, 0.0, WIDE)
    start = relock.release_delay(relock.start_wait()) + 1 / model.REFERENCE_HZ
    assert needed == pytest.approx(-0.3, abs=1e-6)
    assert steps == [] and due == 0
    assert done - start == pytest.approx(settle_time(icp, 0.3), rel=0.03)


def test_relock_from_the_lock_point_takes_five_count_windows():
    # no error to settle: the windows start 3.5 periods after the release, and the first is discarded
    done, _, _, _ = relock.case(linear(), SECOND_ORDER, 200e-6, 30, 27, -0.3, 20.0, -0.3, 0.0, 0.0, 0.0, WIDE)
    release = relock.release_delay(relock.start_wait())
    assert done == pytest.approx(release + (3.5 + 5 * 16) / model.REFERENCE_HZ, abs=1e-12)


def test_relock_that_gives_up_is_no_figure():
    args = (linear(), SECOND_ORDER, 50e-6, 30, 27, -0.3, 20.0, -0.6, 0.0, 0.0, 0.0, WIDE)
    assert relock.case(*args, horizon=1.5e-6)[0] is None
    worst = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, horizon=0.5e-6,
                          log=lambda text: None)
    assert worst is None
    assert relock.reported(worst) > 2e-6


def test_relock_is_the_worst_case():
    seen = []
    worst = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append)
    times = [float(line.split(": ")[1].split(" ns")[0]) for line in seen if line.startswith("relock from")]
    assert len(times) == 4
    assert worst * 1e9 == pytest.approx(max(times), abs=1)


def test_relock_uses_the_charge_gain_at_the_wake_temperature():
    # a gain curve that is 200 uA at 47 C and 50 uA at 27 C relocks as 200 uA does
    curve = model.PumpGain({7.0: 350e-6, 27.0: 50e-6, 47.0: 200e-6})
    fixed = relock.case(linear(), SECOND_ORDER, 200e-6, 30, 27, -0.3, 20.0, -0.6, 0.0, 0.0, 0.0, WIDE)[0]
    varied = relock.case(linear(), SECOND_ORDER, curve, 30, 27, -0.3, 20.0, -0.6, 0.0, 0.0, 0.0, WIDE)[0]
    assert varied == pytest.approx(fixed, abs=1e-12)
    assert curve(47.0) == pytest.approx(200e-6) and curve(7.0) == pytest.approx(350e-6)


@pytest.mark.parametrize("temp, pairs", [(27, [(27, 47), (27, 7)]), (125, [(105, 125), (125, 105)]),
                                         (-40, [(-40, -20), (-20, -40)]), (115, [(105, 125), (115, 95)])])
def test_relock_changes_stay_inside_the_temperature_range(temp, pairs):
    assert relock.temperature_pairs(temp) == [pytest.approx(pair) for pair in pairs]


def test_relock_at_the_hot_end_never_runs_past_125_c():
    seen = []
    relock.relock(oscillator(), FILTER, 230e-6, 30, 125, -0.4, 110e-12, 0.0, 0.0, log=seen.append)
    cases = [line for line in seen if line.startswith("relock from")]
    assert len(cases) == 4
    assert all("145" not in line for line in cases)
    assert sum("at 105 C, woken at 125 C" in line for line in cases) == 2
    assert sum("at 125 C, woken at 105 C" in line for line in cases) == 2


def test_relock_past_the_hi_trip_takes_one_step_after_the_start_wait():
    # -40 ppm/C over 20 C moves the lock point from -0.12 V to +0.05 V, past the hi trip
    done, needed, steps, due = relock.case(oscillator(), FILTER, 230e-6, 30, 27, -0.12, 20.0, -0.4, 110e-12, 0.0, 0.0)
    assert needed == pytest.approx(0.0485, abs=2e-3)
    assert [direction for _, direction in steps] == [-1] and due == 1
    # counted from a release one reference period after the wake request
    shift = relock.release_delay(relock.start_wait()) - 1 / model.REFERENCE_HZ
    assert 0.9e-6 < done - shift < 1.5e-6


def test_relock_waits_for_a_step_due_after_the_loop_has_settled(monkeypatch):
    # with a 512-cycle start wait the loop settles past the lo trip long before the step
    monkeypatch.setattr(model, "TRACK_START_WAIT", 512)
    done, needed, steps, _ = relock.case(oscillator(), FILTER, 400e-6, 30, 27, -0.70, -4.0, -0.4, 110e-12, 0.0,
                                         -1.5e-9)
    assert needed < -0.70
    assert [direction for _, direction in steps] == [1]
    assert steps[0][0] > 512 / model.CLOCK_HZ
    assert done > steps[0][0]


def test_steps_needed_follow_the_trips():
    osc = oscillator()
    for lock_vd, count in ((-0.4, 0), (-0.75, 1), (0.0, 1)):
        osc.band = (osc.frequency(lock_vd, 27, 0) - TARGET) / osc.band_step
        assert relock.steps_needed(osc, TARGET, 27) == count, lock_vd
    # a step moves the lock point by 12 MHz over 35 MHz/V, 0.343 V
    osc.band = (osc.frequency(-0.95, 27, 0) - TARGET) / osc.band_step
    assert relock.steps_needed(osc, TARGET, 27, trips=(-0.6, -0.1)) == 2
    with pytest.raises(model.ModelError):
        relock.steps_needed(osc, TARGET, 27, trips=(-0.01, 0.0))


@pytest.mark.parametrize("due", [2, 3])
def test_relock_with_fewer_steps_than_needed_fails(monkeypatch, due):
    seen = []
    assert relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append) is not None
    assert sum(", 1 needed)" in line for line in seen) == 2
    monkeypatch.setattr(relock, "steps_needed", lambda *args: due)
    assert relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append) is None


def test_relock_with_one_step_beyond_the_need_is_reported(monkeypatch):
    seen = []
    first = relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append)
    assert not any("does not need" in line for line in seen)
    # every case that takes its one step now takes one beyond a need of none
    monkeypatch.setattr(relock, "steps_needed", lambda *args: 0)
    seen.clear()
    with pytest.raises(model.ModelError):
        relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 0.0, log=seen.append)
    assert sum("does not need" in line for line in seen) == 2
    assert first is not None


def test_a_wake_past_the_trip_needs_the_wake_rule(monkeypatch):
    # a tracker that waits for locked never steps, so the loop never relocks
    args = (oscillator(), FILTER, 230e-6, 30, 27, -0.12, 20.0, -0.4, 110e-12, 0.0, 0.0)
    assert relock.case(*args)[0] is not None

    class LockedOnly(drift.TrackedLoop):
        def start(self, *args, **options):
            options["woken"] = False
            super().start(*args, **options)

    monkeypatch.setattr(relock, "TrackedLoop", LockedOnly)
    done, _, steps, due = relock.case(*args, horizon=4e-6)
    assert done is None and steps == [] and due == 1


def test_relock_reports_the_release_error():
    seen = []
    relock.relock(oscillator(), FILTER, 230e-6, 30, 27, -0.4, 110e-12, 0.0, 428e-12, log=seen.append)
    assert any("release error +428.0 ps" in line for line in seen)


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
    # the oscillator wait outlasts the pump lead
    assert relock.logic_parameter("PUMP_LEAD") == 16
    assert relock.start_wait() == 32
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
    early = relock.case(*args, release=1 / model.REFERENCE_HZ)[0]
    late = relock.case(*args)[0]
    shift = relock.release_delay(relock.start_wait()) - 1 / model.REFERENCE_HZ
    assert late - early == pytest.approx(shift, abs=5e-9)


# inputs from the RTL and the runs

def copy_logic(tmp_path, old=None, new=None):
    folder = tmp_path / "logic"
    folder.mkdir()
    for name in ("drift_tracker.sv", "pll_logic.sv"):
        text = (LOGIC / name).read_text()
        if old and name == "drift_tracker.sv":
            assert old in text
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return folder


LOGIC = Path(__file__).resolve().parents[1] / "logic"


def test_tracker_constants_come_from_the_rtl(tmp_path):
    assert model.tracker_constants() == {"samples": 8, "wait": 512, "start_wait": 32}
    assert (model.TRACK_SAMPLES, model.TRACK_WAIT, model.TRACK_START_WAIT) == (8, 512, 32)
    changed = copy_logic(tmp_path, "parameter int START_WAIT = 32", "parameter int START_WAIT = 16")
    assert model.tracker_constants(changed)["start_wait"] == 16


def test_a_shorter_start_wait_in_the_rtl_moves_the_first_step(tmp_path):
    changed = model.tracker_constants(copy_logic(tmp_path, "parameter int START_WAIT = 32",
                                                 "parameter int START_WAIT = 16"))
    steps = {}
    for label, tracker in (("rtl", None), ("changed", changed)):
        loop, _ = woken(0.05, 0.0, tracker=tracker)
        steps[label] = loop.steps[0][0]
    # the wake rule arms at a window's end, so the step moves by whole windows
    assert steps["rtl"] - steps["changed"] == pytest.approx(16 / model.CLOCK_HZ, abs=8.5 / model.CLOCK_HZ)
    assert steps["rtl"] > steps["changed"]


@pytest.mark.parametrize("old, new", [("parameter int HOLD = 8", "parameter int HOLD = x"),
                                      ("parameter int WAIT = 512,", "")])
def test_a_garbled_or_missing_tracker_parameter_fails(tmp_path, old, new):
    with pytest.raises(model.ModelError):
        model.tracker_constants(copy_logic(tmp_path, old, new))
    with pytest.raises(model.ModelError):
        model.tracker_constants(tmp_path / "absent")


def bank(carry=11.7e6, step=11.7e6, base=7.6e9):
    """Bank table from code 56 to 72 with its own step at the carry from 63 to 64."""
    table, freq = {}, base
    for code in range(56, 73):
        table[code] = freq
        freq -= carry if code == 63 else step
    return table


def test_band_table_gives_each_code_its_own_step():
    vd = np.linspace(-1.0, 0.2, 25)
    osc = model.Oscillator({27: (vd, TARGET + 35e6 * (vd + 0.4))}, table=bank(carry=30e6), code=62)
    assert osc.shift(1) == pytest.approx(11.7e6, rel=1e-6)
    assert osc.shift(2) - osc.shift(1) == pytest.approx(30e6, rel=1e-6)
    assert osc.shift(-1) == pytest.approx(-11.7e6, rel=1e-6)
    osc.band = 2
    assert osc.frequency(-0.4, 27) == pytest.approx(TARGET - 41.7e6, rel=1e-9)
    assert osc.band_for(41.7e6) == pytest.approx(2.0, abs=1e-6)


def test_band_table_between_sparse_codes_is_linear_in_capacitance():
    table = {32: 8.0e9, 48: 7.0e9}
    vd = np.linspace(-1.0, 0.2, 25)
    osc = model.Oscillator({27: (vd, TARGET + 35e6 * (vd + 0.4))}, table=table, code=32)
    middle = 1 / np.sqrt(0.5 / 8.0e9 ** 2 + 0.5 / 7.0e9 ** 2)
    assert osc.shift(8) == pytest.approx(8.0e9 - middle, rel=1e-9)


@pytest.mark.parametrize("table", [{62: 7.4e9}, {62: 7.4e9, 63: 7.41e9}, {62: 7.4e9, 63: -1.0}])
def test_a_band_table_that_is_short_or_not_falling_fails(table):
    with pytest.raises(model.ModelError):
        model.Oscillator({27: ([-1.0, 0.0, 1.0], [7.3e9, 7.35e9, 7.4e9])}, table=table, code=62)


def test_band_table_file(tmp_path):
    path = tmp_path / "band_table.txt"
    path.write_text("62 7.38e9\n63 7.37e9\n64 7.35e9\n")
    assert model.read_band_table(path) == {62: 7.38e9, 63: 7.37e9, 64: 7.35e9}
    for text in ("62 7.38e9\n", "62 7.38e9\n63 garbled\n", "62 7.38e9\n62 7.37e9\n", "62 7.38e9\n200 7e9\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_band_table(path)
    with pytest.raises(model.ModelError):
        model.read_band_table(tmp_path / "absent.txt")


def test_a_large_carry_step_shows_in_the_relock():
    # locked at the hi trip on code 64, warmed 20 C past it: the one step down is the carry to 63
    vd = np.linspace(-1.0, 0.2, 25)
    curves = {temp: (vd, TARGET * (1 - 40e-6 * (temp - 27)) - 8e6 + 35e6 * (vd + 0.4)) for temp in (-40, 27, 125)}
    results = {}
    for carry in (11.7e6, 20e6):
        osc = model.Oscillator(curves, table=bank(carry=carry), code=64)
        done, needed, steps, _ = relock.case(osc, FILTER, 230e-6, 30, 27, -0.12, 20.0, -0.4, 110e-12, 0.0, 0.0)
        vd_after = osc.lock_vd(TARGET, 47.0)
        results[carry] = (len(steps), osc.band, vd_after, done)
    assert results[11.7e6][:2] == (1, -1) and results[20e6][:2] == (1, -1)
    # the lock point after the step falls by the carry less the bit-0 step over 35 MHz/V
    assert results[11.7e6][2] - results[20e6][2] == pytest.approx(8.3e6 / 35e6, rel=0.01)
    assert results[20e6][3] != pytest.approx(results[11.7e6][3], abs=5e-9)


def test_pump_gain_through_three_temperatures_is_exact():
    curve = model.PumpGain({-40.0: 240e-6, 27.0: 230e-6, 125.0: 200e-6})
    for temp, value in ((-40.0, 240e-6), (27.0, 230e-6), (125.0, 200e-6)):
        assert curve(temp) == pytest.approx(value, rel=1e-9)
    line = model.PumpGain({-40.0: 240e-6, 125.0: 200e-6})
    assert line(42.5) == pytest.approx(220e-6, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.PumpGain({27.0: 230e-6, 125.0: 0.0})


def test_pump_gain_reads_the_end_runs():
    params = {"temp": "27", "icp_30": "230e-6", "icp_30_at_m40": "240e-6", "icp_30_at_125": "200e-6"}
    assert model.pump_gain(params, 30).points == {-40.0: 240e-6, 27.0: 230e-6, 125.0: 200e-6}
