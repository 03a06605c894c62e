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
     - The loop bench starts every run through that release; the logic bench's standby and wake case. The relock row waits for the model.
   * - L2
     - The narrowest corner leaves 5.5 ps of a 50 ps start after 600 ns, plus up to 5 ps of static offset.
     - binding
     - Start error 30 ps and a run long enough for the error to fall under 2 ps before the last ten cycles.
     - Loop bench prints run_ns and its start error; the run length comes from the model once the model exists (800 ns until then).
   * - L3
     - A 28 MHz carry step passes the overlap row but makes the tracker chatter, and a step over 34 MHz loses lock.
     - field
     - Largest adjacent step held to 20 MHz; hunt status for two opposite steps within 64 µs.
     - Row band_step and the vco bench's mismatch samples; the logic bench's oversized carry case, which must assert hunt.
   * - L4
     - No bench measures frequency against temperature at a fixed band and trim, and a linear phase model cannot produce a count error.
     - binding
     - KVCO and band centres at -40, 27 and 125 °C with the corner's trim held; a piecewise ramp with a wrapping PFD and the logic's count rule.
     - The vco bench fits the trim at the corner's own temperature and holds it at both ends; the planted fault tests/faults/tracker_wrong_way.patch, which the logic bench must catch. Row drift_lock waits for the model.
   * - L5
     - cal_fail accepts two band steps of final error, and the search visits bands above 7.68 GHz that the divider was not planned for.
     - lesser
     - cal_fail at one step plus two counts and at either end of the bank; the divider counts to the top of the bank at every corner.
     - bench/divider.sp at the bank's top frequency at each corner; the logic bench's cases with the target above the top band, below the bottom one and in a gap of the bank.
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
     - Partly. The logic keeps the preset closed through standby and opens it one clk edge after the release. The relock model, which must start from the preset voltages with the worst Vd after a 20 °C change, is not built yet.
     - The logic bench's standby case, which checks the preset at every clk edge; row relock, on signoff/pending.
   * - S3
     - With tracking off, a 1 MHz frequency error slips one cycle every 30 µs, so one count window in 460 is wrong and locked is asserted about 99 % of the time; a random counter phase at cold start gives exact counts with 1 ns of error.
     - binding
     - Partly. In the logic a flag for an UP or DN pulse longer than about 500 ps asserts lost, and locked needs four exact windows with no such pulse and with hi and lo low. No circuit raises the flag yet, and the drift model is not built.
     - The logic bench's slipping-loop, long-pulse and random-release cases; row drift_lock, on signoff/pending.
   * - S4
     - With both gate pairs AC-coupled and biased apart, nothing sets the DC level of the oscillator outputs, so a 10 % n/p current difference moves it about 0.25 V and can push a pair into triode.
     - binding
     - Fixed. Each PMOS gate is biased through an rppd from its own drain, so the PMOS pair sets the output level, and ibn alone sets the current; the ibp port is gone.
     - Output level and amplitude in bench/vco_core.sp at every corner; the vco bench's mismatch samples include vco_core and bias.

Review of the first loop on transistors
---------------------------------------

