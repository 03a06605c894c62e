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
vpsup vdda 0 {vdd}
xpump up upb dn dnb pvp pvn pc1p pc1n vcm ib_pump icp0 icp1 icp2 en preset vdda 0 pump
* meters on the line outputs and on the cmfb outputs into the c1 nodes, added for the charge
vmp pvp vp 0
vmn pvn vn 0
vmcp pc1p c1p 0
vmcn pc1n c1n 0
xfilter vp vn c1p c1n 0 filter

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

.ic v(vp)={vcm+vdset/2} v(c1p)={vcm+vdset/2}
+ v(vn)={vcm-vdset/2} v(c1n)={vcm-vdset/2}

.control
setplot new
setplot const
let failures = 0
let cycles = 14
let period = 4.069e-9
let clk = 2*period
let watch = 500e-9
let settle_run = 1
let qref = vector(cycles)
let pref = vector(cycles)
let level = vector(7)
let standby = vector(7)

* long standby
* The operating point with en low and the preset closed is the state that a standby of any
* length ends in, since every gate that the pump pulls to a rail is there and every floating
* node has reached its leakage balance. Each lead run starts its transient from it.
alterparam early = 0
alterparam lead = 2e-6
reset
op
let standby_supply_ua = -i(vpsup)*1e6
let const.standby[0] = v(xpump.gpn)
let const.standby[1] = v(xpump.gnp)
let const.standby[2] = v(xpump.dnd)
let const.standby[3] = v(xpump.dp)
let const.standby[4] = v(xpump.pref)
let const.standby[5] = v(xpump.gn)
let const.standby[6] = v(xpump.pa)
echo "standby_supply_ua = $&standby_supply_ua"
setplot const
let gpn_level = standby[0]
let gnp_level = standby[1]
let dnd_level = standby[2]
let dp_level = standby[3]
let pref_level = standby[4]
let gn_level = standby[5]
let pa_level = standby[6]
echo "standby levels: gpn $&gpn_level, gnp $&gnp_level, dnd $&dnd_level, dp $&dp_level, pref $&pref_level, gn $&gn_level, pa $&pa_level V"

* levels of a pump that is on, pfd in reset and the preset closed
alterparam early = 1
alterparam lead = 20e-9
reset
op
let const.level[0] = v(xpump.gpn)
let const.level[1] = v(xpump.gnp)
let const.level[2] = v(xpump.dnd)
let const.level[3] = v(xpump.dp)
let const.level[4] = v(xpump.pref)
let const.level[5] = v(xpump.gn)
let const.level[6] = v(xpump.pa)
let on_supply_ua = -i(vpsup)*1e6
echo "on_supply_ua = $&on_supply_ua"
setplot const
let gpn_level = level[0]
let gnp_level = level[1]
let dnd_level = level[2]
let dp_level = level[3]
let pref_level = level[4]
let gn_level = level[5]
let pa_level = level[6]
echo "levels with en high: gpn $&gpn_level, gnp $&gnp_level, dnd $&dnd_level, dp $&dp_level, pref $&pref_level, gn $&gn_level, pa $&pa_level V"

* en rises early and the release stays beyond the watch, so the nodes start from standby
if settle_run > 0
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
  let off = abs(v(xpump.gpn) - const.level[0]) gt 20e-3
  let off = off + (abs(v(xpump.gnp) - const.level[1]) gt 20e-3)
  let off = off + (abs(v(xpump.dnd) - const.level[2]) gt 20e-3)
  let off = off + (abs(v(xpump.dp) - const.level[3]) gt 20e-3)
  let servo_ns = (vecmax(time * (off gt 0)) - ten)*1e9
  let off = abs(v(xpump.pref) - const.level[4]) gt 5e-3
  let off = off + (abs(v(xpump.gn) - const.level[5]) gt 5e-3)
  let off = off + (abs(v(xpump.pa) - const.level[6]) gt 5e-3)
  let chain_ns = (vecmax(time * (off gt 0)) - ten)*1e9
  if servo_ns >= (const.watch - ten)*1e9 - 5
    echo "servo_settle_ns_over = $&servo_ns"
  else
    echo "servo_settle_ns = $&servo_ns"
  end
  echo "chain_settle_ns = $&chain_ns"
  let mark = 10e-9
  while mark < const.watch - ten
    let at = mark + ten
    meas tran gpn_at find v(xpump.gpn) at=$&at
    meas tran gnp_at find v(xpump.gnp) at=$&at
    meas tran pref_at find v(xpump.pref) at=$&at
    meas tran dnd_at find v(xpump.dnd) at=$&at
    let mark_ns = mark*1e9
    echo "$&mark_ns ns after en: gpn $&gpn_at, gnp $&gnp_at, pref $&pref_at, dnd $&dnd_at V"
    if mark < 40e-9
      let mark = mark + 10e-9
    else
      let mark = mark + 100e-9
    end
  end
  setplot const
