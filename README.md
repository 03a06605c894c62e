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
| filter | circuits/filter.spice | 23 kΩ, 15 pF and 0.95 pF on each control line |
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

Schematic figures at tt (1.20 V, 27 °C) from the CI run of `signoff run signoff/pll.toml` on this revision (.ci/run on a clean clone), with the bench run that made each. Nothing has been extracted or drawn yet. Figures at the other corners, and the rows that are not met, stand in signoff/pending and in the sign-off report that CI prints.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Output range around 7.3728 GHz | 7.130 to 7.849 GHz | 7.32 to 7.68 GHz | vco bench, transistors |
| Least band overlap | 54.6 % | at least 25 % | vco bench, transistors |
| Largest band step, 7.2 to 7.8 GHz | 14.3 MHz | at most 20 MHz | vco bench, transistors |
| KVCO,diff mean over the central 60 % | 32.9 MHz/V | | vco bench, transistors |
| KVCO,diff deviation after trim, 27 / -40 / 125 °C | 13.4 / 15.1 / 6.6 % | at most 30 % | vco bench, transistors, trim held from 27 °C |
| KVCO,CM against KVCO,diff | 34 % | at most 20 % (stretch) | vco bench, transistors |
| Peak KVCO,diff against one common turn-on | 0.66 | at most 0.5 (stretch) | vco bench, transistors |
| Least band overlap over five mismatch samples | 51.74 % (51.74 to 53.51) | at least 25 % | vco bench, transistors |
| Largest phase error, last ten reference cycles | 9.257 ps | at most 10 ps | loop bench, run settle: pll_loop on transistors, fitted oscillator and divider |
| Tank cycles per reference cycle | 30 in each of ten | 30 | loop bench, run count: whole transistor deck |
| Power, locked, with the converter load | 24.23 mW | at most 36 mW | loop bench, run count: whole transistor deck |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | logic bench (RTL with the loop as a model), Icarus reset test |
| Start frequency error at the preset | 1.59 MHz | | loop bench, run count: whole transistor deck |
| CPU of one loop bench run | 36 min (2153 s) | | loop bench at tt |
| Whole CI wall time | 50 min (2978 s) on 8 cores | aim 30 to 35 min, limit 120 min | .ci/run on a clean clone |

ngspice CPU of each bench run in that CI run (the logic bench's is Verilator, its own bench and Icarus):

| Bench run | CPU (s) |
|---|---|
| vco at tt, ff_cold | 680, 757 (ss_hot stops in its trim fit) |
| vco at the temperature ends, tt -40 / 125 °C, ff_cold -40 / 125 °C | 742 / 785, 804 / 909 |
| vco, five mismatch samples at tt | 623 to 650 each |
| loop at tt | 2153 (ss_hot and ff_cold stop before the settle run) |
| logic, and its planted fault | 31, 30 |

The loop bench measures the lock point of the N = 30 band at the loop's own step, presets vp, vn and the C1 nodes there, and starts with 30 ps of phase error. The whole transistor deck costs about 16 s of CPU a nanosecond, so an 800 ns run would take 3.5 h a corner. The bench therefore uses the two-run form that the specification allows beyond 30 minutes a corner: an 800 ns settling run with the reference path, PFD, pump, filter and window on transistors around an oscillator and divider fitted at that corner, and ten reference cycles of the whole transistor deck started in lock, which show the count and the sign of the correction. The phase-domain model, the logic, the pump bench and the layout are not built yet, so the bandwidth, phase margin, jitter, spur, drift and relock rows are open.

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
