pump start with en raised a lead before the pfd is released and the preset opens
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
.param offset=-1n
.param vdset=-0.41
.param code=3
.param lead=20n
.param early=0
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

* The pfd is released 0.5 ns after a ref edge, as refbuf's flop releases it on that edge, and
* the preset opens on the clk edge 1.5 periods later. en rises the lead before the release, or
* is high from the start in the reference run (early = 1).
.param slot={floor((lead+3n)/period)+1}
.param trelease={(slot+0.5)*period+0.5n}
.param topen={(slot+2)*period}
vrstb rstbs 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
xrstb rstbs rstb vdrv 0 logicstage
ven ens 0 pwl(0 {vdd*early} {trelease-lead} {vdd*early} {trelease-lead+50p} {vdd})
vpre pres 0 pwl(0 {vdd} {topen} {vdd} {topen+50p} 0)
xen ens en vdrv 0 logicstage
xpre pres preset vdrv 0 logicstage
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pvp pvn vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
vmp pvp vp 0
vmn pvn vn 0
xfilter vp vn 0 filter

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
cwrstb rstb 0 2f

.ic v(vp)={vcm+vdset/2} v(xfilter.c1p)={vcm+vdset/2}
+ v(vn)={vcm-vdset/2} v(xfilter.c1n)={vcm-vdset/2}

.control
setplot new
setplot const
let failures = 0
let cycles = 14
let period = 4.069e-9
let watch = 500e-9
let charge_runs = 1
compose leads values 350e-9 400e-9
compose tolerance values 20e-3 10e-3 5e-3
let runs = length(leads)
let qref = vector(cycles)
let pref = vector(cycles)
let worst = vector(runs)
let level = vector(4)
let settle = vector(length(tolerance))

* servo levels of a pump that is on, pfd in reset and the preset closed
alterparam early = 1
alterparam lead = 20e-9
reset
op
let gpn_on = v(xpump.gpn)
let gnp_on = v(xpump.gnp)
let dnd_on = v(xpump.dnd)
let dp_on = v(xpump.dp)
let const.level[0] = gpn_on
let const.level[1] = gnp_on
let const.level[2] = dnd_on
let const.level[3] = dp_on
echo "servo levels with en high: gpn $&gpn_on, gnp $&gnp_on, dnd $&dnd_on, dp $&dp_on V"
setplot const

* en rises early in the run and the release stays beyond the watch, so the servos start from the rails
alterparam early = 0
alterparam lead = 2e-6
reset
tran 10p $&const.watch
let vh = v(vdd)[0]/2
let ten = -1
meas tran ten when v(en)=$&vh rise=1
if ten < 0
  let const.failures = const.failures + 1
end
let t = 0
while t < length(const.tolerance)
  let off = abs(v(xpump.gpn) - const.level[0]) gt const.tolerance[t]
  let off = off + (abs(v(xpump.gnp) - const.level[1]) gt const.tolerance[t])
  let off = off + (abs(v(xpump.dnd) - const.level[2]) gt const.tolerance[t])
  let off = off + (abs(v(xpump.dp) - const.level[3]) gt const.tolerance[t])
  let last = vecmax(time * (off gt 0))
  let const.settle[t] = last - ten
  let t = t + 1
end
let mark = 100e-9
while mark < const.watch - ten
  let at = mark + ten
  meas tran gpn_at find v(xpump.gpn) at=$&at
  meas tran gnp_at find v(xpump.gnp) at=$&at
  let mark_ns = mark*1e9
  echo "$&mark_ns ns after en: gpn $&gpn_at, gnp $&gnp_at V"
  let mark = mark + 100e-9
end
setplot const
let settle_ns = settle*1e9
let tolerance_mv = tolerance*1e3
print tolerance_mv settle_ns
let settle_first = settle_ns[0]
if settle[0] >= watch - 5e-9
  echo "servo_settle_ns_over = $&settle_first"
else
  echo "servo_settle_ns = $&settle_first"
end

* the reference run has en high from the start, then each lead in turn
let index = -1
if charge_runs = 0
  let index = runs
end
while const.index < const.runs
  setplot const
  if index < 0
    alterparam early = 1
    alterparam lead = 20e-9
    let lead_now = 20e-9
  else
    alterparam early = 0
    let lead_now = leads[index]
    alterparam lead = $&lead_now
  end
  let tstop = (floor((lead_now + 3e-9)/period) + 18)*period
  reset
  tran 10p $&const.tstop
  let vh = v(vdd)[0]/2
  let topen = -1
  let tfirst = -1
  meas tran topen when v(preset)=$&vh fall=1
  meas tran tfirst when v(fb)=$&vh rise=1 td=$&topen
  if topen < 0 or tfirst < topen
    let const.failures = const.failures + 1
  end
  meas tran gpn_open find v(xpump.gpn) at=$&topen
  meas tran gnp_open find v(xpump.gnp) at=$&topen
  echo "servo outputs at the preset opening: gpn $&gpn_open, gnp $&gnp_open V"
  let largest = 0
  let k = 0
  while k < const.cycles
    let t0 = tfirst - 0.5e-9 + k*const.period
    let t1 = t0 + const.period
    meas tran qn integ i(vmn) from=$&t0 to=$&t1
    meas tran qp integ i(vmp) from=$&t0 to=$&t1
    if const.index < 0
      let const.qref[k] = qn
      let const.pref[k] = qp
    else
      let error = max(abs(qn/const.qref[k] - 1), abs(qp/const.pref[k] - 1))
      if error > largest
        let largest = error
      end
    end
    let k = k + 1
  end
  if const.index >= 0
    let const.worst[const.index] = largest
    let lead_ns = const.lead_now*1e9
    let error_pct = largest*100
    echo "lead $&lead_ns ns: largest charge error of the 14 cycles $&error_pct %"
  else
    let qn_fc = const.qref[0]*1e15
    let qp_fc = const.pref[0]*1e15
    echo "reference first cycle: vn $&qn_fc fC, vp $&qp_fc fC"
    if const.qref[0] < 50e-15 or const.pref[0] > -50e-15
      let const.failures = const.failures + 1
    end
  end
  let const.index = const.index + 1
end
setplot const

* least lead of the list from which every longer lead keeps every cycle within 10 %
if charge_runs > 0
  let least = -1
  let index = runs - 1
  while index >= 0
    if worst[index] > 0.1
      break
    end
    let least = leads[index]*1e9
    let index = index - 1
  end
  echo "pump_lead_ns = $&least"
end
echo "measure_failures = $&failures"
.endc
.end
