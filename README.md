# pepper-tank

pepper-tank is a 7.3728 GHz integer-N clock synthesiser IP in IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C) that clocks the high-speed DAC of an RF waveform generator. It multiplies a 245.76 MHz reference by 30 (7.3728 GHz) or 31 (7.61856 GHz) with a charge-pump loop of 2 to 4 MHz bandwidth at the three sign-off corners (tt, ss_hot and ff_cold). At the crossing of slow devices, 1.14 V and -40 °C, with the trim fitted there, the model bench puts the bandwidth over 4 MHz at N = 31, so the bandwidth row fails at that crossing (signoff/pending, crossings).

Its LC oscillator is tuned coarsely by a 7-bit cap_cmim bank and finely by a linearised differential varactor. The varactor has four switched-capacitor segments, each a bank LSB unit in series with an NMOS switch whose gate or source sits on a DAC voltage, so the segments turn on at staggered thresholds and flatten KVCO,diff. The segments work as n/p pairs (n1 with p1, n2 with p2) placed at common turn-on points, so a common-mode move of the control lines turns an n segment on as it turns its p segment off and KVCO,CM cancels.

## Block diagram

```
 refin ──► refbuf ──ref──► pfd ──up,dn──► pump ──vp,vn──► filter
             │ clk, rstb     ▲ fb            │                 │
             ▼               │               │   window ◄──────┤ hi,lo ──► logic
           logic ◄── fb ─── counter ◄── prescaler ◄──┐         ▼
             │                                       │   tank_array + vco_core + coil ──► outbuf ──► converter clock
             └── band[6:0], trim codes ──► dac6 x4 ──┘          ▲ bias (always on)
```

| Block | File | Function |
|---|---|---|
| refbuf | circuits/refbuf.spice | AC-coupled reference buffer, clk = ref/2, release flop on the rising edge of ref |
| pfd | circuits/pfd.spice | tri-state PFD with identical two-inverter input buffers, TSPC flops and a delayed reset, cleared by rstb |
| pump | circuits/pump.spice | differential current-steering charge pump with a 3-bit current code (160 µA·1.12^code), preset, high-impedance off state and a start in three rc-timed phases after en; its CMFB feeds PMOS sources into the filter's C1 nodes with about three times the switching loss or more |
| filter | circuits/filter.spice | 11.7 kΩ, 30 pF and 1.9 pF on each control line (half the plan's impedance, for the PFD's charge gain), C1 nodes brought out for the CMFB |
| window | circuits/window.spice | clocked comparators on degenerated NMOS pairs with resistor loads and NMOS followers to the latch, taps at Vd = -0.65 and -0.12 V at 1.2 V, trips held within 8 mV over vcm ± 100 mV |
| vco_core | circuits/vco_core.spice | AC-coupled NMOS/PMOS cross-coupled current-reuse core |
| tank_array | circuits/tank_array.spice | 7-bit bank and the four varactor segments |
| dac6 | circuits/dac6.spice | 6-bit R-2R trim DAC, four instances |
| bias | circuits/bias.spice | beta-multiplier bias, pump reference from a voltage over an rppd, vcm = 0.47·vdd, always on |
| prescaler | circuits/prescaler.spice | two CML 2/3 cells with CML-to-CMOS output, latches held while rstb is low |
| counter | circuits/counter.spice | TSPC 2/3 cells with ck gated through a latch, N = 16 + 8p3 + 4p2 + 2p1 + p0 |
| outbuf | circuits/outbuf.spice | CML output buffer with pre-driver into the converter's clock input |
| logic | logic/pll_logic.sv | sequencer, band search, registers, lock detection, drift tracker, standby and wake (clk = 122.88 MHz) |

circuits/pll.spice is the top level. The coil (1.2 nH, Q = 10 pi model) and the converter's clock-input load (100 Ω differential in rppd, 150 fF a side) are in bench/.

## Results

Schematic figures from the CI run of `signoff run signoff/pll.toml` (.ci/run on a clean clone of 52e9a0d), with the bench run that made each. Nothing has been extracted or drawn yet. The rows that are not met stand in signoff/pending and in the sign-off report that CI prints. Jitter is an estimate from simulated sensitivities and device noise.

