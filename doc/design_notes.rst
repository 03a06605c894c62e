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

Band edges from the bank's bit weights
   The chained band-edge transient cost about 2,650 s of CPU in every corner run and every mismatch sample, eight times in CI. The tank's 1/f² is linear in its capacitance and the bank's bits are capacitors in parallel, so at each end of Vd 1/f² = a + Σ b_i·bit_i. The bench now reads a small set of codes inside the same code range, in bit-adding chains, fits the eight coefficients by least squares at Vd = -0.8 and 0 V, and writes the band table and its figures from the prediction for every code of the range. The plan command of model/vco_fit.py chooses the chains with the shortest transient in which every bit that changes over the range is on and off in at least three fitted codes, with at least twelve fitted codes. Where the top bit changes within three codes of an end of the range it accepts two codes a side and ten codes in all. The code that the coarse pass puts at 7.3728 GHz and its two neighbours are read as well and kept out of the fit. Their largest gap to the prediction is printed as edge_fit_error_mhz, and the bench stops if it exceeds 1.0 MHz. A mismatch sample takes its trip-point readings on those same codes, so they stay direct readings. A temperature end now runs only the coarse pass, the trim fit and kvco_trimmed, because KVCO,CM and the peak ratio are judged at the corners only.

   The method was checked against the full table of mismatch sample 1 at tt (run edges_27 in build/signoff-edges1, every code 23 to 77 read, schematic). Fitted on codes 24, 25, 27, 31, 32, 33, 35, 39, 47, 63, 64, 65, 67 and 71, the prediction met every one of the 55 codes within 0.62 MHz at both edges and the held-out codes 56, 57 and 59 within 0.34 MHz, and its largest step was 14.21 MHz against 14.20 MHz read.

   The first ss_hot run of the new bench stopped before its band edges, because the planner found no four chains over the range 17 to 65 with 48 to 50 held out, where bit 6 is on only at codes 64 and 65 (run ss_hot in build/signoff-vco2-ss-first, schematic). The fallback to two codes a side was added for that case.

   The bit-weight fit has since been replaced by .ac resonances of pll_osc at every code, calibrated by transient readings of two or three codes at each Vd end and checked against the codes next to the target. With the trim of that time held, it moved the range ends by at most 2 MHz, the largest step by at most 0.24 MHz and the overlap by at most 0.9 points at the three corners (vco bench runs by signoff sim and by hand, schematic), and the edge transient fell from 126 to 147 ns to 58 to 79 ns.

   The runs below are signoff sim runs of the vco bench (schematic). The machine carried other simulations at the time, and the transients took 4.7 to 7.0 s of CPU a simulated nanosecond against about 4.1 to 4.7 s before, so the CPU is given with its rate.

   .. list-table::
      :header-rows: 1

      * - Run
        - tt
        - tt, sample 1
        - tt, sample 2
        - ss_hot
        - ff_cold
      * - code range, codes held out
        - 26 to 80, 61 to 63
        - 26 to 80, 61 to 63
        - 28 to 81, 63 to 65
        - 17 to 65, 48 to 50
        - 38 to 100, 79 to 81
      * - codes read, chains
        - 15, 4
        - 15, 4
        - 15, 4
        - 13, 4
        - 15, 4
      * - edges transient (ns)
        - 127.7
        - 141.5
        - 146.0
        - 128.7
        - 135.2
      * - edges CPU (s), s a simulated ns
        - 813, 6.37
        - 929, 6.57
        - 871, 5.96
        - 732, 5.69
        - 673, 4.98
      * - edge_fit_rms_mhz
        - 0.070
        - 0.057
        - 0.024
        - 0.026
        - 0.033
      * - edge_fit_error_mhz
        - 0.439
        - 0.378
        - 0.140
        - 0.167
        - 0.066
      * - cover_low_ghz
        - 7.167
        - 7.161
        - 7.165
        - 7.152
        - 7.174
      * - cover_high_ghz
        - 7.860
        - 7.859
        - 7.851
        - 7.853
        - 7.860
      * - overlap_pct
        - 57.71
        - 61.37
        - 61.30
        - 57.15
        - 58.92
      * - step_max_mhz
        - 13.73
        - 15.20
        - 14.79
        - 15.80
        - 11.92
      * - window_step_ratio
        - 1.528
        - 1.546
        - 1.574
        - 1.515
        - 1.574
      * - vco bench CPU (s)
        - 2089
        - 1295
        - 1226
        - 2261
        - 2252

   The temperature ends at tt took 942 s of CPU at -40 °C (coarse pass 346 s, fit 211 and 217 s, kvco_trimmed 168 s, run tt_temp_-40 in build/signoff-vco2-tt) and 952 s at 125 °C (run tt_temp_125.0 in build/signoff-vco2-tt125), where kvco_cm and kvco_common took 104 and 165 s in the tt corner run. Their kvco_dev_pct was 4.54 and 4.74 %.

Second fit step off its sweep at ff_cold
   At ff_cold the trim fit stopped because the step fit placed the turn-on of segment n1 at its second code, 20, at -1.003 V, outside the part of its sweep that the fit accepts, while code 10 had turned on at -0.292 V (run ff_cold_temp_-40.0 in build/signoff-vco2-ff-first, schematic). The line through codes 10 and 15 of the rerun gives -47.1 mV a code, which puts code 20 near -0.76 V, so the step fit of that sweep took some other feature for the step (not examined further). A second step that falls off its sweep is now brought back to half its distance from the first code and run again, at most three times. In the rerun (run ff_cold_temp_-40.0 in build/signoff-vco2-ff) code 15 was accepted, the trim came out as dp1 20, dp2 7, dn1 38 and dn2 55 with pair turn-on points at -0.760 and -0.145 V, and kvco_dev_pct was 5.49 %.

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

First feedback edge after release (open)
   The prescaler is held in reset and lets go on a tank edge, so the first fb edge falls on the grid of tank edges after the release. Because the tank runs free at wake, its error against the reference edge at the PFD covers exactly one tank cycle (135.6 ps at N = 30) as the tank phase moves. bench/release.sp releases refbuf's run flop six times with the tank at 30·fref, steps the tank phase by a sixth of a cycle in each reset, and reads the first fb edge against the nearest ref edge at the PFD's buffered inputs (fbi and refi). The six phases cover 113 ps of the cycle, so the full window reaches up to 23 ps past the latest reading. With a1 m1 = 1 0 and a2 m2 a3 m3 = 0 0 0 0 the first edge came 1503 to 1390 ps early at tt (run rel0_tt, schematic), ten tank cycles too soon, in line with the count runs (1.19 ns at ss_hot, 1.43 ns at tt, 1.61 ns at ff_cold).

   An event model of the chain's logic, with cell 0 toggling on every tank edge, cell 1 clocked by the falling master of cell 0 and cells 2 and 3 as in the netlists, put the first fb edge 13.5 tank cycles after the first edge of cell 0 for that state, and gave the count for every other state. Cells 1 to 3 move it in steps of two cycles and only cell 0 moves it by one. The divider is now preset to a1 m1 = 0 1 and a2 m2 a3 m3 = 0 0 0 1, twelve cycles more (25.5), with fb and modout still low in reset. ck rests high in reset, so the counter's run latch opens at the first falling edge of ck, and m3 is held high by an NMOS on runb, which lets go at that edge. With p0 high and m1 high at release, cell 0 swallows once before the first fb edge, so the first count is 26.5 cycles at N = 31 (bench/divider.sp, 3.0 cycles longer than with a1 m1 = 0 0 at ss_hot and 7.62 GHz).

   The first state tried was a1 m1 = 0 0 with the same counter state, ten cycles more (23.5), which the figures below are from (bench/release.sp, runs rel1_CORNER, schematic, N = 30 unless stated). It was not kept because of the runt clock in the note below. The state that was kept moves every N = 30 window by two tank cycles (+271.3 ps), which its tt run confirms to within the 23 ps of the phase steps, and the last row gives it.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - First-edge error with a1 m1 = 0 0, least and most of six phases (ps)
        - -151.7 to -38.7
        - 156.3 to 269.4
        - -339.8 to -227.0
      * - The same at N = 31 (ps)
        - -241.9 to -133.2
        - not run
        - not run
      * - Next fb period (tank cycles)
        - 30.02
        - 30.02
        - 30.02
      * - ref pin to rstb (ps)
        - 107.4
        - 151.8
        - 77.0
      * - ref pin to refi, fb pin to fbi (ps)
        - 70.3, 81.1
        - 101.4, 116.5
        - 51.1, 58.2
      * - rstb to the first fb edge at the counter (ps)
        - 3800 to 3913
        - 4060 to 4173
        - 3646 to 3759
      * - ck to fb in the counter (ps)
        - 247.9
        - 346.4
        - 182.8
      * - First-edge error with a1 m1 = 0 1, as kept (ps)
        - 142.3 to 255.1 (rel_c12_tt)
        - 427.6 to 540.7, the first row plus 271.3 ps
        - -68.5 to 44.3, the first row plus 271.3 ps

   The window's centre moves by +308 ps from tt to ss_hot and by -188 ps to ff_cold, 496 ps between the outer corners. The first edge lands within 100 ps at every phase only if the centre is within 32 ps of zero, so no reset state reaches 100 ps at all three corners. With a1 m1 = 0 0 the outer corners were balanced best (worst -340 ps at ff_cold). The state that was kept puts ff_cold inside 100 ps, tt at about 120 to 255 ps and ss_hot at up to 563 ps. Of the 496 ps, 75 ps is refbuf's delay from the ref edge to rstb and 8 ps the PFD buffer's slower fb edge. Both are gate delay that the release and reference paths could share. The other 414 ps is the delay from rstb to the first fb edge less its whole cycles: the prescaler's reset buffer, the first edge of cell 0, the prescaler's forward delay to ck and the counter's 183 to 346 ps. In lock the loop shifts the tank phase to absorb the forward delay, but the release is timed by the tank, so the delay stays in the first edge. Only a matching delay in the reference path to the PFD would cancel it (about 0.6 ns at tt, made of gates that track the divider), which would add jitter and power to the reference path. It was not tried.

   bench/divider.sp with the corner's ib and 0.55 V a side, at 7.37 and 7.62 GHz at tt, 7.9 GHz at ss_hot and 8.7 GHz at ff_cold, gave N = 30.00 and 31.00 from the second period on at every corner with a1 m1 = 0 0 (runs div1_CORNER_N, schematic). The prescaler took 3.87, 3.05 and 4.62 mW and the counter 0.29, 0.27 and 0.39 mW at tt, ss_hot and ff_cold with N = 30. With the state that was kept the same bench gave N = 30.00 at tt, ss_hot and ff_cold and N = 31.00 at tt, ss_hot (7.62 GHz) and ff_cold, the same power, and latency spreads of 0.81 to 0.86 cycles (div_c12_CORNER). At N = 31 its latency was 3.0 cycles longer than with a1 m1 = 0 0 at tt, so its N = 31 window at tt should lie near +152 to +283 ps, which was not run. The model bench's release deck, run by hand with a1 m1 = 0 0 (mrel_CORNER), gave a release delay of 3902, 4042 and 3672 ps, which it reads as -167, -27 and -397 ps from the nearest reference edge, against 2313, 2683 and 2543 ps before. That figure leaves out refbuf's lag to rstb and the PFD buffers (84 to 167 ps) and takes a single tank phase.

   With a1 m1 = 0 0 the first count was 23.5 cycles at N = 31 as well, because the swallow of cell 0 came after the first fb edge, and the shorter tank cycle moved the window 93 ps earlier at tt. With m1 held high, cell 0 swallows before the first fb edge at N = 31, which adds the cycle that N = 31 needs.

Runt clock with cell 1 held at a1 m1 = 0 0
   In bench/divider.sp at ss_hot the latency of one release in six came 3.15 to 3.3 tank cycles later than the rest: the first release, 3 ns after a reset held from time zero, at 7.9 GHz (34.28 cycles against 30.46 to 31.12, N = 30 and 31 alike), and the second at 7.62 GHz with N = 31 (33.99 against 30.13 to 30.82). At 7.37 GHz all six kept within 0.84 cycles. With the old state a1 m1 = 1 0 the 7.9 GHz deck gave 20.45 to 21.26 cycles for all six (div0_ss_hot_0). A run with the nodes written (diag_ss_hot, schematic) shows the cause. The first clock of cell 1 after release raised a1 late, and the CML-to-CMOS converter took 336 ps for its first falling ck edge against 263 ps later on, so the first low phase of ck lasted 16 ps. The counter's run latch opened only in the next one, and cell 2 lost its first clock. A bleed of about 10 µA from each converter mirror (an NMOS of 0.3/2 µm on en) was tried to keep the mirrors on in reset and changed neither latency (div3_ss_hot_0, div3_ss_hot_762), so it was not kept. With m1 held high the first clock of cell 1 is a swallow, and the first edge of ck comes two tank cycles after the buffer has started. That state gave 33.14 to 34.00 cycles at 7.62 GHz with N = 31 and 32.46 to 33.28 cycles at 7.9 GHz with N = 30, 0.86 and 0.81 cycles apart (div_c12_762, div_c12_79). Holding a1 m1 = 1 0 with m3 high instead also removes the runt (28.14 to 28.99 cycles at 7.62 GHz, div_c8_762) but gives only eight cycles more, which leaves ff_cold at -611 ps.

Reference path, PFD, pump and window
------------------------------------

The PFD takes ref and fb through identical two-inverter buffers, so the TSPC flops see the same edge whatever drives the pins. About a third of its reset pulse comes from a short rppd between the reset NAND and the reset gates. The pump current is about 160 µA·1.12^code on each side. A chain of three switched mirrors scales the bias reference by 8/7, 9/7 and 13/8, one ratio for each bit, so the steps are geometric. Each side has a fixed source or sink mirrored from the coded reference and a servoed device whose servo holds the dummy node at the line voltage. Over the trip window at 1.14 V, vp spans 0.19 to 0.48 V and vn 0.60 to 0.89 V, so the vp servo has a PMOS and an NMOS pair in parallel and the vn servo mirrors both halves of its NMOS pair to the output. The window taps are a vdd divider centred on vcm = 0.47 vdd. Each window comparator compares vp with its low tap and vn with its high tap on two NMOS pairs with current-source tails, adds the pairs' drain currents on two resistor loads about 0.2 V below vdd, and latches them through NMOS followers. The lo taps sit 0.65 V apart and the hi taps 0.12 V apart at 1.2 V. vp and the low tap pass through matched PMOS followers on the way, because an NMOS gate cannot take vp at the lo trip.

Figures are from bench/pfd_pump.sp, bench/window.sp and bench/bias.sp (schematic). The pump bench drives ref through a copy of the refbuf output stage and fb through a copy of the counter output stage with its 10 fF wire (24 and 41 ps edges at tt), loads the pump with the filter, and takes ib_pump and vcm from the bias. The static phase offset is fb minus ref at the PFD pins where the net charge over five cycles is zero, fitted through offsets of about -24, -9 and +6 ps. The charge gain is the charge into each line in a reference cycle per radian of phase error, from the up/dn width difference times the code-3 current, and from the integrated charge. Each corner was run with the plain deck and the corner's model sections, supply and temperature. The pump bench was run again at tt, ss_hot and ff_cold on the committed circuits and gave the figures of the table to the digits shown. The window and bias rows were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Reset pulse, up and dn mean at zero offset (ps)
     - 109.5
     - 139.0
     - 88.8
   * - Static phase offset at Vd -0.70 / -0.41 / -0.12 V (ps)
     - -3.1 / 0.5 / 2.9
     - -8.1 / -3.6 / -8.5
     - -3.2 / -3.1 / -1.2
   * - Code-3 current, fixed source / fixed sink (µA)
     - 225.3 / 220.4
     - 200.8 / 192.9
     - 260.6 / 263.6
   * - Icp·R at code 3, with the filter rppd (V)
     - 5.12
     - 5.08
     - 5.37
   * - Width gain, d(up - dn)/d(offset)
     - 2.00
     - 2.23
     - 1.60
   * - Charge gain from widths / from charge (1e-13 C/rad)
     - 2.89 / 3.04
     - 2.85 / 3.05
     - 2.72 / 5.12
   * - Standby leakage into vp / vn (pA)
     - 413 / 521
     - 1322 / 3055
     - 64 / 99
   * - Common-mode error 300 ns after a 30 mV step (mV)
     - -96
     - -126
     - -38
   * - PFD and pump power (µW)
     - 924
     - 799
     - 1121
   * - Window hi trip, rising / falling ramp (V)
     - -0.118 / -0.121
     - -0.112 / -0.115
     - -0.136 / -0.119
   * - Window lo trip, falling / rising ramp (V)
     - -0.703 / -0.701
     - -0.668 / -0.665
     - -0.747 / -0.722
   * - Window power (µW)
     - 50
     - 45
     - 55

The window rows of this table come from an earlier comparator and the old lo taps. The present window and its trips are in "Window trips followed the common mode" and "Wake stalled at the end of the lines' range".

The pump current of every code at tt (fixed source, µA) is 158.5, 178.6, 199.8, 225.3, 253.4, 285.3, 319.0 and 359.4 for codes 0 to 7, within 1.6 % of 160 µA·1.12^code. The fixed sink falls behind at high codes (337.4 µA at code 7). bench/refbuf.sp gave 84 µW for refbuf at tt before the run flop was added (124 µW now), so refbuf, pfd, pump and window take about 1.1 mW together. A run of the pump bench took 520 to 750 s of wall time on one thread.

