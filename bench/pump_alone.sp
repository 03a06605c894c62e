pump alone with fb slightly early, line and servo swing over 400 ns
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/pfd.spice
.include ../circuits/pump.spice
.include ../circuits/filter.spice
.include ../circuits/bias.spice
.temp 27
.param vdd=1.2
.param vcm={0.47*vdd}
.param period=4.069e-9
.param offset=-10p
.param vdset=-0.41
.param code=0
.param running=1
.param kick=0
.option method=trap

* last stages of refbuf, from rinb through the nand with en to the 8u/4u driver
.subckt refstage in out vdd vss
xa1 rinb in vdd vdd sg13_lv_pmos w=3u l=0.13u
xa2 rinb in vss vss sg13_lv_nmos w=1.5u l=0.13u
xb1 rint rinb vdd vdd sg13_lv_pmos w=6u l=0.13u
xb2 rint rinb vss vss sg13_lv_nmos w=3u l=0.13u
xc1 refn rint vdd vdd sg13_lv_pmos w=4u l=0.13u
xc2 refn vdd vdd vdd sg13_lv_pmos w=4u l=0.13u
xc3 refn rint rs vss sg13_lv_nmos w=4u l=0.13u
xc4 rs vdd vss vss sg13_lv_nmos w=4u l=0.13u
xd1 out refn vdd vdd sg13_lv_pmos w=8u l=0.13u
xd2 out refn vss vss sg13_lv_nmos w=4u l=0.13u
cwrinb rinb vss 4f
cwrint rint vss 6f
.ends refstage

* last stages of the counter, fb follows the falling edge of fbs
.subckt fbstage in out vdd vss
xa1 m2 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2 m2 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 fbn m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2 fbn m2 vss vss sg13_lv_nmos w=1u l=0.13u
xc1 out fbn vdd vdd sg13_lv_pmos w=4u l=0.13u
xc2 out fbn vss vss sg13_lv_nmos w=2u l=0.13u
cwm2 m2 vss 2f
.ends fbstage

* logic output, a flop's inverter and a 4u/2u buffer
.subckt logicstage in out vdd vss
xa1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xb2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends logicstage

vsup vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vbsup vbdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vfbs fbs 0 pulse({vdd} 0 {period/2+offset} 50p 50p {period/2-50p} {period})
xrs refs ref vdrv 0 refstage
xfs fbs fb vdrv 0 fbstage
vrstb rstb 0 {vdd*running}

ven ens 0 {vdd}
vpre pres 0 0
xen ens en vdrv 0 logicstage
xpre pres preset vdrv 0 logicstage
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pvp pvn c1p c1n vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
vmp pvp vp 0
vmn pvn vn 0
xfilter vp vn c1p c1n 0 filter

* kick of 2 ns into both dummy nodes
ikickn 0 xpump.dnd pulse(0 {kick} 100n 50p 50p 2n 1)
ikickp 0 xpump.dp pulse(0 {kick} 100n 50p 50p 2n 1)

* wire loads as in pll_loop
cwref ref 0 2f
cwfb fb 0 10f
cwup up 0 2f
cwupb upb 0 2f
cwdn dn 0 2f
cwdnb dnb 0 2f
cwvp vp 0 24f
cwvn vn 0 24f
cwvcm vcm 0 2f
cwibp ib_pump 0 2f
cwen en 0 4f
cwpre preset 0 4f

.ic v(vp)={vcm+vdset/2} v(c1p)={vcm+vdset/2}
+ v(vn)={vcm-vdset/2} v(c1n)={vcm-vdset/2}

.control
let failures = 0
tran 10p 400n
let vh = v(vdd)[0]/2

* line voltages sampled 0.5 ns before each fb edge from 120 ns on, less a straight line
let tfirst = -1
meas tran tfirst when v(fb)=$&vh rise=1 td=120n
if tfirst < 0
  let failures = failures + 1
end
setplot const
let cycles = 64
let sp = vector(cycles)
let sn = vector(cycles)
let st = vector(cycles)
setplot tran1
let k = 0
while k < const.cycles
  let t0 = tfirst - 0.5e-9 + k*4.069e-9
  meas tran xp find v(vp) at=$&t0
  meas tran xn find v(vn) at=$&t0
  let const.sp[k] = xp
  let const.sn[k] = xn
  let const.st[k] = t0
  let k = k + 1
end
setplot const
let tm = mean(st)
let pm = mean(sp)
let nm = mean(sn)
let sxx = mean((st - tm)^2)
let rp = sp - pm - mean((st - tm)*(sp - pm))/sxx*(st - tm)
let rn = sn - nm - mean((st - tm)*(sn - nm))/sxx*(st - tm)
let vp_swing_mv = (vecmax(rp) - vecmin(rp))*1e3
let vn_swing_mv = (vecmax(rn) - vecmin(rn))*1e3
let cm_end_mv = ((sp[cycles-1] + sn[cycles-1])/2 - tran1.v(vcm)[length(tran1.v(vcm))-1])*1e3
let vd_end = sp[cycles-1] - sn[cycles-1]
echo "vp_swing_mv = $&vp_swing_mv"
echo "vn_swing_mv = $&vn_swing_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "vd_end = $&vd_end"

* kick into the dummy nodes of the idle pump, pfd in reset
* The lines are free and drift with the common mode, so the servo error is read as each
* dummy node less its line.
alterparam running = 0
alterparam kick = 5e-6
reset
tran 10p 400n
let en_err = v(xpump.dnd) - v(vn)
let ep_err = v(xpump.dp) - v(vp)
meas tran dnd_before avg en_err from=90n to=100n
meas tran dp_before avg ep_err from=90n to=100n
meas tran dnd_peak max en_err from=100n to=110n
meas tran dp_peak max ep_err from=100n to=110n
meas tran dnd_late pp en_err from=300n to=400n
meas tran dp_late pp ep_err from=300n to=400n
let dnd_kick_mv = (dnd_peak - dnd_before)*1e3
let dp_kick_mv = (dp_peak - dp_before)*1e3
let late_mv = max(dnd_late, dp_late)*1e3
let off = (abs(en_err - dnd_before) gt 0.5e-3) + (abs(ep_err - dp_before) gt 0.5e-3)
let kick_settle_ns = (vecmax(time*(off gt 0)) - 100e-9)*1e9
if dnd_kick_mv < 0.5 or dp_kick_mv < 0.5
  let const.failures = const.failures + 1
end
echo "kick_dnd_mv = $&dnd_kick_mv"
echo "kick_dp_mv = $&dp_kick_mv"
if kick_settle_ns > 295
  echo "kick_settle_ns_over = $&kick_settle_ns"
else
  echo "kick_settle_ns = $&kick_settle_ns"
end
echo "kick_late_pp_mv = $&late_mv"
setplot const
echo "measure_failures = $&failures"
.endc
.end
