"""Temperature ramp with drift tracking: Vd followed analytically between band steps, cycle by cycle about each."""

import bisect
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_model  # noqa: E402
from loop_model import COUNT_WINDOW, LOCK_WINDOWS, REFERENCE_HZ, TRIPS, CycleLoop, ModelError  # noqa: E402

RATE_C_PER_S = 10.0
COLD_C, HOT_C = -40.0, 125.0
BEFORE_S, AFTER_S = 1e-6, 5e-6
SETTLED_S = 20e-12
EXTEND_S = 45e-6
STEP_LIMIT = 200
# the lock windows start on the second clk edge of ACTIVE, 3.5 reference periods after the release
METER_START_PERIODS = 3.5


class TrackedLoop(CycleLoop):
    """The cycle loop with the logic's count windows, lock rule and tracker.

    There is no long-pulse flag: a window is clean when its count is exact and neither hi nor lo
    was sampled in it, and locked asserts after four clean windows in a row and falls on a wrong
    count. After a release the first window is discarded, and the tracker arms on locked, or after
    a wake once hi or lo has held for START_WAIT clk cycles with every window ending in that span
    exact. A loop started without a release is taken as locked and tracks at once.
    """

    def __init__(self, filt, icp, n, oscillator, tracker=None, tracking=True, **options):
        super().__init__(filt, icp, n, oscillator, **options)
        self.tracking = tracking
        tracker = tracker or {"samples": loop_model.TRACK_SAMPLES, "wait": loop_model.TRACK_WAIT,
                              "start_wait": loop_model.TRACK_START_WAIT}
        self.track_samples = tracker["samples"]
        self.track_wait = tracker["wait"] / loop_model.CLOCK_HZ
        self.wake_samples = tracker["start_wait"]

    def start(self, time, vd, phase_error_s=0.0, c1_vd=None, release=None, woken=False):
        """Start half a period before a reference edge at time, fb due phase_error_s after it.

        With a release time the count windows start as the logic's do after that release.
        """
        if release is not None and not release <= time:
            raise ModelError(f"a release at {release} s does not come before the start at {time} s")
        super().start(time, vd, phase_error_s, c1_vd)
        self.steps = []
        self.streak, self.hold = 0, 0.0
        self.woken = woken
        self.armed = release is None
        self.locked = release is None
        self.lock_times = []
        self.checked = []
        self.good = 0
        self.outside = 0
        self.skip = 0 if release is None else 1
        first = time + 0.5 * self.period if release is None else release + METER_START_PERIODS * self.period
        self.window_end = first + COUNT_WINDOW * self.period
        self.sample_times, self.sample_flags = [], []

    def _window(self, low, high):
        edges = bisect.bisect_right(self.fb_edges, high) - bisect.bisect_right(self.fb_edges, low)
        first = bisect.bisect_right(self.sample_times, low)
        last = bisect.bisect_right(self.sample_times, high)
        return edges == COUNT_WINDOW, not any(self.sample_flags[first:last])

    def _close_window(self):
        high = self.window_end
        exact, quiet = self._window(high - COUNT_WINDOW * self.period, high)
        self.window_end += COUNT_WINDOW * self.period
        if self.skip:
            self.skip -= 1
            return
        self.checked.append((high, exact, quiet))
        if not exact:
            self.good, self.outside, self.locked = 0, 0, False
        elif not quiet:
            self.good = 0
        else:
            self.good += 1
            if self.good >= LOCK_WINDOWS and not self.locked:
                self.locked = True
                self.lock_times.append(high)
        if self.locked or (self.woken and exact and self.outside >= self.wake_samples):
            self.armed = True

    def _sample(self):
        vd = self.vd()
        hi, lo = vd > self.trips[1], vd < self.trips[0]
        self.samples.append((self.t, hi, lo))
        self.sample_times.append(self.t)
        self.sample_flags.append(hi or lo)
        self.outside = self.outside + 1 if hi or lo else 0
        armed = self.armed
        while self.window_end <= self.t:
            self._close_window()
        if not self.tracking or not armed or self.hold > self.t:
            self.streak = 0
            return
        side = 1 if hi else -1 if lo else 0
        if side and self.streak * side > 0:
            self.streak += side
        else:
            self.streak = side
        if abs(self.streak) >= self.track_samples:
            # hi means too little frequency: one code down raises it
            self.osc.band -= side
            self.steps.append((self.t, -side))
            self.streak = 0
            self.hold = self.t + self.track_wait

    def windows(self):
        """(end time, exact, quiet) of each count window checked so far."""
        return list(self.checked)


def lost(windows):
    """Windows that assert lost: a wrong count."""
    return [window for window in windows if not window[1]]


def locked_at(windows):
    """End of the fourth clean window in a row, or None."""
    run = 0
    for high, exact, quiet in windows:
        run = run + 1 if exact and quiet else 0
        if run >= LOCK_WINDOWS:
            return high
    return None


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
    loop = TrackedLoop(filt, icp, n, osc, temp=lambda t: cold + rate * (start + t), fref=fref,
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
        bad = lost(loop.windows())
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
    return float(np.mean(samples) - analytic), len(lost(loop.windows()))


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
