Design notes
============

Each note records a failure met while designing, its cause and the change that fixed it. CPU times are those of the runs named, on one thread of this machine.

Loop, behavioural
-----------------

bench/loop_behavioural.sp closes the loop on ideal elements (phase-integrating oscillator at 80 MHz/V, divider by 30, tri-state PFD with an 80 ps reset, ideal differential pump of 100 µA) around the filter values of the plan. Started 30.5 ps late from the lock point, its phase error falls to 1.45 ps over the last ten reference cycles of an 800 ns run, with a start frequency error of 0.004 MHz (make behavioural, model/lock.py). It took 8 s.

The first behavioural run could not be measured: wrdata prints nine significant digits, so near 477 ns two samples 2 fs apart were written with the same time and the crossing search refused the time axis. The benches now set numdgt to 15 and wr_singlescale before every wrdata.

Oscillator and tank
-------------------

Figures are from bench/vco_core.sp (schematic, ideal coil, 25 fF stand-ins for each tank load) at about 200 steps a cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 / 64 / 127 (GHz)
     - Amplitude a side (V)
     - Output DC (V)
     - Start-up margin, code 127
   * - tt
     - 8.379 / 7.464 / 6.801
     - 0.52 to 0.59
     - 0.56 to 0.57
     - 1.82
   * - ss_hot
     - 8.251 / 7.276 / 6.585
     - 0.41 to 0.53
     - 0.50 to 0.52
     - 1.40
   * - ff_cold
     - 8.523 / 7.677 / 7.046
     - 0.60 to 0.64
     - 0.63
     - 2.18
   * - ss, 1.14 V, -40 °C
     - 8.217 / 7.250 / 6.565
     - 0.45 to 0.53
     - 0.47 to 0.50
     - 1.74

The start-up margin is the core's negative conductance over the tank loss, small-signal at the DC point. The fixed capacitance is 248 fF a side at tt (244 to 257 fF over the corners), under the 300 fF budget, with the outp and outn wiring not included. A typical 12 ns transient of this deck took 113 to 162 s of CPU.

Enable switch in the bias path
   A series NMOS switch in the ibn path had too little gate drive at ss, 1.14 V, -40 °C, because its source sat at the 0.62 V diode. The 20 µA could not enter and the core never started. ibn now feeds the diode directly, and standby pulls ibn to vss through an NMOS.

Bank bias resistors
   rppd bias resistors on the bank nodes were ruled out by hand calculation. Their area capacitance makes each one a lossy line of about 13 kΩ at 7.5 GHz, which would collapse the bank Q with 127 units. The bank nodes are biased by MOS devices instead. A 0.5 to 1 µm PMOS pull-up still gave a Q of 8 to 17, and L = 2 µm gives 30 to 36.

Bit switch too narrow
   At W = 1 µm the Q with every bit on was 15.6. W = 2 µm gives 25 to 28, and the unit capacitor was raised to 4.4 fF to keep a 2.4 fF step.

Constant wire loads break the binary ratio
   A constant 1 fF load on every bit net put an estimated 35 MHz step at the MSB carry. The wire loads on the bit nets now scale with bit weight.

Core current follows the swing
   The AC-coupled pairs run in class AB, so cutting the mirror from 1:50 to 1:45 lowered the oscillating current by only 4 %. Core power at tt is 2.54 mW at band 64, 6 % over its 2.4 mW budget, and is kept for the 1.40 start-up margin at ss_hot.

KVCO below plan (open)
   KVCO,diff is about 44 MHz/V at tt (35 MHz over the control range at band 64), not the planned 80 MHz/V. The 0.55 V swing at the tank puts about 0.35 V on the segment switch nodes, which spreads each segment's turn-on over about 1.4 V of Vd. The segments stay one bank LSB each, as the specification sets. The loop filter and pump current must be re-derived for the measured gain once the model exists.

p segments at ss, 1.14 V, -40 °C (open)
   Body effect with vp near 0.4 V raises the switch threshold to about 0.73 V, and dn is at most 1.12 V, so the p segments centre only below Vd of about -0.36 V there. The n segments reach up to about -0.16 V. This is a small-signal estimate and has not been run as a transient.

Divider
-------

