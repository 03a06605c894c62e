"""Relock from standby after a temperature change, started from the preset voltages."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_model import CLOCK_HZ, REFERENCE_HZ, TRIPS, CycleLoop, ModelError, locked_at  # noqa: E402

CHANGE_C = 20.0
SETTLED_S = 20e-12
HORIZON_S = 10e-6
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


def relock_time(loop, release):
    """From the wake request (time 0) until the error stays under 20 ps with locked asserted."""
    times, errors = loop.errors()
    outside = np.flatnonzero(np.abs(errors) >= SETTLED_S)
    if outside.size and outside[-1] == errors.size - 1:
        return None
    settled = times[outside[-1] + 1] if outside.size else times[0]
    locked = locked_at(loop.windows(release))
    if locked is None:
        return None
    return float(max(settled, locked))


def case(osc, filt, icp, n, temp, edge, change, preset_vd, reset_s, leak_a, release_error_s,
         trips=TRIPS, fref=REFERENCE_HZ, horizon=HORIZON_S, release=None):
    """One start: locked at a trip edge at temp before standby, woken at temp + change.

    Returns the relock time, the lock point that the change needs and the tracker's steps.
    """
    target = n * fref
    period = 1 / fref
    osc.band = (osc.frequency(edge, temp, 0) - target) / osc.band_step
    needed = osc.lock_vd(target, temp + change)
    loop = CycleLoop(filt, icp, n, osc, temp=lambda t: temp + change, fref=fref, reset_s=reset_s,
                     leak_a=leak_a, trips=trips)
    if release is None:
        release = release_delay(start_wait(), fref)
    loop.start(release + period, preset_vd, release_error_s, release=release)
    done = None
    while loop.t < horizon:
        loop.run(loop.t + 0.5e-6)
        done = relock_time(loop, release)
        # run on past the tracker's wait, which can end with a step after the loop has settled
        if done is not None and loop.t > max(done, loop.hold) + 0.5e-6:
            break
    return done, needed, loop.steps


def relock(osc, filt, icp, n, temp, preset_vd, reset_s, leak_a, release_error_s, trips=TRIPS,
           change=CHANGE_C, fref=REFERENCE_HZ, horizon=HORIZON_S, log=print):
    """Worst relock time over both trip edges and both signs of the change; None if any case fails."""
    wait = start_wait()
    release = release_delay(wait, fref)
    log(f"release {release * 1e9:.1f} ns after the wake request, {wait} clk cycles in START (model)")
    worst = 0.0
    for edge in trips:
        for sign in (1, -1):
            if osc.band_step <= 0:
                raise ModelError(f"band step {osc.band_step} Hz is not positive")
            done, needed, _ = case(osc, filt, icp, n, temp, edge, sign * change, preset_vd, reset_s, leak_a,
                                   release_error_s, trips, fref, horizon, release)
            text = "no relock" if done is None else f"{done * 1e9:.0f} ns"
            log(f"relock from Vd {preset_vd:+.3f} V to {needed:+.3f} V (locked at {edge:+.2f} V, "
                f"{sign * change:+.0f} C): {text} (model)")
            if done is None:
                return None
            worst = max(worst, done)
    return worst
