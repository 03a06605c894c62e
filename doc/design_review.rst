Design review
=============

The plan was reviewed before design work by engineers who had no part in it. Each finding below is a failing case worked by hand from the plan's numbers and the kit's model cards. The plan was fixed for each, and each fix is covered by a test or run of this project, or by a part that is still to come and stands on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - Direct NMOS/PMOS cross-coupling needs Vtn + abs(Vtp) plus two overdrives, which 1.14 V at ss, -40 °C does not give, and the devices sized for 2 mA load each side with about 1 pF.
     - binding
     - Gates coupled to the opposite drains through cap_cmim and biased separately; fixed capacitance at most 300 fF a side.
     - bench/vco_core.sp start-up and amplitude at every corner and at the ss, 1.14 V, -40 °C crossing; the vco bench log.
   * - O2
     - With dp at or above 0 and dn at or below 63/64 vdd, no segment turns on above Vd = -0.06 V at ss, -40 °C, so KVCO collapses over the top half of a symmetric range.
     - binding
     - Control range Vd from -0.8 to 0 V about vdd/2, centre -0.4 V; every trim target reachable at ss, 1.14 V, -40 °C.
     - Row kvco_flat at both temperature ends; the trim fit's test that refuses a code outside 0 to 63.
   * - O3
     - With C2 the closed-loop bandwidth is 3.17 MHz rather than 2.8 MHz, and the high side of the tolerance stack reaches 4.0 to 4.5 MHz at N = 31.
     - binding
     - Bandwidth from the full third-order response; loop values 100 µA, 23 kΩ, 15 pF, 0.95 pF at 80 MHz/V; spread budget ×0.74 to ×1.33.
     - Rows loop_bandwidth and phase_margin of the model, worst over both N and the tracking window (model still to come).
   * - O4
     - Starting at the preset's Vd leaves up to half a band step of frequency error, which takes longer to settle than the run allows.
     - binding
     - vp, vn and the C1 nodes start at the lock point measured at the corner, read at the loop's own step.
     - Loop bench (bench/loop.tcl): it presets from its own lock point and prints start_frequency_error_mhz; rows lock_tt and lock_corners.
   * - O5
     - Four turn-on points at four values of Vd leave each step's common-mode slope uncancelled, so KVCO,CM is 50 to 200 % of KVCO,diff.
     - stretch
     - Segments in pairs n1/p1 and n2/p2 at two common turn-on points.
     - Stretch row kvco_cm; the trim fit places each pair at one turn-on point.
   * - L1
     - A wake that releases the divider from the logic clock starts 2.3 ns out of phase with 20.7 MHz of error, and relock takes about 4.6 µs.
     - binding
     - PFD reset input; counter and PFD released together by a flop on the rising edge of ref (in refbuf); pump outputs at high impedance in standby; preset at wake only when the window reports Vd outside.
     - The loop bench starts every run through that release. The relock row and the logic bench's standby case are still to come.
   * - L2
     - The narrowest corner leaves 5.5 ps of a 50 ps start after 600 ns, plus up to 5 ps of static offset.
     - binding
     - Start error 30 ps and a run long enough for the error to fall under 2 ps before the last ten cycles.
     - Loop bench prints run_ns and its start error; the run length comes from the model once the model exists (800 ns until then).
   * - L3
     - A 28 MHz carry step passes the overlap row but makes the tracker chatter, and a step over 34 MHz loses lock.
     - field
     - Largest adjacent step held to 20 MHz; hunt status for two opposite steps within 64 µs.
     - Row band_step and the vco bench's mismatch samples; the logic bench's carry case is still to come.
   * - L4
     - No bench measures frequency against temperature at a fixed band and trim, and a linear phase model cannot produce a count error.
     - binding
     - KVCO and band centres at -40, 27 and 125 °C with the corner's trim held; a piecewise ramp with a wrapping PFD and the logic's count rule.
     - The vco bench fits the trim at the corner's own temperature and holds it at both ends; drift_lock and its planted fault are still to come.
   * - L5
     - cal_fail accepts two band steps of final error, and the search visits bands above 7.68 GHz that the divider was not planned for.
     - lesser
     - cal_fail at one step plus two counts and at either end of the bank; the divider counts to the top of the bank at every corner.
     - bench/divider.sp at the bank's top frequency at each corner; the logic bench's cases are still to come.
   * - B1
     - At ss_hot with N = 31 the loop gain rises far enough to put the bandwidth at 4.06 to 4.37 MHz.
     - binding
     - As O3, with KVCO held to ±8 % over the tracking window and Icp·R to ±5 %.
     - Row loop_bandwidth at ss_hot, N = 31, at the window edges (model still to come).
   * - B2
     - The trapezoidal rule slows the tank by (ωh)²/12, 10 MHz at 2.7 ps, so a lock point read at another step starts the loop 0.1 V off.
     - binding
     - Range rows read at 200 steps a cycle; the loop's lock point read at the loop's own step.
     - Rows range_low and range_high; the loop bench's start_frequency_error_mhz.
   * - B3
     - The CI table left out the fault reruns and under-counted the VCO runs.
     - CI time
     - Table corrected; mismatch samples measure band edges only; loop runs start first.
     - CI wall time in the README's results table.
   * - B4
     - Band-edge points alone use the VCO bench's time, before KVCO sweeps and a trim search.
     - CI time
     - One transient per band set, Vd as a slow ramp, trim fitted in NumPy and confirmed by one sweep.
     - CPU time of every bench in its log and in doc/design_notes.rst.
   * - B5
     - A brute-force temperature ramp is 4×10⁹ reference cycles.
     - CI time
     - Piecewise ramp with one short brute-force segment as a cross-check.
     - Row drift_lock and the model bench's CPU time (model still to come).

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave four more cases. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - S1
     - A trim fitted at each temperature end hides a fixed trim's drift: heated from -40 to 125 °C with the codes held, Vtn falls about 0.115 V, every turn-on point moves about +0.23 V in Vd, and KVCO over the outer part of the central range falls well below the new mean.
     - binding
     - Fixed. The vco bench fits the trim once, at the corner's own temperature, and holds those codes in its runs at -40 and 125 °C. DAC references that track a replica Vtn are not built.
     - Row kvco_flat at both temperature ends of every corner.
   * - S2
     - C1 leaks in a 2 s standby, both control lines droop together, the window still accepts Vd, the preset stays open, and a CMFB acting through 150 ps reset pulses needs more than 1.4 µs to restore the common mode, so relock passes 2 µs.
     - binding
     - Not built yet. The logic must keep the preset closed through standby and open it when the counter and PFD are released, and the relock model must start from the preset voltages with the worst Vd after a 20 °C change.
     - Row relock and the logic bench's standby case, both on signoff/pending.
   * - S3
     - With tracking off, a 1 MHz frequency error slips one cycle every 30 µs, so one count window in 460 is wrong and locked is asserted about 99 % of the time; a random counter phase at cold start gives exact counts with 1 ns of error.
     - binding
     - Not built yet. Any UP or DN pulse longer than about 500 ps must assert lost, locked needs four windows with no such pulse and with hi and lo low, and the drift model must use the same rule.
     - Row drift_lock and the logic bench's lock cases, both on signoff/pending.
   * - S4
     - With both gate pairs AC-coupled and biased apart, nothing sets the DC level of the oscillator outputs, so a 10 % n/p current difference moves it about 0.25 V and can push a pair into triode.
     - binding
     - Fixed. Each PMOS gate is biased through an rppd from its own drain, so the PMOS pair sets the output level, and ibn alone sets the current; the ibp port is gone.
     - Output level and amplitude in bench/vco_core.sp at every corner; the vco bench's mismatch samples include vco_core and bias.