Crossings
   Each crossing was run once outside CI. ss at -40 °C and ff at 125 °C keep the passives of their device corner (wcs and bcs), and the passive crossings keep the supply and temperature of their device corner (ss, 1.14 V, 125 °C with bcs; ff, 1.26 V, -40 °C with wcs).

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss, 1.14 V, -40 °C
        - ff, 1.14 V, 125 °C
        - ss, bcs
        - ff, wcs
      * - Reset pulse (ps)
        - 139.4
        - 96.6
        - 127.0
        - 95.7
      * - Static phase offset at Vd -0.70 / -0.41 / -0.12 V (ps)
        - -5.2 / -2.3 / 4.3
        - -1.8 / -0.1 / -1.6
        - -8.3 / -4.4 / -7.2
        - -2.7 / -1.3 / 3.0
      * - Code-3 current, fixed source / fixed sink (µA)
        - 204.2 / 183.1
        - 235.4 / 240.0
        - 250.8 / 236.0
        - 213.4 / 220.2
      * - Icp·R at code 3 (V)
        - 4.85
        - 5.02
        - 5.14
        - 5.43
      * - Charge gain from widths / from charge (1e-13 C/rad)
        - 2.99 / 2.76
        - 3.05 / 3.87
        - 4.15 / 3.79
        - 2.17 / 3.92
      * - Standby leakage into vp / vn (pA)
        - -0.6 / 0.6
        - 75300 / 94400
        - 1322 / 3056
        - 64 / 98
      * - Common-mode error 300 ns after a 30 mV step (mV)
        - -100
        - -60
        - -127
        - -22
      * - Window hi trip, rising / falling ramp (V)
        - -0.112 / -0.115
        - -0.114 / -0.116
        - -0.114 / -0.117
        - -0.137 / -0.118
      * - Window lo trip, falling / rising ramp (V)
        - -0.668 / -0.666
        - -0.668 / -0.664
        - -0.665 / -0.666
        - -0.750 / -0.725
      * - ib_pump from bench/bias.sp (µA)
        - 20.2
        - 19.7
        - 24.1
        - 16.6

   At ss, 1.14 V, -40 °C the static offset at the low window edge was -7.6 ps with 8 µm vn-side sink switches, and 10 µm brought it to -5.2 ps (see below). The servo range faults below were found at ss, -40 °C and at ff, 125 °C, 1.14 V in a DC sweep and mended before these runs. Still out: the offset with ss devices and bcs passives (-8.3 and -7.2 ps at the window edges), Icp·R at ss, -40 °C (-5.3 % from tt) and with ff devices and wcs passives (+6.0 %), and the common-mode hold everywhere. The standby leakage with ff devices at 125 °C (75 and 94 nA) moves Vd by about 1.2 mV and the common mode by about 5 mV a millisecond.

Pump servos out of range at 1.14 V
   A DC sweep of the idle pump over the trip window showed the vp-side PMOS pair losing its tail above vp of about 0.4 V (the PMOS threshold is 0.63 V at ss, -40 °C) and the vn-side NMOS pair in triode above vn of about 0.8 V, with the dummy 30 to 77 mV off the line. An NMOS pair now works beside the PMOS pair on the vp side, the vn pair mirrors both halves to its output, its PMOS loads are wide for a low gate voltage, and the servoed devices are shorter and wider.

Sink servo floor at ff, 125 °C
   The vp-side NMOS pair first drove gnp directly, so gnp could not fall below that pair's tail (0.15 V) while the sink needed 0.13 V, and the dummy sat 208 mV below vp. The NMOS pair now reaches gnp through mirrors.

Current code short by 8 % at code 7
   Channel-length modulation in the mirror chain and in the output mirror, whose diode voltage rises with code, gave a ratio of 2.03 instead of 2.21 from code 0 to 7. The chain now uses 2 µm units and ratios 1 to 3 % above the powers of 1.12.

Sink 15 % above the source
   The fixed sink works at about 0.7 V of drain voltage against 0.45 V on its diode and gave 260 µA against 225 µA at code 3. Its diode is 15 % wider.

Wide vn-side sink switches
   Raising the vn-side NMOS switches from 8 to 20 µm for more drive at vn = 0.89 V moved the static offset at ss, 1.14 V, -40 °C from -7.6 / -4.3 / 1.3 ps to 8.1 / 9.4 / 21.3 ps at the window's low edge, centre and high edge. They are 10 µm, which gives -5.2 / -2.3 / 4.3 ps.

CMFB with a larger injection, tried and not kept
   Fixed sources of 4.5 µA and sinks of 0 to 5 µA would cover more switching charge, but the sinks' current differs by 0.4 to 0.5 µA between vp at 0.19 V and vn at 0.89 V even at L = 4 to 8 µm, and the lines' static difference rose to 0.5 µA at Vd = -0.70 V. The 2.5 µA injection was kept.

CMFB from PMOS sources alone, tried and not kept
   Since the switching loss takes charge from both lines, a CMFB with no sinks was tried. The NMOS pair had a 10 µA tail with its cms side 7.5 times wider than its vcm side and both in weak inversion, so the vcm side took a small share of the tail at balance and most of it 0.1 V below. That side's 4.5/8 µm PMOS diode was mirrored 8.9 times into a 2 × 20/8 µm PMOS source on each line, with a small PMOS on en pulling the mirror gate to vdd in standby. The long sources kept the idle lines within 0.08 µA of each other over the trip window, and the correction reached three times the loss at ss_hot. The common mode held within 7.3 mV over 5 µs at ss_hot, but it settled 20 mV high at ff_cold, neither step recovered within 1 µs, and the -100 mV step overshot to +107 mV at ss_hot and +347 mV at ff_cold. A rerun of the -100 mV step at ff_cold with the internal nodes saved (cmfb3_diag_ff_cold, 4 CPU-minutes) points to two causes. The sources start at about 45 µA, and that current through the filter's 11.7 kΩ lifts the lines before the main capacitors move, so the line common mode was already +157 mV at 20 ns while the dummy nodes' common mode read +46 mV and dnd sat 186 mV below vn. Once the pair steers away, the mirror gate (about 4 pF of source gates) is pulled up only by its own diode, whose current falls toward zero, so it rose from 0.51 to 0.80 V over the whole microsecond and the sources stayed partly on. A next attempt needs an active pull-up on the mirror gate and less gain above the filter's zero. The static offset moved by up to 2.9 ps at ss_hot and 1.2 ps at ff_cold. Removing the old sinks' line difference moved the lo trip toward zero, while the hi trip at ss_hot moved 1.4 ps further from zero. The committed CMFB was kept.

   .. list-table:: Committed CMFB against the PMOS-source CMFB (schematic)
      :header-rows: 1

      * - Figure
        - ss_hot
        - ff_cold
      * - CMFB range on vp / vn against the loss (µA, bench/pump_cm.sp)
        - 1.61 / 1.68 to 22.5 / 22.3, loss 7.11 / 3.06
        - 2.55 / 2.68 to 45.7 / 45.5, loss 5.54 / 2.19
      * - Idle line difference at Vd -0.70 / -0.41 / -0.12 V (µA, DC, PFD in reset)
        - 0.33 / 0.10 / 0.03 to 0.077 / 0.037 / 0.010
        - 0.26 / 0.14 / 0.04 to 0.072 / 0.038 / 0.011
      * - Worst common-mode error over 5 µs (mV)
        - -276 to +7.3
        - -179 to +33.4
      * - Error 1 µs after a +100 / -100 mV step (mV)
        - -55 / -209 to -24 / +107
        - -12 / -159 to -21 / +347
      * - Static offset at Vd -0.70 / -0.41 / -0.12 V (ps, bench/pfd_pump.sp)
        - -7.13 / -4.22 / -8.43 to -4.19 / -4.43 / -9.82
        - -3.21 / -2.82 / -3.95 to -2.05 / -2.16 / -4.07
      * - Standby leakage into vp / vn (pA)
        - 1322 / 3055 to -2626 / 303
        - 64 / 99 to 3.4 / 53

   The runs were cmfb3_cm_CORNER of bench/pump_cm.sp (35 CPU-minutes at ss_hot and 35 at ff_cold), cmfb3_pp_CORNER of bench/pfd_pump.sp (5 CPU-minutes each) and DC runs of the idle pump with the lines forced at vcm ± Vd/2 and at 100 mV below and above. The figures before are from the runs cm0_CORNER, pp1_ss_hot and pp0_ff_cold of "Common mode not held" and "Servos at a rail after a live operating point", and from the same DC runs of the committed pump. pp0_ff_cold ran before the PFD was held in reset through the operating point, a change that moved the offsets at ss_hot by under 0.01 ps.

CMFB into the C1 nodes
   The common mode fell in lock because the CMFB corrected at most 2.5 µA a line against a switching loss of 1.6 to 8 µA. The CMFB now drives PMOS sources into the C1 node of each line, which the filter brings out as c1p and c1n. Seen from that node the line is an integrator up to the pole of R with C2 in series with C1, at about 7.6 MHz, so a proportional loop with a large gain stays stable and a current step does not lift the line through R, which is what made the PMOS-source CMFB above overshoot. An NMOS pair with two 17.5 µA tails and 1 kΩ between them compares the mean of the dummy nodes, taken through two 200 kΩ rppd, with vcm. The vcm side's drain current, less the cms side's current through a PMOS mirror and plus 2.5 µA from nbg, flows in a 20/2 µm PMOS diode that is copied one to one onto the two sources. When the common mode is high, the cms side's mirror pulls the gate up at once, and en pulls it to vdd in standby. The DC current through R holds each C1 node about 40 to 70 mV above its line, in common mode only. The old pair, the sinks xcip and xcin and the fixed sources xcfp and xcfn were removed.

   vn lies 0.12 to 0.7 V above vp over the window, so the vp source sits under a cascode whose gate follows c1n down by an NMOS Vgs. Both sources then see about the same drain voltage, and the idle lines differ by at most 0.095 µA at every corner and crossing. While the preset holds the lines, the sources run into vss through switches, because a current into C1 would flow on through R into the preset and C1 would still be charging when the preset opens (31 % off in a cycle at tt in a copy of bench/pump_lead.sp, run v3_lead_tt). The line switches also open in standby. The sense resistors were halved, since with 400 kΩ cms still trailed the dummy nodes by 20 mV 130 ns after en (run v5_leaddiag2_tt).

   Hand decks of the idle pump, not kept in the project, one with the lines forced and one with each line's loss as a DC sink and the loop broken at the pair's cms gate, gave over the three corners and four crossings (schematic, runs final_dc_CORNER and final_loop_CORNER):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Least
        - Most
      * - Gain at zero error, each line (µS)
        - 183 (ss_hot)
        - 338 (ff_cold)
      * - CMFB current at zero error, each line (µA)
        - 3.2 (ff_wcs)
        - 6.0 (ss_bcs)
      * - Loop crossover (MHz) and phase margin (°)
        - 0.83 and 70.2 (ss_hot)
        - 1.80 and 60.5 (ff_cold)
      * - Common-mode error with the losses as sinks (mV)
        - -3.7 (ss_hot)
        - +8.4 (ff, 1.14 V, 125 °C)

   The benches that meter the line charge (bench/pfd_pump.sp, bench/pump_lead.sp and bench/pump_start.sp) meter the CMFB outputs as well and add them to each side. bench/pump_loss.sp and bench/pump_compliance.sp load the pump with the filter, so the CMFB's current reaches the forced lines through R. bench/pump_cm.sp starts its runs with C1 at the line, while in lock C1 sits about 60 mV above, so its hold opens with a dip of 34 to 58 mV that is back within ±15 mV by 120 to 310 ns, and the deck now also gives the worst error from 500 ns on. The same start shows in bench/pump_alone.sp, whose line swing over 120 to 400 ns is now that recovery (10 mV on either line, smooth, in common mode) and whose kick no longer reads as settled within 300 ns, because the idle common mode drifts by about 12 mV with no loss to hold it and each servo's error follows its line (runs final_alone_tt and dev_alone_diag_tt).

   Figures of the committed pump before (runs before_*, on e8a34c3) and of this one (runs final_*), all in build/runs, schematic. The hold, steps, range and loss are from bench/pump_cm.sp (37 to 41 CPU-minutes a corner), the offsets, leakage and power from bench/pfd_pump.sp, the line difference from bench/pump_loss.sp, and the start from copies of bench/pump_lead.sp that raise en 16 clk cycles before the PFD's release. Each corner copy of bench/pump_cm.sp runs at that corner's centre offset. The committed pump's hold fell throughout, so its three hold figures coincide.

   .. list-table:: CMFB into the C1 nodes (schematic, before and after)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - CMFB range on vp / vn (µA)
        - 2.08 / 2.18 to 26.09 / 26.29
        - 1.61 / 1.68 to 21.48 / 20.89
        - 2.55 / 2.68 to 31.35 / 31.89
      * - Switching loss of vp / vn (µA)
        - 5.83 / 3.37 to 5.84 / 3.37
        - 7.12 / 3.07 to 7.13 / 3.07
        - 5.55 / 2.19 to 5.56 / 2.19
      * - Common-mode error over 5 µs, worst / worst from 500 ns / at the end (mV)
        - -300 / -300 / -300 to -46.0 / -5.7 / -5.7
        - -275 / -275 / -275 to -57.8 / -7.9 / -4.4
        - -179 / -179 / -179 to -34.0 / -10.3 / +2.4
      * - Last sample beyond ±15 mV in the hold (ns)
        - 4997 to 187
        - 4997 to 309
        - 4997 to 118
      * - Error 1 µs after a +100 / -100 mV step (mV)
        - -39.1 / -190.0 to -1.5 / -2.3
        - -54.5 / -208.8 to -3.8 / -4.7
        - -11.8 / -159.0 to +2.0 / +1.2
      * - Static offset at Vd -0.70 / -0.41 / -0.12 V (ps)
        - -4.24 / -3.10 / -5.53 to -3.06 / -1.77 / -4.42
        - -7.11 / -4.21 / -8.43 to -5.84 / -3.04 / -7.53
        - -3.19 / -2.81 / -3.93 to -2.13 / -1.71 / -2.97
      * - Charge gain from widths / from charge (1e-13 C/rad)
        - 2.77 / 3.39 to 2.77 / 3.34
        - 2.88 / 3.11 to 2.89 / 3.09
        - 2.82 / 4.27 to 2.82 / 4.19
      * - Idle line difference at Vd -0.70 / -0.41 / -0.12 V (µA)
        - 0.233 / 0.118 / 0.033 to 0.026 / 0.004 / -0.006
        - 0.326 / 0.099 / 0.027 to 0.053 / 0.024 / 0.008
        - 0.261 / 0.143 / 0.041 to 0.016 / -0.003 / -0.013
      * - Worst cycle on vn / vp, en 16 clk cycles before the release (ratio)
        - 0.996 / 1.007 to 1.007 / 1.015
        - 0.992 / 1.011 to 0.981 / 0.967
        - 0.996 / 1.006 to 1.004 / 1.008
      * - Standby supply of the pump (µA)
        - 19.75 to 19.75
        - 16.99 to 17.04
        - 23.28 to 23.28
      * - Standby leakage into vp / vn (pA)
        - 412 / 519 to 338 / 435
        - 1322 / 3038 to -409 / 1596
        - 64 / 98 to 26 / 62
      * - Pump supply with en high, PFD in reset, preset closed (µA)
        - 682.1 to 718.0
        - 607.5 to 642.2
        - 789.9 to 827.5
      * - PFD and pump power at zero offset (µW)
        - 931 to 982
        - 788 to 830
        - 1133 to 1195

   At the crossings (the range and loss part of bench/pump_cm.sp, runs before_cmshort_CORNER and final_cmshort_CORNER) the range on vp / vn against the loss became:

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Loss of vp / vn (µA)
        - Range before (µA)
        - Range after (µA)
        - Range over the vp loss, after
      * - ss, 1.14 V, -40 °C
        - 6.46 / 3.75
        - 2.01 / 2.14
        - 25.71 / 26.09
        - 3.98
      * - ff, 1.14 V, 125 °C
        - 6.07 / 1.60
        - 1.88 / 1.97
        - 24.47 / 24.04
        - 4.03
      * - ss, bcs
        - 8.03 / 3.01
        - 1.93 / 2.02
        - 26.52 / 25.22
        - 3.30
      * - ff, wcs
        - 4.70 / 1.97
        - 2.07 / 2.19
        - 25.56 / 25.99
        - 5.43

   The range is 3.0 times the vp loss at ss_hot and 3.3 to 5.6 times elsewhere, and the vn range is 6.8 to 15 times its loss. The CMFB takes 35 to 38 µA more supply (42 to 62 µW at zero offset) and 13 more devices than the old one. At Vd = -0.70 V at ss_hot the vn source has 0.21 V across it and still matches the vp source within 0.053 µA, and the pump stages' margins at the ss_hot trips moved by under 0.3 mV (bench/pump_compliance.sp, runs before_compliance_ss_hot and final_compliance_ss_hot).

   Three start figures got worse. With 16 clk cycles from en to the release, the worst cycle at ss_hot is 3.3 % off on vp against 1.1 % before, still inside 5 %. With 4 cycles (bench/pump_lead.sp at tt, runs before_lead6004_tt and final_lead_tt) 14 of 14 cycles are beyond 5 % against 5 before (first cycle on vn / vp 1.63 / 0.45 against 0.94 / 0.79), most likely because the dummy nodes, which the CMFB reads with its full gain, have not settled 33 ns after en (not traced). With 60 cycles every cycle is within 0.2 %. In bench/pump_start.sp, which raises en as the preset opens, the first cycle on vn carries -0.60 of the reference charge against -0.32 before, and no cycle was within 10 % in either.

Pump bench's lock run with the pump off
   The lock run of bench/pump.tcl never drove the pump's en, which floated near 0 V, so its mirrors were off and its reference spur (-78 dBc at ss_hot) and common mode (100 mV below vcm) came from the switches' feedthrough alone. Nothing in the run checks that the pump acted, so the spur row passed. en is now driven high. At ss_hot with the CMFB into the C1 nodes the run gives -90.6 dBc, a lock error of 2.6 ps and a common mode of +15 to +23 mV over its last 48 ns (signoff sim, schematic). That common mode is the start of a 66 ns run from an operating point in which the CMFB's current at zero error holds C1 about 50 mV above the line, not the level of lock. A check that the pump delivers charge in the lock run is still to come (signoff/pending).

Common mode not held
   From 30 mV above vcm, the common mode falls to 96 mV below vcm after 300 ns at tt. In the saved waveforms of the PFD outputs at tt, upb and dnb fall only to 0.36 and 0.39 V while up and dn rise to 1.12 to 1.17 V, because the PFD's pulse is clipped (see the note below). The PMOS switches that source into vp and vn therefore conduct only in part while the NMOS sinks conduct fully, and each line loses charge in every cycle. A weaker first inverter on upb and dnb was tried earlier and cut the drift. Run again at 0.6 and 0.3 µm, it stopped upb and dnb from switching at all (their lowest level was 1.18 V in a 100 ns run at tt), so that drift most likely fell because the sources never reached the lines. It was not kept. With the rail-to-rail PFD of the note below, the error after 300 ns was -6.5 mV at tt, -59.7 mV at ss_hot and -0.8 mV at ff_cold (bench/pfd_pump.sp, schematic), so the clipped upb and dnb are the main cause. What is left at ss_hot has not been traced.

   bench/pump_cm.sp runs the PFD at the centre's static offset with the lines on the filter and reads the common mode once a reference period, half a period from the ref edge, over 5 µs from vcm and over 1 µs after steps of +100 and -100 mV. It also measures the CMFB's range with the idle lines forced 100 mV below and above vcm, and the switching loss at the centre by the method of bench/pump_loss.sp. On the committed pump (schematic, runs cm0_CORNER, 36 to 45 CPU-minutes a corner) it gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - CMFB range on vp / vn (µA)
        - 2.08 / 2.18
        - 1.61 / 1.68
        - 2.55 / 2.68
      * - Switching loss of vp / vn at Vd = -0.41 V (µA)
        - 5.83 / 3.37
        - 7.12 / 3.08
        - 5.55 / 2.19
      * - Common-mode error after 5 µs from vcm (mV)
        - -300
        - -276
        - -179
      * - Error 1 µs after a +100 / -100 mV step (mV)
        - -39 / -190
        - -55 / -209
        - -12 / -159

   In the hold the error at 5 µs was the largest of the run at every corner, so the common mode was still falling, and a 60 ns trial of the deck at tt had already reached -37 mV. After the +100 mV step the common mode passed through vcm and fell below it. At ff_cold it stayed within ±15 mV from 590 ns to the end of the 1 µs run, on the same fall that the hold shows. The range is 0.23 to 0.46 of the loss on vp, against three times.

   The CMFB of "CMFB into the C1 nodes" now holds the common mode within ±15 mV from 310 ns after the start of the hold to its end at 5 µs at tt, ss_hot and ff_cold, and within ±5 mV of vcm after either 100 mV step within 1 µs.