Figures are from bench/divider.sp (schematic), with the tank signal driven through 280 Ω a side at 0.3 V amplitude and fb loaded by 10 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequencies (GHz)
     - N measured for N = 30 / 31
     - Prescaler / counter (mW)
   * - tt
     - 7.37, 7.62
     - 30.00 / 31.00
     - 4.71 / 0.28
   * - ss_hot
     - 6.8, 7.9
     - 30.00 / 31.00
     - 4.00 to 4.09 / 0.22 to 0.26
   * - ff_cold
     - 6.8, 8.7
     - 30.00 / 31.00
     - 5.07 to 5.31 / 0.28 to 0.37
   * - ss, 1.14 V, -40 °C
     - 7.9
     - 30.00 / 31.00
     - 3.95 to 3.97 / 0.25 to 0.26

The prescaler holds two CML 2/3 cells and the counter two TSPC cells, so ck runs at about a quarter of the tank frequency. The second CML cell has its program input held high, so the counter's p1 input is unused and N = 16 + 8·p3 + 4·p2 + 2 + p0, which covers N = 30 and 31. The prescaler takes 4.71 mW at tt against its 3.0 mW budget, and more with a larger tank swing (5.46 mW at 0.6 V), because its latches have no tail. Its large-signal load on the tank is about 37.5 fF a side at 0.3 V. A bench run of 32 ns took 44 to 101 s of CPU.

First CML cell at ss_hot
   The tail device sat at 0.1 V drain-source and the master swung only 0.26 V, leaving a four-device stack with no headroom. The latches now have no tail, their clock gates biased at the gate voltage of the ibias diode, and p0 is out of the stack.

TSPC first counter cell too slow
   Driven by a full-swing 3.95 GHz clock at ss_hot it divided by 16 instead of 15, because it missed its swallow. That cell moved into the prescaler as a second CML cell, driven from the first cell's master through a 400 µA CML buffer, half a cycle earlier than its output, so the swallow lands at 7.9 GHz.

CML-to-CMOS converter
   An AC-coupled self-biased converter missed edges or, with a lower feedback resistor, drifted over the long swallow period and added an edge (N = 35 at ss_hot). It is now a DC-coupled tail-free pair with PMOS mirrors.

Counter reset
   With the second CML cell running through reset, its clock fought the TSPC preset and the first fb period after release was 21 to 29 cycles at some corners. ck to the counter's first cell is now gated by rstb. The release latency still spreads over about ±2 tank cycles with the prescaler's free phase (26.4 to 29.5 cycles at tt), because the prescaler itself is not reset.

Operating point at ff_cold and ss_hot
   With p0 low ngspice stopped at the initial point with "timestep too small", and more gmin or source steps did not help. The benches set rshunt to 1 GΩ (1 nA/V), which moved no figure by more than 0.1 %.

Reference path, PFD, pump and window
------------------------------------

