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

The PFD takes ref and fb through identical two-inverter buffers, so the TSPC flops see the same edge whatever drives the pins. About a third of its reset pulse comes from a short rppd between the reset NAND and the reset gates. The pump current is about 160 µA·1.12^code on each side. A chain of three switched mirrors scales the bias reference by 8/7, 9/7 and 13/8, one ratio for each bit, so the steps are geometric. Each side has a fixed source or sink mirrored from the coded reference and a servoed device whose servo holds the dummy node at the line voltage. Over the trip window at 1.14 V, vp spans 0.19 to 0.48 V and vn 0.60 to 0.89 V, so the vp servo has a PMOS and an NMOS pair in parallel and the vn servo mirrors both halves of its NMOS pair to the output. The window taps are a vdd divider centred on vcm = 0.47 vdd.

Figures are from bench/pfd_pump.sp, bench/window.sp and bench/bias.sp (schematic). The pump bench drives ref through a copy of the refbuf output stage and fb through a copy of the counter output stage with its 10 fF wire (24 and 41 ps edges at tt), loads the pump with the filter, and takes ib_pump and vcm from the bias. The static phase offset is fb minus ref at the PFD pins where the net charge over five cycles is zero, fitted through offsets of about -24, -9 and +6 ps. The charge gain is the charge into each line in a reference cycle per radian of phase error, from the up/dn width difference times the code-3 current, and from the integrated charge. Each corner was run with the plain deck and the corner's model sections, supply and temperature.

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

The pump current of every code at tt (fixed source, µA) is 158.5, 178.6, 199.8, 225.3, 253.4, 285.3, 319.0 and 359.4 for codes 0 to 7, within 1.6 % of 160 µA·1.12^code. The fixed sink falls behind at high codes (337.4 µA at code 7). bench/refbuf.sp gives 84 µW for refbuf at tt, so refbuf, pfd, pump and window take about 1.06 mW together. A run of the pump bench took 520 to 750 s of wall time on one thread.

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

Common mode not held (open)
   From 30 mV above vcm, the common mode falls to 96 mV below vcm after 300 ns at tt, a net 7 µA out of each line, far beyond the CMFB's 2.5 µA. Doubling the PMOS switches raised the loss at tt from 39 to 111 mV, and 20 µm vn-side NMOS switches cut it at ss, 1.14 V, -40 °C from 111 to 46 mV, so it follows the switches' timing and charge. The likely cause is the up/upb skew (upb is one inversion ahead of up), which opens a source switch before its dummy partner closes, and the servo then moves the charge onto the line. This has not been confirmed by a run, and vp at the low window edge then loses the sink's headroom.

Static offset at ss_hot (open)
   At ss_hot the offset is -8.1 ps at Vd = -0.70 V and -8.5 ps at -0.12 V, against 7 ps, and ss devices with bcs passives give -8.3 and -7.2 ps. A DC run of the idle pump at ss_hot gives a static line difference of 0.36 µA at -0.70 V, 0.11 µA at the centre and 0.03 µA at -0.12 V (the CMFB's fixed sources and sinks at different drain voltages). With the measured charge gain that accounts for about 1.6 ps at the low edge and almost nothing at the high edge, so most of the offset is dynamic and has not been traced.

PFD gain of about 2 (open)
   The difference of the up and dn widths changes by about twice the phase offset (1.6 to 2.4 over the corners), and the integrated charge agrees at tt and ss_hot, so the charge gain is about twice Icp·T/2π. The later pulse shortens as the offset grows. The cause has not been found. The model must take the loop gain from pump_charge_gain, not from the nominal current.

Window trips follow vdd (open)
   The taps are a vdd divider, so the trips scale with vdd, -0.668 and -0.112 V at ss_hot. At ff_cold the comparators add up to 25 mV of offset between the two ramp directions. The lo trip also moves by about 2 mV per mV of common mode (-0.765 V with vcm + 30 mV at tt), which matters while the common mode is not held.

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

Bias and output
---------------

The beta-multiplier bias gives 19.6 µA an output at tt, 23.8 µA at ss_hot and 18.1 µA at ff_cold (bench/bias.sp), 12.3 µA at ss, -40 °C and 33.1 µA at ff, 125 °C, 1.14 V, and it started on every 1 µs supply ramp that was run. The spread follows the constant-gm reference with rppd. The bench's supply is now its vdd parameter, so it follows the corner, and the same figures come out at the corner's supply.

ib_pump no longer comes from the core. xmr1 takes 20 µA from the core, xmr2 follows its drain and holds vr at the gate voltage that xmr1 needs, and the current through the 18.9 kΩ rppd on vr is mirrored out. The pump current is then a gate voltage over an rppd, so Icp·R with the filter's rppd cancels the passive corner. xmr1 (4 µm by 0.5 µm) is sized where its gate voltage rises at ss_hot and falls at ff_cold about as much as the pump's own mirrors lose and gain there. ib_pump is 19.8 µA at tt, 18.6 µA at ss_hot and 21.1 µA at ff_cold, and Icp·R at code 3 (bench/pfd_pump.sp, schematic) is 5.12, 5.08 and 5.37 V, within +4.9 % and -0.9 % of tt. At ss, 1.14 V, -40 °C it is 4.85 V (-5.3 %). The bias draws 0.22 mW at tt.

Control common mode
   vcm is 0.47 vdd (0.536 V at 1.14 V), set by the bias divider and sim::vcm together. The segment switch (sg13_lv_nmos, 1 µm by 0.13 µm) is taken as centred where its on-resistance equals 10 kΩ, the reactance of its two 4.3 fF series capacitors at 7.4 GHz. A DC sweep at ss, -40 °C puts that point at a gate-source voltage of 0.622 V with the source at 0 V, 0.667 V at 0.40 V and 0.672 V at 0.45 V. An n segment with dp = 0 then centres at vn = 0.622 V, and reaches Vd = -0.16 V only if vcm ≥ 0.542 V. A p segment with dn at 63/64 of 1.14 V (1.122 V) centres at vp = 0.45 V, and reaches -0.16 V only if vcm ≤ 0.53 V. The two bounds miss each other by 12 mV, so vcm sits between them and both kinds reach about -0.17 V. With vcm = vdd/2 (0.57 V) the p segments would stop near -0.24 V. The bounds move with the criterion (at 20 kΩ they overlap from 0.50 to 0.58 V, at 5 kΩ they miss by 0.13 V) and with the tank swing, which a DC sweep leaves out, so the trim fit at this crossing is the check. Over the trip window at vcm, vp spans 0.19 to 0.48 V and vn 0.60 to 0.89 V, and the pump was sized for that range. The pump's preset divider now centres on vcm as well, and gives Vd = -0.404 V at 0.469 vdd of common mode at tt (-0.383 and -0.425 V at ss_hot and ff_cold).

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
