pfd, pump and filter between the reference and feedback output stages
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
.param cmset=0
.param enable=1
.param hold=0
.param code=3
.param rforce=1e12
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
vrstb rstb 0 {enable*(1-hold)*vdd}
ven en 0 {enable*vdd}
vpre preset 0 0
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}

xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pvp pvn vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
vmp pvp vp 0
vmn pvn vn 0
xfilter vp vn 0 filter

* forcing sources for the code currents and the standby leakage, open (1e12) during the transients
rfp vp fvp {rforce}
rfn vn fvn {rforce}
vfp fvp 0 {vcm+vdset/2}
vfn fvn 0 {vcm-vdset/2}

* replica of the filter resistor, to give icp times r
xrrep rrep 0 0 rppd w=1u l=44.6u b=0 m=1
irrep 0 rrep 10u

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

.ic v(vp)={vcm+vdset/2+cmset} v(xfilter.c1p)={vcm+vdset/2+cmset}
+ v(vn)={vcm-vdset/2+cmset} v(xfilter.c1n)={vcm-vdset/2+cmset}

.control
let failures = 0

* pump current of every code, fixed source and fixed sink at the centre of the window, pfd held in reset
alterparam rforce = 1
alterparam hold = 1
foreach value 0 1 2 3 4 5 6 7
  alterparam code = $value
  reset
  op
  let source_ua = @n.xpump.xsp.nsg13_lv_pmos[ids]*1e6
  let sink_ua = @n.xpump.xkn.nsg13_lv_nmos[ids]*1e6
  echo "icp_source_code$value = $&source_ua"
  echo "icp_sink_code$value = $&sink_ua"
end
alterparam code = 3
reset
op
let icp = (@n.xpump.xsp.nsg13_lv_pmos[ids] + @n.xpump.xkn.nsg13_lv_nmos[ids])/2
let rfilter = v(rrep)/10e-6
let icp_r_v = icp*rfilter
let vcm_v = v(vcm)
let vsupply = v(vdd)
print icp_r_v vcm_v
set icpval = "$&icp"
set vddval = "$&vsupply"

* standby leakage into the control lines, pfd held in reset and pump disabled
alterparam enable = 0
reset
op
let standby_leak_vp_pa = -i(vfp)*1e12
let standby_leak_vn_pa = -i(vfn)*1e12
print standby_leak_vp_pa standby_leak_vn_pa
alterparam enable = 1
alterparam hold = 0
alterparam rforce = 1e12

* three phase offsets at the two window edges and the centre
setplot const
let qd = vector(9)
let dt = vector(9)
let uw = vector(9)
let dw = vector(9)
let k = 0
foreach vd -0.70 -0.41 -0.12
  foreach off -15e-12 0 15e-12
    alterparam vdset = $vd
    alterparam offset = $off
    reset
    tran 10p 54n
    let vh = v(vdd)[0]/2
    meas tran qvp integ i(vmp) from=32.552n to=52.897n
    meas tran qvn integ i(vmn) from=32.552n to=52.897n
    meas tran tref when v(ref)=$&vh rise=1 td=46.794n
    meas tran tfb when v(fb)=$&vh rise=1 td=46.794n
    meas tran upw trig v(up) val=$&vh rise=1 td=46.794n targ v(up) val=$&vh fall=1 td=46.794n
    meas tran dnw trig v(dn) val=$&vh rise=1 td=46.794n targ v(dn) val=$&vh fall=1 td=46.794n
    if k = 4
      meas tran supply_avg avg i(vsup) from=32.552n to=52.897n
      set supplyval = "$&supply_avg"
    end
    if upw < 20p or upw > 1n or dnw < 20p or dnw > 1n or abs(tfb - tref - ($off)) > 100p
      let const.failures = const.failures + 1
    end
    let const.qd[k] = (qvp - qvn)/10
    let const.dt[k] = tfb - tref
    let const.uw[k] = upw
    let const.dw[k] = dnw
    let const.k = const.k + 1
  end
end
setplot const

* static phase offset, fb minus ref at the pfd pins, where the line through the three charges crosses zero
let spo = vector(3)
foreach j 0 1 2
  let a = 3*$j
  let x0 = dt[a]
  let x1 = dt[a+1]
  let x2 = dt[a+2]
  let xm = (x0 + x1 + x2)/3
  let ym = (qd[a] + qd[a+1] + qd[a+2])/3
  let sxy = (x0 - xm)*(qd[a] - ym) + (x1 - xm)*(qd[a+1] - ym) + (x2 - xm)*(qd[a+2] - ym)
  let sxx = (x0 - xm)^2 + (x1 - xm)^2 + (x2 - xm)^2
  let slope = sxy/sxx
  if slope <= 0
    let failures = failures + 1
  end
  let spo[$j] = xm - ym/slope
end
let spo_lo_ps = spo[0]*1e12
let spo_centre_ps = spo[1]*1e12
let spo_hi_ps = spo[2]*1e12

* reset pulse and charge per radian of phase error at the centre
let up_width_ps = uw[4]*1e12
let dn_width_ps = dw[4]*1e12
let pfd_reset_ps = (uw[4] + dw[4])/2*1e12
let width_gain = ((uw[5] - dw[5]) - (uw[3] - dw[3]))/(dt[5] - dt[3])
let icp = $icpval
let pump_charge_gain = icp*width_gain*4.069e-9/(2*pi)
let pump_charge_gain_integrated = (qd[5] - qd[3])/(dt[5] - dt[3])*4.069e-9/(2*pi)
let power_uw = -1*($supplyval)*($vddval)*1e6
let icp_ua = icp*1e6
print up_width_ps dn_width_ps pfd_reset_ps width_gain icp_ua pump_charge_gain pump_charge_gain_integrated
print spo_lo_ps spo_centre_ps spo_hi_ps power_uw

* common-mode hold, started 30 mV high at the centre with no offset
alterparam vdset = -0.41
alterparam offset = 0
alterparam cmset = 0.03
reset
tran 10p 300n
meas tran cm_end avg v(vp) from=293.0n to=297.07n
meas tran cmn_end avg v(vn) from=293.0n to=297.07n
meas tran vcm_end avg v(vcm) from=293.0n to=297.07n
let cm_error_mv = ((cm_end + cmn_end)/2 - vcm_end)*1e3
let vd_end = cm_end - cmn_end
print cm_error_mv vd_end
echo "measure_failures = $&failures"
.endc
.end
