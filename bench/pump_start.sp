pump start after enable, en and preset switched together with fb early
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
.param tswitch=20n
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

* The pfd is released two cycles early, then en rises and preset falls together at tswitch.
* In the reference run (early = 1) en is high from the start and the pfd is released just
* before tswitch, so that the lines are still at the preset when it opens.
vrstb rstbs 0 pwl(0 0 {tswitch-9n+8.5n*early} 0 {tswitch-9n+8.5n*early+50p} {vdd})
xrstb rstbs rstb vdrv 0 logicstage
ven ens 0 pwl(0 {vdd*early} {tswitch} {vdd*early} {tswitch+50p} {vdd})
vpre pres 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+50p} 0)
xen ens en vdrv 0 logicstage
xpre pres preset vdrv 0 logicstage
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pvp pvn pc1p pc1n vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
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
let failures = 0
let cycles = 14
setplot const
let qref = vector(cycles)
let qnew = vector(cycles)
let pref = vector(cycles)
let pnew = vector(cycles)
let tedge = 0
let tenable = 0
let standby_ua = 0

* standby supply of pfd and pump, pfd in reset and the preset closed
op
let standby_supply_ua = -i(vsup)*1e6
let const.standby_ua = standby_supply_ua

* reference with the pump enabled from the start, then en and preset together
foreach mode 1 0
  alterparam early = $mode
  reset
  tran 10p 80n
  let vh = v(vdd)[0]/2
  let tfirst = -1
  let ivp = i(vmp) + i(vmcp)
  let ivn = i(vmn) + i(vmcn)
  meas tran tfirst when v(fb)=$&vh rise=1 td=20n
  meas tran ten when v(en)=$&vh rise=1 td=19n
  if tfirst < 0
    let const.failures = const.failures + 1
  end
  let k = 0
  while k < const.cycles
    let t0 = tfirst - 0.5e-9 + k*4.069e-9
    let t1 = t0 + 4.069e-9
    meas tran qn integ ivn from=$&t0 to=$&t1
    meas tran qp integ ivp from=$&t0 to=$&t1
    if $mode = 1
      let const.qref[k] = qn
      let const.pref[k] = qp
    else
      let const.qnew[k] = qn
      let const.pnew[k] = qp
      let const.tedge = tfirst
      let const.tenable = ten
    end
    let k = k + 1
  end
  if $mode = 0
    meas tran vp_end find v(vp) at=79n
    meas tran vn_end find v(vn) at=79n
    print vp_end vn_end
  end
end
setplot const

* charge of each cycle against the same cycle of the reference run
let qn_ratio = qnew/qref
let qp_ratio = pnew/pref
print qn_ratio qp_ratio
let qn_first_fc = qref[0]*1e15
let qp_first_fc = pref[0]*1e15
if qref[0] < 50e-15 or pref[0] > -50e-15
  let failures = failures + 1
end

* start time, from en to the fb edge of the first cycle after which both lines keep within 10 %
let last_bad = -1
let k = 0
while k < cycles
  if abs(qn_ratio[k] - 1) > 0.1 or abs(qp_ratio[k] - 1) > 0.1
    let last_bad = k
  end
  let k = k + 1
end
let first_qn_ratio = qn_ratio[0]
let first_qp_ratio = qp_ratio[0]
print qn_first_fc qp_first_fc
if last_bad = cycles - 1
  let window_ns = (tedge + cycles*4.069e-9 - tenable)*1e9
  echo "pump_start_ns_over = $&window_ns"
else
  let start_ns = (tedge + (last_bad + 1)*4.069e-9 - tenable)*1e9
  echo "pump_start_ns = $&start_ns"
end
echo "first_cycle_qn_ratio = $&first_qn_ratio"
echo "first_cycle_qp_ratio = $&first_qp_ratio"
echo "standby_supply_ua = $&standby_ua"
echo "measure_failures = $&failures"
.endc
.end