Figures are from bench/refbuf.sp, bench/pfd_pump.sp and bench/window.sp (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - up/dn pulse at zero offset (ps)
     - 113.9
     - 160.1
     - 83.0
   * - static phase offset at Vd -0.4 / -0.22 / -0.58 V (ps)
     - 0.86 / 0.96 / 1.60
     - 0.03 / 2.0 / 17.2
     - 0.43 / 0.51 / -0.13
   * - PFD width gain
     - 1.30
     - 1.33
     - 1.24
   * - window hi / lo trip, rising ramp (V)
     - -0.222 / -0.581
     - -0.209 / -0.553
     - -0.237 / -0.624
   * - refbuf ref delay (ps)
     - 200
     - 273
     - 151

refbuf, pfd, pump and window take about 0.63 mW together at tt. The reset pulse at ss_hot is over the plan's 150 ps, and the static phase offset at ss_hot at the lower window edge is over 5 ps. refbuf at ss, -40 °C did not reach an operating point in a transient ("timestep too small"), and its cause has not been found.

Pump switches miswired
   Two PMOS of the pump's steering gates had source and drain swapped, so the sink never reached the output. The gating logic was later removed and the switches are driven straight from the PFD.

PFD pulse of 340 ps
   The reset path had two delay inverters and heavy output loads with gate delays near 40 ps. The reset now pulls the second TSPC stage high directly through a NAND with strong NMOS. A series-PMOS reset gate tried on the way cut the late pulse short and gave a width gain near 1.9.

Complementary outputs lost
   Pass gates in the upb and dnb paths truncated 100 ps pulses, so upb never went low. upb and dnb now come from two plain inverters.

Dummy branch buffers saturated
   Source and sink currents differed with channel-length modulation across Vd, leaving 55 to 74 mV of offset in the unity-gain dummy buffers and corrupting the common-mode sense. Each side now servos its own sink (vp) or source (vn) to the dummy node, with 1 pF on the dummy node, and the CMFB pair has a matched diode load.

Dead zone from gated switch drivers
   En-gated drivers filtered the 110 ps pulses (the PMOS gate reached only 0.76 V), giving a charge gain 3 to 5 times too high near zero offset. The switches are now driven straight from the PFD.

Pump with a push-pull CMFB, tried and not kept
   The CMFB of this pump injects ±1.25 µA about a fixed 2.5 µA and leaves 17.8 mV of a 30 mV common-mode error after 300 ns at tt. A second pump had a cascoded push-pull CMFB with about 81 µS of injection gain a line, which left 2.9 mV, and a vn-side servo with a 2u/2u input pair, which cut the static offset at ss_hot, Vd = -0.58 V, from 17.2 to 3.75 ps in bench/pfd_pump.sp (the vn servo's input pair had been in triode, leaving the dummy 72 mV above vn). In the loop's settle run at tt, however, its static phase offset in lock was -14 ps against -8.5 ps with this pump, so lock_tt would have been missed, and it was not kept. The difference between the pump bench's offset and the loop's has not been explained.

Reset pulse over the corners (open)
   The reset pulse is 160 ps at ss_hot and 83 ps at ff_cold, a spread of 1.93 where the 80 to 150 ps window allows 1.875. An RC in the reset path added a delay that spread like a gate delay, or slowed the next stage. The reset loop needs a faster gate part (about 85 to 90 ps at tt) with about 20 ps of RC delay, which has not been built.

Bias and output
---------------

The beta-multiplier bias gives 19.6 µA an output at tt, 23.8 µA at ss_hot and 18.1 µA at ff_cold (bench/bias.sp), 12.3 µA at ss, -40 °C and 33.1 µA at ff, 125 °C, 1.14 V, and it started on every 1 µs supply ramp that was run. The spread follows the constant-gm reference with rppd.

The output buffer (bench/outbuf.sp) gives 532 mVppd at tt into 100 Ω and 150 fF a side with 0.3 V a side from the tank, and 13.8 mW. It gives 451 to 460 mVppd at ss_hot and 379 to 384 mVppd at ff, 1.14 V, 125 °C, short of 500 mVppd, and 14.4 mW at tt with 0.6 V in, over its 14 mW budget.

Pre-driver too weak at 7.4 GHz
   A CML main stage with a 9 mA tail behind a 200 Ω pre-driver gave 445 to 468 mVppd at tt, because the pre-driver current could not slew the main gates. Larger load resistors, PMOS bleeders and other widths each gained only 5 to 10 %.

Main tail out of saturation
   At ss_hot the main tail fell to about 0.1 V and left saturation. The main gates are now AC-coupled and biased from a replica, and the main pair has no tail, which raised tt to 532 mVppd.

Swing at ss_hot (open)
   At 125 °C the lower mobility needs more gate drive than the pre-driver delivers at 1.14 V, and more current in either stage did not help there. At ff, 1.14 V, 125 °C the bias current is 65 % high, so the output common mode falls to 0.51 V and both stages compress. A tail current set by a voltage over a matched rppd inside the buffer has not been tried.

Closed loop at tt
-----------------

make loop CORNER=tt (signoff sim, schematic) on the committed circuits gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Content
     - Result
     - CPU
   * - fit_* (vco::fit_trim)
     - oscillator, tank and DACs, four transients at 27 °C
     - trim dp1 20, dp2 6, dn1 41, dn2 59
     - about 6 min with the coarse pass
   * - lockpoint_64, lockpoint_57
     - oscillator, tank, DACs, bias, prescaler, counter held, output buffer and its load, vp and vn forced in a 30 ns ramp at 2.71 ps
     - band 64 missed 7.3728 GHz, band 57 holds it at Vd = -0.2512 V with 40.3 MHz/V
     - about 4 min each
   * - settle
     - refbuf, pfd, pump, filter, window and bias on transistors, with the oscillator and divider fitted to lockpoint_57, 800 ns from release with 30.1 ps of start error
     - 9.14 ps largest error over the last ten reference cycles
     - 657 s
   * - count
     - the whole transistor deck, ten reference cycles from release
     - 30 tank cycles in every reference cycle; feedback 184 ps early and Vd falling 197 mV, so the correction has the right sign; 24.2 mW; 1.63 MHz start frequency error
     - about 16 min
   * - whole bench
     -
     -
     - 2122 s of ngspice CPU, 2158 s wall

One tt run of the vco bench (signoff sim, all its figures) took 778 s of ngspice CPU, and its runs at -40 and 125 °C 805 and 797 s.

Whole transistor deck too slow for 800 ns
   The first lock-point runs of the whole deck cost about 16 s of CPU a nanosecond at the loop's 2.71 ps step (8 ns took 131 s, 3.1 Newton iterations a point, 82 % of it in device evaluation with about 670 PSP transistors). An 800 ns run would take 3.5 h a corner, over the 30 minutes a corner that the specification allows, so the loop bench uses the specification's two-run form: a settling run with the oscillator and divider fitted at the corner, and ten reference cycles of the whole transistor deck started in lock. KLU cut the time of the whole deck by 12 % only, and a looser reltol by 3 %.

Trim DACs cost most of the oscillator deck
   Each DAC first had a two-inverter buffer for every bit, 96 transistors in all, which took about 64 % of the oscillator deck's time although they never switch. The code lines from the logic now drive the 2R legs directly, so the DACs hold resistors and a capacitor only, and a tt vco run fell from about 30 to 13 CPU minutes.

Oscillator kick by initial condition
   The first lock-point runs started the tank from 0.1 V of initial condition a side. The operating point then held the coupling capacitors off their bias, and their slow recovery bent the frequency against Vd into a U over the first 20 ns. A 5 fC current kick after a clean operating point replaced it.

Static phase offset in lock (open)
   In the settle run at tt the phase error settles to about -8.5 ps, not to the pump bench's 1 ps, which leaves lock_tt met by 0.9 ps only. The likely cause is an imbalance in the CMFB's fixed 2.5 µA injection (0.27 µA of difference gives 8.5 ps), which has not been confirmed by a run.

Lock point at the edge of the window (open)
   The band is moved from the vco bench's guess by the measured frequency at 12 MHz a code, so the loop locks in the first band that holds the target, here at Vd = -0.25 V, near the top of the tracking window rather than at its centre.

First whole sign-off run
------------------------

The first signoff run of the whole configuration, through .ci/run on a clean clone on this machine's 8 cores, took 2989 s of wall time and gave the tt figures of the README. Its loop bench at tt took 2044 s of ngspice CPU and locked to 9.26 ps over the last ten reference cycles of the settle run (9.14 ps in the earlier make loop run, which had no rshunt option), with 1.59 MHz of start frequency error and 24.2 mW in the count run. signoff schedules the runs in the order of the rows, so the vco runs come first and the three loop runs start only in the second half. At ff_cold the band edges were measured (7.176 to 7.858 GHz, 34.1 % overlap, 17.5 MHz largest step), and at -40 and 125 °C with the trim held. Two failures stop the benches at the other corners.

Trim fit at ss_hot
   The vco bench's fit sweeps each segment from Vd = -1.1 to 0.4 V at two code sets chosen from a square-law guess. At ss_hot one segment turned on at -0.95 V, outside the part of the sweep the fit accepts, so the fit stopped and neither the vco bench nor the loop bench measured anything there. The code sets for the fit must be chosen from the measured turn-on rather than the guess.

KVCO,diff changes sign at ff_cold
   At ff_cold the n-segment sweeps show a falling background of -13 to -16 MHz/V at high vn, so after the trim KVCO,diff is about -23 MHz/V at Vd = -0.76 V and crosses zero near -0.6 V. The vco bench then refuses a deviation, and the loop bench's lock point at band 74 found the frequency not monotonic in Vd. The cause in the tank has not been found.

Phase-domain model
------------------

model/loop_model.py holds the loop in the s domain and cycle by cycle. Each control line has R in series with C1 and C2 across, and the pump drives Icp into one line as it draws Icp from the other, so the differential control Vd = vp - vn sees 2·Icp·Z(s) with Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2))). The open-loop gain is G(s) = 2·Icp·KVCO·Z(s)·exp(-sT/2) / (N·s), where KVCO is KVCO,diff in Hz/V, T the reference period and Icp the pump's charge per unit of phase error measured at the chosen code. The half period of delay stands for the pump acting once a reference period. The bandwidth is the highest frequency at which |G/(1 + G)| is still 1/√2, and the phase margin is 180° plus the phase of G where |G| = 1.