Switching loss of each line (open)
   bench/pump_loss.sp forces vp and vn and compares the current into each line with the PFD running at zero offset against the PFD held in reset, so the CMFB sees the same lines in both runs. At tt, code 3, the switching takes 5.19, 5.48 and 4.85 µA from vp and 3.38, 3.74 and 3.91 µA from vn at Vd = -0.70, -0.41 and -0.12 V (run build/i14/loss_tt, schematic). The held-gate pump of "Pump idle after enable", whose switches and CMFB are the same, gave 5.3 to 6.5 µA from vp at ss_hot and 4.8 to 5.2 µA at ff_cold. The CMFB injects about 1.2 µA a line at idle and at most 2.5 µA, which is under half of the loss where three times is wanted. The loss is the source charge left on sp and sn while upb and dnb are clipped, and the gated PFD with rail-to-rail drive cut the common-mode error after 300 ns from -32 to 3 mV at tt (see "Gated PFD outputs, tried and not kept"), so the CMFB waits for the PFD.

Output compliance at 1.14 V (open)
   bench/pump_compliance.sp forces the lines of the idle pump at the window trips of ss_hot, with 15 mV of common-mode error the wrong way for each stage, and reads each stage's need as the vdss of its servoed device plus the drop from the line to that device's drain. At the lo trip (-0.665 V) the sink needs 0.182 V (0.159 V of vdss and 22.5 mV of switch) and the source 0.237 V (0.172 V and 65.2 mV, of which 14.2 mV is the dummy node above vn). That leaves 6.7 and 19.5 mV of margin against 50 mV, so with both margins and the tolerance abs(Vd) can reach 0.59 V. At the hi trip the margins are 255 and 196 mV. At ss, 1.14 V, -40 °C the lo trip leaves 70.7 and 91.0 mV and abs(Vd) can reach 0.73 V, so ss_hot is the binding corner (runs pc0_ss_hot and pc0_ss_cold, the second from a copy of the deck with that corner's model sections and temperature, schematic).

   Sizing within the pump was tried and does not close the gap. Figures at the lo trip at ss_hot:

   .. list-table::
      :header-rows: 1

      * - Pump (run)
        - Sink / source need (V)
        - Sink / source margin (mV)
        - abs(Vd) reach (V)
      * - committed (pc0_ss_hot)
        - 0.182 / 0.237
        - 6.7 / 19.5
        - 0.591
      * - xkp and xsn at twice the width (pc_G_ss_hot)
        - 0.175 / 0.225
        - 13.1 / 31.9
        - 0.610
      * - the same and every line and dummy switch doubled (pc_C_ss_hot)
        - 0.166 / 0.201
        - 22.4 / 55.5
        - 0.643

   At 125 °C the servoed sink is already near weak inversion, so twice the width moves its vdss only from 0.159 to 0.151 V, and vp = 0.188 V leaves it at most about 25 mV of margin whatever its switch. A single 40 µm PMOS switch dropped as much as the 20 µm one, because the ss model raises the threshold of a wide finger (0.54 V at 20 µm and 0.72 V at 40 µm at ss, 125 °C), so wide switches must be built from repeated 20 µm devices. With every switch doubled that way, the PFD's output inverters could no longer drive them. In bench/pfd_pump.sp at ss_hot upb and dnb stopped at 0.64 V and up and dn at 0.74 V, all seven pulses of the gain sweep were runts, the static offset was -4.1 / -6.1 / -12.6 ps at Vd -0.70 / -0.41 / -0.12 V and the standby leakage into vp and vn rose to 2.4 and 5.1 nA (pp_C_ss_hot, schematic). The pump was not changed. The missing margin needs vcm and the trips re-derived together, a smaller largest band step, or stronger switch drivers in a later PFD.

Static offset at ss_hot (open)
   At ss_hot the offset is -8.1 ps at Vd = -0.70 V and -8.5 ps at -0.12 V, against 7 ps, and ss devices with bcs passives give -8.3 and -7.2 ps. A DC run of the idle pump at ss_hot gives a static line difference of 0.36 µA at -0.70 V, 0.11 µA at the centre and 0.03 µA at -0.12 V (the CMFB's fixed sources and sinks at different drain voltages). With the measured charge gain that accounts for about 1.6 ps at the low edge and almost nothing at the high edge, so most of the offset is dynamic and has not been traced. With the rail-to-rail PFD of the note below, the offset at Vd = -0.70 / -0.41 / -0.12 V was -5.7 / -5.2 / -6.1 ps at ss_hot and -1.9 / -3.5 / -1.1 ps at ff_cold, but 13.4 / -1.5 / 5.4 ps at tt (bench/pfd_pump.sp, schematic). At Vd = -0.70 V vp sits at 0.21 V and vn at 0.91 V, so the two switches that an up pulse closes (the PMOS source on vp and the NMOS sink on vn) have the least gate drive. This points at the pump's switches rather than the PFD. It has not been run further.

Servos at a rail after a live operating point
   Under mismatch the pump bench at ss_hot read static offsets of -167 to +474 ps, and its nominal run put +566 fC into vn on a -493 ps cycle where about 90 fC was due. Each of its charge runs starts from an operating point with the PFD running, and when the flops settle there with dn or up asserted, the servoed device sits on the line while its servo sees only the fixed device on the dummy node. The servo drives its gate to a rail (gnp at 1.06 V and dp at 14 mV against vp at 0.34 V in sample 2). After the first reset the device returns to the dummy node in deep triode, and gnp slews back on the 35 µA of the two vp-side pairs into about 5.5 pF at 6 mV/ns, with gpn slower still on its 10 µA tail. For over 100 ns every dn pulse then joins a device with several times its current to the line, and the charge windows of those runs lie inside that slew.

   bench/pfd_pump.sp, bench/pump_loss.sp and bench/pump_cm.sp now hold the PFD in reset through the operating point and release it at 1 ns. On the committed pump bench/pfd_pump.sp gave the same static offsets at ss_hot as before within 0.01 ps (-7.13 / -4.22 / -8.43 ps at Vd -0.70 / -0.41 / -0.12 V) and the same pump factors to four digits (runs pp0_ss_hot and pp1_ss_hot, schematic). The decks of the pump bench's run folders (p14-pump-ss, signoff sim at ss_hot, schematic) were rerun with that release, each with cycle 0 moved to -20, 0 and +20 ps, and the static offset is the zero of a line through the three differential charges of cycle 0 (runs build/mm/runs). The nominal deck then gave 85.7 fC into vn on the -493 ps cycle.

   .. list-table:: Static offset at the lo trip / centre / hi trip at ss_hot (ps)
      :header-rows: 1

      * - Run
        - Pump bench, PFD live at the operating point
        - PFD in reset through the operating point
      * - no mismatch
        - +4.2 / +3.8 / +4.3
        - -3.3 / -3.6 / -8.8
      * - sample 1
        - -105.7 / -88.9 / -167.2
        - -6.0 / -7.0 / -12.8
      * - sample 2
        - +260.8 / +419.1 / +473.9
        - -13.3 / -11.4 / -16.0
      * - sample 3
        - -58.6 / -56.3 / -115.6
        - -4.5 / -6.0 / -11.7
      * - sample 4
        - no zero / +11.4 / +12.1
        - +5.0 / +4.7 / -0.6
      * - sample 5
        - +34.9 / +42.1 / +3.1
        - -0.6 / -0.4 / -4.9

   The nominal figures of the two columns differ because the bench's fine runs read cycles that follow cycles of up to ±1 ns inside the same slew, while the right-hand column reads only the first cycle of each run. In sample 2 the centre offset was -11.4 ps with every device mismatched, -4.5 ps with the PFD's devices at their nominal values (mm_ok=0 on every PFD transistor, which keeps the order of the random draws) and -11.1 to -12.3 ps with the pump's mirrors, servos, output devices, switches or CMFB at nominal, or -11.6 ps with the whole pump at nominal. What is left under mismatch is therefore the PFD's width mismatch and not the pump's. bench/pump.tcl now holds the PFD in reset through the operating point of every charge run and releases it half a period after the first reference edge. At ss_hot the pump bench then read -193 fC of differential charge at -993 ps where it had read -602 fC, +156 fC at +1007 ps (+143 fC before), a small-signal gain of 2.51 times nominal (3.44 before) and static offsets of -3.2 / -3.3 / -9.2 ps at the lo trip, centre and hi trip (run fix-pump-ss, signoff sim, schematic, 300 s of ngspice CPU). The slew itself has not been cut, and whether the loop's own runs can drive a servo to its rail (a start from an operating point with a pulse asserted, or a long pulse at a band step) has not been run.

PFD gain of about 2 (open)
   The difference of the up and dn widths changes by 1.4 to 2.4 times a 20 ps phase offset, and the charge by 2.4 to 2.9 times Icp·Δt. The second TSPC stage discharges through three stacked NMOS with n1 on the upper gate. The falling source of that device pulls n1 down through its gate, so n2 falls over about 150 ps and is cleared by the reset before it reaches ground. The pulse at n2 is a triangle, and every stage after it cuts the triangle at a level that it only partly reaches. A triangle that falls at a slope s1 and is cleared at s2 grows at a fixed level by (1 + s1/s2) times any shift of its start, which gives the gain of about 2.

   bench/pfd_pump.sp measures the gain with both lines forced to Vd = -0.41 V through 1 Ω and the meters, because at 500 ps an open line drifts by about 4 mV a cycle on its 30 pF. Each figure is taken against the zero-offset run. The width gain is the change of the up minus dn width at the switch gates per ps of offset, and the pump factor is the charge over Icp times that width change. The static offset is split the same way, into the offset at which the up and dn widths are equal and the rest, which the pump adds. Figures of circuits/pfd.spice (bench/pfd_pump.sp, schematic, runs build/final_CORNER, 261 to 299 s of CPU a corner):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - Charge gain at -500 / -100 / -20 ps
        - 1.41 / 1.83 / 2.84
        - 1.47 / 2.10 / 2.73
        - 1.40 / 1.58 / 2.73
      * - Charge gain at +20 / +100 / +500 ps
        - 2.50 / 1.79 / 1.18
        - 2.85 / 2.27 / 1.26
        - 2.41 / 1.63 / 1.14
      * - Width gain at -500 / -100 / -20 ps
        - 1.05 / 1.24 / 1.77
        - 1.08 / 1.38 / 2.05
        - 1.02 / 1.13 / 1.44
      * - Width gain at +20 / +100 / +500 ps
        - 1.99 / 1.23 / 1.04
        - 2.39 / 1.52 / 1.07
        - 1.78 / 1.17 / 1.03
      * - Pump factor at -500 / -100 / -20 ps
        - 1.35 / 1.48 / 1.61
        - 1.36 / 1.52 / 1.33
        - 1.37 / 1.41 / 1.90
      * - Pump factor at +20 / +100 / +500 ps
        - 1.25 / 1.46 / 1.14
        - 1.19 / 1.49 / 1.18
        - 1.35 / 1.39 / 1.11
      * - Reset pulse, up and dn / upb and dnb (ps)
        - 109.8 / 71.5
        - 138.9 / 86.7
        - 88.2 / 62.2
      * - Lowest upb and dnb inside the pulse (V)
        - 0.36 / 0.37
        - 0.41 / 0.39
        - 0.34 / 0.26
      * - Static offset at Vd -0.70 / -0.41 / -0.12 V (ps)
        - -4.3 / -3.1 / -5.5
        - -7.1 / -4.2 / -8.4
        - -3.2 / -2.8 / -3.9
      * - Width part of it (ps)
        - -9.0 / -8.0 / -7.7
        - -12.8 / -11.3 / -10.8
        - -6.3 / -5.6 / -5.3
      * - Pump part of it (ps)
        - 4.7 / 4.9 / 2.1
        - 5.7 / 7.1 / 2.4
        - 3.1 / 2.8 / 1.4
      * - PFD and pump power (µW)
        - 931
        - 788
        - 1133

   At zero offset upb and dnb stop 0.26 to 0.41 V above ground, and at ss_hot with a 100 ps offset dnb fell below vdd/2 for 7.9 ps only (counted in runt_bar_pulses). The two halves of the static offset have opposite signs at every corner, so the measured offset hides a width mismatch of 5 to 13 ps. The PFDs of earlier rounds (the dv and pv PFDs in the history of this note) showed that with the reset device on top of the stack and its gates on a second NAND the n2 widths have a gain of 1.03 to 1.10, but the output stages of the flop that fires second have not settled when the reset reaches them, so their trailing edges move by 5 to 12 ps for a 30 ps shift. The gates of the reset loop spread by 1.83 to 1.91 from ff_cold to ss_hot, against the 1.875 that the 80 to 150 ps window allows, and no PFD of those rounds or of the next note held the pulse inside the window with margin. circuits/pfd.spice is therefore unchanged, and the model must still take the loop gain from the integrated charge.

Gated PFD outputs, tried and not kept
   Cutting every output at its last gate by one common reset signal, rather than through each flop's own n2, removes the unsettled trailing edges. In these PFDs upb is a NAND of the flop's inverted n2 and r_en (low during reset), up is a second such NAND followed by a 14 µm by 7 µm inverter, and the n2 pull-ups and rst are driven from r_en (through two more inverters in the r PFDs), so n2 is cleared no earlier than the outputs. Where the outputs settled the width gain at the switch gates was 0.95 to 1.05, and the full bench at ff_cold (k2, run k2_ff_cold) gave a charge gain of 1.07, 1.12 and 1.33 at -20, -100 and -500 ps and 1.09, 1.13 and 1.06 at +20, +100 and +500 ps. At ss_hot (run k2_ss_hot, with a 245 ps pulse) it gave 1.07 to 1.17 over ±20 and ±100 ps, 1.28 at -500 ps and 1.09 at +500 ps, and a static offset of 16.8 / 4.2 / 3.9 ps at Vd -0.70 / -0.41 / -0.12 V, of which the pump part was 25.0 / 12.2 / 12.3 ps. Its pump factor of 1.02 to 1.15 at both corners (1.28 and 1.33 at -500 ps) shows that most of the pump factor in the table above comes from the runt upb and dnb.

   The reset path of these PFDs holds three or four loaded gates beyond the leading path (the both-fired NAND or NOR, the r_en driver and the reset input of the output gate), and the pulse spread with them. Hand runs of the bench's centre with the lines held (offsets 0 and +20 ps, schematic, run folders d_NAME_ff, d_NAME_tt and d_NAME_ss) gave:

   .. list-table::
      :header-rows: 1

      * - PFD (runs)
        - up width, ff_cold / tt / ss_hot (ps)
        - upb width, ff_cold / ss_hot (ps)
        - Width gain at up, ff_cold / ss_hot
      * - NAND, rppd and two inverters to r_en (k2)
        - 130 / 177 / 242
        - 121 / 225
        - 0.97 / not run
      * - NOR of the two n2, rppd and one inverter, PMOS 8 µm in the output NANDs (r2)
        - 103 / not run / 158
        - 107 / 176
        - 1.19 / 1.53
      * - r2 with two more inverters in each leading path and an rppd of 0.5 µm by 3.5 µm (r4)
        - 160 / not run / 191
        - 138 / 153
        - 1.05 / 1.46

   The ratio from ff_cold to ss_hot ran from 1.86 (k2) down to 1.11 (upb of r4), but r4's pulses were too long and its upb only reached 0.10 V at ss_hot. In the full bench at tt, k2 put -167 fC a cycle into the lines at zero offset and gave a static offset of about 600 ps (run k2_tt), which was not traced. A reset path whose delay is mostly an RC behind a strong both-fired gate, with the leading path lengthened by matching gates, is the step left to try.

   That step was tried in a later gated PFD (t9). A small inverter on each n2 feeds the both-fired NAND, whose output reaches the next inverter's 36 µm of gate through an rppd of 0.5 µm by 0.8 µm, and that inverter drives an r_en driver and an r_l inverter for each flop. The leading path has five inverters before the output NAND. Shared rst and r_l lines had moved the two flops' n2 edges apart by 1.3 ps for a 20 ps offset (n2 width gain 1.06 in hand runs), and a line for each flop brought it to 1.00. In the full bench (schematic, runs f_t9_ff_cold, f_t9_tt and f_t9_ss_hot, 389 to 416 s of CPU a corner) the pulse at up and dn / upb and dnb was 87 / 92, 105 / 113 and 127 / 141 ps at ff_cold, tt and ss_hot, the outputs were rail to rail, and the static offset stayed within 6.8 ps at the three Vd points. The charge gain was 1.30, 1.12, 1.26, 1.14, 1.11 and 1.05 at -500, -100, -20, +20, +100 and +500 ps at ff_cold, 1.26 to 1.06 at tt and 1.25, 1.24, 1.32, 1.33, 1.24 and 1.08 at ss_hot, and the PFD and pump drew 1838, 1554 and 1337 µW. Two faults remain. The width gain rises from 1.01 to 1.03 at ±500 ps to 1.10 to 1.25 at ±20 ps, because the trailing edge of the output that fired second moves 1.6 ps (ff_cold) to 2.6 ps (ss_hot) less than the other's for a 20 ps shift (hand runs of t7 and t8, the same PFD with a 2.2 µm and a 1.4 µm rppd). The output NAND and inverter take 36 and 46 ps at ss_hot, and the excess grew as the pulse was shortened, which points to a late output that has not settled at the switch gates when r_en reaches it. Even with 200 ps pulses (t7) the width gain at ss_hot was 1.09. As with k2, the pump factor at -500 ps was 1.22 to 1.29. The larger drivers also cost 0.55 to 0.71 mW over circuits/pfd.spice, so t9 was not kept.

Wake stalled at the end of the lines' range
   With the pump bench's charge curve read from a PFD held in reset through the operating point (see "Servos at a rail after a live operating point"), the model's relock at ss_hot rose from 1654 to 3603 ns (run fix-model-ss, signoff sim, schematic). The slow case locks at the lo trip at 125 °C and wakes at 105 °C, where it needs -0.744 V, past the trip and past the end of the lines' range at -0.685 V. The lo trip (-0.672 V) lay only 13 mV inside that end. Every DN pulse drove the line nodes to the end through C2 within a fraction of a nanosecond, so C1 followed only through R and settled near -0.61 V, and Vd sampled on clk fell below the trip in too few consecutive samples for the tracker to step. The error drifted to about -1 ns with exact counts before a cycle slip let the tracker act. Run on the same measurements with the lo trip moved by hand, the worst relock was 1.68 to 1.72 µs for trips from -0.60 to -0.63 V and 4.5 to 8.0 µs or no relock for trips from -0.635 to -0.665 V, with a 32-cycle start wait.

   The lo taps of the window now sit 0.65 V apart at 1.2 V instead of 0.70 V, so the window run reads the lo trip at -0.648, -0.619 and -0.682 V at tt, ss_hot and ff_cold, and the three-phase pump start lets the oscillator's 32-cycle wait set the release. The model then gave a relock of 1617, 1699 and 1670 ns (runs v10-model-CORNER, signoff sim, schematic) with every other model row met. The trip window is 50 mV narrower at 1.2 V, which lowers the window-to-step ratio by about a tenth. The trips, not the pump's output stage, were moved because the output stage could not give the headroom (see "Output compliance at 1.14 V").

Filter at half the plan's impedance
   Even at pump code 0 the PFD's charge gain put the closed-loop bandwidth at 5.2 to 6.7 MHz, over the 4 MHz allowed, and the phase margin at ss_hot at 49.4°. Two rounds of PFD repairs (see "PFD gain of about 2") left the gain at 1.6 to 2.4 with the reset pulse still inside its window, so the filter was scaled instead. Halving R and doubling C1 and C2 keeps every pole and zero where it was and halves the loop gain, which brings the loop back to the plan's at the codes the bench picks. Each side now has an 11.7 kΩ rppd, four 7.5 pF cap_cmim devices for C1 (30 pF) and 1.9 pF for C2. The cost is about 20,000 µm² more of MIM and a settle run about 40 % longer.

   The figures below are from the model on the block measurements of the last CI run (model.params of build/signoff/pll/spec/model at each corner, schematic), with the filter of the netlist scaled by hand and the pump codes of that run. They are the worst over N = 30 and 31 and the trip window.

   .. list-table::
      :header-rows: 1

      * - Filter (R, C1, C2 a side)
        - Bandwidth (MHz) tt / ss_hot / ff_cold
        - Phase margin (°)
        - Settle run (ns)
        - Relock (ns)
      * - 23 kΩ, 15 pF, 0.95 pF
        - 6.55 / 6.72 / 6.27
        - 53.9 / 49.4 / 57.4
        - 692 / 671 / 651
        - 1147 / 1200 / 1054
      * - 11.7 kΩ, 30 pF, 1.9 pF (kept)
        - 3.36 / 3.66 / 3.12
        - 60.9 / 59.3 / 60.1
        - 940 / 981 / 863
        - 1388 / 1518 / 1465
      * - 9.3 kΩ, 37.5 pF, 2.4 pF
        - 2.69 / 2.93 / 2.52
        - 60.9 / 60.8 / 58.5
        - 1029 / 1078 / 948
        - 1652 / 1611 / 1636

   The relock figures include the tracker's wait after release (see the logic's notes). drift_lock_losses stayed 0 in every case. The planted C2 slip (tests/faults/filter_c2_slip.patch, C2 drawn as a 7.5 pF C1 device) gives 38.2° at tt and 35.4° at ss_hot in the same model runs.

Window trips followed the common mode
   Each comparator summed vp with one tap against vn with another on PMOS devices under a clocked tail. At the lo trip vn sits near 0.89 V at 1.14 V, where its PMOS is nearly off, so the trip followed vp alone and moved by about 2 mV of Vd per mV of common mode (lo trip -0.502, -0.698 and -0.900 V at vcm - 0.1, vcm and vcm + 0.1 V at tt, run w0_tt, schematic). Each line then met its own tap on an NMOS pair with a continuous current-source tail, since tails switched by clk had left 20 to 80 mV between the ramp directions, and the pairs discharged two precharged nodes into a PMOS-input latch. Over vcm ± 0.1 V the trips of that version spread by 4, 6, 16 and 6 mV (lo) and 7, 5, 22 and 25 mV (hi) at tt, ss_hot, ff_cold and ss, 1.14 V, -40 °C (runs wa_CORNER, schematic).

   Two causes were found. At 0.1 V of common-mode offset each pair already steered nearly all its tail, so the trip followed the ratio of the two tails, which moved with their source levels. A DC sweep of the pairs alone, drains held, gave hi spreads of 31 and 34 mV at ff_cold and ss, 1.14 V, -40 °C. With 200 kΩ between split tails the DC spread fell to 6 mV or less, but in the transient the hi trip at ss, 1.14 V, -40 °C rose by 30 mV at vcm + 0.1 V. There the pair behind the followers sat well above the other, and as its precharged drains fell it left saturation (-88 mV of margin) before the latch fired. The drains now sit on 100 kΩ loads about 0.2 V below vdd, and NMOS followers take them down to the same latch. A StrongARM latch straight on the loads gave the same trips, but some of its transients stopped at a clk edge with a time step too small (2 of 12 over the four corners), and neither 40 fF on the loads nor a clock buffer cured it, so it was not kept.

   bench/window.sp now gives spreads of 0, 0, 2 and 2 mV (lo) and 2, 2, 4 and 7 mV (hi) over the same corners (runs n7_CORNER, schematic). The bench reads each trip at clk samples 4 mV of Vd apart, so spreads under about 2 mV read as 0. The trips at vcm stay within 3 mV of those before, and every input device keeps at least 163 mV of saturation margin where the latch starts to resolve, against -101 to +50 mV before. The two ramp directions differ by 10 to 23 mV (lo) and 7 to 18 mV (hi), against 18 to 39 mV and 9 to 18 mV, and the kickback into vn fell from about 2 fC to under 0.15 fC an edge. The followers' sinks add about 3 µA to the window's supply (31.9 against 29.0 µA at tt, divider included).

Window run's ramp left behind by the moved lo taps
   The first CI run with the lo taps at 0.65 V (clean clone of e6bfd2c) stopped in the pump bench's mismatch sample 1 at ss_hot, because lo cleared at Vd -0.331 V, above the end of the window run's rising ramp at -0.55 V. The ramps were typed in about the old trips (-0.85 to -0.55 V and -0.27 to +0.03 V). They now run 0.15 V either side of each trip at the corner's supply, and the trips command of model/loop_model.py takes the ramps' ends. A hand run of that sample's window run then gave lo -0.561 V (asserts at -0.586, clears at -0.536) and hi -0.111 V, against lo -0.619 V without mismatch and -0.609 to -0.624 V in the other four samples. The comparators that hold their trips over the common mode therefore carry a larger mismatch offset than the earlier ones, whose lo trip read -0.657 to -0.691 V in the same five samples (open).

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

Reset pulse over the corners
   The reset pulse was 160 ps at ss_hot and 83 ps at ff_cold, a spread of 1.93 where the 80 to 150 ps window allows 1.875, and with the input buffers and the larger pump switches it was 79 to 152 ps. A larger first reset inverter (up_r, dn_r) and a stronger NAND pull-down cut the gate part of the loop to about 62 ps at tt, and an rppd between r_and and the reset gates (r_d) adds the rest. An RC spreads less over the corners than gates do, so the pulse is now 89 to 139 ps over the three corners. A 10 fF cap_cmim on r_d was tried as well and slowed the gate part more than it helped.

Reference drift at release
   At ss_hot the loop bench stopped after its count run, because the reference period moved by 0.131 ps within three periods of the logic's release request, against the bench's 0.1 ps. The coupled input was not the cause. bench/refbuf.sp from a cold start, read cycle by cycle as the loop bench reads it (schematic, run folders build/front3/cold_CORNER), had its period drift under 0.1 ps from 36.9 ns at tt, 45.1 ns at ss_hot and 32.8 ns at ff_cold on, and 0.004, 0.016 and 0.001 ps around 60 ns. At the first edges after run rose at 75.3 ns the drift came back to 0.088, 0.133 and 0.089 ps, and at ss_hot it stayed over 0.1 ps until 85.8 ns. The run retiming flop and the clk divider were clocked from rint and rinb, and the gate capacitance of their pass gates follows the state of the flop, so a change of run moved the ref edge. The same load made alternate periods differ by 0.41, 0.59 and 0.35 ps. Both flops now take their clock from a buffer of their own on inc (finb, fint), and ref keeps rint alone.

   .. list-table::
      :header-rows: 1

      * - Figure (bench/refbuf.sp, schematic)
        - tt
        - ss_hot
        - ff_cold
      * - Drift around 60 ns, before / after (ps)
        - 0.004 / 0.005
        - 0.016 / 0.016
        - 0.001 / 0.000
      * - Drift at the release request, before / after (ps)
        - 0.088 / 0.035
        - 0.133 / 0.046
        - 0.089 / 0.025
      * - Last edge with more than 0.1 ps of drift, before / after (ns)
        - 36.9 / 36.9
        - 85.8 / 45.1
        - 32.8 / 32.8
      * - Alternation of successive periods, before / after (ps)
        - 0.41 / 0.02
        - 0.59 / 0.02
        - 0.35 / 0.01
      * - Power, before / after (µW)
        - 115.9 / 124.3
        - 99.2 / 106.6
        - 136.1 / 145.5

   The before figures are from the same stimulus in copies of the deck that wrote the ref edges out (cold_CORNER), the after figures from the bench itself (rb1_CORNER, rb2_tt), except the ss_hot drifts, which come from the written edges of cold1_ss_hot because the bench rounds its echo to two decimals. The 84 µW given above is older than the run flop, and the bench gave 115.9 µW at tt before this change. The new buffer costs 7 to 9 µW. The coupling time constant (0.6 pF with 12.6 kΩ) was not changed, because the drift had already settled by 45 ns at every corner, and a faster restore would not have moved the drift at release. Noise was not simulated. The ref path itself is unchanged apart from 3 µm more gate on inc.

Pump idle after enable (open)
   While en is low the pump holds every mirror gate and both servo outputs at a rail, so after en rises the mirror chain, the 2 pF servo nodes and the dummy nodes slew from the rails on 20 to 30 µA. bench/pump_start.sp runs the PFD, pump, filter and bias with fb 1 ns early, releases the PFD two cycles before en, and raises en and drops preset together at 20 ns from the preset levels. It compares the charge of each of the 14 cycles after en with the same cycle of a run in which en was high from the start, and gives the start time from en to the first cycle after which both lines stay within 10 %. No cycle came within 10 % in the 58 ns watched at tt and ss_hot, and the first cycle carried -0.32 and 0.23 times the reference charge on vn and vp at tt (-0.31 and 0.23 at ss_hot), so vn moved the wrong way (build/pump3/start_tt_0f and start_ss_0f, schematic). 58 ns after en, gnp was at 0.05 V and gpn at 1.07 V at tt against about 0.28 and 0.58 V at idle. ff_cold was run only in the first form of the deck, with the PFD running from the start and against the mean of the first three cycles of a reference run whose pump had run against the closed preset (start_ff_0). Its first cycle carried -0.46 and 0.31 times that charge, where tt and ss_hot gave -0.39 and 0.35 and -0.37 and 0.42 in the same form. This is the idle pump of the count run (see "Correction sign with the logic").

   A pump that keeps the gates of its four output devices on their own capacitance through standby was tried and not kept. A header on each source and a footer on each sink opened while en was low, the fixed pair rejoined the mirror chain through hold switches about 100 ns after en, and the servo outputs rejoined their amplifiers on en. After a standby of about 100 ns (bench/pump_lead.sp in that form, schematic) the first cycle carried 0.94 to 0.98 of the settled charge on vn and 0.99 to 1.02 on vp, and a lead of 4 clk cycles kept every one of 40 cycles within 5 % at tt, ss_hot and ff_cold (at ss_hot by 0.02 %). The held gates drift, though. At ss_hot the current error read 10 ns after en was 2.0 % after 10 µs of standby, 8.1 % after 100 µs and 75 % after 1 ms, and a start with en low from the operating point was no faster than this pump (36 of 40 cycles beyond 5 % at ss_hot, all 40 at tt and ff_cold). The first enable after the search and every wake after a standby long enough for a 20 °C change are such starts, so the lead could not be cut. Its CMFB gates had to stay on the chain, since holding them stopped the model bench's pump run at -40 °C at ss_hot at its operating point, and its supply switches took 4.7 mV more of the compliance sum. The standby supply stayed 19.7 µA at tt (the preset divider).

   A pump kept biased while en is low, idling into its dummy branches, with a transmission gate in series with each line that en opens and matched gates that are always on in the dummy branches, was tried and not kept. In its form with an NMOS gate on vp, a PMOS gate on vn and four switches that put every source and sink on its dummy while en is low, it reached its charge 13.6 ns after en at tt, 5.4 ns at ss_hot and 13.6 ns at ff_cold (start_CORNER_5), and the first cycle carried 0.92 and 0.99 times the reference at tt. Without those four switches it took 25.8 ns at tt (start_tt_4), because the PFD cycles before en pushed the cut-off sources and sinks into the dummies and kicked both servos. The PFD and pump then drew 683, 608 and 791 µA in standby at tt, ss_hot and ff_cold, against 19.7 µA (the preset divider) before.

   The PMOS gate on vn lost its gate drive to the body effect at vn = 0.62 V, and the static offset at Vd = -0.12 V at tt was 19.9 ps (bench/pfd_pump.sp, pp_tt_6). A transmission gate on both lines gave -4.9 ps there (edge_tg, the bench's high-edge points alone). Shared switches for the two CMFB sinks and the two fixed CMFB sources joined vp and vn in standby, and the leakage into vp at ss_hot rose to -7.56 nA (leak_ss_7, the bench's standby point alone). With a switch for each source, the sinks turned off at their gate and the inner side of each line gate held at its dummy, the whole bench gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
      * - Static phase offset at Vd -0.70 / -0.41 / -0.12 V (ps)
        - -5.1 / -2.6 / -4.7
        - -9.1 / -3.7 / -7.3
      * - Standby leakage into vp / vn (pA)
        - 23 / 82
        - -1827 / -1433
      * - Common-mode error 300 ns after a 30 mV step (mV)
        - -85.6
        - -106.9

   This form also carried the caps from dummy to servo output of the note below. The code currents and Icp·R were those of the table above (pp_tt_f and pp_ss_f). ff_cold was not run in this form. The caps alone moved the offset about as far (next note), so most of the shift is theirs, but the leakage into vp at ss_hot is above the earlier 1.32 nA and the standby current is that of the running pump. The pump was returned to its gated standby. The biased form without the caps has not been run. A cheaper way may be to raise pump_en well before the preset opens, with the PFD held in reset, so that the pump settles while the preset still holds the lines. That is a change of the sequence in the logic, and how long the pump needs has not been measured beyond the 58 ns above.

   bench/pump_lead.sp measures that lead on the committed pump, with its 2 pF caps from each dummy node to its servo output. It holds the PFD in reset and the preset closed, raises en at 8.6 ns and watches the servo outputs gpn and gnp and the dummy nodes dnd and dp to 500 ns against their levels at the operating point with en high. It then runs a reference with en high from the start and one run for each lead, in which en rises the lead before the PFD's release. The PFD is released 0.5 ns after a ref edge, as refbuf's flop would release it, and the preset opens 1.5 reference periods later, on the next clk edge. The charge of each of the 14 cycles after the preset opens is compared with the same cycle of the reference. The ss_hot and ff_cold runs used copies of the deck with the corner's model sections, supply and temperature (build/pumpen/decks, schematic). gpn, which sets the vn-side source, is the slowest node at every corner, because it slews from vdd on the servo's 10 µA tail into about 5 pF.

   .. list-table:: gpn after en, PFD in reset and preset closed (settle_CORNER, schematic)
      :header-rows: 1

      * - Corner
        - With en high (V)
        - 95 / 195 / 295 / 395 ns after en (V)
        - All four nodes within 20 / 5 mV after (ns)
      * - tt
        - 0.582
        - 1.012 / 0.762 / 0.598 / 0.579
        - 466 / 479
      * - ss_hot
        - 0.537
        - 0.991 / 0.783 / 0.608 / 0.539
        - over 491
      * - ff_cold
        - 0.659
        - 1.014 / 0.733 / 0.660 / 0.659
        - 374 / 383

   gnp was within 3 mV of its level from 95 ns on at every corner. The runs took en at 3.5 ns where it rose at 8.6 ns, and the figures above are corrected for it. gpn and gnp were read only every 100 ns, so which node set the late 20 mV figures at tt and ss_hot has not been read out, and a dummy node away from its operating-point level is the likely one. This has not been traced. In the charge runs at tt (lead_tt_1), leads of 40, 80 and 120 ns all left vn taking -79 to -108 fC a cycle against +59 to +171 fC in the reference, a charge error of 237 %, while vp was within 2 % from the second cycle at 80 and 120 ns. At ss_hot (charge_ss_hot) a lead of 350 ns gave vn 0.52 and 0.69 of the reference charge in the first two cycles and 0.88 to 0.98 after, with vp at 1.04 to 1.12, and gpn was 21 mV above the reference's level when the preset opened. A lead of 400 ns gave vn 0.80 and 0.90 and vp 1.05 and 1.14 in the first two cycles, so its largest error was 20 %, and every later cycle was within 10 % (vn 0.91 to 0.98, vp 1.07 to 1.09). The later cycles stayed 7 to 9 % off in both runs, which points to a node slower than gpn. The lead that ss_hot needs is therefore over 400 ns and has not been found. The charge runs at tt from 300 ns on and at ff_cold were not run for lack of time. The logic raises pump_en 60 clk cycles (488 ns) before run, 490 ns before the PFD's release (see "Pump lead" in the logic's section), and en stays low in standby, so the standby supply does not change. The runs below give the answer. The count run of the loop bench enables the pump from its operating point, the state of the reference runs here, so the 76 ns before run rises there do not have to cover the lead. Counted from time zero alone, 76 ns would cover the lead at no corner. A count run that started the pump from en low would need RELEASE_CLOCK = 50 for a 400 ns lead, which adds about 325 ns of the whole transistor deck, or about 49 CPU-minutes at 9 CPU-seconds a simulated nanosecond.

   Those charge runs at long leads compared the wrong runs. compose with a single value gives a scalar, which ngspice cannot index, so in the one-lead copy of the deck (build/i14/lead_ss_hot) the lead run kept the 20 ns lead of its reference run and its release slot with it. alterparam itself does carry into the parameters that depend on it (tried on a three-line deck). The deck now runs its leads as a foreach list of clk cycles and counts a failure when the time from en to the PFD's release differs from the lead by more than 1 ns. Each lead also gets its own reference run with en high from the start and the same release slot, because the lines drift under the preset (the .ic levels differ from the divider's by about 10 mV at 1.14 V) and a reference released earlier left vp 6 % off in every cycle at ss_hot. Every run starts from the operating point with en low and the preset closed, which is the state that a standby of any length ends in, since the pump pulls gpn, pref and pa to vdd and gnp, gn, nbg and nb to vss, and both dummy nodes leak to within 5 mV of vss. The pump has a supply source of its own, so the deck prints the pump's standby current.

   .. list-table:: Committed pump from a long standby, bench/pump_lead.sp (schematic, lead_before_CORNER)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - First cycle on vn / vp, lead 60 cycles (ratio)
        - 0.993 / 1.007
        - 1.024 / 1.005
        - 0.994 / 1.011
      * - Worst cycle on vn / vp, lead 60 cycles (ratio)
        - 0.974 / 1.033
        - 0.952 / 1.062
        - 0.977 / 1.029
      * - Cycles of 14 beyond 5 %, lead 60 / 4 cycles
        - 0 / 14
        - 1 / 14
        - 0 / 14
      * - First cycle on vn / vp, lead 4 cycles (ratio)
        - -0.44 / 0.15
        - -0.44 / 0.18
        - -0.42 / 0.13
      * - Servo nodes within 20 mV, mirror gates within 5 mV after en (ns)
        - 462 / 86
        - over 491 / 103
        - 370 / 72
      * - Standby supply of the pump (µA)
        - 19.74
        - 16.95
        - 23.27

   So the 60-cycle lead misses 5 % at ss_hot in the third cycle after the preset opens (vp at 1.062), and vp stays 2.1 to 2.4 % high and vn 2.1 to 2.4 % low at every corner to the end of the 14 cycles. dnd was still 0.24 V under its level 440 ns after en at ss_hot, and the CMFB reads the dummy nodes, so it is the likely cause. A run took 444 to 456 s of CPU.

   The pump now starts in three phases from en. From a long standby it needs a lead of 12 cycles (ss_hot by 0.3 %), so PUMP_LEAD is 16 cycles, where the plan asks for a few (open). Three rc delays on en, reset when en falls, time the phases. For the first few ns (sh) caps held at the far rail through standby are shared onto nbg, pa, nb, pref and gn. Until st falls (45 ns after en at ss_hot) each servo output is tied to its dummy node, so the servoed device is a diode that carries exactly the fixed device's current through the parked switches, and pref gets two more copies of xpr3 and of its sinks at the same density, switched on their drain side. From then until sd falls (68 ns at ss_hot, 43 ns at ff_cold) the vn servo's tail is tripled. It adds 67 devices and 2,810 µm² of MIM. The figures below are from copies of the deck pointed at that pump before it was committed unchanged (lead_after_CORNER, schematic, 506 to 548 s of CPU a run).

   .. list-table:: Three-phase start from a long standby (lead_after_CORNER, schematic)
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - First cycle on vn / vp, lead 16 cycles (ratio)
        - 0.999 / 1.001
        - 0.992 / 1.001
        - 0.999 / 1.002
      * - Worst cycle on vn / vp, lead 16 cycles (ratio)
        - 0.996 / 1.007
        - 0.992 / 1.011
        - 0.996 / 1.006
      * - Worst cycle on vn / vp, lead 12 cycles (ratio)
        - 0.989 / 1.015
        - 0.987 / 1.047
        - 0.995 / 1.010
      * - Worst cycle on vn / vp, lead 8 cycles (ratio)
        - 1.022 / 1.056
        - 1.090 / 1.060
        - 0.980 / 1.050
      * - Servo nodes within 20 mV, mirror gates within 5 mV after en (ns)
        - 84 / 48
        - 110 / 78
        - 61 / 37
      * - Standby supply of the pump (µA)
        - 19.75
        - 17.00
        - 23.28

   The static offset at ss_hot was -7.12 / -4.22 / -8.43 ps at Vd -0.70 / -0.41 / -0.12 V against -7.13 / -4.23 / -8.44 ps for the committed pump, from a copy of bench/pfd_pump.sp cut after its offset points (pp_after_ss_hot and pp_before_ss_hot, 202 and 130 s of CPU). The kick of 5 µA for 2 ns into both dummy nodes of the idle pump, now the last run of bench/pump_alone.sp, which reads each dummy node less its line, moved dnd by 2.84 and dp by 2.13 mV at tt and both came back within 0.5 mV in 23.4 ns (23.2 ns for the committed pump), and at ss_hot 3.10 and 2.47 mV in 15.0 ns (14.8 ns), with 0.015 and 0.032 mV peak to peak over the last 100 ns at both (alone_after_CORNER and alone_before_CORNER, 166 to 230 s of CPU). The line swings of the running pump were 0.10 mV on vn and 0.16 mV on vp at tt and 0.33 and 0.44 mV at ss_hot for both pumps.

   What is left at 8 cycles is the dummy nodes. The diode leaves dnd at gpn's level, about 0.2 V under vn, and dp about 0.13 V under vp, and the servos bring them up with an overshoot (dnd 50 mV high 80 ns after en at ss_hot), which the CMFB carries into the first cycles on both lines. Earlier forms did worse. Copying the lines onto the dummy nodes through switches after st pulled vn through the preset's resistance, since the diode's current no longer matched the sink once the drain voltages moved (0.92 on vp at 8 cycles at tt, against a reference released earlier). The tail doubled instead of tripled gave 1.057 and 1.071 at 8 cycles at ss_hot. Precharge caps that drove a gate past its level, as the first sizes did at ss_hot, cost more time than they saved, since a mirror gate returns from the far side on its small-signal time constant (about 12 ns on pref). A start that lands the dummy nodes on the lines without drawing on them, or a servo that does not need its dummy node to integrate, has not been tried.

Servo loops without phase margin
   The swing on vn seen in the loop's settle run at ss_hot (see "Oscillation on vn at ss_hot") comes from the vn servo. In bench/pump_alone.sp (fb 10 ps early, code 0, 400 ns) the dummy node dnd swung between 0.54 and 1.07 V with a period of about 12 reference cycles at tt while vn stayed within 0.77 and 0.86 V, and gpn moved by ±20 mV, so the source current and the charge shared from sn changed from cycle to cycle (alone_tt_0). The dummy node and the servo output each act as an integrator, and the load mirrors add poles near 20 MHz. An AC run of the idle pump at tt, code 0, with the loop broken at the servo's dummy input (build/pump3/loop_*, schematic) gave a crossover of 33.6 MHz with -42.6° of phase margin for the vn servo and 67.0 MHz with -21.8° for the vp servo, which matches the peaking between 25 and 80 MHz of the noise runs. A 5 µA, 2 ns kick into both dummy nodes of the idle pump left a limit cycle of 713 mV peak to peak on dnd and 532 mV on dp (st_orig).

   Four times the compensation caps gave -28.8° and -7.8°, with vn loads of 20 µm by 0.5 µm -5.1° and of 10 µm by 0.5 µm -1.2°, and 5 kΩ or 20 kΩ in series with the compensation caps -27.3° and -42.8° on vn (all in the AC run). The gate capacitance of the servoed device sits on the output node, so a series resistor adds no useful zero. None of these was kept.

   A 2 pF cap_cmim from each dummy node to its servo's output closes a direct path around the amplifier. After the same kick the dummy moved by 2.5 mV at tt and 2.8 mV at ss_hot and settled, and 1 pF gave 4.0 mV (st_x, st_xs and st_y). In bench/pump_alone.sp, the peak-to-peak of the line voltages sampled once a cycle from 120 ns on less a straight line was (schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
      * - vn swing, without / with the caps (mV)
        - 68.8 / 0.45
        - 50.9 / 1.45
      * - vp swing, without / with the caps (mV)
        - 19.7 / 0.43
        - 6.7 / 1.18

   The caps are kept, because a servo without phase margin rings on every pulse and no offset read beside it can be trusted. They cost static offset at tt. bench/pfd_pump.sp gave a static offset of -5.4 / -3.5 / -5.0 ps at Vd -0.70 / -0.41 / -0.12 V at tt and -9.7 / -4.7 / -7.5 ps at ss_hot (pp_tt_c and pp_ss_c), against -3.1 / 0.5 / 2.9 and -8.1 / -3.6 / -8.5 ps in the table above. The code currents, Icp·R and the standby leakage did not change, and the common-mode step and ff_cold were not run. Both servoed devices carry dn, the sink on vp and the source on vn, and during a dn pulse each dummy node loses that device's current, so the caps pull both gates the way that raises the dn current. That may cause the shift and has not been checked. With 1 pF caps the offset was -4.9 / -3.3 / -5.4 ps at tt and -8.8 / -4.3 / -7.9 ps at ss_hot (edge3_tt_cf1 and edge3_ss_cf1, the bench's offset points alone), so at tt halving the caps hardly moved it. The offsets in the table may themselves carry the unstable servos, which were kicked by every pulse, and that has not been separated either. The loop's settle run has not been run with the caps. The runs are alone_tt_0, alone_ss_0, alone_tt_c and alone_ss_c.

