Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked from the plan's numbers and the kit's model cards. The plan was fixed for each, and each fix is covered by a test or run of this project, or by a part that is still to come and stands on the pending list (signoff/pending).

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
     - Rows loop_bandwidth and phase_margin of the model bench, printed for N = 30 and 31 at the lock point and both trip points.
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
     - The loop bench starts every run through that release; row relock (model bench, with the measured release delay and standby leakage); the logic bench's standby and wake cases (standby_wake, standby_wake_past_hi and standby_wake_overshoot).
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
     - The vco bench fits the trim at the corner's own temperature and holds it at both ends; row drift_lock (model bench); the planted fault tests/faults/tracker_wrong_way.patch, which the logic bench catches.
   * - L5
     - cal_fail accepts two band steps of final error, and the search visits bands above 7.68 GHz that the divider was not planned for.
     - lesser
     - cal_fail at one step plus two counts and at either end of the bank; the divider counts to the top of the bank at every corner.
     - bench/divider.sp at the bank's top frequency at each corner; the logic bench's cases with the target above the top band and below the bottom one, and in a gap of the bank.
   * - B1
     - At ss_hot with N = 31 the loop gain rises far enough to put the bandwidth at 4.06 to 4.37 MHz.
     - binding
     - As O3, with KVCO held to ±8 % over the tracking window and Icp·R to ±5 %.
     - Row loop_bandwidth at ss_hot, N = 31, at the window edges (model bench).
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
     - Row drift_lock and the model bench's CPU time; make drift runs longer segments cycle by cycle.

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
     - Fixed in the logic and the model. The logic keeps the preset closed through standby and opens it one clk edge after the release, and the relock model starts from the preset voltages with the worst Vd after a 20 °C change (either trip edge, either direction).
     - Row relock (model bench); the logic bench's standby case, which checks the preset at every clk edge.
   * - S3
     - With tracking off, a 1 MHz frequency error slips one cycle every 30 µs, so one count window in 460 is wrong and locked is asserted about 99 % of the time; a random counter phase at cold start gives exact counts with 1 ns of error.
     - binding
     - Partly fixed. A flag for an UP or DN pulse longer than about 500 ps first asserted lost, but no circuit raised it, so the rule left the logic and the model together (T9). Locked needs four exact windows with hi and lo low, and the random-release cases lock only after their error has settled, but a loop with a static error of hundreds of ps and exact counts reads locked (logic bench listed miss long_pulse_leak, long-pulse-leak on signoff/pending).
     - Row drift_lock; the logic bench's slipping-loop, long-pulse-leak and random-release cases.
   * - S4
     - With both gate pairs AC-coupled and biased apart, nothing sets the DC level of the oscillator outputs, so a 10 % n/p current difference moves it about 0.25 V and can push a pair into triode.
     - binding
     - Fixed. Each PMOS gate is biased through an rppd from its own drain, so the PMOS pair sets the output level, and ibn alone sets the current; the ibp port is gone.
     - Output level and amplitude in bench/vco_core.sp at every corner; the vco bench's mismatch samples include vco_core and bias.

Review of the first loop on transistors
---------------------------------------