R, C1 and C2 are read from the filter subcircuit of the run's netlist with the kit's rppd and cap_cmim equations and the sheet figures of the corner's passives at its temperature, taken from the run's header. They agree with an ngspice .op and .ac of the same devices within 0.05 % at typ, 27 °C, wcs, 125 °C and bcs, -40 °C.

The time-domain parts step a tri-state PFD on the ref and fb edges, so its characteristic wraps at ±2π, and drive the exact RC network with the pump current between edges. The oscillator phase is integrated on 16 steps a reference period. The logic's rules act on top of it:

- The window is sampled on each rising edge of clk (122.88 MHz) against the trip points -0.70 and -0.12 V.
- The tracker steps the band by one when hi or lo holds for eight samples, and then waits 512 clk cycles.
- A count window is 16 reference cycles, closed half a period from the fb edges.
- Lost is asserted on a wrong count or on an UP or DN pulse over 500 ps, reset pulse included.
- Locked needs four clean windows in a row with hi and lo low, and hunt is two opposite steps within 64 µs.

The drift ramp runs from -40 to 125 °C at 10 °C/s. Frequency against Vd at the N = 30 lock band is read at -40, 27 and 125 °C with the trim held and joined by a quadratic in temperature, and the band step is the coarse pass's slope at 7.3728 GHz. Vd follows the lock point analytically until it reaches a trip point, and each step is then run cycle by cycle from 1 µs before the trip to 5 µs after the step (longer if the phase error is not back under 20 ps). One segment is run on for 20 µs in the bench (500 µs in make drift) as a cross-check against the analytic lock point.

