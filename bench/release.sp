release: first feedback edge against the reference at the pfd, over six tank phases
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/refbuf.spice
.include ../circuits/pfd.spice
.include ../circuits/prescaler.spice
.include ../circuits/counter.spice
.include ../circuits/bias.spice
.temp 27
.param vdd=1.2 n31=0 amp=0.5
.param period=4.069e-9
.param ftank={(30+n31)/period}
.param first=7
.csparam period={period}
.csparam ftank={ftank}
.csparam first={first}

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference through 50 ohm, as in the loop runs
vref refsource 0 pulse(0 0.8 0.5n 100p 100p {period/2-100p} {period})
rref refsource refin 50

* Each release is held for 2.5 periods and followed by one period of reset, so six releases
* take 24 periods. The request rises at a falling reference edge, as the logic's does.
vrun runsource 0 pwl(0 0
+ {0.5n+(first+0.5)*period} 0 {0.5n+(first+0.5)*period+50p} {vdd} {0.5n+(first+3)*period} {vdd} {0.5n+(first+3)*period+50p} 0
+ {0.5n+(first+4.5)*period} 0 {0.5n+(first+4.5)*period+50p} {vdd} {0.5n+(first+7)*period} {vdd} {0.5n+(first+7)*period+50p} 0
+ {0.5n+(first+8.5)*period} 0 {0.5n+(first+8.5)*period+50p} {vdd} {0.5n+(first+11)*period} {vdd} {0.5n+(first+11)*period+50p} 0
+ {0.5n+(first+12.5)*period} 0 {0.5n+(first+12.5)*period+50p} {vdd} {0.5n+(first+15)*period} {vdd} {0.5n+(first+15)*period+50p} 0
+ {0.5n+(first+16.5)*period} 0 {0.5n+(first+16.5)*period+50p} {vdd} {0.5n+(first+19)*period} {vdd} {0.5n+(first+19)*period+50p} 0
+ {0.5n+(first+20.5)*period} 0 {0.5n+(first+20.5)*period+50p} {vdd})
rrun runsource run 1k

* tank at the target, its phase stepped by a sixth of a cycle in every reset period
vphase phase 0 pwl(0 0
+ {0.5n+(first+4)*period} 0 {0.5n+(first+4)*period+500p} {1/6}
+ {0.5n+(first+8)*period} {1/6} {0.5n+(first+8)*period+500p} {2/6}
+ {0.5n+(first+12)*period} {2/6} {0.5n+(first+12)*period+500p} {3/6}
+ {0.5n+(first+16)*period} {3/6} {0.5n+(first+16)*period+500p} {4/6}
+ {0.5n+(first+20)*period} {4/6} {0.5n+(first+20)*period+500p} {5/6})
btank_p tank_p 0 v = {vdd/2 + amp*sin(2*pi*(ftank*time + v(phase)))}
btank_n tank_n 0 v = {vdd/2 - amp*sin(2*pi*(ftank*time + v(phase)))}
rtank_p tank_p inp 280
rtank_n tank_n inn 280
cwinp inp vss 12f
cwinn inn vss 12f
vn31 n31 0 {n31*vdd}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias
xload_vco ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=2u
xload_pump ib_pump ib_pump vss vss sg13_lv_nmos w=4u l=2u
xload_win ib_win ib_win vss vss sg13_lv_nmos w=4u l=2u
xload_out ib_out ib_out vss vss sg13_lv_nmos w=4u l=2u

xrefbuf refin ref clk vdd run rstb vdd vss refbuf
xpfd ref fb rstb up upb dn dnb vdd vss pfd
xprescaler inp inn n31 modin modout ck vdd rstb ib_cml vdd vss prescaler
xcounter ck vdd vdd vdd modin fb rstb vdd vss counter

* wire loads of pll_loop and pll_osc, the logic's inputs, the pump's switch gates
cwref ref vss 2f
cwclk clk vss 2f
clogic_clk clk vss 10f
cwrstb rstb vss 2f
cwfb fb vss 10f
clogic_fb fb vss 5f
cwck ck vss 2f
cwmodin modin vss 2f
cwmodout modout vss 2f
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f

* the release flop starts in reset, since the operating point leaves its state open
.ic v(rstb)=0 v(xrefbuf.rf_q)=0 v(xrefbuf.rf_sa)={vdd}
.option method=trap rshunt=1e9
.tran {1/(50*ftank)} {0.5n+(first+23.5)*period} 0 {1/(50*ftank)}

.control
run
let vh = v(vdd)[0]/2
let ttank = 1/ftank
let failures = 0
let error = vector(6)
let count = vector(6)
let delay = vector(6)
let k = 0
while k < 6
  let kk = k + 1
  let t_rel = -1
  let t_fb = -1
  let t_fb2 = -1
  let t_ref = -1
  let t_fbi = -1
  let t_refi = -1
  meas tran t_rel when v(rstb)=$&vh rise=$&kk
  meas tran t_fb when v(fb)=$&vh rise=1 td=$&t_rel
  meas tran t_fb2 when v(fb)=$&vh rise=2 td=$&t_rel
  meas tran t_fbi when v(xpfd.fbi)=$&vh rise=1 td=$&t_rel
  let from = t_fbi - period/2
  meas tran t_refi when v(xpfd.refi)=$&vh rise=1 td=$&from
  if (t_rel lt 0) or (t_fb lt t_rel) or (t_fb2 lt t_fb) or (t_fbi lt t_rel) or (t_refi lt from)
    let failures = failures + 1
  end
  let error[k] = (t_fbi - t_refi)*1e12
  let count[k] = (t_fb2 - t_fb)/ttank
  let delay[k] = (t_fb - t_rel)*1e12
  let k = k + 1
end

* release edge to rstb, and the reference pin to the pfd flop clock
let t_rise = -1
let t_rstb = -1
let t_refp = -1
let t_refi = -1
meas tran t_rstb when v(rstb)=$&vh rise=1
let from = t_rstb - period/2
meas tran t_refp when v(ref)=$&vh rise=1 td=$&from
meas tran t_refi when v(xpfd.refi)=$&vh rise=1 td=$&from
let rstb_lag_ps = (t_rstb - t_refp)*1e12
let ref_to_pfd_ps = (t_refi - t_refp)*1e12

if failures = 0
  let k = 0
  while k < 6
    let x = error[k]
    let y = count[k]
    let z = delay[k]
    echo "first_edge_error_ps_$&k = $&x"
    echo "second_count_$&k = $&y"
    echo "release_delay_ps_$&k = $&z"
    let k = k + 1
  end
  let error_min_ps = vecmin(error)
  let error_max_ps = vecmax(error)
  echo "first_edge_error_min_ps = $&error_min_ps"
  echo "first_edge_error_max_ps = $&error_max_ps"
  echo "rstb_lag_ps = $&rstb_lag_ps"
  echo "ref_to_pfd_ps = $&ref_to_pfd_ps"
end
echo "measure_failures = $&failures"
set wr_singlescale
set numdgt=12
wrdata release.txt v(ref) v(xpfd.refi) v(fb) v(xpfd.fbi) v(rstb) v(ck) v(inp)-v(inn)
.endc
.end
