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
   * - up_long, dn_long
     - in
     - flags from the loop, high while UP or DN has been on for more than about 500 ps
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
   Setting start leaves idle and clears lost, cal_fail and hunt. After 256 cycles for the bias (2.1 µs) the oscillator, divider, output buffer and reference path are enabled with the preset closed, and 32 cycles (260 ns) are given to the oscillator. With search set, run is asserted so that the counter runs, while the pump stays off and the preset closed. The search then sets the bits of band MSB first. Each trial band settles for 16 cycles and fb is counted over 2048 cycles, which is 4096 reference cycles and a target count of 4096 for either N. A count at or above the target keeps the bit, since the frequency falls with the code. The result c and the band c + 1 are counted once more and the nearer of the two is kept, which places the lock point within about half a step of the centre of the control range. The search takes nine windows (about 151 µs). run then falls for two cycles, and rises again to request the release, which refbuf's flop makes on the next rising edge of ref. On the next clk edge the preset opens and pump_en rises. Without search the oscillator wait leads straight to the release. Clearing start returns to idle from any state.

cal_fail
   The search sets cal_fail when its final count lies more than STEP_COUNTS + 2 = 9 counts from the target (STEP_COUNTS = 7 is about 12.6 MHz at 7.37 GHz over 4096 reference cycles), or when it ends on code 0 or 127 with the target beyond. The sequence then halts with every enable low and the preset closed.

Lock and loss of lock
   Count windows of 8 cycles (16 reference cycles) run back to back from the release, sharing their end samples. The first one is discarded because it opens before the counter's first edge has crossed the synchroniser. locked is asserted after four windows in a row with exactly 16 counts, no long pulse and hi and lo low at every sample. A wrong count or a long pulse at any time clears locked and asserts lost, and lost clears when locked is asserted again. hi or lo alone does not clear a held lock, so a tracker step keeps it. Each of up_long and dn_long sets a flop on its own rising edge, because the flag can be shorter than a clk period. The flop is read through a two-flop synchroniser and cleared once seen, and both are held clear outside the locked phase.

Drift tracker
   With track set, the tracker starts 512 cycles after the release. When hi holds for eight samples it lowers the code by one (higher frequency), when lo holds it raises it, and then it waits 512 cycles. A request past code 0 or 127 sets cal_fail and changes nothing. Two opposite steps within 7865 cycles (64.0 µs) set hunt, and the tracker makes no more steps until the next start.

Standby and wake
   Setting standby turns off the tank, divider, output buffer, reference path and pump and lowers run, while the preset stays closed and every register keeps its value. Clearing it starts the oscillator and, after the oscillator wait, requests the release without a new search, and the preset opens only on the clk edge after run rises.

Logic bench
   logic/tb/logic_bench.cpp runs pll_logic in Verilator inside an event-driven model of the loop. ref runs at 245.76 MHz and clk rises on every other falling edge of ref. The model has a tri-state PFD, a pump of 160 µA·1.12^code, the plan's filter on each side (23 kΩ, 15 pF, 0.95 pF), and a preset through 5 kΩ a side to Vd = -0.4 V. The tank frequency is the corner's band table plus KVCO·(Vd + 0.4 V) over Vd from -0.8 to 0 V, and it runs 30 ns after tank_en and div_en. run is retimed on the rising edge of ref, the first fb edge lands one reference period after the release plus a start error (30 ps unless the case sets it), hi and lo compare Vd with -0.70 and -0.12 V on clk, and up_long or dn_long rises when the PFD has held UP or DN for 500 ps. The band tables in tests/cases/ hold codes 0, 64 and 127 of each corner, typed from the table in "Oscillator and tank", and the bench fills the other codes by taking 1/f² as a quadratic in the code through them, which gives steps of 10.1 to 14.5 MHz at the bands that hold the N = 30 and 31 targets. KVCO is the 40.3 MHz/V of the lock point at tt, and an assumed 33 and 28 MHz/V at ss_hot and ff_cold, where none has been measured.

   At every clk edge the bench checks that the pump is never on with the preset closed, that the preset never opens before the release, that the preset is closed and the pump off while busy, that locked is never asserted within 28 cycles of a long pulse or of a cycle slip (its own count of fb against ref edges), nor sooner than 32 cycles after run rises, and that locked falls within 12 cycles of either. Every case starts with a reset, during which every output must hold its reset value. The bench prints one line for each failed check and exits non-zero when a band table is missing or garbled.