The host writes the pump code and the four DAC trim codes of the table through the logic's register port (the trim registers reset to 32), and the loop rows, from the model bench and from the loop bench, are computed with those codes.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Low end of the band set holding 7.3728 GHz | 7.163 GHz | 7.151 GHz | 7.172 GHz | at most 7.32 GHz | vco bench, transistors |
| High end of that band set | 7.857 GHz | 7.853 GHz | 7.855 GHz | at least 7.68 GHz | vco bench, transistors |
| Least band overlap over Vd -0.8 to 0 V | 59.99 % | 59.46 % | 58.25 % | at least 25 % | vco bench, transistors |
| Largest band step, 7.2 to 7.8 GHz | 13.75 MHz | 15.54 MHz | 11.85 MHz | at most 20 MHz | vco bench, transistors |
| Band edges: largest gap between a transient reading and the calibrated .ac table | 0.31 MHz | 0.36 MHz | 0.22 MHz | stops above 1 MHz | vco bench, transistors |
| KVCO,diff mean over the central 60 % | 37.8 MHz/V | 43.5 MHz/V | 30.5 MHz/V |  | vco bench, transistors |
| KVCO,diff deviation after trim, at the corner / -40 °C / 125 °C | 7.98 / 5.42 / 9.05 % | 3.70 / 9.22 / 3.70 % | 8.58 / 8.58 / 10.75 % | at most 30 % | vco bench, transistors, trim held from the corner's temperature |
| KVCO,CM against KVCO,diff | 5.61 % | 7.17 % | 2.96 % | at most 20 % (stretch) | vco bench, transistors |
| Peak KVCO,diff against one common turn-on | 0.67 | 0.68 | 0.65 | at most 0.5 (stretch) | vco bench, transistors |
| Trip window over the largest band step | 1.45 | 1.47 | 1.37 | at least 1.25 (plan) | vco bench, transistors |
| Least band overlap over Vd -0.8 to 0 V, five mismatch samples | 47.45 % (47.45 to 61.79) |  |  | at least 25 % | vco bench, transistors |
| KVCO,diff and KVCO,CM at vcm - 0.1, vcm and vcm + 0.1 V (MHz/V) | 38.1 / 37.9 / 36.7, -4.2 / -2.1 / +3.3 | 41.3 / 44.5 / 42.5, +7.0 / +3.1 / +2.9 | 31.6 / 30.3 / 30.5, -3.5 / -0.9 / +3.3 |  | vco bench, runs kvco_cm and kvco_trimmed, transistors |
| Window trips, lo and hi | -0.647, -0.121 V | -0.619, -0.111 V | -0.684, -0.127 V |  | model bench, window transient |
| Common mode where the lines settle in lock, from vcm | +5.5 mV | +8.1 mV | +5.1 mV |  | model bench, runs cm_* (net common-mode current of pump and CMFB zero, lines held) |
| Closed-loop bandwidth over N = 30, 31 and the trip window, at that common mode | 2.63 to 3.22 MHz | 3.08 to 3.72 MHz | 2.32 to 2.89 MHz | 2 to 4 MHz | model bench, model |
| Phase margin, worst over the same cases | 61.0° | 59.1° | 59.3° | at least 50° | model bench, model |
| Integrated jitter, 10 kHz to 30 MHz (estimate) | 179 fs | tt only | tt only | at most 1500 fs at tt | model bench, model |
| Lock losses over the -40 to 125 °C ramp | 0 | 0 | 0 | 0 | model bench, model |
| Relock from standby after 20 °C, inside -40 to 125 °C | 1622 ns | 1703 ns | 1666 ns | at most 2000 ns | model bench, model |
| Pump code chosen | 0 | 0 | 0 |  | loop bench |
| DAC trim written (dp1, dp2, dn1, dn2) | 15, 2, 44, 62 | 15, 1, 45, 63 | 18, 4, 41, 59 |  | vco::fit_trim in the vco, model, loop and pump benches, one .ac sweep of the segments at the corner |
| Static phase offset at that code | 4.8 ps | 5.6 ps | 2.2 ps |  | loop bench, pump run at -20, 0 and +20 ps |
| Reference spur | | -90.6 dBc | | at most -42 dBc | pump bench, lock run, KVCO 44.1 MHz/V of the schematic tank |
| Reference spur over five mismatch samples | | -74.0 dBc (-96.3 to -74.0) | | at most -42 dBc | pump bench, mismatch of every device |
| Static offset at the lo trip, centre and hi trip, through refbuf | | -1.7, -3.3, -9.1 ps (samples -11.5 to +5.9, -11.2 to +5.0, -17.1 to -0.8) | | at most 7 ps (plan) | pump bench, charge runs with the lines held |
| Charge over nominal at -20 / +20, -100 / +100, -500 / +500 ps | | 2.30 / 2.58, 1.91 / 1.75, 1.22 / 1.06 | | within 10 % of each other and 1.3 (plan) | pump bench, charge runs |
| Common mode over the lock run's last 48 ns, mean and range | | +18.8 mV (+15.3 to +22.6) | | within ±15 mV (plan) | pump bench, lock run of 66 ns from an operating point with C1 about 50 mV above its line, so a start and not the level of lock |
| Standby leakage into vp and vn, PFD in reset | | -3.7, -10.4 nA | |  | pump bench, dc run |
| Largest phase error, last ten reference cycles | 1.917 ps | 4.066 ps | 2.832 ps | at most 10 ps | loop bench, run settle: pll_loop on transistors, fitted oscillator and divider |
| Fewest tank cycles in a reference period | 30 | 30 | 30 | 30 | loop bench, run count: whole transistor deck, logic in d_cosim |
| Most tank cycles in a reference period | 30 | 30 | 30 | 30 | loop bench, run count |
| Tank's mean frequency error over the ten periods | 437 ppm | 301 ppm | 150 ppm |  | loop bench, run count |
| Correction sign | 1 | 1 | 1 | 1 | loop bench, run count, from each cycle's pump charge |
| Pump charge over its expected value, least and most | 0.65, 1.18 | 0.98, 1.25 | 0.54, 0.76 | within a factor of 3 | loop bench, run count, from each cycle's pump charge |
| Release error, first counted error | +181, +53 ps | +539, +61 ps | +38, +49 ps |  | loop bench, run count |
| Power, locked, with the converter load | 21.42 mW | 17.69 mW | 25.21 mW | at most 36 mW at tt | loop bench, run count |
| Model against transistors on the phase step | 1.9 % | 7.6 % | 7.5 % | at most 20 % | loop bench, settle run against the model |
| Logic bench failures, listed misses, reset unknowns | 0, 3, 0 | | | 0, 0 failures and unknowns | logic bench (RTL with the loop as a model), Icarus reset test |
| Whole CI wall time | 52 min (3102 s) on 8 cores, every bench run at once | | | aim 30 to 35 min, limit 120 min | .ci/run on a clean clone of 52e9a0d |