Bias and output
---------------

The beta-multiplier bias gives 19.6 µA an output at tt, 23.8 µA at ss_hot and 18.1 µA at ff_cold (bench/bias.sp), 12.3 µA at ss, -40 °C and 33.1 µA at ff, 125 °C, 1.14 V, and it started on every 1 µs supply ramp that was run. The spread follows the constant-gm reference with rppd. The bench's supply is now its vdd parameter, so it follows the corner, and the same figures come out at the corner's supply.

ib_pump no longer comes from the core. xmr1 takes 20 µA from the core, xmr2 follows its drain and holds vr at the gate voltage that xmr1 needs, and the current through the 18.9 kΩ rppd on vr is mirrored out. The pump current is then a gate voltage over an rppd, so Icp·R with the filter's rppd cancels the passive corner. xmr1 (4 µm by 0.5 µm) is sized where its gate voltage rises at ss_hot and falls at ff_cold about as much as the pump's own mirrors lose and gain there. ib_pump is 19.8 µA at tt, 18.6 µA at ss_hot and 21.1 µA at ff_cold, and Icp·R at code 3 (bench/pfd_pump.sp, schematic) is 5.12, 5.08 and 5.37 V, within +4.9 % and -0.9 % of tt. At ss, 1.14 V, -40 °C it is 4.85 V (-5.3 %). The bias draws 0.22 mW at tt.