The first closed loop on transistors, locked at tt, was read as netlists, as benches and as a re-derived loop, with short NumPy models; two cases (R8, R17) were read from the waveforms of a CI run's own decks. The plan was revised for each case and then read once more (P1 to P4). The repairs of this tree's circuits and benches are still to come for every case but R14, and each stands on signoff/pending under review-transistor-loop.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - R1
     - The loop settled at -8.5 ps at tt while the pump bench showed about 1 ps, because the PFD's TSPC flops took their clocks straight from ref and fb, whose edge rates differ by more than two to one, and a flop fires later on a slow edge.
     - binding
     - Open. One identical two-inverter buffer on ref and on fb inside the PFD, and the settle run's fb through the counter's real output stage.
     - Rows lock_tt and lock_corners; the static offset at the window's edges and centre on the pump bench.
   * - R2
     - The count run's figures gated nothing, and the run counted nine intervals, not ten.
     - binding
     - Partly. The rows lock_count_low, lock_count_high and lock_sign now judge the count run's figures. The run must still cover twelve and a half reference periods.
     - Rows lock_count_low, lock_count_high and lock_sign; count cases with a 29 among 30s in both orders.
   * - R3
     - The settle run's oscillator is fitted to a lock point read at 50 steps a cycle, 9.7 MHz slow, so the pump and window run about 0.25 V of Vd from where the circuit locks.
     - binding
     - Open. The settle run must read its lock point at 200 steps a cycle and the count run at its own.
     - Rows lock_tt and lock_corners; both lock points in the loop bench's log.
   * - R4
     - kvco_flat passes a KVCO of the wrong sign.
     - binding
     - Open. The KVCO measurement must refuse a mean gain of zero or below.
     - A falling-ramp test that must fail.
   * - R5
     - The VCO bench loads the tank with stand-ins and no wire load, so its rows describe another oscillator than the loop's.
     - binding
     - Open. The VCO bench's fixture must be pll_osc with the coil and the converter load.
     - Rows range_low, range_high and band_overlap; the band the loop moves to from the VCO bench's guess.
   * - R6
     - With the measured KVCO the 100 µA pump gives 1.03 to 2.24 MHz of bandwidth.
     - binding
     - Open. A pump current of about 230 µA with a 3-bit code, from a reference voltage over an rppd.
     - Rows loop_bandwidth and phase_margin, worst over both N and the trip window.
   * - R7
     - At 33 to 40 MHz/V the 0.36 V tracking window spans less than one band step, so the tracker chatters.
     - binding
     - Open. Trip points that span at least 1.25 times the largest band step in frequency, printed by the VCO bench.
     - Row drift_lock; the VCO bench's window-to-step ratio.
   * - R8
     - The benches read the oscillator before its AC-coupled bias has settled, which makes KVCO look negative at ff_cold and band edges 12 % off.
     - binding
     - Open. Every reading must wait until the oscillator has settled, checked by its drift.
     - kvco_flat and lock_corners at ff_cold; the drift printed before each reading.
   * - R9
     - At 1.14 V the pump servos lose their input range above Vd of about -0.27 V and the static offset reaches 17.2 ps at ss_hot.
     - binding
     - Open. Servo inputs over the whole trip window, more headroom on the vn side, and the static offset under 7 ps.
     - The pump bench's static offset at the window's edges at every corner; lock_corners.
   * - R10
     - At ss, 1.14 V, -40 °C the p segments cannot reach 40 % of the central range with vcm at vdd/2.
     - binding
     - Open. vcm and the control range re-derived, and the trim fit refusing an unreachable target.
     - kvco_flat at the crossing run; the trim fit's test.
   * - R11
     - The prescaler runs free while the counter is held, so the first feedback edge after release lands anywhere in a 542 ps period.
     - binding
     - Open. Prescaler latches held in reset and the counter's clock gated through a latch.
     - The divider bench's release latency at every corner; row relock.
   * - R12
     - The 800 ns settle run leaves 4 to 5 ps of the 30 ps start, of the same sign as the offset.
     - binding
     - Open. Run length from the model.
     - Rows lock_tt and lock_corners; run_ns and its residual in the loop bench's log.
   * - R13
     - The benches' CPU puts CI at 90 to 110 minutes with every part built.
     - CI
     - Open. Mismatch samples on band edges only, temperature ends on KVCO only, loop runs first, a cheaper whole deck.
     - Every bench's CPU and the CI wall time in the README.
   * - R14
     - .ci/run failed on an empty pending list and never emptied HOME.
     - CI
     - Fixed. The list is printed with an empty case, and HOME is a new empty folder.
     - .ci/run.
   * - R15
     - The tests miss KVCO,CM, use uniform counts only and hold one assertion that cannot fail.
     - field
     - Open. Known-answer tests for KVCO,CM and the peak, counts with one 29 among 30s in both orders.
     - make test.
   * - R16
     - The prescaler and outbuf benches drive 0.3 V where the tank gives 0.52 to 0.59 V.
     - budget
     - Open. Block benches driven at the corner's tank amplitude.
     - The divider and outbuf benches at every corner; row power.
   * - R17
     - Every loop run releases while refbuf's AC-coupled input is still charging, so the reference moves by about 120 ps over the first 150 ns.
     - binding
     - Open. The reference started early enough, and a release refused while its period still moves by more than 0.1 ps.
     - The reference drift at release in the loop bench's log; lock_tt, lock_corners and model_agreement.
   * - P1
     - One pump code from one KVCO leaves the low window edge at 1.69 to 1.84 MHz.
     - binding
     - Open. A 3-bit code from the geometric mean of the lowest and highest KVCO over the trip window, whose KVCO ratio is held to 1.55.
     - Row loop_bandwidth, worst over the window.
   * - P2
     - At low KVCO a band step taken at one trip lands past the other.
     - binding
     - Open. The window-to-step ratio of at least 1.25 at every corner, temperature end and sample.
     - Row drift_lock; the VCO bench's ratio.
   * - P3
     - The residual at the end of a model-sized run lies in the undershoot and adds to the offset.
     - binding
     - Open. Run length for a 37 ps transient to fall under 1 ps at a loop gain 20 % below the model's.
     - Rows lock_tt and lock_corners.
   * - P4
     - The count and settle runs alone pass the loop bench's budget, and every bench refits the trim.
     - CI
     - Open. As R13.
     - The CI wall time and each bench's CPU in the README.