.. list-table:: Logic bench, tclsh bench/pll.tcl logic (RTL with the loop model)
   :header-rows: 1

   * - Case
     - Result
   * - calibration at tt, ss_hot and ff_cold, N = 30 and 31
     - bands 72, 52, 56, 39, 92 and 69, each the nearest or (ss_hot, N = 30) within one count of it, locked 154.1 µs after reset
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
     - preset closed through standby, codes kept, relocked 0.63 µs after wake
   * - band two codes off the target with the tracker off (slipping)
     - never locked, lost asserted
   * - pump leakage of 16 % of the pump current (about 650 ps of static UP)
     - never locked, lost asserted, counts exact
   * - release at a random counter phase, three seeds
     - lost at first, locked 0.87 to 1.65 µs after release
   * - reset in the bias wait, oscillator start, search, release, acquisition, lock, standby and halt
     - reset values in each, then a clean calibration and lock

The bench gave failures = 0. Under signoff sim (signoff/pll.toml, bench logic) the whole run took 26 s of wall time, of which the Verilator build took 20 to 23 s of CPU, the bench 1.1 to 1.6 s and the reset test 1.0 to 1.5 s.

Reset test
   logic/tb/reset_test.sv runs pll_logic in Icarus with a 8-cycle bias wait and a 4-cycle oscillator wait. It asserts rstb with every other input unknown and toggles clk four times, then runs 4000 cycles of random inputs with random host writes, resets again with unknown inputs and runs 2000 more cycles. Every output bit is checked on each falling edge of clk, 6006 checks in all, and it gave reset_unknowns = 0. With the reset of the pump register removed from a copy it gave 174.

d_cosim wrapper
   logic/pll_cosim.sv wraps pll_logic for ngspice. It takes pins[11:0] (logic_rstb, clk, fb, hi, lo, up_long, dn_long, the pump code, n31 and track) and codes[30:0] (band, dac_p1, dac_p2, dac_n1, dac_n2), and gives lines[15:0] (tank_en, div_en, pump_en, out_en, ref_en, preset, run, icp, n31 and the status) and code_lines[30:0]. After reset it writes the preset codes and ctrl (start and track, no search) through the host port, and run rises on clk edge RELEASE_CLOCK (at least 10, 16 by default), with the preset opening and pump_en rising one edge later. Until the sequencer has started the oscillator, the wrapper drives its outputs with the state the sequencer is about to reach (codes from the preset lines, tank, divider, output and reference enabled, preset closed), so the codes hold from the start of a deck. logic::cosim_build FOLDER RELEASE_CLOCK builds the library with ngspice vlnggen, and logic::cosim_lines LIBRARY VDD CODES PUMP N31 TRACK NETS returns the adc_bridge, d_cosim and dac_bridge lines, with each output through 1 kΩ to the net of the same name in circuits/pll.spice. NETS renames any input or output net, and since up_long and dn_long have no circuit yet a deck ties them to vss there. logic_rstb needs a source of its own, high at time zero and pulsed low, because a reset that starts low gives Verilator no edge. The bridges switch at 0.3 and 0.7 of vdd with 50 ps edges, and d_cosim posts changes 100 ps after the event. tclsh bench/pll.tcl logic_cosim (make logic-cosim) runs a demo deck with clk and fb from pulse sources through 1 kΩ, a reset pulse and RELEASE_CLOCK = 12. It read band 57 from the preset lines at 0.5 ns and after release, band0 crossing vdd/2 at 0.135 ns, run on clk edge 12 (91.7 ns), and preset and pump_en switching together at 99.9 ns. No code, pump or enable line crossed vdd/2 after 0.3 ns, so the hand-over from the preset lines to the logic's registers left no glitch (held_changes = 0).

Logic fault
   tests/faults/tracker_wrong_way.patch makes the tracker step the band the wrong way. On a patched copy of the branch tclsh bench/pll.tcl logic gave failures = 14 (carry_hunt, drift_down, drift_up and tracker_end) and reset_unknowns = 0.

First lock window short
   In the first runs every clean acquisition asserted lost. The first window after the release counted 13 edges, because it opened before the counter's first edge had crossed the synchroniser. That window is now discarded.

Long pulses carried from the search
   The PFD runs free with the pump off during the search, so its long pulses were still in the pulse catchers when the loop was released, and lost was asserted at once. The catchers are now held clear outside the locked phase.

Reset never applied in Verilator
   With a synchronised copy of rstb as the reset of the clk domain, the first reset in Verilator left band, the DAC codes, icp and preset at zero. Verilator starts every signal at zero, so the copy never saw a falling edge. Every flop is now reset by rstb itself.

Icarus and SystemVerilog
   Icarus 13 rejected inside expressions and conditional expressions between enum values, so the sequencer decodes its states with plain comparisons and if statements.