Relock starts at the wake request from the preset voltages measured with the pump off and the preset closed. The loop is taken to have been locked at either trip point before standby, and the oscillator curve is taken 20 °C warmer or colder, which gives four cases of which the worst is printed. The release lands one reference period after the request with the counter's measured release error on its first fb edge, and the standby leakage difference of vp and vn is added as a constant current. Relock ends when the phase error stays under 20 ps with locked asserted.

The run length for the loop bench is the time after which a 37 ps step (30 ps of start error against 7 ps of offset) stays under 1 ps at 0.8 times the loop gain, plus ten reference cycles. The comparison with the settle run takes the static offset from the mean of its last ten cycles and compares the rest with the model's response to the same step.

The model bench (tclsh bench/pll.tcl model) measures its blocks at the run's corner and then runs the model:

.. list-table::
   :header-rows: 1

   * - Run
     - Content
     - CPU at tt (s)
   * - coarse_27, fit_1a to fit_2b
     - vco::fit_trim: oscillator, tank and DACs, trim fitted at the corner's temperature
     - 130
   * - ramp_n30_b64, ramp_n30_b60, ramp_n31_b40
     - Vd from -0.8 to 0 V at the lock bands of N = 30 and 31 (the first band from the coarse pass, moved once)
     - 63
   * - ramp_n30_b60_m40, ramp_n30_b60_125
     - the N = 30 band at the other two temperatures with the trim held
     - 47
   * - pump_3, pump_1, pump_0
     - bias, PFD, pump and filter from edge drivers at -20, 0 and 20 ps, standby leakage and preset levels by .op, at code 3 and at the chosen codes
     - 177
   * - release
     - bias, prescaler and counter from a 0.5 V tank-like source through 280 Ω, first fb edge after rstb
     - 32
   * - isf, tank_noise, pump_noise_off, pump_noise_on
     - the oscillator and pump noise of bench/noise.tcl at tt, for the jitter estimate
     - 99
   * - whole bench
     - 550.6 s of ngspice CPU, 7 s of model CPU, 591 s wall
     -