The first closed loop on transistors, locked at tt, was read as netlists, as benches and as a re-derived loop, with short NumPy models and no new simulation; two cases (R8, R17) were read from the waveforms of a CI run's own decks. The plan was revised for each case and then read once more (P1 to P4).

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
     - Fixed. One identical two-inverter buffer on ref and on fb inside the PFD. The settle run's fb passes through a copy of the counter's output stage, and bench/pfd_pump.sp drives ref and fb from copies of the refbuf and counter output stages.
     - Rows lock_tt and lock_corners; the static offset at the window's edges and centre in bench/pfd_pump.sp.
   * - R2
     - The count run's figures gated nothing, and the run counted nine intervals, not ten.
     - binding
     - Fixed. The count run covers twelve and a half reference periods and prints count_min, count_max and correction_sign.
     - Rows lock_count_low, lock_count_high and lock_sign; count cases with a 29 and a 31 among 30s in both orders and all four sign cases in tests/test_lock.py.
   * - R3
     - The settle run's oscillator was fitted to a lock point read at 50 steps a cycle, 9.7 MHz slow, so the pump and window ran about 0.25 V of Vd from where the circuit locks.
     - binding
     - Fixed. The settle run reads its own lock point at 200 steps a cycle, the count run at its own 50. The bench prints both.
     - Rows lock_tt and lock_corners; both lock points in the loop bench's log.
   * - R4
     - kvco_flat passed a KVCO of the wrong sign.
     - binding
     - Fixed. The KVCO measurement refuses a mean gain of zero or below.
     - A falling-ramp case in tests/test_measure.py that must fail.
   * - R5
     - The VCO bench loaded the tank with stand-ins and no wire load, so its rows described another oscillator than the loop's.
     - binding
     - Fixed. The VCO bench's fixture is pll_osc with the coil, the converter load and the bias, the counter held in reset.
     - Rows range_low, range_high, band_overlap; the loop bench prints the band it moved to from the VCO bench's guess.
   * - R6
     - With the measured KVCO the plan's 100 µA pump gave 1.03 to 2.24 MHz of bandwidth.
     - binding
     - Fixed. Pump current of a 3-bit code, 160 µA·1.12^code (225 µA at code 3), from a reference voltage over an rppd in the bias, so that Icp·R follows the filter resistor.
     - Rows loop_bandwidth and phase_margin (model bench, every N and window edge); the code currents at every corner in bench/pfd_pump.sp.
   * - R7
     - At 33 to 40 MHz/V the 0.36 V tracking window spanned less than one band step, so the tracker chattered.
     - binding
     - Trip points moved to Vd = -0.70 and -0.12 V. The VCO bench prints the window-to-step ratio, which must be at least 1.25.
     - Row drift_lock; the VCO bench's window_step_ratio; the logic bench's drift and carry cases.
   * - R8
     - The benches read the oscillator before its AC-coupled bias had settled, which made KVCO look negative at ff_cold and band edges 12 % off.
     - binding
     - Fixed. The core's gate-bias resistors are shorter, the VCO bench measures the settling time at its corner, holds that long before any reading and refuses a reading that still drifts by more than 0.2 MHz between groups of six cycles.
     - kvco_flat and lock_corners at ff_cold; the drift printed before every reading.
   * - R9
     - At 1.14 V the pump servos lost their input range above Vd of about -0.27 V and the static offset reached 17.2 ps at ss_hot.
     - binding
     - Servo inputs and outputs cover the whole trip window at 1.14 V, output devices and switches widened.
     - Static offset at the window's edges and centre in bench/pfd_pump.sp at every corner and crossing; lock_corners.
   * - R10
     - At ss, 1.14 V, -40 °C the p segments could not reach 40 % of the central range with vcm at vdd/2.
     - binding
     - vcm moved to 0.47·vdd in the bias divider (sim::vcm in the benches); the trim fit refuses an unreachable target and names the segment's reach.
     - kvco_flat; the trim fit's refusal in tests/test_vco_fit.py.
   * - R11
     - The prescaler ran free while the counter was held, so the first feedback edge after release landed anywhere in a 542 ps period.
     - binding
     - Fixed. The prescaler's latches are held while rstb is low, the counter resets to the start of a count and takes rstb through a latch open while ck is low. The release latency spreads over 0.80 to 0.85 tank cycles.
     - Release latency spread in bench/divider.sp at every corner; row relock.
   * - R12
     - The 800 ns settle run left 4 to 5 ps of the 30 ps start, of the same sign as the offset.
     - binding
     - Fixed. The settle run's length comes from the model for a 37 ps transient to fall under 1 ps at a loop gain 20 % below the model's; the bench prints run_ns and the residual.
     - Rows lock_tt and lock_corners.
   * - R13
     - The benches' CPU put CI at 90 to 110 minutes with every part built.
     - CI
     - Measures in the control block (every .meas deck ran its transient twice), reltol 1e-3 on the whole deck (8.8 s a simulated ns from 16), one trim fit a run, mismatch samples on band edges only, temperature ends on KVCO only. Band edges are predicted from the bank's bit weights, fitted to about 14 codes read on transistors and checked on three codes left out of the fit (130 ns of transient against 559 ns). The loop bench runs its count run beside its settle chain and refbuf's precharge beside the trim fit, and CI starts every bench run at once, because signoff queues the loop runs last.
     - Every bench prints its CPU, CI prints them all, and the README keeps the CI wall time.
   * - R14
     - .ci/run failed on an empty pending list and never emptied HOME.
     - CI
     - Fixed. The list is printed with an empty case, and HOME is a new empty folder.
     - .ci/run.
   * - R15
     - The tests missed KVCO,CM, used uniform counts only and held one assertion that could not fail.
     - field
     - Fixed. Known-answer tests for KVCO,CM and the peak, counts with one 29 or 31 in both orders, and a start-frequency case whose tank moves between release and the first feedback edge.
     - make test.
   * - R16
     - The prescaler and outbuf benches drove 0.3 V where the tank gives 0.52 to 0.59 V.
     - budget
     - Fixed. Both benches drive at the corner's tank amplitude. The prescaler fell from 5.3 to 3.9 mW at tt (budget 3.0 mW, still over).
     - bench/divider.sp and bench/outbuf.sp at every corner; row power.
   * - R17
     - Every loop run released while refbuf's AC-coupled input was still charging, so the reference moved by about 120 ps over the first 150 ns.
     - binding
     - Fixed. refbuf's feedback resistor is 12.6 kΩ, and every loop run starts refbuf's coupling node at the level a precharge run reaches and stops if the reference period still moves by more than 0.1 ps at release.
     - The reference drift at release in every loop run's log; lock_tt, lock_corners, model_agreement.
   * - P1
     - One pump code from one KVCO left the low window edge at 1.69 to 1.84 MHz.
     - binding
     - The code comes from the geometric mean of the lowest and highest KVCO over the trip window at the lock band (model/loop_model.py code); the VCO bench prints the window's KVCO ratio.
     - Row loop_bandwidth, worst over the window; window_kvco_ratio.
   * - P2
     - At low KVCO a step at one trip lands past the other.
     - binding
     - The window-to-step ratio of at least 1.25 is printed by the VCO bench at every corner, temperature end and sample.
     - Row drift_lock; window_step_ratio.
   * - P3
     - The residual at the end of a model-sized run lies in the undershoot and adds to the offset.
     - binding
     - As R12, sized at a loop gain 20 % below the model's.
     - Rows lock_tt and lock_corners.
   * - P4
     - The count and settle runs alone passed the loop bench's budget, and every bench refitted the trim.
     - CI
     - As R13.
     - CI wall time and each bench's CPU in the README.