Control common mode
   vcm is 0.47 vdd (0.536 V at 1.14 V), set by the bias divider and sim::vcm together. The segment switch (sg13_lv_nmos, 1 µm by 0.13 µm) is taken as centred where its on-resistance equals 10 kΩ, the reactance of its two 4.3 fF series capacitors at 7.4 GHz. A DC sweep at ss, -40 °C puts that point at a gate-source voltage of 0.622 V with the source at 0 V, 0.667 V at 0.40 V and 0.672 V at 0.45 V. An n segment with dp = 0 then centres at vn = 0.622 V, and reaches Vd = -0.16 V only if vcm ≥ 0.542 V. A p segment with dn at 63/64 of 1.14 V (1.122 V) centres at vp = 0.45 V, and reaches -0.16 V only if vcm ≤ 0.53 V. The two bounds miss each other by 12 mV, so vcm sits between them and both kinds reach about -0.17 V. With vcm = vdd/2 (0.57 V) the p segments would stop near -0.24 V. The bounds move with the criterion (at 20 kΩ they overlap from 0.50 to 0.58 V, at 5 kΩ they miss by 0.13 V) and with the tank swing, which a DC sweep leaves out, so the trim fit at this crossing is the check. Over the trip window at vcm, vp spans 0.19 to 0.48 V and vn 0.60 to 0.89 V, and the pump was sized for that range. The pump's preset divider now centres on vcm as well, and gives Vd = -0.404 V at 0.469 vdd of common mode at tt (-0.383 and -0.425 V at ss_hot and ff_cold).

The output buffer is driven from the tank through 280 Ω and 16 fF of wire a side, at both ends of the corner's amplitude from the oscillator table, and loaded with 100 Ω differential and 150 fF a side (bench/converter.spice). Its main stage has no tail. Its current is set by a replica whose feed is the gate-source voltage of a long NMOS across an rppd matched to the load resistors, so the swing follows neither the constant-gm bias nor the resistor corner. Figures are from bench/outbuf.sp (schematic). The least swing is the lower amplitude at 7.62 GHz, and the power is at the higher amplitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank amplitude a side (V)
     - Least swing (mVppd)
     - Power (mW)
     - Large-signal load on the tank a side (fF)
   * - tt
     - 0.52 to 0.59
     - 654
     - 13.62
     - 22.1 to 22.5
   * - ss_hot
     - 0.41 to 0.53
     - 523
     - 11.56
     - 23.0 to 23.5
   * - ff_cold
     - 0.60 to 0.64
     - 680
     - 15.25
     - 21.6 to 21.8
   * - ss, 1.14 V, -40 °C
     - 0.45 to 0.53
     - 535
     - 11.53
     - 20.5 to 21.0
   * - ff, 1.14 V, 125 °C
     - 0.45 to 0.60, assumed
     - 513
     - 13.11
     - 23.6 to 24.2
   * - ss, bcs passives, 1.14 V, 125 °C
     - 0.41 to 0.53, assumed
     - 469
     - 13.27
     - 22.0 to 22.4
   * - ff, wcs passives, 1.26 V, -40 °C
     - 0.60 to 0.64, assumed
     - 661
     - 12.12
     - 22.0 to 22.2

The crossings with other passives than typical are taken at the supply and temperature of ss_hot and ff_cold. Their tank amplitudes, and that of ff, 1.14 V, 125 °C, have not been measured on the oscillator, so the ranges marked assumed are estimates. The large-signal load is the fundamental of the input current against the fundamental of the input voltage over the measured cycles. It is the same as before the change of the replica (22.1 to 22.5 fF at tt), because the input stage did not change, and the small-signal load at 7.37 GHz is 24.1 fF at tt.

Pre-driver too weak at 7.4 GHz
   A CML main stage with a 9 mA tail behind a 200 Ω pre-driver gave 445 to 468 mVppd at tt, because the pre-driver current could not slew the main gates. Larger load resistors, PMOS bleeders and other widths each gained only 5 to 10 %.

Main tail out of saturation
   At ss_hot the main tail fell to about 0.1 V and left saturation. The main gates are now AC-coupled and biased from a replica, and the main pair has no tail, which raised tt to 532 mVppd.

Bench driven at 0.3 V
   The bench drove the buffer with 0.3 V a side, where it gave 451 mVppd at ss_hot and 379 mVppd at ff, 1.14 V, 125 °C. At the corner's own tank amplitude the same circuit gave 545 mVppd at ss_hot and 514 mVppd at ff, 1.14 V, 125 °C, but 14.35 mW at tt, over the 14 mW budget, and 496 mVppd at ss, 1.14 V, -40 °C. The bench now drives both ends of the corner's amplitude.

Replica current from the constant-gm bias
   The replica was fed from the bias block, whose current spans 12.3 to 33.1 µA over the corners, so the main current was low where the devices are slow (ss, -40 °C) and high where the output common mode sags (ff, 1.14 V, 125 °C). A replica fed from vdd through an rppd, (vdd - vgs)/R, was tried first and gave 462 mVppd at ss, -40 °C, because vgs rises in the cold, so it was not kept. A vgs/R feed rises in the cold and falls in the heat, and with it every corner above meets 500 mVppd at 13.62 mW at tt.

Swing with ss devices and bcs passives (open)
   At ss, 1.14 V, 125 °C with bcs passives the swing is 469 mVppd at 0.41 V in (486 mVppd with the earlier replica). 13 % more pre-driver current or 10 % more main current each gave 475 mVppd and cost about 0.5 mW at tt, and an 18 % larger pre-driver load gave 471 mVppd. The cause has not been found.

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

Logic
-----

The logic is pll_logic (logic/pll_logic.sv and one file for each module below it) in the clk domain at 122.88 MHz. A Gray counter clocked by fb is read through a two-flop synchroniser, and every count window is a whole number of clk cycles. Every flop is reset asynchronously by rstb, which is also released asynchronously. No register changes after reset until the host writes ctrl, so the release cannot upset a state, but the host must not write in the clk cycle in which rstb rises.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk, rstb
     - in
     - logic clock (ref/2 from refbuf), active-low reset
   * - fb
     - in
     - feedback from the counter, clocks the Gray counter
   * - hi, lo
     - in
     - window comparator outputs, clocked on clk
   * - host_write, host_address[3:0], host_write_data[7:0]
     - in
     - register write, taken on the rising edge of clk
   * - host_read_data[7:0]
     - out
     - register at host_address, registered, valid one cycle after the address
   * - band[6:0], dac_p1, dac_p2, dac_n1, dac_n2 [5:0], icp[2:0], n31
     - out
     - codes from the registers (band0 to band6, dp1_0 to dp1_5 and so on in circuits/pll.spice)
   * - tank_en, div_en, out_en, ref_en, pump_en, preset, run
     - out
     - enables, preset switch and release request from the sequencer
   * - locked, lost, cal_fail, hunt, busy
     - out
     - status

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - ctrl
     - 4:0
     - 0
     - bit 0 start, 1 standby, 2 track, 3 n31, 4 search (run the band search at start)
   * - 1
     - pump
     - 2:0
     - 3
     - pump-current code on icp
   * - 2
     - band
     - 6:0
     - 64
     - bank code, written by the host, the search and the tracker (the host wins)
   * - 3 to 6
     - dac_p1, dac_p2, dac_n1, dac_n2
     - 5:0
     - 32
     - varactor trim
   * - 7
     - status
     - 4:0
     - 0
     - read only: bit 0 locked, 1 lost, 2 cal_fail, 3 hunt, 4 busy

Sequence
   Setting start leaves idle and clears lost, cal_fail and hunt. After 256 cycles for the bias (2.1 µs) the oscillator, divider, output buffer and reference path are enabled with the preset closed, and 32 cycles (260 ns) are given to the oscillator. With search set, run is asserted so that the counter runs, while the pump stays off and the preset closed. The search then sets the bits of band MSB first. Each trial band settles for 16 cycles and fb is counted over 2048 cycles, which is 4096 reference cycles and a target count of 4096 for either N. A count at or above the target keeps the bit, since the frequency falls with the code. The result c and the band c + 1 are counted once more and the nearer of the two is kept, which places the lock point within about half a step of the centre of the control range. The search takes nine windows (about 151 µs). run then falls for PUMP_LEAD + 1 cycles, and pump_en rises after the first of them, once refbuf's flop has put the PFD and counter back in reset. run rises again to request the release, which refbuf's flop makes on the next rising edge of ref, and on the next clk edge the preset opens. Without search, pump_en rises PUMP_LEAD cycles before the end of the oscillator wait, which is lengthened to PUMP_LEAD cycles when that is longer, and the wait leads straight to the release. pump_en is low in idle, the bias wait, the search, standby and halt. Clearing start returns to idle from any state.