Results at tt, from make model (signoff sim, schematic blocks, model figures):

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 30
     - N = 31
   * - lock band, lock point
     - 60, Vd -0.431 V
     - 40, Vd -0.392 V
   * - KVCO,diff at -0.70 / -0.12 V, highest in the window (MHz/V)
     - 27.17 / 30.92, 35.05
     - 31.05 / 33.47, 38.63
   * - pump code, charge gain per line (µA)
     - 1, 266.5 and 269.1
     - 0, 243.6 and 243.0
   * - bandwidth (MHz)
     - 2.619 / 2.982 / 3.389
     - 2.631 / 2.837 / 3.281
   * - phase margin (°)
     - 61.2 / 61.2 / 60.8
     - 61.2 / 61.2 / 60.9
   * - run length, residual
     - 891 ns, 0.725 ps
     -
   * - drift: band steps, lock losses
     - 1, 0 (peak error 97 ps, longest pulse 211 ps)
     -
   * - relock, worst of four cases
     - 907 ns
     -
   * - jitter, 10 kHz to 30 MHz (estimate)
     - 194 fs
     -

The reset pulse was 114 ps, the standby leakage -118 pA on vp and -161 pA on vn, the preset Vd -0.395 V and the counter's release 4258 ps, 189 ps after the next reference edge. The frequency drift at a fixed band and Vd = -0.4 V is at most 9.3 ppm/°C. The ff_cold and ss_hot figures are in the sign-off report.

Differential pump counted once
   The cycle-by-cycle loop first put Icp, not 2·Icp, into the differential network, so its step response decayed at half the rate of the s-domain loop. The known-answer test of a critically damped second-order loop caught it, and the pump now drives 2·Icp into the differential network.

Prescaler starved in the release run
   The first release run loaded every unused bias output with a receiving diode, ib_cml included, so the prescaler got no current and ck never toggled. Only the outputs that a run leaves unused are loaded now.

Too few points on a ramp
   At 10 cycles a point, a 20 ns ramp gives 14 points, too few for the fifth-order fit of frequency against Vd. The model reads 4 cycles a point, about 36 points.

Pump code from the nominal current
   The second tt run chose the codes from the nominal pump current and gave 3.52 to 4.55 MHz, over the 4 MHz limit at the top of the window. The pump bench's charge per unit of phase error is 1.44 times the nominal current at code 3, because the PFD's pulse-width gain is above 1. The model bench now measures the charge gain at code 3 first and chooses each code from that ratio (code 1 for N = 30 and 0 for N = 31 at tt), which gave 2.62 to 3.39 MHz. The code command takes the ratio as --charge-ratio, and without it assumes 1, as the loop bench calls it now.

Tracker during acquisition
   The first tt run, with a prescaler that ran free through the release, had a release error of -341 ps and gave a relock of 5.1 µs. The proportional path holds Vd several hundred millivolts from C1 while the phase error is that large, so lo held for eight samples, the tracker stepped the band the wrong way and waited 512 clk cycles before stepping back. With the prescaler held in reset by rstb the release error is +189 ps and relock is 907 ns. The logic steps the band whenever hi or lo holds, locked or not, so a large release error can still set off a step during acquisition.

Temperature points read early (open)
   The ramps at -40 and 125 °C start reading 2.5 ns after the kick, as the vco bench's ramps do, while the oscillator's AC-coupled bias can take about 20 ns to settle at ff_cold. The drift and relock figures rest on those ramps.

Noise and jitter
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate built from simulated sensitivities and .noise (bench/noise.tcl, model/noise.py). Every figure in this section comes from the schematic.

The impulse sensitivity function (ISF) is read from one transient of the vco fixture (pll_osc with the coil and the converter load, divider held in reset) at the lock band, trim and Vd, at 100 steps a cycle. After 4 ns, 24 charge kicks go into tankp, alternately 2 and 4 fC, about 8 cycles apart. Each pair of kicks lands at the next fraction of the cycle in a van der Corput sequence, so the kicks of each size spread over the cycle and the two sizes sample nearly the same phases. The phase that each kick leaves is fitted on the rising crossings of tankp - tankn, as a quadratic drift in the cycle count plus a step, from the end of the previous kick's recovery to the next kick. The two crossings after a kick are left out. The shifts are then fitted as the charge times a Fourier series to the third harmonic, plus one shift common to every kick. Each size's ISF is fitted on its shifts less that common shift, and the larger rms gap between a size's fit and the common fit is the linearity figure. The normalised Γ uses qmax = C·A, with C the coil's resonant capacitance of one side and A that side's amplitude.

