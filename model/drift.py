"""Temperature ramp with drift tracking: Vd followed analytically between band steps, cycle by cycle about each."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_model import REFERENCE_HZ, TRIPS, CycleLoop, ModelError, lost  # noqa: E402

RATE_C_PER_S = 10.0
COLD_C, HOT_C = -40.0, 125.0
BEFORE_S, AFTER_S = 1e-6, 5e-6
SETTLED_S = 20e-12
EXTEND_S = 45e-6
STEP_LIMIT = 200


def start_band(osc, target, temp, centre=-0.4):
    """Band whose lock point at temp lies nearest the centre of the control range."""
    if osc.band_step <= 0:
        raise ModelError(f"band step {osc.band_step} Hz is not positive")
    osc.offset = 0.0
    return int(round(osc.band_for(osc.frequency(centre, temp, 0) - target)))


def next_trip(osc, target, band, time, stop, trips=TRIPS, rate=RATE_C_PER_S, cold=COLD_C, resolution=1e-4):
    """Time at which the lock point of band leaves the trip window, or None before stop."""
    def beyond(t):
        vd = osc.lock_vd(target, cold + rate * t, band)
        return vd > trips[1] or vd < trips[0]

    if beyond(time):
        return time
    grid = np.arange(time, stop, 0.05 / rate)
    for low, high in zip(grid, np.append(grid[1:], stop)):
        if beyond(high):
            while high - low > resolution / rate:
                middle = 0.5 * (low + high)
                if beyond(middle):
                    high = middle
                else:
                    low = middle
            return high
    return None


def segment(osc, filt, icp, n, target, at, reset_s, trips, rate, cold, fref, before, after):
    """Cycle-by-cycle run from before ahead of the trip time at to after past the first step."""
    start = at - before
    loop = CycleLoop(filt, icp, n, osc, temp=lambda t: cold + rate * (start + t), fref=fref,
                     reset_s=reset_s, trips=trips)
    vd = osc.lock_vd(target, cold + rate * start)
    loop.start(0.0, vd)
    loop.run(before + 0.5e-6)
    if not loop.steps:
        loop.run(before + after)
    if not loop.steps:
        raise ModelError(f"no band step within {after * 1e6:.1f} us of the trip at {cold + rate * at:.2f} C")
    stepped = loop.steps[0][0]
    loop.run(stepped + after)
    limit = stepped + after + EXTEND_S
    while True:
        times, errors = loop.errors()
        if np.all(np.abs(errors[-20:]) < SETTLED_S) or loop.t >= limit:
            break
        loop.run(loop.t + 1e-6)
    return loop, start


def hunts(steps):
    """Pairs of opposite steps closer than 64 us."""
    count = 0
    for (t0, d0), (t1, d1) in zip(steps, steps[1:]):
        if d0 != d1 and t1 - t0 < 64e-6:
            count += 1
    return count


def ramp(osc, filt, icp, n, reset_s, trips=TRIPS, rate=RATE_C_PER_S, cold=COLD_C, hot=HOT_C,
         fref=REFERENCE_HZ, before=BEFORE_S, after=AFTER_S, log=print):
    """Lock losses, hunts and band steps over the ramp; also the segments for a cross-check."""
    target = n * fref
    osc.band = start_band(osc, target, cold)
    stop = (hot - cold) / rate
    time, losses, steps, segments = 0.0, 0, [], []
    while True:
        at = next_trip(osc, target, osc.band, time, stop, trips, rate, cold)
        if at is None:
            break
        if len(steps) >= STEP_LIMIT:
            raise ModelError(f"over {STEP_LIMIT} band steps: the tracker does not settle")
        band = osc.band
        loop, start = segment(osc, filt, icp, n, target, at, reset_s, trips, rate, cold, fref, before, after)
        windows = loop.windows(0.0)
        bad = lost(windows)
        times, errors = loop.errors()
        peak = float(np.max(np.abs(errors)))
        pulse = max(abs(width) for _, width in loop.pulses) + reset_s if loop.pulses else 0.0
        for t, direction in loop.steps:
            steps.append((start + t, direction))
        if bad:
            losses += 1
        log(f"step at {cold + rate * at:7.2f} C: band {band} to {osc.band}, peak phase error "
            f"{peak * 1e12:.1f} ps, longest pulse {pulse * 1e12:.0f} ps, {len(bad)} lost windows (model)")
        if not np.all(np.abs(errors[-20:]) < SETTLED_S):
            raise ModelError(f"the loop has not settled {loop.t * 1e6:.1f} us after the step at "
                             f"{cold + rate * at:.2f} C")
        segments.append((at, band, loop))
        time = start + loop.t
    return {"losses": losses, "hunts": hunts(steps), "steps": len(steps), "segments": segments}


def cross_check(osc, filt, icp, n, reset_s, at, band, trips=TRIPS, rate=RATE_C_PER_S, cold=COLD_C,
                fref=REFERENCE_HZ, length=40e-6):
    """One segment cycle by cycle for length past its step; Vd and losses against the analytic ramp.

    Returns the gap between the cycle model's Vd (mean over the last ten cycles) and the
    analytic lock point, and the lost windows of the brute-force run.
    """
    osc.band, osc.offset = band, 0.0
    target = n * fref
    loop, start = segment(osc, filt, icp, n, target, at, reset_s, trips, rate, cold, fref, BEFORE_S, length)
    samples = [loop.vd()]
    end = loop.t
    for index in range(9):
        loop.run(end + (index + 1) / fref)
        samples.append(loop.vd())
    analytic = osc.lock_vd(target, cold + rate * (start + loop.t))
    return float(np.mean(samples) - analytic), len(lost(loop.windows(0.0)))


def worst_rate_of(osc, n, fref=REFERENCE_HZ, cold=COLD_C, hot=HOT_C):
    """Largest frequency drift at a fixed band and Vd = -0.4 V over the ramp, in ppm/C."""
    temps = np.linspace(cold, hot, 34)
    freq = np.array([osc.frequency(-0.4, temp) for temp in temps])
    return float(np.max(np.abs(np.diff(freq) / np.diff(temps)) / (n * fref)) * 1e6)



def main(argv=None):
    import argparse
    from loop_model import _corner, _oscillator, _param, _trips, pump_gain, read_filter, read_params
    parser = argparse.ArgumentParser(description="the temperature ramp with longer cycle-by-cycle segments")
    parser.add_argument("params")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--header")
    parser.add_argument("--after-us", type=float, default=50.0)
    parser.add_argument("--check-us", type=float, default=500.0)
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
        filt = read_filter(args.netlist, _corner(args))
        osc = _oscillator(params, 30)
        icp, reset, trips = pump_gain(params, 30), _param(params, "reset_s"), _trips(params)
        result = ramp(osc, filt, icp, 30, reset, trips, after=args.after_us * 1e-6)
        print(f"drift ramp with {args.after_us:g} us after each step: {result['steps']} band steps, "
              f"{result['hunts']} hunts (model)")
        print(f"drift_lock_losses = {result['losses']}")
        for at, band, _ in result["segments"]:
            gap, bad = cross_check(osc, filt, icp, 30, reset, at, band, trips, length=args.check_us * 1e-6)
            print(f"step at {COLD_C + RATE_C_PER_S * at:.2f} C run cycle by cycle for {args.check_us:g} us: "
                  f"Vd {gap * 1e3:+.3f} mV from the analytic lock point, {bad} lost windows (model)")
    except ModelError as error:
        sys.exit(f"drift: {error}")


if __name__ == "__main__":
    main()
