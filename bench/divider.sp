divider: prescaler and counter from a tank-like source, N from feedback edge times
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/prescaler.spice
.include ../circuits/counter.spice

.param vdd=1.2 f=7.37g amp=0.4 n31=0 trel=3.02n ib=20u
.temp 27

* supplies, kept apart to read each block's power
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddx vddx 0 {vdd}

* tank: differential sine through its source impedance, 60 um of wire to the prescaler
vtp tp 0 sin({vdd/2} {amp} {f} 0 0 0)
vtn tn 0 sin({vdd/2} {amp} {f} 0 0 180)
rtp tp inp 280
rtn tn inn 280
cwinp inp 0 12f
cwinn inn 0 12f

* bias block output and controls
* ib follows the constant-gm reference: 23.8u at ss_hot, 18.1u at ff_cold
iib vddx ibias {ib}
ven en 0 {vdd}
vp0 p0 0 {n31*vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vp3 p3 0 {vdd}

* release flop output: a real cmos edge
vrel rel 0 pwl(0 0 {trel} 0 {trel+40p} {vdd})
xr1p relb rel vddx vddx sg13_lv_pmos w=1u l=0.13u ng=1
xr1n relb rel 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xr2p rstb relb vddx vddx sg13_lv_pmos w=2u l=0.13u ng=1
xr2n rstb relb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xpre inp inn p0 modin modout ck en ibias vddp 0 prescaler
xcnt ck p1 p2 p3 modin fb rstb vddc 0 counter
cwck ck 0 2f
cwmodin modin 0 2f
cmodout modout 0 2f
cfb fb 0 10f

* The tail-free latches leave the operating point hard to find at some corners with p0
* low. A 1 gohm shunt on every node (1 na/v) lets it converge and moves no figure by 0.1 %.
.option method=trap rshunt=1e9
.tran {1/(50*f)} 32n 0 {1/(50*f)}

.control
run
let half = v(vddx)[0]/2
let vtank = v(tp)-v(tn)
let t_a = -1
let t_b = -1
meas tran t_a when vtank=0 rise=20
meas tran t_b when vtank=0 rise=120
let t_tank = (t_b-t_a)/100

let t_rel = -1
meas tran t_rel when v(rstb)=half rise=1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let r5 = -1
let r6 = -1
meas tran r1 when v(fb)=half rise=1 td=t_rel
meas tran r2 when v(fb)=half rise=2 td=t_rel
meas tran r3 when v(fb)=half rise=3 td=t_rel
meas tran r4 when v(fb)=half rise=4 td=t_rel
meas tran r5 when v(fb)=half rise=5 td=t_rel
meas tran r6 when v(fb)=half rise=6 td=t_rel
let d3 = -1
meas tran d3 when v(fb)=half fall=1 td=r3
let tr_a = -1
let tr_b = -1
let tf_a = -1
let tf_b = -1
meas tran tr_a when v(fb)=0.1*v(vddx)[0] rise=1 td=r3-100p
meas tran tr_b when v(fb)=0.9*v(vddx)[0] rise=1 td=r3-100p
meas tran tf_a when v(fb)=0.9*v(vddx)[0] fall=1 td=r3
meas tran tf_b when v(fb)=0.1*v(vddx)[0] fall=1 td=r3
let i_pre = 0
let i_cnt = 0
meas tran i_pre avg i(vddp) from=r2 to=r6
meas tran i_cnt avg i(vddc) from=r2 to=r6

let valid = (t_a gt 0) and (t_b gt 0) and (t_rel gt 0) and (r1 gt 0) and (r2 gt 0) and (r3 gt 0) and (r4 gt 0) and (r5 gt 0) and (r6 gt 0) and (d3 gt 0) and (tr_b gt 0) and (tf_b gt 0) and (i_pre lt 0) and (i_cnt lt 0)
if valid
  let n_1 = (r2-r1)/t_tank
  let n_2 = (r3-r2)/t_tank
  let n_3 = (r4-r3)/t_tank
  let n_4 = (r5-r4)/t_tank
  let n_5 = (r6-r5)/t_tank
  let f_tank_ghz = 1e-9/t_tank
  let latency = r1-t_rel
  let latency_cycles = latency/t_tank
  let latency_ps = latency*1e12
  let duty = (d3-r3)/(r4-r3)
  let rise_ps = (tr_b-tr_a)*1e12
  let fall_ps = (tf_b-tf_a)*1e12
  let p_prescaler_mw = -i_pre*v(vddp)[0]*1e3
  let p_counter_mw = -i_cnt*v(vddc)[0]*1e3
  echo "f_tank_ghz = $&f_tank_ghz"
  echo "n_1 = $&n_1"
  echo "n_2 = $&n_2"
  echo "n_3 = $&n_3"
  echo "n_4 = $&n_4"
  echo "n_5 = $&n_5"
  echo "latency_cycles = $&latency_cycles"
  echo "latency_ps = $&latency_ps"
  echo "fb_duty = $&duty"
  echo "fb_rise_ps = $&rise_ps"
  echo "fb_fall_ps = $&fall_ps"
  echo "p_prescaler_mw = $&p_prescaler_mw"
  echo "p_counter_mw = $&p_counter_mw"
else
  echo "divider_measure_failed = 1"
end
.endc
.end