end

* two runs for each lead in clk cycles
* The reference has en high from the start and the same release slot, so the lines have
* drifted under the preset for the same time. A lead that the run does not show between en
* and the pfd's release is a failure, so a lead that never reached the netlist cannot pass.
foreach lead_cycles 60 4
  setplot const
  let lead_now = $lead_cycles*clk
  * reference with en high from the start and the same release slot
  alterparam early = 1
  alterparam lead = $&lead_now
  let tstop = (floor((lead_now + 3e-9)/period) + 18)*period
  reset
  tran 10p $&tstop
  let vh = v(vdd)[0]/2
  let topen = -1
  let tfirst = -1
  let ivp = i(vmp) + i(vmcp)
  let ivn = i(vmn) + i(vmcn)
  meas tran topen when v(preset)=$&vh fall=1
  meas tran tfirst when v(fb)=$&vh rise=1 td=$&topen
  if topen < 0 or tfirst < topen
    let const.failures = const.failures + 1
  end
  let k = 0
  while k < const.cycles
    let t0 = tfirst - 0.5e-9 + k*const.period
    let t1 = t0 + const.period
    let qn = 0
    let qp = 0
    meas tran qn integ ivn from=$&t0 to=$&t1
    meas tran qp integ ivp from=$&t0 to=$&t1
    if qn = 0 or qp = 0
      let const.failures = const.failures + 1
    end
    let const.qref[k] = qn
    let const.pref[k] = qp
    let k = k + 1
  end
  setplot const
  let qn_fc = qref[0]*1e15
  let qp_fc = pref[0]*1e15
  echo "reference first cycle: vn $&qn_fc fC, vp $&qp_fc fC"
  if qref[0] < 50e-15 or pref[0] > -50e-15
    let failures = failures + 1
  end

  * the same release from the long standby
  alterparam early = 0
  alterparam lead = $&lead_now
  reset
  tran 10p $&tstop
  let vh = v(vdd)[0]/2
  let ten = -1
  let trel = -1
  let topen = -1
  let tfirst = -1
  let ivp = i(vmp) + i(vmcp)
  let ivn = i(vmn) + i(vmcn)
  meas tran ten when v(en)=$&vh rise=1
  meas tran trel when v(rstb)=$&vh rise=1
  meas tran topen when v(preset)=$&vh fall=1
  meas tran tfirst when v(fb)=$&vh rise=1 td=$&topen
  if ten < 0 or trel < 0 or topen < 0 or tfirst < topen
    let const.failures = const.failures + 1
  end
  let lead_ns = (trel - ten)*1e9
  if abs(trel - ten - const.lead_now) > 1e-9
    echo "lead of $lead_cycles cycles not applied: en to release $&lead_ns ns"
    let const.failures = const.failures + 1
  end
  meas tran gpn_open find v(xpump.gpn) at=$&topen
  meas tran gnp_open find v(xpump.gnp) at=$&topen
  echo "lead $lead_cycles cycles, $&lead_ns ns from en to release; at the preset opening gpn $&gpn_open, gnp $&gnp_open V"
  let rn = vector(const.cycles)
  let rp = vector(const.cycles)
  let k = 0
  while k < const.cycles
    let t0 = tfirst - 0.5e-9 + k*const.period
    let t1 = t0 + const.period
    let qn = 0
    let qp = 0
    meas tran qn integ ivn from=$&t0 to=$&t1
    meas tran qp integ ivp from=$&t0 to=$&t1
    if qn = 0 or qp = 0
      let const.failures = const.failures + 1
    end
    let rn[k] = qn/const.qref[k]
    let rp[k] = qp/const.pref[k]
    let k = k + 1
  end
  let first_vn = rn[0]
  let first_vp = rp[0]
  let error_n = abs(rn - 1)
  let error_p = abs(rp - 1)
  let worst_n = error_n eq vecmax(error_n)
  let worst_p = error_p eq vecmax(error_p)
  let worst_vn = (vecmax(rn*worst_n) + vecmin(rn*worst_n))/(mean(worst_n)*length(worst_n))
  let worst_vp = (vecmax(rp*worst_p) + vecmin(rp*worst_p))/(mean(worst_p)*length(worst_p))
  let beyond = mean(((error_n gt 0.05) + (error_p gt 0.05)) gt 0)*length(error_n)
  echo "lead_$lead_cycles first cycle ratio: vn $&first_vn, vp $&first_vp"
  echo "lead_$lead_cycles worst cycle ratio: vn $&worst_vn, vp $&worst_vp"
  echo "lead_$lead_cycles cycles beyond 5 %: $&beyond of 14"
  print rn rp
end
setplot const
echo "measure_failures = $&failures"
.endc
.end
