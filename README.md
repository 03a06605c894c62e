# pepper-tank

pepper-tank is a 7.3728 GHz integer-N clock synthesiser IP in IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C) that clocks the high-speed DAC of an RF waveform generator. It multiplies a 245.76 MHz reference by 30 (7.3728 GHz) or 31 (7.61856 GHz) with a charge-pump loop of 2 to 4 MHz bandwidth.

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
| pump | circuits/pump.spice | differential current-steering charge pump with CMFB, preset, high-impedance off state and a 3-bit current code (160 µA·1.12^code) |
| filter | circuits/filter.spice | 11.7 kΩ, 30 pF and 1.9 pF on each control line (half the plan's impedance, for the PFD's charge gain) |
| window | circuits/window.spice | clocked comparators against the tracking window, Vd = -0.70 and -0.12 V |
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

Schematic figures from the CI run of `signoff run signoff/pll.toml` (.ci/run on a clean clone of 0fc2cd9; the later commits change the logic bench's code layout, the niceness of the vco runs and documents only), with the bench run that made each. Nothing has been extracted or drawn yet. The rows that are not met stand in signoff/pending and in the sign-off report that CI prints. Jitter is an estimate from simulated sensitivities and device noise.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Low end of the band set holding 7.3728 GHz | 7.167 GHz | 7.152 GHz | 7.175 GHz | at most 7.32 GHz | vco bench, transistors |
| High end of that band set | 7.860 GHz | 7.852 GHz | 7.861 GHz | at least 7.68 GHz | vco bench, transistors |
| Least band overlap | 57.65 % | 57.63 % | 58.74 % | at least 25 % | vco bench, transistors |
| Largest band step, 7.2 to 7.8 GHz | 13.73 MHz | 15.78 MHz | 11.92 MHz | at most 20 MHz | vco bench, transistors |
| Band edges: largest gap between read and predicted codes | 0.44 MHz | 0.17 MHz | 0.09 MHz | stops above 1 MHz | vco bench, transistors |
| KVCO,diff mean over the central 60 % | 36.6 MHz/V | 41.8 MHz/V | 32.8 MHz/V |  | vco bench, transistors |
| KVCO,diff deviation after trim, at the corner / -40 °C / 125 °C | 4.28 / 4.74 / 5.79 % | 2.38 / 6.37 / 2.38 % | 5.64 / 5.64 / 8.34 % | at most 30 % | vco bench, transistors, trim held from the corner's temperature |
| KVCO,CM against KVCO,diff | 7.1 % | 9.0 % | 11.4 % | at most 20 % (stretch) | vco bench, transistors |
| Peak KVCO,diff against one common turn-on | 0.65 | 0.65 | 0.69 | at most 0.5 (stretch) | vco bench, transistors |
| Trip window over the largest band step | 1.53 | 1.53 | 1.57 | at least 1.25 (plan) | vco bench, transistors |
| Least band overlap over five mismatch samples | 47.75 % (47.75 to 61.43) |  |  | at least 25 % | vco bench, transistors |
| Closed-loop bandwidth over N = 30, 31 and the trip window | 2.67 to 3.14 MHz | 2.93 to 3.39 MHz | 2.58 to 3.08 MHz | 2 to 4 MHz | model bench, model |
| Phase margin, worst over the same cases | 61.1° | 59.9° | 60.1° | at least 50° | model bench, model |
| Integrated jitter, 10 kHz to 30 MHz (estimate) | 184 fs | tt only | tt only | at most 1500 fs at tt | model bench, model |
| Lock losses over the -40 to 125 °C ramp | 0 | 0 | 0 | 0 | model bench, model |
| Relock from standby after 20 °C | 1731 ns | 1878 ns | 1617 ns | at most 2000 ns | model bench, model |
| Pump code chosen | 0 | 0 | 0 |  | loop bench |
| Largest phase error, last ten reference cycles | 4.191 ps | 3.278 ps | 4.795 ps | at most 10 ps | loop bench, run settle: pll_loop on transistors, fitted oscillator and divider |
| Fewest tank cycles in a reference cycle | 30 | 30 | 30 | 30 | loop bench, run count: whole transistor deck, logic in d_cosim |
| Most tank cycles in a reference cycle | 30 | 30 | 30 | 30 | loop bench, run count |
| Correction sign | 1 | 1 | 1 | 1 | loop bench, run count |
| First phase error of the count run | +192 ps | +416 ps | +1 ps |  | loop bench, run count |
| Power, locked, with the converter load | 22.19 mW | 18.65 mW | 25.74 mW | at most 36 mW at tt | loop bench, run count |
| Model against transistors on the phase step | 5.3 % | 3.5 % | 10.5 % | at most 20 % | loop bench, settle run against the model |
| Logic bench failures, reset unknowns | 0, 0 | | | 0, 0 | logic bench (RTL with the loop as a model), Icarus reset test |
| Whole CI wall time | 111 min (6648 s) on 8 cores, every bench run at once | | | aim 30 to 35 min, limit 120 min | .ci/run on a clean clone of 0fc2cd9 |

ngspice CPU and wall time of each bench run in that CI run, with every run started at once on the 8 cores (the logic bench's CPU is Verilator, its own bench and Icarus). The vco runs have since been moved to niceness 10, so that the loop and model chains take the cores first, and that has not yet been timed in a whole CI run.

| Bench run | CPU and wall |
|---|---|
| logic/tt | verilator 30.7 s, logic_bench 2.1 s, iverilog 0.0 s, vvp 1.8 s, wall 113 s |
| loop/ff_cold | ngspice 5066.0 s, wall 6477 s |
| loop/ss_hot | ngspice 4732.5 s, wall 6099 s |
| loop/tt | ngspice 4240.9 s, wall 5553 s |
| model/ff_cold | ngspice 2370.6 s, wall 4852 s |
| model/ss_hot | ngspice 1851.1 s, wall 4163 s |
| model/tt | ngspice 1998.4 s, wall 4442 s |
| vco/ff_cold | ngspice 2426.6 s, wall 4939 s |
| vco/ff_cold_temp_-40 | ngspice 2450.5 s, wall 4938 s |
| vco/ff_cold_temp_125 | ngspice 1341.4 s, wall 3338 s |
| vco/ss_hot | ngspice 2044.7 s, wall 4473 s |
| vco/ss_hot_temp_-40 | ngspice 1078.3 s, wall 2855 s |
| vco/ss_hot_temp_125 | ngspice 2034.7 s, wall 4459 s |
| vco/tt | ngspice 1894.7 s, wall 4284 s |
| vco/tt_sample_1 | ngspice 1177.9 s, wall 3040 s |
| vco/tt_sample_2 | ngspice 1203.7 s, wall 3113 s |
| vco/tt_sample_3 | ngspice 1190.1 s, wall 3102 s |
| vco/tt_sample_4 | ngspice 1141.6 s, wall 2983 s |
| vco/tt_sample_5 | ngspice 1189.7 s, wall 3102 s |
| vco/tt_temp_-40 | ngspice 976.9 s, wall 2599 s |
| vco/tt_temp_125 | ngspice 971.9 s, wall 2629 s |

The loop bench measures the lock point of the N = 30 band at the loop's own step, presets vp, vn and the C1 nodes there, and starts with 30 ps of phase error. The whole transistor deck costs about 9 s of CPU a simulated nanosecond, so a 1 µs run would take about 2.5 h a corner. The bench therefore uses the two-run form that the specification allows beyond 30 minutes a corner: a settle run of the length the model gives (0.87 to 1.03 µs), with the reference path, PFD, pump, filter and window on transistors around an oscillator and divider fitted at that corner, and a count run of the whole transistor deck, started in lock, in which the logic (through d_cosim) writes the band, trim and pump codes, raises the enables and requests the release, and which counts ten reference cycles from that request. The pump code is chosen from the gain over the trip window and the charge gain measured at the corner.

## Use

```
make loop CORNER=ss_hot     # closed loop on transistors at one corner
make kvco CORNER=ff_cold BAND=64   # KVCO,diff and KVCO,CM at one band
make model CORNER=tt        # phase-domain model from the block runs, with the noise budget
make logic                  # logic bench with the loop model, and the reset test in Icarus
make drift CORNER=tt        # the -40 to 125 °C ramp from the model bench's block figures
make test                   # unit tests of the measurements, fits and model
```

`make logic-cosim` runs the logic through d_cosim in a small ngspice deck, `make behavioural` the behavioural loop, and `make signoff` the whole sign-off.

The project needs `signoff`, the sign-off tool installed on the design machines, which runs the benches over corners and mismatch samples and judges each figure against the specification's limits (signoff/pll.limits.toml and signoff/tank_array.limits.toml, locked copies). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of what is not met or not built yet, which CI prints. CI (.ci/run) runs make test and then `signoff run` on each configuration in signoff/.

The tools used are ngspice 45, Tcl 8.6, Python 3.11 with NumPy, SciPy, pytest and matplotlib (requirements.txt), Verilator 5 and Icarus Verilog for the logic, and the IHP SG13G2 PDK under PDK_ROOT.