The tank's noise sources come from .noise (Sparse 1.3, never KLU) of the same fixture without the coil, at 12 phases of the last cycle before the first kick. tankp and tankn are held by sources at their values at that phase. The gates of the core and ibn are fed their values through 1 MH inductors, which set the bias at DC and leave those nodes free at every analysed frequency. The short-circuit noise currents of tankp, of tankn and of their sum give each side's density and the correlation of the two sides. Each side's noise is taken as one device noise modulated over the cycle. The dc term of its effective ISF carries the density at the offset (flicker and the bias chain's noise), and the harmonics carry the density at the carrier. The ISF of tankn is that of tankp half a cycle later. The coil's loss adds 4kT over its parallel resistance across the tank.

The pump's noise is the difference of the two lines' short-circuit currents with vp and vn held at the lock point. Idle (up and dn low), the lines take only the CMFB injectors' noise. During a pulse they take the current that the dummy nodes take while idle, because each servo makes its sink (or source) follow the fixed device between pulses. That current is the dummy nodes' voltage noise with every loop closed, times the admittance of a dummy node with the servo output held. The pulse's white part is scaled by the pulse width over the reference period (d), and its low-frequency excess by d². The model bench passes the reset pulse of its pump run, and the noise case of bench/pll.tcl uses 150 ps, the top of the plan's window.

model/noise.py jitter integrates each source at the output from 10 kHz to 30 MHz with the model's open-loop gain G:

.. list-table::
   :header-rows: 1

   * - Source
     - Transfer to the output phase
   * - reference, -150 dBc/Hz
     - N²·\|G/(1 + G)\|²
   * - oscillator, free-running L(f)
     - \|1/(1 + G)\|²
   * - pump, difference of the lines' currents
     - (KVCO·\|Z\|/f)²·\|1/(1 + G)\|², Z the filter impedance of one side
   * - filter resistors, 4kT/R each side through R + 1/(sC1)
     - as the pump
   * - trim DACs, largest of the four output densities
     - (2·KVCO/f)²·\|1/(1 + G)\|²

The DAC term is a bound, because it puts the whole KVCO,diff on one segment whose turn-on moves with its DAC voltage. The total is the root sum of squares.

The figures below come from the tt noise case's trim (dp1 19, dp2 7, dn1 43, dn2 60, vco::fit_trim) and lock point (band 62, Vd = -0.396 V, 40.96 MHz/V, run lockpoint_62). The noise runs were then made from that point by the same procedures (run folder tt_osc5), with pump code 1 (179 µA nominal) and the 150 ps pulse. doc/figures/phase_noise_tt.png is drawn from them by model/plots.py phase_noise, which the noise case calls.

