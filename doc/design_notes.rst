Design notes
============

Each note records a failure met while designing, its cause and the change that fixed it. CPU times are those of the runs named, on one thread of this machine.

Loop, behavioural
-----------------

bench/loop_behavioural.sp closes the loop on ideal elements (phase-integrating oscillator at 80 MHz/V, divider by 30, tri-state PFD with an 80 ps reset, ideal differential pump of 100 µA) around the filter values of the plan. Started 30.5 ps late from the lock point, its phase error falls to 1.45 ps over the last ten reference cycles of an 800 ns run, with a start frequency error of 0.004 MHz (make behavioural, model/lock.py). It took 8 s.

The first behavioural run could not be measured: wrdata prints nine significant digits, so near 477 ns two samples 2 fs apart were written with the same time and the crossing search refused the time axis. The benches now set numdgt to 15 and wr_singlescale before every wrdata.

Oscillator and tank
-------------------

Figures are from bench/vco_core.sp (schematic, ideal coil, 25 fF stand-ins for each tank load) at about 200 steps a cycle, measured before the gate-bias change below.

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

The vco bench's fixture is now pll_osc itself with the coil, the converter load and its 16 fF of wire a side, the bias, and the counter held in reset with the divider enabled. Every transient holds the settling time that the coarse pass measured at its corner before its first reading, and every reading is refused if its drift over the group of six cycles before it exceeds 0.2 MHz. Frequencies are read at about 50 steps a cycle and corrected by the trapezoidal rule's own error, f = tan(πf'h)/(πh) for a reading f' at step h, which is 1,316 ppm at 50 steps. At tt on band 64 at Vd = -0.4 V the corrected reading was 7.333732 GHz at 50 steps a cycle and 7.333551 GHz at 200 (7.324765 and 7.332990 GHz uncorrected), 25 ppm apart (hand runs of the fixture through bench/dev-env.sh, schematic, 71 and 303 s of CPU for 20 ns).

The figures below come from signoff sim of the vco bench with the band set to the fitted band (--at band), so the band edges were not run (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ss_hot
   * - settling time after the kick (ns)
     - 15.0
     - 16.0
   * - trim dp1 / dp2 / dn1 / dn2
     - 21 / 9 / 39 / 57
     - 18 / 2 / 45 / 63
   * - pair turn-on points (V)
     - -0.800, -0.190
     - -0.800, -0.155
   * - band
     - 77
     - 47
   * - KVCO,diff mean (MHz/V)
     - 32.64
     - 41.54
   * - KVCO,diff deviation (%)
     - 6.32
     - 5.08
   * - KVCO,diff highest over lowest across the trip window
     - 1.167
     - 1.106
   * - trip window span (MHz)
     - 18.64
     - 23.92
   * - KVCO,CM share (%)
     - 12.7
     - 17.47
   * - peak ratio
     - 0.678
     - 0.654
   * - ngspice CPU of the run (s)
     - 1552
     - 1603

KVCO,diff stayed above zero over the whole trip window at both corners, so the sign change seen at ff_cold in the first whole sign-off run does not appear once the oscillator has settled. The window-to-step ratio needs the largest band step on pll_osc, which has not been measured. Against the 17.5 MHz step of the earlier fixture at ff_cold, the ff_cold span would give about 1.07, under the 1.25 that the tracking window needs (open). Of the CPU, the coarse pass took 280 to 292 s, the four fit transients 831 to 854 s and the three KVCO ramps 437 to 452 s. The second pair is now fitted from the first pair's runs where there is no mismatch, since at both corners the two pairs gave the same lines to four digits, which removes two fit transients (about 450 s). A KVCO run at a corner then costs about 1,100 s and a corner run with band edges will cost more, against a budget of about 360 s (open).

Gate bias settled too slowly
   Held at Vd = -0.8 V after the start-up kick, pll_osc with the coil and converter load fell 14.5 MHz between 3 and 37 ns at ff_cold (hand deck of the vco bench's fixture, band 64, schematic, 50 steps a cycle), while the benches read band edges and ramps from 2 ns on. The AC-coupled gate bias of both pairs set the settling (PMOS 50 kΩ with 220 fF, NMOS 20 kΩ with 150 fF). The gate resistors are now 12.5 kΩ and 10 kΩ. From 15 ns on the old core fell another 2.1 MHz by 37 ns and the new one 0.4 MHz by 23 ns, and the vco bench's coarse pass at ff_cold finds the drift under 0.2 MHz from one group of six cycles to the next from 15 ns after the kick. At ss, 1.14 V, -40 °C on code 127 (bench/vco_core.sp with a 7 ns transient, schematic) the start-up margin moved from 1.82 to 1.81, the amplitude from 0.466 to 0.461 V a side and the fixed capacitance from 249 to 242 fF a side. The shorter rppd also carries less parasitic capacitance, which raised band 64 at ff_cold by about 36 MHz.

Prescaler pull every six cycles
   With the counter held in reset, the running prescaler pulls the tank once every six cycles, so single cycles differ by 1.8 MHz rms at ff_cold and a reading over three or four cycles moved by up to 1.5 MHz. Every frequency of the vco bench is now read over whole groups of six cycles, and each KVCO point is one group.

Trim fit at ss_hot
   The fit stopped at ss_hot because a segment turned on at -0.95 V, at the end of the part of its sweep that the fit accepts. The fit now runs each pair first at codes aimed at -0.4 V, moves a segment that turned on beyond its sweep by about 0.35 V and runs it again, and places the second code set 0.4 V from the turn-on it measured, toward the centre. A target outside a segment's reach with codes 0 to 63 is refused with that reach in the message. At ss_hot the fit placed the pairs at -0.800 and -0.155 V with a predicted deviation of 3.4 %.

Bank bits released mid-transient (open)
   The band edges were read in one transient with the bank code rising, and a step that switches bits off lets their nodes charge through the weak pull-ups. At ss_hot the reading of code 16 at Vd = -0.8 V, taken 2.3 to 4.3 ns after the step from code 15, drifted 4.6 MHz from one group of six cycles to the next, so the bench refused it (run edges_125 of a signoff sim at ss_hot, schematic). A hand run of the same fixture at ss_hot, stepping from code 15 to 16 at Vd = -0.8 V, read 6.7 MHz above code 15 just after the step and then fell 21 MHz over about 10 ns before the drift stayed under 0.2 MHz a group (schematic, 155 s of CPU). The wait after a release, scaled with the capacitance switched and at most 12 ns, was far too short for small releases.

   The codes are now read in chains in which each code only adds bits to the one before, concatenated in one transient. The first code of every chain after the first waits 15 ns, and every other code keeps the short wait, since switching bits on is fast. The drift bound and the 2 ns reading windows are unchanged. The edges command also times, from the run itself, how long the drift took to stay under 0.2 MHz a group after each chain start. The doubled pass after a refusal is dropped, because it could not finish inside the run's time limit. At tt the codes 23 to 77 form 20 chains with 19 release waits, and the transient is 559 ns (573 ns with the trip-point readings of a mismatch sample), against 284 ns with the codes rising and 27 releases, so the band edges cost about twice the CPU of the old order.

   A signoff sim of the vco bench at tt with two mismatch samples read every band edge of sample 1 with the nominal trim (run edges_27 in build/signoff-edges1, schematic). No reading was refused, the largest accepted drift was 0.106 MHz a group, and the slowest settling after a chain start was 10.3 ns (before code 23). The edges transient took about 2,650 s of CPU, more than the 2,300 s expected from the coarse pass's 4.1 s a simulated nanosecond.

   .. list-table::
      :header-rows: 1

      * - Figure (tt, sample 1)
        - Value
      * - cover_low_ghz
        - 7.166
      * - cover_high_ghz
        - 7.858
      * - overlap_pct
        - 61.79
      * - step_max_mhz
        - 14.2
      * - window_step_ratio (band 60, trip window 24.36 MHz)
        - 1.716
      * - ngspice CPU of the run (s)
        - 2868

   The corner run at tt was stopped in its band-edge transient after about 2,070 s of CPU, so no corner has band edges yet. Its other figures (band 60, trim dp1 19, dp2 7, dn1 42, dn2 60) were KVCO,diff 38.82 MHz/V, deviation 4.36 %, centre 7.368918 GHz, window gain ratio 1.15, trip window span 22.2 MHz, KVCO,CM share 10.56 % and peak ratio 0.684. Sample 2 and a temperature end that signoff started next were stopped before their figures.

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