Pump lead (open)
   PUMP_LEAD was 60 cycles (488 ns), so a release without search followed a 60-cycle wait, 498.5 ns after a wake request. While en is low the pump holds its mirror gates and servo outputs at the rails, and the vn servo output takes about 400 ns at tt and ss_hot to come back (see "Pump idle after enable"). A pump that held its output gates through standby started within 4 clk cycles after a short standby, but after a standby of more than 10 to 100 µs at 125 °C it started as slowly as this one, and a 20 °C change in standby is a long standby, so it was not kept. bench/pump_lead.sp from a long standby kept every one of 14 cycles within 5 % with the 60-cycle lead at tt and ff_cold and missed in one cycle at ss_hot (1.062 on vp). With the three-phase start of "Pump idle after enable" the lead is 16 cycles (130 ns), and the oscillator's 32-cycle wait now sets the time from a wake request to the release.

cal_fail
   The search sets cal_fail when its final count lies more than STEP_COUNTS + 2 = 9 counts from the target (STEP_COUNTS = 7 is about 12.6 MHz at 7.37 GHz over 4096 reference cycles), or when it ends on code 0 or 127 with the target beyond. The sequence then halts with every enable low and the preset closed.

Lock and loss of lock
   Count windows of 8 cycles (16 reference cycles) run back to back from the release, sharing their end samples. The first one is discarded because it opens before the counter's first edge has crossed the synchroniser. locked is asserted after four windows in a row with exactly 16 counts and hi and lo low at every sample. A wrong count clears locked and asserts lost, and lost clears when locked is asserted again. hi or lo alone does not clear a held lock, so a tracker step keeps it.

   The logic used to assert lost also on an UP or DN pulse longer than about 500 ps, flagged on up_long and dn_long by a detector beside the PFD. That detector was never built, so on transistors only the count rule acted while the model and the logic bench counted the long pulses too. The rule, its inputs and its pulse catchers were therefore removed from the logic and the model together. The logic then cannot see a static phase offset with exact counts, and locked can assert while hundreds of ps of a release error are still being pulled in. Relock is counted to a phase error under 20 ps with locked asserted, in the model and on the logic bench, for that reason.

Drift tracker
   With track set, the tracker arms when locked is asserted after a release and stays armed until the loop is stopped. When hi holds for eight samples it lowers the code by one (higher frequency), when lo holds it raises it, and then it waits 512 cycles. A request past code 0 or 127 sets cal_fail and changes nothing. Two opposite steps within 7865 cycles (64.0 µs) set hunt, and the tracker makes no more steps until the next start.

   After a wake without a search the tracker also arms once hi or lo has held for START_WAIT = 32 cycles (260 ns) with every count window that ended in that time exact. A loop that cooled or warmed 20 °C in standby can need a Vd past a trip, where lo or hi never clears, so locked never asserts and a tracker armed on locked alone would never step. The held flag keeps the band through the overshoot of an acquisition, which crosses a trip for a shorter time.

Standby and wake
   Setting standby turns off the tank, divider, output buffer, reference path and pump and lowers run, while the preset stays closed and every register keeps its value. Clearing it starts the oscillator and enables the pump PUMP_LEAD cycles before the end of the wait, then requests the release without a new search, and the preset opens only on the clk edge after run rises. The sequencer marks such a release as a wake for the tracker (woken), and a search or a new start clears the mark.

Logic bench
   logic/tb/logic_bench.cpp runs pll_logic in Verilator inside an event-driven model of the loop. ref runs at 245.76 MHz and clk rises on every other falling edge of ref. The model has a tri-state PFD, a pump of 160 µA·1.12^code times the PFD's charge gain of 2.3 (the pump runs give 2.1 to 3.0), the filter of circuits/filter.spice on each side (11.7 kΩ, 30 pF, 1.9 pF), and a preset through 5 kΩ a side to Vd = -0.4 V. The tank frequency is the corner's band table plus KVCO·(Vd + 0.4 V) over Vd from -0.8 to 0 V, and it runs 30 ns after tank_en and div_en. run is retimed on the rising edge of ref, the first fb edge lands one reference period after the release plus a start error (30 ps unless the case sets it), and hi and lo compare Vd with -0.70 and -0.12 V on clk. The bench notes every PFD pulse longer than 500 ps and the phase error of every fb edge for its own checks. The band tables in tests/cases/ hold codes 0, 64 and 127 of each corner, typed from the table in "Oscillator and tank", and the bench fills the other codes by taking 1/f² as a quadratic in the code through them, which gives steps of 10.1 to 14.5 MHz at the bands that hold the N = 30 and 31 targets. KVCO is the 40.3 MHz/V of the lock point at tt, and an assumed 33 and 28 MHz/V at ss_hot and ff_cold, where none has been measured.

   At every clk edge the bench checks that the pump is on with the preset closed only while run is low or in the release cycle, after which the preset must open, that pump_en led run by at least 49 cycles (400 ns) at every release, that the pump is off with the tank off, that the preset never opens before the release, that the preset is closed while busy, that locked is never asserted within 28 cycles of a cycle slip (its own count of fb against ref edges), nor sooner than 32 cycles after run rises, and that locked falls within 12 cycles of a slip. Every case starts with a reset, during which every output must hold its reset value. Relock in the wake cases is counted from the wake request until the phase error stays under 20 ps with locked asserted. The bench prints one line for each failed check and exits non-zero when a band table is missing or garbled. A case listed as a miss is still run, and its failures count as one miss (misses) instead of failures, while a listed miss that passes is a failure.

.. list-table:: Logic bench, tclsh bench/pll.tcl logic (RTL with the loop model)
   :header-rows: 1

   * - Case
     - Result
   * - calibration at tt, ss_hot and ff_cold, N = 30 and 31
     - bands 72, 52, 56, 39, 92 and 69, each the nearest or (ss_hot, N = 30) within one count of it, locked 154.6 µs after reset
   * - registers
     - every register read back, status not writable
   * - target above the top band, below the bottom band
     - cal_fail on band 0 and on band 127, never locked
   * - target in the middle of a 40 MHz gap
     - cal_fail on band 72, 25.8 MHz from the target
   * - carry step of 30 MHz added below the lock band, tank drifting down
     - hunt after two steps, no step in the next 200 µs
   * - drift of 0.6 MHz/µs down and up for 120 µs
     - six steps down and five up, one code each, no hunt, locked held
   * - drift past the end of the bank from band 1
     - one step to band 0, then cal_fail
   * - standby for 30 µs with a 5 MHz move of the tank, then wake
     - preset closed through standby, codes kept, relocked 0.99 µs after wake
   * - wake with the lock point moved to 0.07 V past the hi trip and a release 1.39 ns early
     - one band step down, relocked 1.44 µs after wake, Vd -0.339 V
   * - wake with the lock point 0.04 V inside the hi trip and a release 100 ps late, hi reported while the loop acquires
     - no band step, relocked 0.99 µs after wake, Vd -0.160 V
   * - locked at Vd -0.60 V, then a wake 20 °C colder with the lock point at -0.84 V, past the lo trip and the tank's range
     - one band step up, relocked 1.86 µs after wake, Vd -0.552 V
   * - wake at ss_hot with a release 560 ps late, lock point -0.609 V
     - no band step, relocked 1.44 µs after wake, lo held while the loop acquired
   * - wake at tt with a release 560 ps late and the lock point 0.04 V inside the hi trip
     - listed miss: one band step down that the lock point does not need, relocked 1.71 µs after wake, Vd -0.449 V
   * - band two codes off the target with the tracker off (slipping)
     - never locked, lost asserted
   * - pump leakage of 16 % of the pump current (about 650 ps of static UP)
     - listed miss: locked with exact counts, since no long-pulse flag is left
   * - release at a random counter phase, three seeds
     - lost at first, locked 0.87 to 1.65 µs after release, no band step in the 5 µs after lock
   * - reset in the bias wait, oscillator start, search, release, acquisition, lock, standby and halt
     - reset values in each, then a clean calibration and lock

Every wake case must take exactly the band steps given and relock within 2 µs of the wake request, and those with a moved lock point must see hi or lo after the release. The bench gave failures = 0 and misses = 2 in 33 cases with the 60-cycle pump lead (signoff sim of the bench logic, RTL, run int14-logic). With the 16-cycle lead and the bench's lo trip at -0.65 V it gave failures = 0 and misses = 3 (run fix-logic2). The third miss is standby_wake_late_release, whose lock point now lies about 40 mV inside lo, so its +560 ps release holds lo long enough for an unneeded band step, as standby_wake_late_near_hi does near hi. The copies below were run with a 2-cycle lead, before the lead went back to 60 cycles, and gave these failures:

.. list-table:: Logic bench on broken copies of the logic
   :header-rows: 1

   * - Copy
     - Failures
     - Cases that failed
   * - tracker armed on locked alone
     - 10
     - standby_wake_past_hi and standby_wake_past_lo, never relocked
   * - tracker armed on exact counts after a wake, without the held flag
     - 1
     - standby_wake_late_release, one step up that the lock point does not need
   * - tracker armed 64 cycles after the release, whatever the counts and flags
     - 3
     - standby_wake_late_release, random_phase_1 and random_phase_3
   * - PUMP_LEAD of 1
     - 34
     - the lead check at every release
   * - tests/faults/tracker_wrong_way.patch
     - 24
     - carry_hunt, drift_down, drift_up, tracker_end, standby_wake_past_hi and standby_wake_past_lo

With the 2-cycle lead the late release at ss_hot left lo high for 228 ns, against the 32 cycles plus eight samples (325 ns) that a wake step needs, so the held flag had about 100 ns of margin on that case. A clean run took 7 s of wall time, of which the Verilator build took 4.7 s of CPU, the bench 1.2 s and the reset test 1.1 s.

Reset test
   logic/tb/reset_test.sv runs pll_logic in Icarus with a 8-cycle bias wait, a 4-cycle oscillator wait and a 3-cycle pump lead. It asserts rstb with every other input unknown and toggles clk four times, then runs 4000 cycles of random inputs with random host writes, resets again with unknown inputs and runs 2000 more cycles. Every output bit is checked on each falling edge of clk, 6006 checks in all, and it gave reset_unknowns = 0. With the reset of the pump register removed from a copy it gave 174.

d_cosim wrapper
   logic/pll_cosim.sv wraps pll_logic for ngspice. It takes pins[9:0] (logic_rstb, clk, fb, hi, lo, the pump code, n31 and track) and codes[30:0] (band, dac_p1, dac_p2, dac_n1, dac_n2), and gives lines[15:0] (tank_en, div_en, pump_en, out_en, ref_en, preset, run, icp, n31 and the status) and code_lines[30:0]. After reset it writes ctrl (start and track, no search) and then the preset codes through the host port, so the sequencer starts the oscillator on clk edge 3, and run rises on clk edge RELEASE_CLOCK (at least 10, 16 by default), with the preset opening one edge later. Until the sequencer has started the oscillator and the codes are written, the wrapper drives the codes from the preset lines and holds tank_en and pump_en high, so the codes hold from the start of a deck and the tank and the pump start from their operating points. The wrapper then sets the pump lead to its whole oscillator wait, so the sequencer's pump_en is already high at the hand-over. div_en, ref_en, out_en, preset and run come from the sequencer from reset, so the first three rise on the clk edge that starts the oscillator.

   With the parameter TANK_FROM_LOGIC or PUMP_FROM_LOGIC set, tank_en or pump_en comes from the sequencer from reset as well, and pump_en then leads run by the wrapper's PUMP_LEAD (60 cycles). Both are clear by default. logic::cosim_build FOLDER RELEASE_CLOCK FROM_LOGIC builds the library with ngspice vlnggen, with FROM_LOGIC a list of tank_en and pump_en (empty by default), and writes the enables that the wrapper holds into pll_cosim.held beside it, from which logic::cosim_start takes their starting levels. and logic::cosim_lines LIBRARY VDD CODES PUMP N31 TRACK NETS returns the adc_bridge, d_cosim and dac_bridge lines, with each output through 1 kΩ to the net of the same name in circuits/pll.spice. NETS renames any input or output net. logic_rstb needs a source of its own, high at time zero and pulsed low, because a reset that starts low gives Verilator no edge. The bridges switch at 0.3 and 0.7 of vdd with 50 ps edges, and d_cosim posts changes 100 ps after the event. tclsh bench/pll.tcl logic_cosim (make logic-cosim) runs a demo deck with clk and fb from pulse sources through 1 kΩ, a reset pulse and RELEASE_CLOCK = 12. It read band 57 from the preset lines at 0.5 ns and after release, band0 and pump_en crossing vdd/2 at 0.135 ns, run on clk edge 12 (91.7 ns) and the preset opening at 99.9 ns. No code, pump-code, tank_en or pump_en line crossed vdd/2 after 0.3 ns, so the hand-over from the preset lines to the logic's registers left no glitch (held_changes = 0), and div_en, ref_en and out_en rose at 18.5 ns. The same deck built by logic::cosim_demo {tank_en pump_en} gave the same codes and times, with tank_en rising at 18.5 ns with the other enables and pump_en at 75.5 ns, two clk cycles before run in that build, whose wrapper lead was then 2 cycles.

Logic fault
   tests/faults/tracker_wrong_way.patch makes the tracker step the band the wrong way. On a patched copy of the branch tclsh bench/pll.tcl logic gave failures = 24 (carry_hunt, drift_down, drift_up, tracker_end, standby_wake_past_hi and standby_wake_past_lo) and reset_unknowns = 0.

First lock window short
   In the first runs every clean acquisition asserted lost. The first window after the release counted 13 edges, because it opened before the counter's first edge had crossed the synchroniser. That window is now discarded.

Reset never applied in Verilator
   With a synchronised copy of rstb as the reset of the clk domain, the first reset in Verilator left band, the DAC codes, icp and preset at zero. Verilator starts every signal at zero, so the copy never saw a falling edge. Every flop is now reset by rstb itself.

Tracker start after a wake
   The tracker used to wait 512 cycles after every release, which put relock past 4.8 µs whenever the lock point needed a step, and then 64 cycles restarted by every long pulse, which leaned on a flag that no circuit raised. A tracker armed on locked alone never steps on a wake past a trip, and one armed on exact counts alone stepped on the late release at ss_hot, so after a wake the flag must now also hold for START_WAIT cycles (see the broken copies above).

Unneeded step after a large release error on the bench (open)
   Near a trip a large release error still drives Vd past it for longer than START_WAIT and the hold, because the bench's tank has no gain beyond -0.8 and 0 V and its filter model reaches -1.1 and +0.3 V. The tracker then takes a step that the lock point does not need, and the loop relocks on the next band with its lock point about 0.3 V away, inside the window. On copies of the bench with the lock point 0.02 to 0.12 V inside a trip and release errors of -1000 to +1000 ps, hi side at tt and lo side at ss_hot, the step came at +400 ps with the lock point up to 0.08 V inside the hi trip and at +560 ps with it 0.12 V inside, and at -400 ps and earlier on the lo side. Every such case up to ±560 ps relocked within 1.40 to 1.92 µs of the wake request. The earlier tracker (64 cycles restarted by long pulses) stepped in fewer hi-side cases (at +400 ps only with 0.02 and 0.04 V inside, none with 0.12 V) and in more lo-side ones. A START_WAIT of 64 would match it on the hi side at about 260 ns more for every wake that needs a step. The counter's measured release errors run from -7 to +123 ps at tt and up to +563 ps at ss_hot, so the early cases lie outside them. standby_wake_late_near_hi stands as a listed miss. Whether the circuit's tuning ends behave like the bench's is not known, because the vco bench reads Vd only from -0.76 to -0.03 V.

Icarus and SystemVerilog
   Icarus 13 rejected inside expressions and conditional expressions between enum values, so the sequencer decodes its states with plain comparisons and if statements.

vlnggen library name
   ngspice vlnggen names its library after the first .v source and makes ".so" when there is none, so logic::cosim_build renames it to pll_cosim.so.

d_cosim output timing
   d_cosim posts every output change 1 ns after the event by default and sets every output to zero at initialisation, so in the first demo the codes appeared 1 ns after time zero. The delay is now 100 ps. The operating point of a deck still sees every logic output at zero, so logic::cosim_start gives the bridge node and the net on each side of every 1 kΩ output resistor the level that the wrapper drives before the hand-over, and the count run of the loop bench puts these in its .ic line.

One output vector does not fit (open)
   The wrapper needs 43 inputs and 47 outputs. vlnggen's shim reads and writes each port bit with a 32-bit integer shift, so a port wider than 32 bits would map its upper bits onto the lower ones. The wrapper therefore has two vectors each way, and logic::cosim_lines takes their order from the inputs.h and outputs.h that vlnggen writes, rather than assuming one.

Loop bench
----------

bench/loop.tcl runs the specification's two-run form at the corner of the run. Every run is a deck in the bench's own folder, and the bench prints the CPU of each run and its cost a simulated nanosecond.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Step
     - Gives
   * - lockpoint_B
     - pll_osc with the divider running, the output buffer and its load, vp and vn forced from -0.78 to 0 V over 30 ns after a hold
     - 50 a tank cycle
     - the count run's lock point, KVCO,diff over the trip window, the band
   * - lockpoint200_B
     - the same deck, a 0.3 V ramp over 12 ns after a hold, centred where the trapezoidal slow-down puts the lock point
     - 200 a tank cycle
     - the settle run's lock point, gain and curvature
   * - pump_3, pump_C
     - two-inverter edge drivers, pfd, pump, filter and bias at the predicted settle lock point, fb at -20, 0 and +20 ps (model::pump_run)
     - 10 ps
     - the charge gain at code 3 and at the chosen code C
   * - precharge
     - refbuf alone for 50 reference periods
     - 10 ps
     - the settled level of the coupling node, and the reference period drift
   * - settle_startN
     - the settle deck for 3.5 reference periods
     - 10 ps
     - the start error, to set the fitted oscillator's phase
   * - settle
     - pll_loop and bias on transistors, the fitted oscillator and divider, fb through a copy of the counter's output stage
     - 10 ps
     - lock_error_ps, start_error_ps, the phase-step comparison
   * - count
     - the whole transistor deck with the logic in d_cosim, from time zero to 12.5 reference periods after the logic's release request
     - 50 a tank cycle
     - count_min, count_max, correction_sign, power_mw

