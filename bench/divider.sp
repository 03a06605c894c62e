divider: prescaler and counter from the tank, release latency over six release phases, N, power
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/prescaler.spice
.include ../circuits/counter.spice

.param vdd=1.2 f=7.37g amp=0.55 n31=0 ib=19.6u
* releases a whole number of tank cycles apart plus a sixth, so the six cover one cycle
.param tt={1/f} t0={24*tt} ton={40*tt} tseg={52*tt}
.temp 27

* supplies, kept apart to read each block's power
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddx vddx 0 {vdd}

* tank at its own amplitude through its source impedance, 60 um of wire to the prescaler
vtp tp 0 sin({vdd/2} {amp} {f} 0 0 0)
vtn tn 0 sin({vdd/2} {amp} {f} 0 0 180)
rtp tp inp 280
rtn tn inn 280
cwinp inp 0 12f
cwinn inn 0 12f

* bias block output and controls
* ib follows the constant-gm reference of the corner
iib vddx ibias {ib}
ven en 0 {vdd}
vp0 p0 0 {n31*vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vp3 p3 0 {vdd}

* release flop output: five short releases, then one long, each a sixth of a tank cycle later
vrel rel 0 pwl(0 0 {t0} 0 {t0+40p} {vdd} {t0+ton} {vdd} {t0+ton+40p} 0
+ {t0+tseg+tt/6} 0 {t0+tseg+tt/6+40p} {vdd} {t0+tseg+tt/6+ton} {vdd} {t0+tseg+tt/6+ton+40p} 0
+ {t0+2*tseg+2*tt/6} 0 {t0+2*tseg+2*tt/6+40p} {vdd} {t0+2*tseg+2*tt/6+ton} {vdd} {t0+2*tseg+2*tt/6+ton+40p} 0
+ {t0+3*tseg+3*tt/6} 0 {t0+3*tseg+3*tt/6+40p} {vdd} {t0+3*tseg+3*tt/6+ton} {vdd} {t0+3*tseg+3*tt/6+ton+40p} 0
+ {t0+4*tseg+4*tt/6} 0 {t0+4*tseg+4*tt/6+40p} {vdd} {t0+4*tseg+4*tt/6+ton} {vdd} {t0+4*tseg+4*tt/6+ton+40p} 0
+ {t0+5*tseg+5*tt/6} 0 {t0+5*tseg+5*tt/6+40p} {vdd})
xr1p relb rel vddx vddx sg13_lv_pmos w=1u l=0.13u ng=1
xr1n relb rel 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p rstb relb vddx vddx sg13_lv_pmos w=2u l=0.13u ng=1
xr2n rstb relb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xpre inp inn p0 modin modout ck en rstb ibias vddp 0 prescaler
xcnt ck p1 p2 p3 modin fb rstb vddc 0 counter
cwck ck 0 2f
cwmodin modin 0 2f
cmodout modout 0 2f
cfb fb 0 10f
cwrstb rstb 0 4f

* The tail-free latches leave the operating point hard to find at some corners with p0
* low. A 1 gohm shunt on every node (1 na/v) lets it converge and moves no figure by 0.1 %.
.option method=trap rshunt=1e9
.tran {tt/50} {t0+5*tseg+5*tt/6+30n} 0 {tt/50}

.control
run
let vs = v(vddx)[0]
let half = vs/2
let failures = 0

* tank period from its zero crossings
let vtank = v(tp) - v(tn)
let t_a = -1
let t_b = -1
meas tran t_a when vtank=0 rise=10
meas tran t_b when vtank=0 rise=110
let t_tank = (t_b - t_a)/100
let omega = 2*pi/t_tank

* release latency, rstb rising to the first rising fb edge
let lat = vector(6)
let k = 0
while k < 6
  let t_r = -1
  let t_e = -1
  let kk = k + 1
  meas tran t_r when v(rstb)=half rise=$&kk
  meas tran t_e when v(fb)=half rise=1 td=t_r
  if (t_r lt 0) or (t_e lt t_r) or (t_e - t_r gt 39*t_tank)
    let failures = failures + 1
  end
  let lat[k] = (t_e - t_r)/t_tank
  let k = k + 1
end
let t_last = t_r

* n over five feedback periods after the last release
let r = vector(6)
let k = 0
while k < 6
  let t_e = -1
  let kk = k + 1
  meas tran t_e when v(fb)=half rise=$&kk td=t_last
  if t_e lt 0
    let failures = failures + 1
  end
  let r[k] = t_e
  let k = k + 1
end
let r2 = r[1]
let r3 = r[2]
let r4 = r[3]
let r6 = r[5]

* fb edge and duty
let d3 = -1
let tr_a = -1
let tr_b = -1
let tf_a = -1
let tf_b = -1
let t_pre = r3 - 100p
meas tran d3 when v(fb)=half fall=1 td=r3
meas tran tr_a when v(fb)=0.1*vs rise=1 td=t_pre
meas tran tr_b when v(fb)=0.9*vs rise=1 td=t_pre
meas tran tf_a when v(fb)=0.9*vs fall=1 td=r3
meas tran tf_b when v(fb)=0.1*vs fall=1 td=r3
if (d3 lt 0) or (tr_b lt 0) or (tf_b lt 0)
  let failures = failures + 1
end

* power over four running feedback periods
let i_pre = 0
let i_cnt = 0
meas tran i_pre avg i(vddp) from=r2 to=r6
meas tran i_cnt avg i(vddc) from=r2 to=r6

* large-signal load on inp, fundamental over 20 running tank cycles
let i_in = (v(tp) - v(inp))/280 - 12f*deriv(v(inp))
let v_c = v(inp)*cos(omega*time)
let v_s = v(inp)*sin(omega*time)
let i_c = i_in*cos(omega*time)
let i_s = i_in*sin(omega*time)
let t_w = r2 + 20*t_tank
meas tran vc integ v_c from=r2 to=t_w
meas tran vsn integ v_s from=r2 to=t_w
meas tran ic integ i_c from=r2 to=t_w
meas tran isn integ i_s from=r2 to=t_w
let den = vc*vc + vsn*vsn
let y_re = (ic*vc + isn*vsn)/den
let y_im = (ic*vsn - isn*vc)/den

* the same while held in reset, before the first release
let t_h0 = 4*t_tank
let t_h1 = 20*t_tank
meas tran vch integ v_c from=t_h0 to=t_h1
meas tran vsh integ v_s from=t_h0 to=t_h1
meas tran ich integ i_c from=t_h0 to=t_h1
meas tran ish integ i_s from=t_h0 to=t_h1
let y_hold = (ich*vsh - ish*vch)/(vch*vch + vsh*vsh)

if failures = 0
  let f_tank_ghz = 1e-9/t_tank
  echo "f_tank_ghz = $&f_tank_ghz"
  let k = 0
  while k < 6
    let x = lat[k]
    echo "latency_cycles_$&k = $&x"
    let k = k + 1
  end
  let lat_mean = mean(lat)
  let lat_spread = vecmax(lat) - vecmin(lat)
  echo "latency_mean_cycles = $&lat_mean"
  echo "latency_spread_cycles = $&lat_spread"
  let k = 1
  while k < 6
    let x = (r[k] - r[k-1])/t_tank
    echo "n_$&k = $&x"
    let k = k + 1
  end
  let duty = (d3 - r3)/(r4 - r3)
  let rise_ps = (tr_b - tr_a)*1e12
  let fall_ps = (tf_b - tf_a)*1e12
  let p_prescaler_mw = -i_pre*vs*1e3
  let p_counter_mw = -i_cnt*vs*1e3
  let load_ff = 1e15*y_im/omega
  let load_kohm = 1e-3/y_re
  echo "fb_duty = $&duty"
  echo "fb_rise_ps = $&rise_ps"
  echo "fb_fall_ps = $&fall_ps"
  echo "p_prescaler_mw = $&p_prescaler_mw"
  echo "p_counter_mw = $&p_counter_mw"
  echo "tank_load_ff = $&load_ff"
  echo "tank_load_kohm = $&load_kohm"
  let load_hold_ff = 1e15*y_hold/omega
  echo "tank_load_reset_ff = $&load_hold_ff"
end
echo "measure_failures = $&failures"
.endc
.end
