reference buffer with the pfd and logic clock loads
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/refbuf.spice
.include ../circuits/pfd.spice
.temp 27
.param vdd=1.2
.param period=4.069e-9
.option method=trap

vsup vdd 0 {vdd}
vsrc src 0 pulse(-0.4 0.4 0 100p 100p {period/2-100p} {period})
rsrc src refin 50
cpad refin 0 0.3f
ven en 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vrun run 0 pwl(0 0 30.3n 0 30.4n {vdd})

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
tran 4p 62n
let vh = v(vdd)[0]/2
meas tran ref_delay trig v(refin) val=0 rise=1 td=20n targ v(ref) val=$&vh rise=1 td=20n
meas tran ref_high trig v(ref) val=$&vh rise=1 td=20n targ v(ref) val=$&vh fall=1 td=20.5n
meas tran ref_period trig v(ref) val=$&vh rise=1 td=20n targ v(ref) val=$&vh rise=2 td=20n
meas tran clk_period trig v(clk) val=$&vh rise=1 td=20n targ v(clk) val=$&vh rise=2 td=20n
meas tran clk_high trig v(clk) val=$&vh rise=1 td=20n targ v(clk) val=$&vh fall=1 td=20n
meas tran ref_fall_t when v(ref)=$&vh fall=1 td=24n
meas tran clk_edge_t when v(clk)=$&vh cross=1 from=$&ref_fall_t
meas tran run_t when v(run)=$&vh rise=1
meas tran ref_rise_t when v(ref)=$&vh rise=1 from=$&run_t
meas tran rstb_t when v(rstb)=$&vh rise=1
meas tran supply_avg avg i(vsup) from=20n to=28.138n
meas tran ref_standby max v(ref) from=41n to=62n
meas tran clk_standby_period trig v(clk) val=$&vh rise=1 td=42n targ v(clk) val=$&vh rise=2 td=42n
let ref_duty = ref_high/ref_period
let clk_duty = clk_high/clk_period
let clk_lag_ps = (clk_edge_t - ref_fall_t)*1e12
let rstb_lag_ps = (rstb_t - ref_rise_t)*1e12
let ref_delay_ps = ref_delay*1e12
let power_uw = -supply_avg*v(vdd)[0]*1e6
print ref_delay_ps ref_duty ref_period clk_period clk_duty clk_lag_ps rstb_lag_ps power_uw ref_standby clk_standby_period
.endc
.end
