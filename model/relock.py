"""Relock from standby after a temperature change, started from the preset voltages."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drift import TrackedLoop  # noqa: E402
from loop_model import CLOCK_HZ, REFERENCE_HZ, TRIPS, ModelError  # noqa: E402

CHANGE_C = 20.0
COLD_C, HOT_C = -40.0, 125.0
SETTLED_S = 20e-12
HORIZON_S = 10e-6
STEP_LIMIT = 3
LOGIC_TOP = Path(__file__).resolve().parents[1] / "logic" / "pll_logic.sv"


def logic_parameter(name, path=LOGIC_TOP):
    """Default of an integer parameter of the logic's top module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ModelError(f"{path} gives {len(found)} defaults for {name}, not one")
    return int(found[0])


def start_wait(path=LOGIC_TOP):
    """clk cycles in START on a wake, the oscillator wait or the pump lead if that is longer."""
    return max(logic_parameter("OSC_WAIT", path), logic_parameter("PUMP_LEAD", path))


def release_delay(wait, fref=REFERENCE_HZ, clock_hz=CLOCK_HZ):
    """From the clk edge that takes the host's wake write to refbuf's release of the counter and PFD.

    The sequencer leaves STANDBY on the next clk edge, spends wait cycles in START and raises
    run on the edge after. clk rises on falling edges of ref, so refbuf's flop releases half a
    reference period later.
    """
    if wait < 1:
        raise ModelError(f"start wait of {wait} cycles")
    return (wait + 1) / clock_hz + 0.5 / fref


def relock_time(loop):
    """From the wake request (time 0) until the error stays under 20 ps with locked asserted."""
    times, errors = loop.errors()
    outside = np.flatnonzero(np.abs(errors) >= SETTLED_S)
    if outside.size and outside[-1] == errors.size - 1:
        return None
    settled = times[outside[-1] + 1] if outside.size else times[0]
    if not loop.locked or not loop.lock_times:
        return None
    return float(max(settled, loop.lock_times[-1]))


def steps_needed(osc, target, temp, trips=TRIPS):
    """Band steps that bring the lock point at temp inside the trips, as the tracker takes them."""
    band = osc.band
    for count in range(STEP_LIMIT + 1):
        vd = osc.lock_vd(target, temp, band)
        if trips[0] < vd < trips[1]:
            return count
        # lo means too much frequency: one code up lowers it
        band += 1 if vd <= trips[0] else -1
    raise ModelError(f"the lock point at {temp:g} C is more than {STEP_LIMIT} band steps outside the trips")


def case(osc, filt, icp, n, temp, edge, change, preset_vd, reset_s, leak_a, release_error_s,
         trips=TRIPS, fref=REFERENCE_HZ, horizon=HORIZON_S, release=None):
    """One start: locked at a trip edge at temp before standby, woken at temp + change.

    Returns the relock time, the lock point that the change needs, the tracker's steps and the
    number of steps that the lock point needs.
    """
    target = n * fref
    period = 1 / fref
    osc.place(edge, target, temp)
    needed = osc.lock_vd(target, temp + change)
    due = steps_needed(osc, target, temp + change, trips)
    loop = TrackedLoop(filt, icp, n, osc, temp=lambda t: temp + change, fref=fref, reset_s=reset_s,
                       leak_a=leak_a, trips=trips)
    if release is None:
        release = release_delay(start_wait(), fref)
    loop.start(release + period, preset_vd, release_error_s, release=release, woken=True)
    done = None
    while loop.t < horizon:
        loop.run(loop.t + 0.5e-6)
        done = relock_time(loop)
        # run on past the tracker's wait, which can end with a step after the loop has settled
        if done is not None and loop.t > max(done, loop.hold) + 0.5e-6:
            break
    return done, needed, loop.steps, due


def reported(worst):
    """The figure for a relock: the horizon where the relock gave up, so that the row fails."""
    return HORIZON_S if worst is None else worst


def temperature_pairs(temp, change=CHANGE_C, cold=COLD_C, hot=HOT_C):
    """(standby, wake) temperatures of a change each way, moved inside cold to hot at the ends."""
    warming = (temp, temp + change) if temp + change <= hot else (hot - change, hot)
    cooling = (temp, temp - change) if temp - change >= cold else (cold + change, cold)
    return [warming, cooling]


def relock(osc, filt, icp, n, temp, preset_vd, reset_s, leak_a, release_error_s, trips=TRIPS,
           change=CHANGE_C, fref=REFERENCE_HZ, horizon=HORIZON_S, log=print):
    """Worst relock time over both trip edges and a change each way; None if any case fails.

    Each case locks at a trip edge in standby and wakes after the change, so a change that
    takes the lock point past the trip needs one band step to relock. A case fails when it
    takes fewer steps than its lock point needs or more than one beyond. One step beyond is
    reported and counts by its time, since the loop then locks one band away, inside the trips.
    """
    wait = start_wait()
    release = release_delay(wait, fref)
    log(f"release {release * 1e9:.1f} ns after the wake request, {wait} clk cycles in START (model)")
    if osc.band_step <= 0:
        raise ModelError(f"band step {osc.band_step} Hz is not positive")
    log(f"release error {release_error_s * 1e12:+.1f} ps on the first feedback edge (release runs)")
    worst, stepping = 0.0, 0
    for edge in trips:
        for standby, wake in temperature_pairs(temp, change):
            done, needed, steps, due = case(osc, filt, icp, n, standby, edge, wake - standby, preset_vd,
                                            reset_s, leak_a, release_error_s, trips, fref, horizon, release)
            text = "no relock" if done is None else f"{done * 1e9:.0f} ns"
            log(f"relock from Vd {preset_vd:+.3f} V to {needed:+.3f} V (locked at {edge:+.3f} V at {standby:g} C, "
                f"woken at {wake:g} C, {len(steps)} band steps, {due} needed): {text} (model)")
            if done is None or not due <= len(steps) <= due + 1:
                return None
            if len(steps) > due:
                log(f"the tracker took a band step that the lock point does not need (model)")
            stepping += due > 0
            worst = max(worst, done)
    if not stepping:
        raise ModelError("no relock case needs a band step, so the worst case has none")
    return worst