ngspice CPU and wall time of each bench run in that CI run, with every run started at once on the 8 cores and the vco runs at niceness 10 (the logic bench's CPU is Verilator, its own bench and Icarus). The bench runs took 239 CPU-minutes (loop 80.7, vco 69.4, model 47.2, pump 41.7) and the two faults 44 more, about 283 in all, over the plan's 280 and the 240 aimed at. The model bench's common-mode search takes about 2.5 CPU-minutes of each model run.

| Bench run | CPU and wall |
|---|---|
| logic/tt | verilator 11.3 s, logic_bench 0.6 s, iverilog 0.0 s, vvp 0.5 s, wall 18 s |
| loop/ff_cold | ngspice 1691.7 s, wall 1181 s |
| loop/ss_hot | ngspice 1546.9 s, wall 1091 s |
| loop/tt | ngspice 1606.2 s, wall 1343 s |
| model/ff_cold | ngspice 966.1 s, wall 1301 s |
| model/ss_hot | ngspice 875.6 s, wall 1193 s |
| model/tt | ngspice 988.4 s, wall 1324 s |
| pump/ss_hot | ngspice 417.2 s, wall 636 s |
| pump/ss_hot_sample_1 | ngspice 416.0 s, wall 669 s |
| pump/ss_hot_sample_2 | ngspice 412.8 s, wall 641 s |
| pump/ss_hot_sample_3 | ngspice 406.9 s, wall 628 s |
| pump/ss_hot_sample_4 | ngspice 429.6 s, wall 663 s |
| pump/ss_hot_sample_5 | ngspice 420.2 s, wall 646 s |
| vco/ff_cold | ngspice 543.1 s, wall 2050 s |
| vco/ff_cold_temp_-40 | ngspice 214.2 s, wall 1676 s |
| vco/ff_cold_temp_125 | ngspice 215.4 s, wall 1679 s |
| vco/ss_hot | ngspice 481.2 s, wall 1980 s |
| vco/ss_hot_temp_-40 | ngspice 203.1 s, wall 1648 s |
| vco/ss_hot_temp_125 | ngspice 204.9 s, wall 1663 s |
| vco/tt | ngspice 465.6 s, wall 1963 s |
| vco/tt_sample_1 | ngspice 303.3 s, wall 1797 s |
| vco/tt_sample_2 | ngspice 285.4 s, wall 1780 s |
| vco/tt_sample_3 | ngspice 289.7 s, wall 1779 s |
| vco/tt_sample_4 | ngspice 276.8 s, wall 1765 s |
| vco/tt_sample_5 | ngspice 292.1 s, wall 1783 s |
| vco/tt_temp_-40 | ngspice 193.9 s, wall 1625 s |
| vco/tt_temp_125 | ngspice 193.9 s, wall 1639 s |
| fault filter_c2_slip, model/ff_cold | ngspice 913.8 s, wall 950 s |
| fault filter_c2_slip, model/ss_hot | ngspice 811.0 s, wall 847 s |
| fault filter_c2_slip, model/tt | ngspice 923.1 s, wall 961 s |
| fault tracker_wrong_way, logic/tt | verilator 11.0 s, logic_bench 0.8 s, iverilog 0.0 s, vvp 0.5 s, wall 12 s |

Both faults were caught in that run: tracker_wrong_way by logic_bench (24 failures), and filter_c2_slip by phase_margin (35.2 to 40.9° at the three corners, model on the block runs of the patched copy).

Every run takes its band table and trim from cheap analyses at its corner. The band table is an .ac resonance of pll_osc, with its loads, at every fourth bank code (every code from 28 to 100 in the model bench), calibrated by a transient reading of two codes that also measures the oscillator's settling. The trim comes from an .ac sweep of tank_array's segments against Vd, averaged over the switch nodes' swing at the tank amplitude of one 6 ns run, and the KVCO transient of each run judges it. Band edges at both Vd ends are the calibrated .ac table checked against transient readings of the codes next to the target and of two or three calibration codes. A temperature-end run, including one at the corner's own temperature, measures the trimmed KVCO alone.

The loop bench reads the lock point of the N = 30 band from one ramp at 50 steps a tank cycle, as read for the count run, which runs at that step, and corrected for the trapezoidal slow-down for the settle run's fitted oscillator. The whole transistor deck costs about 3.7 s of CPU a simulated nanosecond, so a 1 µs run would take over an hour a corner, and the bench uses the two-run form that the specification allows beyond 30 minutes a corner. The settle run has the reference path, PFD, pump, filter and window on transistors around an oscillator and divider fitted at that corner, presets vp, vn and the C1 nodes at the lock point, starts 30 ps off and runs the length the model gives (0.90 to 1.01 µs). The count run is the whole transistor deck, in which the logic (through d_cosim) writes the band, trim and pump codes, raises div_en, ref_en and out_en, requests the release and opens the preset. tank_en and pump_en are still held high by the logic's wrapper from the start of the deck. Mid-way through the first reference cycle after the release the deck stops and the off-chip reference takes a phase step, so that the first counted error lies 45 ps beyond the static offset of the pump run at that corner. The run then counts tank cycles in each of ten reference periods, between reference edges with each window starting mid-way between tank edges, judges the correction sign from each cycle's pump charge on the filter, and reads back every code and enable. The pump code is chosen from the gain over the trip window and the charge gain measured at the corner.

The pump bench measures the tank's KVCO at the lock band in its own run (trim, .ac band table, window trips and one KVCO ramp), then drives the PFD through refbuf and a copy of the counter's output stage with both lines held. Each charge run holds the PFD in reset through its operating point and releases it half a period after the first reference edge, because a flop that settles with up or dn asserted drives a pump servo to its rail. It reads the charge a reference cycle against phase error over ±1 ns, the static offset at both trips and their mean, the lines' range from a DC run and the standby leakage with the PFD in reset. Its lock run holds refbuf, PFD, pump, filter and bias on transistors in lock around a phase integrator at the measured KVCO, divided by 30 through the counter's stage and started at the static offset, so the pump sets its own phase. The reference spur is the larger sideband of exp(jφ) at ±fref, with φ integrated from the control ripple over the last eight reference periods (model/spur.py). The KVCO is the schematic tank's. The model bench first finds the common mode at which the lines settle in lock, where the net current of pump and CMFB into the held lines is zero with the PFD at its static offset, by bisection over vcm -0.4 to +0.1 V. It takes its ramps, charge curve and pump runs at that level, since the loop holds only Vd. It runs the same charge-curve and line-range runs as the pump bench, and the model takes the curve and clamps Vd at the lines' range in its time-domain runs.

## Use

```
make loop CORNER=ss_hot     # closed loop on transistors at one corner
make kvco CORNER=ff_cold BAND=64   # KVCO,diff and KVCO,CM at one band
make model CORNER=tt        # phase-domain model from the block runs, with the noise budget
make pump CORNER=ss_hot     # reference spur, static offsets and charge curve of the pump bench
make logic                  # logic bench with the loop model, and the reset test in Icarus
make drift CORNER=tt        # the -40 to 125 °C ramp from the model bench's block figures
make test                   # unit tests of the measurements, fits and model
```

`make logic-cosim` runs the logic through d_cosim in a small ngspice deck, `make behavioural` the behavioural loop, and `make signoff` the whole sign-off.

The project needs `signoff`, the sign-off tool installed on the design machines, which runs the benches over corners and mismatch samples and judges each figure against the specification's limits (signoff/pll.limits.toml and signoff/tank_array.limits.toml, locked copies). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of what is not met or not built yet, which CI prints. CI (.ci/run) runs make test and then `signoff run` on each configuration in signoff/.

The tools used are ngspice 45, Tcl 8.6, Python 3.11 with NumPy, SciPy, pytest and matplotlib (requirements.txt), Verilator 5 and Icarus Verilog for the logic, and the IHP SG13G2 PDK under PDK_ROOT.