The trapezoidal rule slows the tank by (ωh)²/12, which is 1,316 ppm at 50 steps a cycle and 82 ppm at 200. At 36 MHz/V the two lock points therefore lie about 0.25 V apart, and each run starts from the one read at its own step. Each ramp holds 10 ns, or the settling time that the vco bench's coarse pass measured at the corner plus 2 ns where that is longer (vco::lead, 19 to 20 ns at ss_hot and ff_cold). The prescaler pulls the tank in a pattern that repeats every divider period, so the ramps are read in groups of 30 tank cycles on the wide ramp and 15 on the fine one. The band is moved from its guess until the count run's lock point lies within 0.25 V of -0.25 V, so that the settle run's falls inside the trip window. The guess is the code at which the vco bench's coarse table, read at Vd = -0.4 V with the trapezoidal correction, meets the target raised by the 50-step slow-down and lowered by 36 MHz/V times the 0.15 V from -0.4 to -0.25 V.

The pump code comes from ``model/loop_model.py code`` with the lowest and highest KVCO,diff over the trip window on the 50-step ramp and the charge gain of the run pump_3 over the nominal code-3 current (--charge-ratio), as in the model bench. The run length comes from ``model/loop_model.py runlength``, and ``model/loop_model.py compare`` takes the settle run's own edges and gain. Both take the charge gain measured at the chosen code as the pump current. The settle run drives its pump code and run request from sources through 1 kΩ.

In the count run the logic drives the pll instance. logic::cosim_build builds pll_cosim.sv with RELEASE_CLOCK = 10 into the run folder once, before the trim fit, so a failed build stops the bench before its long runs. Every code, the pump code, n31 and the enables come from the wrapper's output vectors through 1 kΩ, and clk, fb, hi and lo feed its input vector, with up_long and dn_long tied to vss. The wrapper's reset is a pulse of its own, low from 0.15 to 1 ns. run rises on clk edge 10, about 76 ns into the deck at tt, and the preset opens on the next clk edge. pump_en is high from the operating point on. The deck ends 12.5 reference periods after the latest time at which run can rise, since clk's first rising edge falls on the first or the second falling reference edge depending on the divider's operating point. ``model/lock.py count`` reads the release request from the run line of the waveform and counts from there, and the supply current is averaged over the last five of the 12.5 periods after that same crossing.

refbuf's coupling node (0.6 pF with 50 kΩ) starts every loop run at the level that the run precharge reaches, read half a nanosecond before a rising reference edge, which is where the loop runs start. Every run measures the reference period drift within three periods of the release request, and the bench stops if it exceeds 0.1 ps. The drift compares periods two apart and leaves out the run's first edge, which follows the operating point.

Figures per run
~~~~~~~~~~~~~~~

Each figure below is from the schematic. The first tt run used 10-cycle groups on the ramps, code 3 and a 1,080 ns settle run, since model/loop_model.py was not yet in the tree, and was stopped in the second pass of its count run, so it has no power or comparison. The final tt run is signoff sim of the bench loop at tt on the committed bench. The ff_cold run had the 30-cycle groups but still its .meas lines, and was stopped in the second pass of its count run, and its count figures and model_error_pct were computed from its own files with the commands the bench uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, first run
     - tt, final run
     - ff_cold
     - tt, logic in d_cosim
   * - band guess, band of lock
     - 64, 57
     - 64, 57
     - 80, 74
     - 62, 62
   * - count-run lock point (V, MHz/V)
     - -0.2676, 36.0
     - -0.2627, 36.5
     - -0.3205, 28.6
     - -0.3761, 36.7
   * - settle-run lock point (V, MHz/V)
     - -0.5133, 36.9
     - -0.5068, 33.8
     - -0.6359, 16.9
     - -0.6188, 34.8
   * - KVCO,diff over the trip window (MHz/V)
     - 26.0 to 44.8
     - 33.4 to 37.3
     - 18.3 to 30.5
     - 35.2 to 37.7
   * - pump code
     - 3
     - 3
     - 6
     - 2
   * - run_ns (residual_ps)
     - 1080
     - 956 (0.684)
     - 1042 (0.130)
     - 993 (0.643)
   * - reference drift at release, settle and count (ps)
     - 0.078, 0.066
     - 0.078, 0.066
     - 0.031, 0.069
     - 0.055, 0.088
   * - lock_error_ps
     - 10.06
     - 10.04
     - 7.76
     - 8.58
   * - start_error_ps
     - 29.96
     - 29.96
     - 29.98
     - 29.98
   * - count_min, count_max, correction_sign
     - 30, 30, 1
     - 30, 30, 1
     - 30, 30, 1
     - 30, 30, -1
   * - count run: mean error (ps), Vd change (mV), start frequency error (MHz)
     - 175.9, 388.8, 0.81
     - 175.3, 387.6, 1.00
     - 104.1, 333.2, 5.69
     - -1434.3, 100.7, 0.04
   * - power_mw
     -
     - 24.51
     -
     - 21.80
   * - model_error_pct
     -
     - 16.09
     - 25.93
     - 38.98

The final tt run took 2,453 s of ngspice CPU and 2,749 s of wall time on a shared machine: 153 s for the trim fit, 216 and 198 s for lockpoint_64 and lockpoint_57 (5.4 and 5.0 s a simulated ns), 401 s for lockpoint200_57 (18.2 s a ns), 36 s for the precharge, 68 s for three settle starts, 878 s for the 956 ns settle run (0.91 s a ns) and 501 s for the count run (8.8 s a ns). The settle and lock-point rates were 0.82 and 4.4 s a ns in the first run, when the machine was less loaded.

With the logic in the count run, signoff sim of the bench loop at tt (run folder build/signoff-loop2-b) guessed band 62 and locked there. It was stopped 62 minutes in, early in its count run, which could not have ended within the bench's 75-minute limit (the first run of the new guess was stopped by that limit in its count run). The count deck that it wrote was then run by hand with bench/run-deck.sh, and model_error_pct was computed from its settle run with the command that the bench uses. Its ngspice CPU was 375 s for the coarse pass, 464 s for the two fit runs, 232 s for lockpoint_62 (5.8 s a simulated ns), 477 s for lockpoint200_62 (21.7 s a ns), 38 s for the precharge, 78 s for three settle starts, 1,296 s for the 993 ns settle run (1.3 s a ns) and 1,267 s for the 132 ns count run (9.6 s a ns), of which the 76 ns before the release took about 730 s. The machine was more heavily loaded than in the earlier runs, so the rates per nanosecond are higher for the same decks.

CPU of the whole deck
~~~~~~~~~~~~~~~~~~~~~

Solver settings were compared on the first 14 ns of the count run at tt (band 57, trim dp1 20, dp2 6, dn1 41, dn2 59), run by hand with bench/dev-env.sh. The figures compared were the tank frequency before and after release, the first reference and feedback edges, Vd at the end and the mean supply current. Each of these decks still held a .meas line, so each ran its transient twice (see below), and the times are those of two passes.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Change of the compared figures
   * - reltol 1e-4 (the first setting)
     - 296
     - reference
   * - reltol 1e-4, .save of the written vectors only
     - 292
     - none
   * - reltol 1e-4, KLU
     - none
     - the operating point failed (singular matrix at a prescaler resistor node)
   * - reltol 1e-3
     - 264
     - 0.002 MHz, 0.01 ps, 1 µA of 19.2 mA
   * - reltol 1e-3, no gmin stepping (gminsteps=0, noopiter), with the new pump and divider
     - 229 (230 without)
     - none comparable, since the two found different operating points
   * - reltol 1e-3, abstol 1e-10, vntol 1e-4, no gmin stepping
     - 225 (229 without)
     - 0.008 MHz, 0.01 ps, 0.2 µA

reltol 1e-3 is kept for the whole deck. The other settings saved 2 % or less and were not kept. The operating point alone took 50 s at reltol 1e-4, where dynamic and true gmin stepping both failed before source stepping converged. Gear integration was not tried, because the lock point is read with the trapezoidal rule.

Retiming flop set in the operating point
   A count run at reltol 1e-3 found an operating point with refbuf's run retiming flop set, so rstb was high and up asserted from the start, and Vd rose from -0.25 to +0.16 V within the first nanosecond. The flop has no defined state in the operating point. The loop runs now give its nodes and rstb initial conditions in the reset state.

Reference period alternates
   The first drift measure compared successive periods and read 0.72 ps after 70 periods of the precharge run. The periods alternate by ±0.36 ps because the clk divider in refbuf loads the reference chain on every other edge. Periods two apart are now compared.

Every transient run twice
   Every deck with a .meas line ran its transient twice under ngspice -b, first for the control block and then again for the batch output. The count run of the first tt run below took 570 s for its first pass and was stopped in its second. The measures now sit in the control block, after run. One pass of the whole deck costs 8.8 s a simulated nanosecond at reltol 1e-3 in the final tt count run, against the 16 s given before for the whole deck.

Prescaler pull on the lock-point ramp
   On groups of 10 tank cycles, KVCO,diff over the trip window at tt read 26.0 to 44.8 MHz/V, and the ff_cold ramp was refused as not monotonic. The points alias the prescaler's pull, which repeats every divider period of 30 cycles. Read from the same tt ramp in groups of 30 cycles the range is 33.4 to 37.3 MHz/V, and the ff_cold ramp is monotonic.

Oscillator drift at ff_cold
   During the 10 ns hold before the ramp, the ff_cold tank at band 74 fell from 7375 to 7364 MHz between 2 and 9 ns, and it is still falling when the ramp starts. Both lock points at ff_cold therefore carry part of this drift. The coarse pass of the vco bench measured 17 ns at ff_cold and 18 ns at ss_hot before the drift fell under 0.2 MHz a group, and at ss_hot the tank at band 49 rose from 7311 to 7341 MHz between the first and the second 4 ns of the hold. The ramps now hold for vco::lead. At ff_cold the settle run's gain then read 29.8 MHz/V against 16.9 MHz/V, and KVCO,diff over the trip window 30.3 to 33.1 MHz/V against 18.3 to 30.5 MHz/V. The longer holds cost about 60 s for the 50-step ramp and 200 s for the 200-step ramp.

Static phase offset at tt (open)
   The final tt settle run settles to a static offset of -9.9 ps (feedback early), with ±0.18 ps of alternation from the reference periods, so lock_error_ps is 10.04 ps and lock_tt is missed by 0.04 ps. The earlier -8.5 ps came from a run at Vd = -0.25 V with the previous pump and an unsettled reference. A 600 ns settle run by hand at the same lock point, with fb driven from the fitted divider through 1 kΩ and no counter output stage, gave a mean of -9.9 ps over cycles 136 to 146, against -10.5 ps with the stage in the final run. The feedback edge rate therefore accounts for about 0.5 ps, and the rest lies in the PFD and pump, which this bench does not separate.

Model agreement at ff_cold
   At ff_cold model_error_pct was 25.9 %, over the specification's 20 %, with the settle run's oscillator at 16.9 MHz/V and code 6. That gain was read on the fine ramp while the tank was still drifting, and the comparison took the nominal pump current (see "Loop gain from the nominal pump current" below).

Corner runs
~~~~~~~~~~~

Three runs were made at the two outer corners, all on the schematic. "ss_hot, signoff" is signoff sim of the bench loop on the bench before the two changes below (10 ns holds, code from the nominal current). "ss_hot, settle by hand" repeats its settle run with the same fitted oscillator, lock point, trim and precharge level, but with the code and the pump current taken from the measured charge gain. "ff_cold, by hand" is loop::main with the changed bench, run by a driver outside signoff against signoff's own header and netlist, because the signoff run at ff_cold stopped in the trim fit (see "Trim fit at ff_cold" below). Its driver placed the fit's second code set from the slopes measured in that run's first fit transient (-71 and +36 mV a code) instead of the square-law guess.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, signoff
     - ss_hot, settle by hand
     - ff_cold, by hand
   * - trim dp1, dp2, dn1, dn2
     - 16, 0, 44, 62
     - as signoff
     - 20, 7, 37, 55
   * - band guess, band of lock
     - 49, 49
     - as signoff
     - 80, 80
   * - count-run lock point (V, MHz/V)
     - -0.1031, 38.86
     - as signoff
     - -0.3306, 32.18
   * - KVCO,diff over the trip window (MHz/V)
     - 40.19 to 46.40
     - as signoff
     - 30.26 to 33.10
   * - settle-run lock point (V, MHz/V)
     - -0.3067, 47.63
     - as signoff
     - -0.6034, 29.75
   * - charge gain at code 3 over its nominal current
     -
     - 2.59
     - 3.19
   * - pump code, charge gain (µA)
     - 1, 470.6 (run pump_1, by hand afterwards)
     - 0, 419.4
     - 0, 536.1
   * - run_ns (residual_ps)
     - 977 (0.749)
     - 594 (0.772)
     - 659 (0.741)
   * - reference drift at release, settle and count (ps)
     - 0.080, 0.093
     - 0.080
     - 0.043, 0.042
   * - lock_error_ps, start_error_ps
     - 18.26, 29.98
     - 11.29, 29.99
     - 2.41, 30.09
   * - count_min, count_max, correction_sign
     - 30, 30, 1
     -
     - 30, 30, 1
   * - count run: mean error (ps), Vd change (mV), start frequency error (MHz)
     - -1112, -942.2, -2.35
     -
     - -1552, -849.6, 3.63
   * - power_mw
     - 18.82
     -
     - 26.02
   * - model_error_pct
     - 36.39
     - 14.30
     - 12.07

The signoff run at ss_hot took 3,643 s of ngspice CPU and 4,069 s of wall time (coarse pass 366 s, fit transients 258 and 293 s, lockpoint_49 255 s, lockpoint200_49 487 s, precharge 45 s, settle starts 87 s, settle 1,268 s, count 583 s). The ff_cold run by hand took 3,768 s and 4,165 s (lockpoint_80 321 s, lockpoint200_80 674 s, pump_3 and pump_0 105 and 107 s, settle 915 s, count 598 s). The signoff run at ff_cold stopped after 927 s. The settle by hand at ss_hot took 1,059 s with its two pump runs, pump_1 84 s, and each pump-alone run about 260 s.

