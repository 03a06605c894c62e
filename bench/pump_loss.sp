switching loss of each line, pfd running at zero offset against the pfd in reset, lines forced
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
.param offset=0
.param vdset=-0.41
.param code=3
.param run=1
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
vfp vp 0 {vcm+vdset/2}
vfn vn 0 {vcm-vdset/2}

* wire loads as in pll_loop
cwref ref 0 2f
cwfb fb 0 10f
cwup up 0 2f
cwupb upb 0 2f
cwdn dn 0 2f
cwdnb dnb 0 2f
cwvcm vcm 0 2f
cwibp ib_pump 0 2f

* The current into each line is averaged over five cycles after 20 ns, once with the pfd
* running and once held in reset. The cmfb sees the same forced lines in both runs, so
* the difference is the charge that the switching takes from each line.
.control
let failures = 0
setplot const
let drawn = vector(4)
let k = 0
foreach vd -0.70 -0.41 -0.12
  foreach state 1 0
    alterparam vdset = $vd
    alterparam run = $state
    reset
    tran 10p 42n
    meas tran ip avg i(vfp) from=20.345n to=40.69n
    meas tran in avg i(vfn) from=20.345n to=40.69n
    let const.drawn[2*$state] = ip
    let const.drawn[2*$state + 1] = in
  end
  setplot const
  let loss_vp_ua = (drawn[0] - drawn[2])*1e6
  let loss_vn_ua = (drawn[1] - drawn[3])*1e6
  let idle_vp_ua = drawn[0]*1e6
  let idle_vn_ua = drawn[1]*1e6
  echo "vd $vd: idle current into vp $&idle_vp_ua uA, into vn $&idle_vn_ua uA"
  echo "switching_loss_vp_ua_$vd = $&loss_vp_ua"
  echo "switching_loss_vn_ua_$vd = $&loss_vn_ua"
  let line_difference_ua = idle_vp_ua - idle_vn_ua
  echo "idle_line_difference_ua_$vd = $&line_difference_ua"
  if abs(drawn[0]) > 1e-4 or abs(drawn[2]) > 1e-4 or drawn[0] = 0
    let failures = failures + 1
  end
end
echo "measure_failures = $&failures"
.endc
.end
