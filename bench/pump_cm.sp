pump common mode in lock, after a 100 mV step, and the cmfb's range against the switching loss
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
.param offset=-3.1e-12 ; static offset at the centre at tt, bench/pfd_pump.sp
.param vdset=-0.41
.param cmset=0
.param run=1
.param rforce=1e12
.param code=3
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

* last stages of the counter, from the flop output through the two fb inverters, so fb follows the falling edge of fbs
.subckt fbstage in out vdd vss
xa1 m2 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2 m2 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 fbn m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2 fbn m2 vss vss sg13_lv_nmos w=1u l=0.13u
xc1 out fbn vdd vdd sg13_lv_pmos w=4u l=0.13u
xc2 out fbn vss vss sg13_lv_nmos w=2u l=0.13u
cwm2 m2 vss 2f
.ends fbstage

vsup vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vbsup vbdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vfbs fbs 0 pulse({vdd} 0 {period/2+offset} 50p 50p {period/2-50p} {period})
xrs refs ref vdrv 0 refstage
xfs fbs fb vdrv 0 fbstage
* pfd in reset through the operating point, as in bench/pfd_pump.sp
vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd*run})
ven en 0 {vdd}
vpre preset 0 0
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vp vn c1p c1n vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
xfilter vp vn c1p c1n 0 filter

* forcing sources for the range and the loss, open (1e12) in the hold and step runs
rfp vp fvp {rforce}
rfn vn fvn {rforce}
vfp fvp 0 {vcm+vdset/2+cmset}
vfn fvn 0 {vcm-vdset/2+cmset}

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

.ic v(vp)={vcm+vdset/2+cmset} v(c1p)={vcm+vdset/2+cmset}
+ v(vn)={vcm-vdset/2+cmset} v(c1n)={vcm-vdset/2+cmset}

* The common mode is read once a reference period, half a period from the ref edge, where
* neither line carries a pulse.
* The c1 nodes start at their lines' level, while in lock the cmfb's current holds them about
* 60 mV above. The hold therefore also gives its worst error from 500 ns on, after that charging.
.control
let failures = 0
setplot const
let tolerance = 0.015
let results = vector(8)

* cmfb range, pfd in reset and the lines forced 100 mV below and above vcm
alterparam rforce = 1
alterparam run = 0
let k = 0
foreach shift -0.1 0.1
  alterparam cmset = $shift
  reset
  op
  let const.results[const.k] = i(vfp)
  let const.results[const.k + 1] = i(vfn)
  let const.k = const.k + 2
end
setplot const
let range_vp_ua = (results[0] - results[2])*1e6
let range_vn_ua = (results[1] - results[3])*1e6
if range_vp_ua <= 0 or range_vn_ua <= 0
  let failures = failures + 1
end

* switching loss, pfd running against pfd in reset, lines forced at vcm
alterparam cmset = 0
let k = 4
foreach state 1 0
  alterparam run = $state
  reset
  tran 10p 42n
  meas tran ip avg i(vfp) from=20.345n to=40.69n
  meas tran in avg i(vfn) from=20.345n to=40.69n
  let const.results[const.k] = ip
  let const.results[const.k + 1] = in
  let const.k = const.k + 2
end
setplot const
let loss_vp_ua = (results[6] - results[4])*1e6
let loss_vn_ua = (results[7] - results[5])*1e6
if abs(loss_vp_ua) < 0.01 or abs(loss_vn_ua) < 0.01
  let failures = failures + 1
end
let range_over_loss_vp = range_vp_ua/abs(loss_vp_ua)
let range_over_loss_vn = range_vn_ua/abs(loss_vn_ua)
echo "cmfb_range_vp_ua = $&range_vp_ua"
echo "cmfb_range_vn_ua = $&range_vn_ua"
echo "switching_loss_vp_ua = $&loss_vp_ua"
echo "switching_loss_vn_ua = $&loss_vn_ua"
echo "cmfb_range_over_loss_vp = $&range_over_loss_vp"
echo "cmfb_range_over_loss_vn = $&range_over_loss_vn"

* hold over 5 us and the two steps, lines on the filter
alterparam rforce = 1e12
alterparam run = 1
setplot const
let worst = vector(3)
let worst_late = vector(3)
let settle = vector(3)
let last = vector(3)
let j = 0
foreach shift 0 0.1 -0.1
  alterparam cmset = $shift
  reset
  save vp vn vcm
  if $shift = 0
    tran 10p 5u
  else
    tran 10p 1u
  end
  let stop = time[length(time) - 1]
  let vcm_mean = mean(v(vcm))
  let err_max = 0
  let err_min = 0
  let late_max = 0
  let late_min = 0
  let out_at = 0
  let n = 1
  let tsample = n*4.069e-9
  let i = 0
  let count = length(time)
  while tsample < stop
    while time[i] < tsample
      let i = i + 1
    end
    let cm_err = (v(vp)[i] + v(vn)[i])/2 - vcm_mean
    if n > 1
      if cm_err > err_max
        let err_max = cm_err
      end
      if cm_err < err_min
        let err_min = cm_err
      end
    end
    if tsample > 500e-9
      if cm_err > late_max
        let late_max = cm_err
      end
      if cm_err < late_min
        let late_min = cm_err
      end
    end
    if abs(cm_err) > const.tolerance
      let out_at = tsample
    end
    let n = n + 1
    let tsample = n*4.069e-9
  end
  if n < 20
    let const.failures = const.failures + 1
  end
  if abs(err_min) > abs(err_max)
    let const.worst[const.j] = err_min
  else
    let const.worst[const.j] = err_max
  end
  if abs(late_min) > abs(late_max)
    let const.worst_late[const.j] = late_min
  else
    let const.worst_late[const.j] = late_max
  end
  let const.settle[const.j] = out_at
  let const.last[const.j] = cm_err
  let const.j = const.j + 1
end
setplot const
let hold_worst_mv = worst[0]*1e3
let hold_last_mv = last[0]*1e3
let hold_late_mv = worst_late[0]*1e3
let hold_out_ns = settle[0]*1e9
let step_up_settle_ns = settle[1]*1e9
let step_up_last_mv = last[1]*1e3
let step_down_settle_ns = settle[2]*1e9
let step_down_last_mv = last[2]*1e3
echo "cm_hold_worst_mv = $&hold_worst_mv"
echo "cm_hold_end_mv = $&hold_last_mv"
echo "cm_hold_worst_from_500ns_mv = $&hold_late_mv"
echo "cm_hold_last_out_ns = $&hold_out_ns"
echo "cm_step_up_last_out_ns = $&step_up_settle_ns"
echo "cm_step_up_end_mv = $&step_up_last_mv"
echo "cm_step_down_last_out_ns = $&step_down_settle_ns"
echo "cm_step_down_end_mv = $&step_down_last_mv"
echo "measure_failures = $&failures"
.endc
.end