Trim fit at ff_cold
   The signoff run at ff_cold stopped in vco::fit_trim. Segment n1 turned on at -0.292 V at code 10, and the second code was set 10 codes higher from the square-law slope of about 39 mV a code at 1.26 V. In that transient the n segment turned on beyond its sweep (n_side = -1, which fit_trim does not check for the second set), and the fit refused its step at -1.003 V. The run by hand, with the second code at 16, measured -47.8 mV a code and fitted the trim above. The second code set needs the measured side check and a slope that holds at ff_cold. This is in bench/vco.tcl and is left to its owner.

   The trim no longer comes from fit transients, so there is no second code set to refuse or rerun. vco::fit_trim reads each segment's differential capacitance by .ac of tank_array at 7.3728 GHz, with Vd swept from -1.75 to 1.1 V and the segment at codes that the square-law picture aims at -1.0 to 0.2 V. Each curve is averaged over the swing that its switch nodes carry where the small-signal step is half way, which is the tank amplitude from a 6 ns run of pll_osc times the nodes' share of the drive there (0.40 of the tank's at tt, 0.57 with the switch open). At tt the averaged curves put the turn-on of n1 at codes 0 and 11 and of p1 at codes 48 (interpolated between codes 43 and 51) and 59 between 22 and 58 mV below the fit transients of the same bench (runs fit_1a and fit_1b in build/before-tt), with widths of 0.21 to 0.22 V against 0.20 to 0.23 V. At ff_cold every code turned on inside the sweep, the trim came out as dp1 18, dp2 4, dn1 41 and dn2 59, and kvco_dev_pct was 5.70 % at band 80 (signoff sim of the vco bench with band 80, run folder build/after-ff80, schematic). The trim took 33 s of ngspice CPU after the coarse pass there, against about 1,100 s for the fit transients and their reruns.

Loop gain from the nominal pump current
   The bench chose the code and sized the run length and the comparison from the nominal current, while the PFD and pump deliver 2.6 (ss_hot) to 3.2 (ff_cold) times that charge a unit of phase error at code 3. At ss_hot the signoff run used code 1 and model_error_pct was 36.4 %, and the same settle run compared at the measured 470.6 µA gives 24.0 %. The ff_cold settle run by hand gives 46.7 % when compared at the nominal 160 µA and 12.1 % at the measured 536 µA. The bench now measures the charge gain with model::pump_run, as the model bench does, chooses the code from it and passes the measured gain to runlength and compare. Even code 0 leaves Icp·KVCO at 2.2 to 2.6 times the plan's 7,600 µA·MHz/V at both corners, which stays with the PFD gain (see "PFD gain of about 2").

Oscillation on vn at ss_hot
   At ss_hot the settle run's phase error does not settle. After the first undershoot it swings by about ±4 ps around -10 to -13 ps with a period of about 20 reference cycles (12 MHz), at code 1 (18.26 ps) and at code 0 (11.29 ps) alike. The lines written in the settle by hand show vn swinging between 0.53 and 0.64 V at that period while vp holds within about 10 mV, and the common mode falling from 0.548 to 0.382 V over 600 ns against vcm = 0.536 V. The pump alone (pfd, pump, filter and bias with fb 10 ps early, code 0, no loop, 400 ns) shows the same swing of about ±35 mV on vn with vp smooth, at ss_hot from about 25 reference cycles on and at tt from about 20. The cause lies in the pump's vn side or its CMFB and has not been traced further. The model's step response at the measured charge gain and 47.6 MHz/V shows no such oscillation (phase margin 45.4° at code 1 and 47.6° at code 0, bandwidth 7.9 and 7.2 MHz). This is in the pump and is left to its owner. The pump-alone swing was later traced to the vn servo (see "Servo loops without phase margin"), where the fix that was tried moved the static offset and was not kept.

   The swing was the vn servo ringing without phase margin (see "Servo loops without phase margin"). With the caps from each dummy node to its servo output and the halved filter, the settle run at ss_hot gave lock_error_ps = 3.278, against 10 ps allowed (signoff sim of the loop bench on commit 40affea, build/check-loop-ss_hot, schematic).

Count run far from lock at the outer corners
   The count runs started with the feedback edge 1.19 ns (ss_hot) and 1.61 ns (ff_cold) early, and Vd fell by 942 and 850 mV over the ten counted cycles. The counts were still 30 in every cycle and the correction sign right. This is the counter's release latency already listed as open, and lies in the count run, which is not changed here.

   With the counter's new reset state (see "First feedback edge after release") the count run's first error was +192 ps at tt and +416 ps at ss_hot, Vd moved by 57 and 45 mV over the ten counted cycles, and both runs counted 30 in every cycle with correction_sign = 1 (signoff sim of the loop bench on commit 40affea, build/check-loop-CORNER, schematic). Those count runs had the earlier logic, which raised pump_en with the release.

Model agreement at tt
   In the tt run with the logic (build/signoff-loop2-b) model_error_pct is 38.98 %, over the specification's 20 %, at band 62 with code 2 and the settle-run lock point at -0.619 V, near the lo trip point. The transistor loop settles faster than the model. Of a 37.6 ps step (the first error less the static offset of -7.64 ps) it keeps 2.4 ps after 20 cycles, where the model keeps 14.2 ps. With 225 µA in the model in place of the 200.7 µA of code 2 the gap is 33.3 %. The earlier 16.09 % was at band 57 with code 3.

   With the halved filter and the measured charge gain, model_error_pct was 5.34 % at tt and 3.47 % at ss_hot (signoff sim of the loop bench on commit 40affea, build/check-loop-CORNER, schematic).

Band guess from an earlier tree
   The first run of the new band guess (build/signoff-loop2) also took off a 73 MHz gap between the lock-point deck and the coarse table, read from the earlier tree's runs (band 64 guessed, band 57 locked). It guessed band 56, whose ramp missed the target, and the next ramp found band 62 at -0.376 V, so 243 s went to a wasted ramp. In this tree the lock-point deck read 6 MHz above the coarse table at band 62. The gap was dropped, and the coarse table with the slow-down and the gain alone gives code 61.85, which the second run used without a move.

Preset closed before the release
   The logic keeps the preset closed and the pump off until the clk edge after run rises, while the earlier count deck had the preset open and the pump on from time zero. In a hand deck of the count run started at -0.263 V (band 57 with the earlier trim, 30 ns past the release, build/loop2/hand), Vd fell to -0.370 V in the 76 ns before the release, toward the preset's -0.404 V, and rose again once the preset opened. The count run now starts from where the logic's sequence leaves Vd, which at band 62 (-0.376 V) is close to the preset level.

First feedback edge after the release (open)
   In that hand deck, and in a count deck of the earlier form with the same band and trim (run from a source at 6 ns), the first fb edge came 2.64 and 2.56 ns after the reference edge that releases rstb, about 19 to 20 tank cycles, against the 26.4 to 29.5 cycles given under Counter reset. The cause has not been looked for.

Correction sign with the logic
   The count run with the logic at band 62 gave count_min = count_max = 30 but correction_sign = -1. Its first fb edge came 1.43 ns before the next reference edge and stayed there, while Vd rose by about 95 mV between 80 and 84 ns, before the preset opened, and then moved by less than 15 mV a cycle. The same deck in the earlier form (sources, preset open and pump on from time zero, run at 6 ns, build/loop2/old62) gave the same first edge (-1.41 ns) with Vd falling 756 mV over the ten cycles and correction_sign = 1. The pump therefore does not seem to act in the 47 ns after the logic raises pump_en and opens the preset. The count deck records neither pump_en, preset nor the PFD outputs, so this has not been checked, and a slow start of the pump after en rises is one possible cause. A short deck of the PFD and pump later showed the pump carrying none of its charge for more than 58 ns after en (see "Pump idle after enable"). The logic now raises pump_en 60 clk cycles before run, and the wrapper drives it high from the deck's start, so the count run's pump starts from its operating point with en high. The count run has not been run again with this logic.

   Two changes act on this since. The feedback edge now comes late rather than early after the release, so the first pulses are up pulses of about 0.2 to 0.4 ns, and the logic raises pump_en 60 clk cycles before the release (see "Pump lead"), so in the count run the pump starts from its operating point. The check runs at tt and ss_hot, which had only the first change, gave correction_sign = 1 (signoff sim of the loop bench on commit 40affea, build/check-loop-CORNER, schematic).

Loop bench over its time limit
   The first run of the new band guess was stopped by the bench's 75-minute limit of wall time in its count run, and the second was stopped by hand in its count run for the same reason. The count run grew from 57 to 132 ns of the whole deck, since the logic requests the release on clk edge 10 at about 76 ns. The band guess saves one lock-point ramp (about 230 s), and starting the settle starts at the lead found at tt saves two of the three (about 50 s, since a hand run of the first start at a lead of 163 ps gave a start error of 30.39 ps, inside the 1 ps tolerance), but the bench still needs about 4,200 s of CPU at tt. The count run needs only the 50-step lock point, the pump code and refbuf's coupling level, so it now runs as a second ngspice process beside the 200-step ramp, the settle starts and the settle run, and refbuf's precharge runs beside the logic build and the trim fit (sim::start and sim::finish in bench/sim.tcl). A tt run of that form on a loaded machine took 3,562 s of ngspice CPU and 3,115 s of wall time (build/signoff-r2-tt, before the logic was put into the count run), and gave the figures of the earlier form (lock_error_ps 8.576, counts 30 and 30, sign 1, 22.49 mW).

Divider enabled late in the count run
   Once div_en came from the sequencer, the count run found no feedback edge between the counter's release (78.2 ns) and the middle of the next reference cycle, and refused its phase step (signoff sim of the loop bench at tt, build/loop-tt-1, schematic). The cosim wrapper wrote ctrl last, so the sequencer raised div_en on clk edge 9, one clk before run, and the prescaler's clock bias and AC-coupled clock nodes had 8 ns to start. The wrapper now writes ctrl first and the codes after it, so div_en, ref_en and out_en rise on clk edge 3 (19.3 ns) and the divider has 57 ns before the release. The next run at tt gave its first feedback edge 157 ps after the reference edge, and counted 30 in every cycle (build/loop-tt).

KLU's operating point at ff_cold
   The count run on KLU warned of a singular matrix at the window's clkb in its operating point at ff_cold and went on by gmin stepping, and the bench stops on that warning (hand run of the loop bench's count deck, schematic). At tt KLU and Sparse took the same 22,439 Newton iterations over 7,464 time points on a 20 ns slice of the deck. A rerun on Sparse would cost more at ff_cold than KLU saves at the other corners, so the whole deck stays on Sparse.

Runs queued behind the vco bench
   signoff queues a configuration's runs in the order of the rows of the locked limits file, so the three loop runs, whose rows come last, waited for the fourteen vco runs and the three model runs. A CI run with eight workers had the loop runs at tt and ss_hot start 42 minutes in, and ff_cold later still. From the runs' CPU so far, the whole CI would have ended near 116 minutes, so that run was stopped 48 minutes in, and .ci/run now gives signoff three workers a core, so every bench run starts at once and the cores are shared by time-slicing. The loop runs then end near the total CPU over eight cores instead of after the queue.

   With the filter at half the plan's impedance the settle runs grew to about 1 µs, and in the CI run on a clean clone of 0fc2cd9 the loop run at ff_cold had reached only its 200-step lock point 79 minutes in, because 24 runs shared the 8 cores alike. The vco bench now runs its ngspice at niceness 10, so the loop and model runs, whose chains of dependent runs are the longest, take the cores first and the vco runs fill the rest. The figures do not change. This has not yet been timed in a whole CI run.

Phase-domain model
------------------

model/loop_model.py holds the loop in the s domain and cycle by cycle. Each control line has R in series with C1 and C2 across, and the pump drives Icp into one line as it draws Icp from the other, so the differential control Vd = vp - vn sees 2·Icp·Z(s) with Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2))). The open-loop gain is G(s) = 2·Icp·KVCO·Z(s)·exp(-sT/2) / (N·s), where KVCO is KVCO,diff in Hz/V, T the reference period and Icp the pump's charge per unit of phase error measured at the chosen code. The half period of delay stands for the pump acting once a reference period. The bandwidth is the highest frequency at which the magnitude of G/(1 + G) is still 1/√2, and the phase margin is 180° plus the phase of G where its magnitude is 1.

R, C1 and C2 are read from the filter subcircuit of the run's netlist with the kit's rppd and cap_cmim equations and the sheet figures of the corner's passives at its temperature, taken from the run's header. They agree with an ngspice .op and .ac of the same devices within 0.05 % at typ, 27 °C, wcs, 125 °C and bcs, -40 °C.

The time-domain parts step a tri-state PFD on the ref and fb edges, so its characteristic wraps at ±2π, and drive the exact RC network with the pump current between edges. The oscillator phase is integrated on 16 steps a reference period. The logic's rules act on top of it:

- The window is sampled on each rising edge of clk (122.88 MHz) against the trip points -0.70 and -0.12 V.
- The tracker steps the band by one when hi or lo holds for eight samples, and then waits 512 clk cycles. After a release it arms on locked, and after a wake also once hi or lo has held for START_WAIT clk cycles with every count window in that time exact (drift.TrackedLoop).
- A count window is 16 reference cycles. After a release the windows start 3.5 reference periods later, on the meter's start, and the first is discarded.
- Lost is asserted on a wrong count. There is no long-pulse rule, as in the logic.
- Locked needs four clean windows in a row with hi and lo low, and hunt is two opposite steps within 64 µs.

The drift ramp runs from -40 to 125 °C at 10 °C/s. Frequency against Vd at the N = 30 lock band is read at -40, 27 and 125 °C with the trim held and joined by a quadratic in temperature, and the band step is the coarse pass's slope at 7.3728 GHz. Vd follows the lock point analytically until it reaches a trip point, and each step is then run cycle by cycle from 1 µs before the trip to 5 µs after the step (longer if the phase error is not back under 20 ps). One segment is run on for 20 µs in the bench (500 µs in make drift) as a cross-check against the analytic lock point.

Relock starts at the wake request from the preset voltages measured with the pump off and the preset closed. The loop is taken to have been locked at either trip point before standby, and the oscillator curve is taken 20 °C warmer or colder, which gives four cases of which the worst is printed. The release lands where the sequencer puts it, after one clk cycle to leave standby, the start wait, one more cycle to raise run and half a reference period to refbuf's flop, with the counter's measured release error on its first fb edge. The start wait is the longer of OSC_WAIT and PUMP_LEAD, read from the parameter defaults in logic/pll_logic.sv, so the release comes 270.6 ns after the request with the 32-cycle oscillator wait and the 2-cycle pump lead. The standby leakage difference of vp and vn is added as a constant current. Relock ends when the phase error stays under 20 ps with locked asserted. A case fails when the tracker takes another number of band steps than its lock point needs, and the relock fails when none of the four cases needs a step. Each case runs on until 0.5 µs past both that time and the end of the tracker's wait, so a step that falls due after the loop has settled is still seen.

The run length for the loop bench is the time after which a 37 ps step (30 ps of start error against 7 ps of offset) stays under 1 ps at 0.8 times the loop gain, plus ten reference cycles. The comparison with the settle run takes the static offset from the mean of its last ten cycles and compares the rest with the model's response to the same step.

The model bench (tclsh bench/pll.tcl model) measures its blocks at the run's corner and then runs the model. The CPU in the table is that of the tt run before the vco bench moved to the pll_osc fixture:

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

Results at tt, from make model (signoff sim, schematic blocks, model figures), with the vco bench as it was before it moved to the pll_osc fixture:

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

The circuit fault tests/faults/filter_c2_slip.patch draws both ripple capacitors C2 with the size of a C1 device (7.5 pF instead of 0.95 pF). make model on a patched copy at tt gave a phase margin of 27.0 to 28.7° and a bandwidth of 1.66 to 2.02 MHz, so phase_margin and loop_bandwidth were both missed there.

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

Relock missed at every corner
   The last CI run (the README's results table) gave a relock of 8860 to 9062 ns (model, on the schematic block runs of that run). Traced with the same parameter files, every case went the same way at first. The counter's release error (-1.53 ns at tt, -1.39 ns at ss_hot and -1.76 ns at ff_cold, the first fb edge early) drove long DN pulses that held Vd below the lo trip from 14 ns to between 112 and 153 ns after the release. The model's tracker sampled from the release, so lo held for eight samples and the band was raised at 71 ns, which moved every lock point 0.30 to 0.32 V up. Locked at -0.70 V before standby, the loop still relocked inside the window in 761 to 867 ns. Locked at -0.12 V, the new lock point lay past the hi trip, and the tracker stepped back at 4295 ns, after its 512-cycle wait. With 20 °C of cooling that was the right band (4694 to 4871 ns). With 20 °C of warming the lock point (-0.058 to -0.020 V) was still past the hi trip, and a second step at 8518 ns gave 8860 to 9062 ns.

   The logic already waited 512 cycles after the release, which the model did not mirror. Given that wait, the model avoided the wrong step but still relocked in 4631 to 4830 ns in the two cases whose lock point the change moves past a trip point, because their one needed step came after the wait. The tracker now waits 64 clk cycles after the release and after every long pulse until that wait has run out, in the logic and in the model.

   .. list-table:: Relock (ns) from the CI run's block measurements (model, schematic blocks), before and after the change
      :header-rows: 1

      * - Locked at, change
        - tt before
        - tt after
        - ss_hot before
        - ss_hot after
        - ff_cold before
        - ff_cold after
      * - -0.70 V, +20 °C
        - 846
        - 732
        - 867
        - 618
        - 793
        - 741
      * - -0.70 V, -20 °C
        - 814
        - 1147
        - 761
        - 1200
        - 777
        - 1054
      * - -0.12 V, +20 °C
        - 8944
        - 983
        - 9062
        - 983
        - 8860
        - 983
      * - -0.12 V, -20 °C
        - 4765
        - 842
        - 4871
        - 863
        - 4694
        - 787

   With the release error set to -100 ps and +100 ps in the same parameter files, the worst case was 972 and 968 ns at tt, 1005 and 1038 ns at ss_hot, and 918 ns both ways at ff_cold. drift_lock_losses was 0 at every corner in all these runs, with the same band steps and no hunt.

   Note that the model has no limit on Vd. With the measured release errors, Vd swings to between -4.4 and -7.0 V in the first microsecond, far beyond what vp and vn can reach on a 1.2 V supply, and the oscillator curve is extended beyond the -0.76 to -0.03 V that the ramps read. The figures at the measured release error are therefore optimistic. At ±100 ps Vd stays within -0.96 and +0.15 V. The model's lock rule also counts the first window after the release, which the logic discards. Dropping that window left every worst case above unchanged, because the phase error settles after locked is asserted.

Release one period after the wake request
   The model released the loop one reference period after the wake request, while the sequencer first waits out the oscillator and, since the pump lead, a start of 60 clk cycles. The release now follows the sequencer (498.5 ns), and every relock case moved by the same 494 ns. Figures are from model/loop_model.py bench on copies of the last CI run's model.params, ramp files, header.spice and cells.spice (model, schematic blocks, build/pumpen/ci_model).

   .. list-table:: Relock (ns), release one period after the request / after the sequencer's start
      :header-rows: 1

      * - Locked at, change
        - tt
        - ss_hot
        - ff_cold
      * - -0.70 V, +20 °C
        - 732 / 1227
        - 618 / 1113
        - 741 / 1235
      * - -0.70 V, -20 °C
        - 1147 / 1642
        - 1200 / 1695
        - 1054 / 1548
      * - -0.12 V, +20 °C
        - 983 / 1477
        - 983 / 1477
        - 983 / 1477
      * - -0.12 V, -20 °C
        - 842 / 1337
        - 863 / 1357
        - 787 / 1282

   With a start of 32 cycles, the oscillator wait alone, the worst case at tt was 1414 ns. drift_lock_losses stayed 0 at every corner.

Bench time-out with the pll_osc fixture (open)
   Once the vco bench measured the oscillator on pll_osc, the coarse pass and trim fit of a tt model run took 1048 s of ngspice CPU and its ramps 117 to 154 s each, against 130 and 21 to 30 s before. The run was stopped by signoff's 30-minute limit before the model ran, and the bench's limit is now 60 minutes. The bench is over its budget of about 10 CPU-minutes, and most of it is the trim fit.

Unequal charge gain at the lower window (open)
   In that run the N = 30 lock point fell to Vd = -0.636 V, and the pump at code 0 gave 223.6 µA a ps of phase error on vp against 302.1 µA on vn. The model takes the mean of the two lines. The cause in the pump has not been looked into.

Temperature points read early (open)
   The ramps at -40 and 125 °C of the first runs started reading 2.5 ns after the kick, while the oscillator's AC-coupled bias can take about 20 ns to settle at ff_cold, and the drift and relock figures above rest on them. The ramps now hold for the settling that the vco bench's coarse pass measures at the run's temperature (8.5 ns at tt) and read in groups of six cycles. The settling at the other two temperatures is not measured.

Loop gains read at vcm while the lines settled lower
   The model bench took KVCO,diff from ramps with the lines about vcm and the charge gain from pump runs held at vcm, and met the bandwidth row at every corner. In lock the loop holds only Vd, and the old CMFB, which corrected 1.6 to 2.7 µA a line against up to 7 µA of switching loss, let the common mode fall until the vp-side sink left saturation. The bench now finds the level where the net common-mode current of pump and CMFB into the held lines is zero, with the PFD at its static offset (runs cm_*), and takes every ramp and pump run there. With the old CMFB that level was 357.5 mV below vcm at tt, KVCO,diff fell to 13.3 to 19.0 MHz/V, no band held either N inside the trip window, the bandwidth was 1.34 to 1.76 MHz even at code 7, and the drift ramp found a tracker that never settled (signoff sim at tt, schematic). With the CMFB into the C1 nodes the level is +5.5, +8.1 and +5.1 mV at tt, ss_hot and ff_cold, and the rows hold.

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

Charge gain through the loop's own input stages (open)
   The pump bench drives the PFD through refbuf and the counter's output stage, as the loop does, with the lines held at the trips' mean, and reads the charge a reference period against the error at the PFD pins. Near the static offset the charge rises 4.6 times as fast as the nominal 160 µA at tt and 3.4 times at ss_hot (code 0), where pump_run's matched edge drivers and free lines give 2.6 and 2.3 times. Most of it is on the vn side during DN pulses: at -500 and -1000 ps at ss_hot the vn source delivers 538 and 914 fC a period while the vp sink stays within 1.4 times nominal, so the differential gain over nominal is 4.25 at -500 ps and 0.93 at +500 ps. The same runs with each error held for 10 periods, with free lines on the filter, with one error a run from the operating point, and with pump_run's edge drivers in place of refbuf and the counter's stage all read a vn-side charge of the same size, so the bench's setup does not cause it. At the curve's gain the model's bandwidth for N = 30 would be 4.4 to 5.1 MHz at tt and 4.8 to 5.2 MHz at ss_hot, over the 4 MHz of the bandwidth row. The model bench therefore keeps pump_run's gain for the small-signal rows, gives the curve to the relock and drift runs, and prints the bandwidth that the curve's gain would give. Under mismatch at ss_hot the static offset at the trips' mean was -89, +418, -56 and +42 ps in samples 1, 2, 3 and 5, against +3.8 ps nominal, and in sample 4 the net charge at the lo trip kept its sign from -14 to +261 ps, so that trip had no static offset in reach. Runs: signoff sim of the pump bench at tt and ss_hot with five samples, and of the model bench at tt (schematic), the runs charge_hold10, fresh_m15, fresh_p5, fresh_p25, edge and pump_0 by hand, and model/loop_model.py bench on the last CI run's ss_hot parameters with the ss_hot curve (model).