vlnggen library name
   ngspice vlnggen names its library after the first .v source and makes ".so" when there is none, so logic::cosim_build renames it to pll_cosim.so.

d_cosim output timing (open)
   d_cosim posts every output change 1 ns after the event by default and sets every output to zero at initialisation, so in the first demo the codes appeared 1 ns after time zero. The delay is now 100 ps. The operating point of a deck still sees every logic output at zero, so a loop deck that needs the DAC and bank nodes at their codes at time zero must set them with .ic.

One output vector does not fit (open)
   The wrapper needs 43 inputs and 47 outputs. vlnggen's shim reads and writes each port bit with a 32-bit integer shift, so a port wider than 32 bits would map its upper bits onto the lower ones. The wrapper therefore has two vectors each way, and logic::cosim_lines takes their order from the inputs.h and outputs.h that vlnggen writes, rather than assuming one.

Repairs of the first transistor loop
------------------------------------

The repairs for the review of the first transistor loop (doc/design_review.rst, R1 to R17 and P1 to P4) were built and run block by block, and then together at tt, in commit be561f7, which is kept in this repository's history as the second parent of the merge that follows it. They are not in this tree, because their benches need more CPU than CI allows. That commit holds identical input buffers in the PFD, a pump with a 3-bit current code set from a voltage over an rppd, vcm at 0.47·vdd, trip points at Vd = -0.70 and -0.12 V, a prescaler held in reset with a latched clock gate in the counter, an outbuf whose current follows a matched rppd, the VCO bench on pll_osc with settling checked before every reading, the loop bench with the count run over ten cycles, a settle run sized by the model and a reference settled before release, the phase-domain model with drift and relock, and the noise bench.

Figures at tt from signoff sim of the benches named, on that line of work (the loop bench on its commit ca34814, whose circuits and loop bench are those of be561f7, and the vco bench on its band-edge commit 1d858fc), all on schematic blocks:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Largest phase error, last ten reference cycles
     - 8.58 ps
     - loop bench, settle run of 993 ns
   * - Tank cycles a reference cycle, correction sign
     - 30 in each of ten, right sign
     - loop bench, count run
   * - Power
     - 22.5 mW
     - loop bench, count run
   * - Model against transistors on the phase step
     - 39.0 %
     - loop bench, settle run against the model at the nominal pump current
   * - Output range, overlap, largest step
     - 7.166 to 7.858 GHz, 61.8 %, 14.2 MHz
     - vco bench, one mismatch sample at tt
   * - KVCO,diff, deviation, KVCO,CM
     - 38.8 MHz/V, 4.4 %, 10.6 %
     - vco bench, tt corner run

An earlier model bench run at tt, before the vco bench moved to pll_osc, gave 2.62 to 3.39 MHz of bandwidth and 60.8 to 61.2° of phase margin over N = 30 and 31 and the trip window (model), and a noise bench run at tt gave an estimated 200 fs of jitter from 10 kHz to 30 MHz, 184 fs of it from the oscillator (model estimate from the oscillator's impulse sensitivity and .noise).

CI time of the repaired benches
   On the pll_osc fixture a transient costs about 5 CPU-seconds a simulated nanosecond, four times the bare oscillator, and every reading waits for the oscillator's AC-coupled bias (8 to 16 ns) and, after a bank step that releases bits, for their nodes to charge through the weak pull-ups (about 10 ns, 15 ns allowed). A vco corner run then takes about 92 CPU-minutes, a mismatch sample 48, a temperature end about 48, the loop bench 50 and the model bench 35. signoff starts runs in the order of the rows, so the vco runs fill the cores first and the loop runs would start only after about an hour. The whole CI came to 130 minutes or more against its 120-minute limit, so the CI run started on that commit was stopped. The trim fit and coarse pass must move to a cheaper fixture or a shared first run, the mismatch samples must read only the bands inside 7.32 to 7.68 GHz, and KLU and fewer steps a cycle must be measured on the pll_osc decks.

PFD charge gain (open)
   With identical input buffers the PFD gives 2 to 2.7 times the pump's nominal charge per unit of phase error over the corners (bench/pfd_pump.sp and the model bench's pump run in that commit). The loop bench still compares its settle run with the model at the nominal current, which leaves the 39 % gap above, and the pump code chosen from the measured gain is the lowest, where the bandwidth at N = 31 still reaches 4.2 MHz at the top of the trip window. The cause has not been found.

Pump common mode (open)
   In that commit the pump's CMFB leaves -96 mV of a 30 mV common-mode step after 300 ns at tt and -126 mV at ss_hot. A weaker first inverter on upb and dnb cut the drift at tt from 23 to 2.5 mV in a 100 ns trial, which has not been run further.