.. list-table:: Noise at tt, 1.20 V, 27 °C (estimates from the schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ISF rms and dc, one side, normalised to qmax
     - 0.366, 0.0008
     - isf
   * - ISF gap between 2 fC and 4 fC kicks
     - 2.8 %
     - isf
   * - crossing fit residual, step common to every kick
     - 0.18 fs, 0.30 fs
     - isf
   * - noise current of one side at the carrier
     - 21.2 pA/√Hz
     - tank_noise
   * - noise current of one side at 3 MHz
     - 324 pA/√Hz
     - tank_noise
   * - flicker corner of the tank noise current
     - 1.22 MHz
     - tank_noise
   * - free-running L(1 MHz)
     - -104.5 dBc/Hz
     - isf, tank_noise
   * - corner between the 1/f³ and 1/f² regions of L(f)
     - 0.71 MHz
     - isf, tank_noise
   * - trim DAC noise at 1 MHz, largest of four
     - 27.1 nV/√Hz
     - tank_noise
   * - pump pulse noise at 1 MHz, and its white level
     - 1.8 pA/√Hz, 40 pA/√Hz
     - pump_noise_off, pump_admittance
   * - pump noise at 1 MHz with the servos held, for comparison
     - 145 pA/√Hz
     - pump_noise_on
   * - pump idle noise at 1 MHz
     - 1.2 pA/√Hz
     - pump_noise_off
   * - pump noise at the loop input at 1 MHz (Icp = 179 µA)
     - -156.3 dBc/Hz
     - pump_noise_off, pump_admittance

.. list-table:: Jitter at tt from 10 kHz to 30 MHz (estimate)
   :header-rows: 1

   * - Source
     - Jitter (fs)
   * - oscillator
     - 184
   * - reference
     - 55
   * - trim DACs (bound)
     - 44
   * - pump
     - 29
   * - filter resistors
     - 23
   * - total, root sum of squares
     - 200

The noise runs took 334 s of ngspice CPU at tt: 281 s for isf, 49 s for tank_noise and 3 s for the three pump decks. That is over the model bench's budget of about 4 minutes a corner, and nearly all of it is the ISF transient of pll_osc at 100 steps a cycle.

ISF settling at ff_cold (open)
   At ff_cold the noise case stopped at the lock point, which was refused at band 74 as in the loop bench. A partial run (run folder ff_osc5) took the trim of an earlier fit at -40 °C (dp1 23, dp2 11, dn1 37, dn2 54), band 74 at Vd = -0.4 V (7.443 GHz) and an assumed KVCO,diff of 30 and 40 MHz/V. It gave an ISF rms of 0.347, L(1 MHz) = -103.4 dBc/Hz and 241 and 211 fs. Its kick fit is weaker (1.5 fs of residual, 9.8 % between sizes), because 4 ns after start-up the AC-coupled bias is still settling at ff_cold. The ISF run would need the vco bench's measured settling time there.

Bias chain sets the oscillator's close-in noise (open)
   The tank's noise current is 21 pA/√Hz at the carrier, but 324 pA/√Hz at 3 MHz and 9.7 nA/√Hz at 1 kHz. A per-device .noise at 1 MHz, at one bias point of an earlier deck that held the core, tank and DACs alone, put most of it in the core's NMOS mirror reference (xref, 0.7/0.13 µm, mirrored 1:45 into the pair), the bias block's xmp2 and the PMOS gate resistors (xrgp1, xrgp2). The gate resistors and coupling capacitors filter this noise only above about 40 MHz, so it reaches the pair's gates and is upconverted through the dc term of the effective ISF. It gives the 1/f³ region and most of the free-running L(1 MHz). A longer reference device and an RC filter between ibn and the gate resistors would lower it. Neither has been tried.

Kick fit over the whole run
   A single fit of all crossings, a degree-8 polynomial drift plus one step a kick, left 129 fs of residual, and the 2 fC and 4 fC kicks disagreed by 136 %. The bias still moved the period by about 1 fs a cycle over the 50 ns run, which no polynomial of that degree follows. The fit is now local to each kick.

Kicks folded into eighths
   The kicks first landed 8.618 cycles of the target period apart. The lock band ran 0.1 % fast, so the step became 0.626 cycle, close to 5/8, and the kicks of each size fell on four phases only. The per-size fits then disagreed by 84 %. The van der Corput fractions do not depend on the period in this way.

Steps forced by the kicks
   At 50 steps a cycle the simulator's short steps at each kick's breakpoints lagged less than the trapezoidal rule does elsewhere, and every kick left about 6.6 fs of phase step of its own whatever its charge. The ISF's dc and the per-size gap (8 %) were dominated by it. The ISF run now uses 100 steps a cycle, where the common step is 0.3 fs, and the fit takes it out as a constant.

Pump held in its on state
   A static on state (up and dn high) leaves the dummy nodes and the servo outputs without their loops. The servo amplifiers then drove their outputs to a rail, and the CMFB's 400 kΩ resistors passed their vmax. Holding the servo outputs at their idle values gave 145 pA/√Hz at 1 MHz, and feeding them through inductors instead gave 538 pA/√Hz (the pump before its current code), because the servo's noise then integrates on its 2 pF. Neither credits the servo's tracking between pulses, which the dummy-node reading does, and at 1 MHz the pulse noise falls to 1.8 pA/√Hz. Between about 25 and 80 MHz the servo loops peak (142 pA/√Hz at 40 MHz against 38 pA/√Hz held), which points to lightly damped servos. That has not been looked at further.