Review of the loop at three corners
-----------------------------------

The loop that locks at tt, ss_hot and ff_cold, with every loop, model and count row met in a clean-clone CI run, was reviewed for its circuits, plan changes and open items, for whether each bench, model figure and test is what its row defines, and for the sign-off's CPU, which was priced from that run's timing files and a few short timing runs. No circuit of the project was run beyond those timing runs and a check of T6 with bench/pfd_pump.sp at nine phase offsets at tt. T1 was confirmed on a synthetic waveform. T6 to T9 and Q3 read the plan changes made after the previous review: the filter at half the plan's impedance (11.7 kΩ, 30 pF and 1.9 pF a side), the 60-cycle pump lead before the release and the tracker's 64-cycle wait after it. An open row names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - T1
     - The count run counted tank edges between consecutive feedback edges, which only repeats the divider's ratio, so an open loop, or a tank 1 % off with a working divide-by-30, read a count of 30 in every cycle.
     - binding
     - Fixed. The count run counts tank cycles in each reference period, between reference edges, with its window starting mid-way between tank edges, and prints the tank's mean frequency error over the ten cycles.
     - Rows lock_count_low and lock_count_high; a tank 1 % off with a correct divider in tests/test_lock.py, which must fail.
   * - T2
     - The count run's correction_sign was the sign of the Vd change times the sign of the mean error. The preset, closed until the sequencer's ACTIVE state, pulls Vd toward -0.41 V, and C2 relaxes toward C1 once it opens, so Vd moves with no pump action and a dead pump could pass.
     - binding
     - Fixed. The sign is judged from each cycle's pump charge, C1·Δ(c1p − c1n) + C2·ΔVd read a quarter period before each reference edge, from one period after the preset opens, on cycles whose error is at least 10 ps from the static offset. Each cycle's charge must lie within a factor of 3 of twice the measured charge gain times its error less the offset, and a dead pump gives a sign of 0.
     - Row lock_sign; a Vd move with no pump charge in tests/test_lock.py, which must fail.
   * - T3
     - Nothing checked what the logic wrote in the whole-deck run. The wrapper drove the same codes and every enable before tank_en, and the data file held no code or enable net, so a wrong band, trim or pump register still counted 30 with a sign of +1.
     - binding
     - Partly fixed. The count run writes every code and enable net to its data file and fails unless the codes after the release equal those the logic was given and hold, div_en, ref_en and out_en rise once from the sequencer before the release, run rises once and preset opens once after it. tank_en and pump_en are still held high by the wrapper from the start of the deck and are only checked high, because the tank's start-up and the pump's start after en (T8) do not fit in the deck; open.
     - Rows lock_count_low, lock_count_high and lock_sign, with the codes read printed in the loop bench's log; a wrong band code in tests/test_lock.py, which must fail.
   * - T4
     - The model's trips (-0.70 and -0.12 V), one band step for every band (bit 0's 11.7 MHz also for the carry from 63 to 64), a release error from a typed 0.5 V sine at one tank phase, the coil's L and R and the tracker's constants were typed in.
     - binding
     - Fixed in the model. The trips come from a short window transient at the corner, the band table from the .ac resonances of every code from 28 to 100 calibrated by transient readings, the release error from the worst of eleven tank phases of a sine at the tank amplitude that the trim run measures, the coil from bench/coil.spice and the tracker's constants from the SystemVerilog.
     - Rows drift_lock, relock and loop_bandwidth; tests in tests/test_loop_model.py and tests/test_drift_relock.py, where a changed parameter in the RTL or a netlist must move the model.
   * - T5
     - Relock ran at the corner's temperature ±20 °C, so ss_hot reached 145 °C and ff_cold -60 °C on a quadratic extrapolated from three ramps. The pump's gain, reset pulse and leakage stayed at the corner's temperature over the whole drift ramp.
     - binding
     - Fixed in the model for the charge gain. Relock at the ends runs between 105 and 125 °C and between -20 and -40 °C, and pump runs at -40 and 125 °C give the drift ramp and relock the charge gain at each temperature. The reset pulse and the standby leakage still stay at the corner's temperature (open).
     - Rows relock and drift_lock; tests/test_drift_relock.py.
   * - T6
     - The PFD gives 2.1 to 3.2 times the nominal charge for errors of tens of ps and falls toward nominal above about 100 ps, so the halved filter fits the small signal only. In bench/pfd_pump.sp at tt, code 3 (225 µA), the gain was 2.34 and 2.67 at +20 and -20 ps, about 1.7 at ±100 ps and 1.2 at ±300 ps. A wake at ss_hot starts 430 to 560 ps out at about half the modelled gain, so relock comes near 3 µs by an estimate outside the model, against 1878 ns from a linear model with no Vd clamp. The pump code is already 0 at every corner, so the code cannot take up the excess gain.
     - binding
     - Open. With both lines held at -0.41 V, bench/pfd_pump.sp gives a charge gain of 2.50 and 2.84 times nominal at +20 and -20 ps, 1.79 and 1.83 at ±100 ps and 1.18 and 1.41 at ±500 ps at tt, and 1.14 to 2.85 over the three corners, split into the width gain at the switch gates (1.02 to 2.39) and the pump factor (1.11 to 1.90). The pump bench reads the charge through refbuf and the counter's stage over ±1 ns. Its charge runs first started from an operating point with the PFD live, where a flop could settle with up or dn asserted and drive a servo to its rail, so they read the servo's slew (3.45 times nominal near the static offset at ss_hot, and -602 fC at -993 ps). With the PFD held in reset through the operating point it reads 2.51 times nominal near the static offset and -193 fC at -993 ps at ss_hot (run v10-pump-ss, schematic). The model takes that curve for relock and the drift ramp and clamps Vd at the lines' range from a DC run, while its bandwidth and phase margin keep the ±20 ps secant of the pump run (2.3 and 2.6 times nominal), which the settle run's phase step matches. At the curve's small-signal gain the bandwidth at ss_hot would be 3.19 to 3.51 MHz. With the corrected curve the relock at ss_hot rose to 3.6 µs, as this finding had estimated, and came back to 1.70 µs only after the lo trip moved 50 mV inward and the pump lead fell (T8, T10). Two more rounds of PFD repairs were tried. The best, with gated outputs and a reset that is mostly an RC with a reset line for each flop, held the pulse at 87 to 127 ps with rail-to-rail drive and offsets within 6.8 ps, but its gain of 1.05 to 1.33 is not linear within 10 % and it drew 0.55 to 0.71 mW more. It was not put into the loop, so the filter stays at half the plan's impedance.
     - bench/pfd_pump.sp at three corners; the pump bench's charge at ±20, ±100 and ±500 ps at ss_hot; row relock (runs v10-model-CORNER).
   * - T7
     - The CMFB sources at most 2.5 µA a line against about 6 µA of switching loss from the clipped upb and dnb, so the common mode falls 96 mV at tt and 126 mV at ss_hot in 300 ns. The lo trip follows the common mode at about -2 mV per mV, which brings the window over the largest band step to 1.0 at tt and 0.8 at ss_hot, and every n/p pair splits. No bench showed it, because the vco bench forces vp and vn about vcm and the settle run's oscillator follows Vd alone.
     - binding
     - Fixed. Each window comparator now takes each line on a degenerated NMOS pair with resistor loads and NMOS followers to its latch, so over vcm ± 100 mV the lo trip moves by at most 1.9 mV of Vd and the hi trip by at most 3.6 mV at tt, ss_hot and ff_cold and 7.3 mV at ss, 1.14 V, -40 °C, with every input device at least 163 mV in saturation (bench/window.sp, schematic). The window draws about 3 µA more. The vco bench prints KVCO,diff and KVCO,CM at vcm and vcm ± 100 mV. The CMFB feeds PMOS sources into the filter's C1 nodes with 3.0 to 5.6 times the loss on vp at every corner and crossing, and bench/pump_cm.sp holds the common mode within ±15 mV from 310 ns to 5 µs of lock and within 4.7 mV 1 µs after ±100 mV steps. Its runs start with C1 at the line, which opens the hold with a dip of 34 to 58 mV.
     - bench/window.sp at three corners and the crossing; the vco bench's prints at vcm ± 100 mV; the pump bench's common-mode error; bench/pump_cm.sp (5 µs of lock and ±100 mV steps) at three corners.
   * - T8
     - At ss_hot the pump needs more than 400 ns after en, because the vn-side source gate slews from vdd on a 10 µA tail. The 490 ns lead has not been run at any corner and takes a quarter of the 2 µs relock budget.
     - binding
     - Partly fixed. A pump that holds its output gates on their capacitance through standby was tried and not kept, because its held gates drift 8 % in 100 µs at ss_hot and a long standby starts it as slowly as before. The pump now starts in three rc-timed phases after en, with no current in standby. From a long standby it keeps every one of 14 cycles within 5 % with a 12-cycle lead at every corner (worst 1.047 at ss_hot), and the logic's PUMP_LEAD is 16 cycles (worst 1.011), so the oscillator's 32-cycle wait now sets the release. With the old pump the 60-cycle lead missed 5 % at ss_hot (1.062). Sixteen cycles are not the few that the plan asks for (open).
     - bench/pump_lead.sp from a long standby with leads of 8, 12 and 16 cycles at every corner (runs lead_after_CORNER, schematic); the count run still starts the pump from its operating point.
   * - T9
     - No circuit raises up_long or dn_long, while the model restarts the tracker's wait on long pulses and counts them against locked. The tracker arms 64 cycles after the release whatever the error, and locked can assert with hundreds of ps left. The release error at ss_hot is +428 to +563 ps against 100 ps.
     - binding
     - Fixed. The long-pulse rule left the logic and the model together, since no circuit raised the flags. The tracker arms on locked, and after a wake also once hi or lo has held for 32 clk cycles with every count window exact. Relock starts from the worst release error over eleven tank phases. The logic bench's case standby_wake_late_release (+560 ps) relocks with no band step. Near the hi trip a late release can still earn a band step that the lock point does not need (listed miss standby_wake_late_near_hi), and the model counts such a case by its relock time and reports the step.
     - Row relock with the chip's rules; logic bench cases standby_wake_late_release and standby_wake_late_near_hi.
   * - T10
     - At ss_hot the lo trip (-0.668 V) puts vp at 0.202 V where the sink needs 0.19 V, and the static offset there is -9.7 ps against 7 ps. At ss, 1.14 V, -40 °C the p segments need vcm of at most 0.53 V and the n segments at least 0.54 V, while vcm is 0.536 V.
     - binding
     - Open. bench/pump_compliance.sp prints the compliance sum at ss_hot. At the old lo trip (-0.665 V) the sink needs 0.182 V and the source 0.237 V, which leaves 6.7 and 19.5 mV of margin against 50 mV, so abs(Vd) reaches 0.59 V. Wider output devices and switches gave at most 22.4 and 55.5 mV and left the PFD unable to drive the switches, since the sink's vdss has a floor near 0.15 V at 125 °C. The lo trip moved instead to -0.65 V at 1.2 V (-0.619 V at ss_hot, 66 mV inside the lines' range), because a wake past a trip 13 mV from the end of the range stalled in the model. The margins at the new trip have not been run. The static offset is -7.1 and -8.4 ps at the window's edges at ss_hot and -9.6 ps at the hi edge at ss, 1.14 V, -40 °C. The vco bench has not been run at the crossing.
     - Static offset at both trips at every corner and at the crossing; the vco bench once at ss, 1.14 V, -40 °C.
   * - T11
     - A clean-clone CI run took 549 CPU-minutes of ngspice (vco 286, loop 184, model 79) and 82 minutes of wall on 8 cores, against 240 planned and a 120-minute limit. The coarse pass and the trim fit, repeated in all five runs of each corner, took 39 % and band edges 18 %. The temperature-end runs at the corner's own temperature (ff_cold at -40 °C, ss_hot at 125 °C) repeated the whole corner run, the ff_cold trim fit was refused and rerun in every ff_cold run, and the loop's band guess was one code off at ss_hot and ff_cold.
     - CI
     - The trim and the band table come from operating points and .ac of the oscillator and segments at the corner, calibrated by one transient. Mismatch samples take band edges from .ac bit weights calibrated by transients at both Vd ends, and temperature-end runs measure trimmed KVCO alone. First guesses land where the retries landed. The loop bench reads one lock-point ramp at 50 steps a cycle with the trapezoidal correction. KLU gave the count run the same Newton iterations at tt but met a singular matrix in its operating point at ff_cold, so the whole deck stays on Sparse. The loop's band guess still misses by one code at ss_hot and ff_cold (one 30 ns ramp each), since the .ac table reads against the lock-point deck with an offset whose sign differs by corner. The CI run on a clean clone of 1f47061 took 237 CPU-minutes with both faults and 43 minutes of wall on 8 cores, against the plan's 210 for these benches and faults. The vco runs and the C2 fault are still over their lines, which stays open on the pending list as ci-time.
     - The CPU of every bench run and the CI wall in the README, against 240 CPU-minutes for the whole sign-off with its faults.
   * - T12
     - Some tests could not fail for what they claimed. test_loop_model.py checked a different loop against a constant, a relock test passed when relock gave up, the jitter test's 10 to 200 fs and the relock test's 0.3 to 2 µs could not catch a factor of 2, and the sign test used ±60 ps only.
     - field
     - Fixed. Known answers tight enough to catch a factor of 2, a relock that gives up fails, and the sign has a case near 1 ps and one with a Vd move that the pump did not cause.
     - make test (tests/test_loop_model.py, tests/test_drift_relock.py, tests/test_lock.py).
   * - T13
     - doc/design_notes.rst had grown to 1,735 lines of run records, where a reader needs one short note a failure.
     - field
     - Open, for the design notes condensed to one short note a failure (cause, fix, run), with the figures kept in the README and the datasheet.
     - The notes, read at the next design review.

