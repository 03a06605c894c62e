reference buffer with the pfd and logic clock loads
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/refbuf.spice
.include ../circuits/pfd.spice
.temp 27
.param vdd=1.2
.param period=4.069e-9
.csparam period={period}
.option method=trap

* The source starts at its low level, so the coupling cap starts 0.4 v off its running charge.
vsup vdd 0 {vdd}
vsrc src 0 pulse(-0.4 0.4 0 100p 100p {period/2-100p} {period})
rsrc src refin 50
cpad refin 0 0.3f
ven en 0 pwl(0 {vdd} 95n {vdd} 95.1n 0)
vrun run 0 pwl(0 0 75.3n 0 75.4n {vdd})

xrefbuf refin ref clk en run rstb vdd 0 refbuf
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
vfb fb 0 0

* logic clock input, logic and counter reset inputs, wire loads
clogic clk 0 10f
cref ref 0 10f
cwref ref 0 2f
cwclk clk 0 2f
crstb rstb 0 5f
cwrstb rstb 0 2f

.control
* 2 ps steps, since the settling is read to 0.1 ps on the ref edges
tran 1p 115n 0 2p
let vh = v(vdd)[0]/2
let failures = 0

* ref edges from a cold start, past the release request at 75.3 ns
let edges = vector(23)
let k = 0
while k < 23
  let t_e = -1
  let kk = k + 1
  meas tran t_e when v(ref)=$&vh rise=$&kk
  if t_e lt 0
    let failures = failures + 1
  end
  let edges[k] = t_e
  let k = k + 1
end

* Periods two apart are compared, because clk loads the first stages differently on alternate
* cycles. The first edge follows the operating point and is left out, as in the loop bench.
let drifts = vector(19)
let settle = -1
let k = 1
while k < 20
  let drift = abs((edges[k+3] - edges[k+2]) - (edges[k+1] - edges[k]))/2
  let drifts[k-1] = drift
  if drift gt 0.1p
    let settle = edges[k+3]
  end
  let k = k + 1
end
if (settle lt 0) or (settle ge edges[22])
  let failures = failures + 1
end
let ref_settle_ns = settle*1e9

* drift within three periods of 60 ns and of the release request, as the loop bench reads it
let drift_60 = 0
let drift_76 = 0
let k = 1
while k < 20
  let drift = drifts[k-1]
  if (edges[k] ge 60n - 3*period) and (edges[k+3] le 60n + 3*period) and (drift gt drift_60)
    let drift_60 = drift
  end
  if (edges[k] ge 75.3n - 3*period) and (edges[k+3] le 75.3n + 3*period) and (drift gt drift_76)
    let drift_76 = drift
  end
  let k = k + 1
end
let ref_drift_60ns_ps = drift_60*1e12
let ref_drift_release_ps = drift_76*1e12
let alternation_ps = ((edges[14] - edges[13]) - (edges[13] - edges[12]))/2*1e12

meas tran ref_delay trig v(refin) val=0 rise=1 td=60n targ v(ref) val=$&vh rise=1 td=60n
meas tran ref_high trig v(ref) val=$&vh rise=1 td=60n targ v(ref) val=$&vh fall=1 td=60.5n
meas tran ref_period trig v(ref) val=$&vh rise=1 td=60n targ v(ref) val=$&vh rise=2 td=60n
meas tran clk_period trig v(clk) val=$&vh rise=1 td=60n targ v(clk) val=$&vh rise=2 td=60n
meas tran clk_rise_t when v(clk)=$&vh rise=1 td=60n
meas tran clk_fall_t when v(clk)=$&vh fall=1 from=$&clk_rise_t
let clk_high = clk_fall_t - clk_rise_t
meas tran ref_fall_t when v(ref)=$&vh fall=1 td=64n
meas tran clk_edge_t when v(clk)=$&vh cross=1 from=$&ref_fall_t
meas tran run_t when v(run)=$&vh rise=1
meas tran ref_rise_t when v(ref)=$&vh rise=1 from=$&run_t
meas tran rstb_t when v(rstb)=$&vh rise=1 from=$&run_t
meas tran supply_avg avg i(vsup) from=60n to=68.138n
meas tran ref_standby max v(ref) from=96n to=115n
meas tran clk_standby_period trig v(clk) val=$&vh rise=1 td=97n targ v(clk) val=$&vh rise=2 td=97n
let ref_duty = ref_high/ref_period
let clk_duty = clk_high/clk_period
let clk_lag_ps = (clk_edge_t - ref_fall_t)*1e12
let rstb_lag_ps = (rstb_t - ref_rise_t)*1e12
let ref_delay_ps = ref_delay*1e12
let power_uw = -supply_avg*v(vdd)[0]*1e6
let ref_period_alternation_ps = alternation_ps
if failures = 0
  print ref_settle_ns ref_period_alternation_ps ref_drift_60ns_ps ref_drift_release_ps
end
echo "measure_failures = $&failures"
print ref_delay_ps ref_duty ref_period clk_period clk_duty clk_lag_ps rstb_lag_ps power_uw ref_standby clk_standby_period
.endc
.end
