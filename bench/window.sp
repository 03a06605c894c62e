tracking-window comparators on a slow differential ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/window.spice
.include ../circuits/filter.spice
.temp 27
.param vdd=1.2
.param cmoff=0
.param vcm={0.47*vdd}
.param clkper=8.138e-9
.option method=trap

.subckt driver in out vdd vss
xd1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xd3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xd4 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends driver

vsup vdd 0 {vdd}
vclks clks 0 pulse(0 {vdd} 1n 100p 100p {clkper/2-100p} {clkper})
xdrv clks clk vdd 0 driver

* vd = -0.41 v, then -0.9 to 0 and back, at a common mode of vcm + cmoff (vcm as sim::vcm)
vvd vd 0 pwl(0 -0.41 0.3u -0.41 0.31u -0.9 0.4u -0.9 2.4u 0 4.4u -0.9)
bvp sp 0 v={vcm+cmoff}+v(vd)/2
bvn sn 0 v={vcm+cmoff}-v(vd)/2
rsp sp vp 1k
rsn sn vn 1k
xfilter vp vn 0 filter
vip vp wvp 0
vin vn wvn 0
ibias vdd ibias 20u
xwindow wvp wvn clk hi lo ibias vdd 0 window

cwvp wvp 0 2f
cwvn wvn 0 2f
cwclk clk 0 2f
chi hi 0 5f
clo lo 0 5f

.control
tran 100p 4.4u
let vh = v(vdd)[0]/2
let vdiff = v(vp) - v(vn)
meas tran t_hi_on when v(hi)=$&vh rise=1 from=0.4u
meas tran t_lo_off when v(lo)=$&vh fall=1 from=0.4u
meas tran t_hi_off when v(hi)=$&vh fall=1 from=2.4u
meas tran t_lo_on when v(lo)=$&vh rise=1 from=2.4u
meas tran vd_hi_rise find vdiff at=$&t_hi_on
meas tran vd_lo_fall find vdiff at=$&t_lo_off
meas tran vd_hi_fall find vdiff at=$&t_hi_off
meas tran vd_lo_rise find vdiff at=$&t_lo_on
meas tran vp_pin_current avg i(vip) from=97.656n to=292.968n
meas tran vn_pin_current avg i(vin) from=97.656n to=292.968n
meas tran supply_avg avg i(vsup) from=97.656n to=292.968n
meas tran hi_centre find v(hi) at=0.29u
meas tran lo_centre find v(lo) at=0.29u
let power_uw = -supply_avg*v(vdd)[0]*1e6
let vp_pin_na = vp_pin_current*1e9
let vn_pin_na = vn_pin_current*1e9
print vd_hi_rise vd_hi_fall vd_lo_fall vd_lo_rise vp_pin_na vn_pin_na power_uw hi_centre lo_centre

* common mode 30 mV high, rising ramp only
alterparam cmoff = 0.03
reset
tran 100p 2.4u
let vh = v(vdd)[0]/2
let vdiff = v(vp) - v(vn)
meas tran t_hi_on_cm when v(hi)=$&vh rise=1 from=0.4u
meas tran t_lo_off_cm when v(lo)=$&vh fall=1 from=0.4u
meas tran vd_hi_rise_cm30 find vdiff at=$&t_hi_on_cm
meas tran vd_lo_fall_cm30 find vdiff at=$&t_lo_off_cm
print vd_hi_rise_cm30 vd_lo_fall_cm30
.endc
.end