Review of the plan revised for T1 to T13
----------------------------------------

The revised plan was worked through a third-order NumPy model of the loop with the measured figures, by a reader given only the specification, the locked limits, the plan and this record. Q1 to Q5 were taken into the plan. Q6 came from weighing a longer reset pulse as the fix for T6.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - Q1
     - The code was chosen from Icp·KVCO alone, while the PFD may keep a charge gain g of up to 1.3. At 44 MHz/V and g = 1.3 the loop sees 11,480 µA·MHz/V, 4.01 MHz at N = 30 and 4.20 MHz with Icp·R at +5 %. The 7,600 µA·MHz/V target is not the centre of the 6,150 to 10,890 that 2 to 4 MHz allows, so rounding down at -5 % gives 1.90 MHz.
     - binding
     - Partly fixed. The code is chosen from Icp·g·KVCO aimed at 8,200 µA·MHz/V and rounded on a log scale, with g the pump run's ±20 ps gain over nominal. It is still code 0 at every corner, because g is 2.3 to 2.6, so the code cannot trim down until the PFD's gain falls (T6).
     - Row loop_bandwidth at every corner with Icp·R at its measured spread.
   * - Q2
     - At 1.14 V the pump needs vp of at least 0.19 V and vn of at most 0.89 V. With 50 mV of margin and ±15 mV of common mode on each line, abs(Vd) reaches only 0.57 V whatever vcm is, while the lo trip is -0.70 V (-0.668 V at ss_hot). A trip at -0.57 V would cut ss_hot's window over the largest band step from 1.53 to about 1.26, at the floor before samples and temperature ends.
     - binding
     - Partly fixed. The lo trip is -0.65 V at 1.2 V and -0.619 V at ss_hot, and the window over the largest band step fell from 1.58 to 1.45 at tt (run v10-vco-tt). Sizing the output stage did not give the headroom (T10), so the 50 mV margins at the trips stay open.
     - Static offset and saturation margin at both trips at 1.14 V; window_step_ratio at ss_hot over the samples.
   * - Q3
     - With the tracker armed on locked, relock can deadlock. Locked at Vd = -0.60 V at tt and cooled 20 °C in standby, the loop needs -0.84 V, past the lo trip and the control range, so lo stays high, locked never asserts and the tracker never steps. About 40 % of the window fails so. Keeping the pump biased in standby, weighed for T8, breaks the specification, which turns the pump off.
     - binding
     - Fixed in the logic and the model. After a wake the tracker acts once hi or lo has held for 32 clk cycles with exact count windows, and the logic bench's case standby_wake_past_lo (locked at -0.60 V, woken 20 °C colder) takes one band step and relocks in 1.86 µs. The model's worst relock starts from a trip edge plus the 20 °C shift, with one band step. The pump's 16-cycle lead now lies inside the oscillator's 32-cycle wait, and the model's relock is 1617, 1699 and 1670 ns at tt, ss_hot and ff_cold with the corrected charge curve (T6, T8).
     - Row relock from a trip edge with a band step; logic bench case standby_wake_past_lo.
   * - Q4
     - The budget underpriced the loop (the count and settle runs alone took 18 and 16 CPU-minutes in the CI run) and the model (26 to 40 minutes, about 14 of them trim and coarse pass), and a fault on a model row reruns the model bench at every corner. 240 CPU-minutes already take about two hours on a 2-core machine.
     - CI
     - The plan's run-time table prices each bench from its work with the cuts of T11, about 280 CPU-minutes in all against an aim of 240. The filter_c2_slip fault is aimed at phase_margin and reruns the model bench, cut to about 12 to 15 CPU-minutes a run, at the three corners.
     - The CPU of every bench run and the CI wall in the README.
   * - Q5
     - The count run started at the release error (+416 ps at ss_hot, +192 ps at tt, +1 ps at ff_cold). Counted between reference edges, a start of 416 to 563 ps moves the tank by 0.6 to 1.4 tank cycles over the ten cycles, so a healthy loop reads 31. At ff_cold a +1 ps start lies inside the static offset, so a healthy loop can read a sign of -1.
     - binding
     - Fixed. The count run stops mid-way through the first reference cycle after the release and moves the off-chip reference by a phase step, so that the first counted error lies 45 ps beyond the static offset from the pump run at the chosen code. Its count windows start mid-way between tank edges, and a predicted phase move over 0.35 tank cycle is refused. The prediction, from the settle run's response, reads about half the measured move, because the whole deck starts 2.6 to 6.5 MHz off its target; the measured move is printed.
     - Rows lock_count_low, lock_count_high and lock_sign at every corner.
   * - Q6
     - A reset of 150 to 300 ps, weighed as the fix for T6's runt pulses, fails. An 11 µA up/down mismatch over 300 ps is 3.3 fC a cycle, which the loop cancels with 14 to 18 ps of static offset, and a band step's transient of about 180 ps plus a 300 ps lagging pulse reaches the 500 ps long-pulse flag at ss_hot. At a linear gain (g = 1) the offset charges that the built PFD's g of 1.9 to 2.4 divides down count in full, which would put ss_hot's offset at 11 to 20 ps.
     - binding
     - Open. A reset of 80 to 150 ps is kept. The gated-output PFDs tried for T6 gave flat-topped, rail-to-rail pulses, and the best held the offsets within 6.8 ps, but none was linear within 10 % (see T6).
     - The pump bench's charge gain at ±20 to ±500 ps and its static offset at both trips, at every corner.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The loop's gains were read at vcm, while in lock the lines settled 0.3 V lower, at about 1 MHz of bandwidth.
     - binding
     - Gains read where the common-mode current is zero; CMFB into C1.
     - Rows loop_bandwidth and phase_margin.
   * - F2
     - At ss, 1.14 V, -40 °C, with the trim fitted there, the bandwidth at N = 31 is over 4 MHz.
     - binding
     - Open.
     - Model bench at that crossing, outside CI; signoff/pending, crossings.
