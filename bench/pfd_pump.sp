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
* The pfd is held in reset through the operating point and released at 1 ns. From an operating
* point with dn asserted, each servo drives its device to a rail and takes over 100 ns to slew back.
vrstb rstb 0 pwl(0 0 1n 0 1.05n {enable*(1-hold)*vdd})
ven en 0 {enable*vdd}
vpre preset 0 0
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

.ic v(vp)={vcm+vdset/2+cmset} v(c1p)={vcm+vdset/2+cmset}
+ v(vn)={vcm-vdset/2+cmset} v(c1n)={vcm-vdset/2+cmset}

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
    let ivp = i(vmp) + i(vmcp)
    let ivn = i(vmn) + i(vmcn)
    meas tran qvp integ ivp from=32.552n to=52.897n
    meas tran qvn integ ivn from=32.552n to=52.897n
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

* width part of each static offset, where up minus dn width crosses zero
let spw = vector(3)
foreach j 0 1 2
  let a = 3*$j
  let x0 = dt[a]
  let x1 = dt[a+1]
  let x2 = dt[a+2]
  let w0 = uw[a] - dw[a]
  let w1 = uw[a+1] - dw[a+1]
  let w2 = uw[a+2] - dw[a+2]
  let xm = (x0 + x1 + x2)/3
  let ym = (w0 + w1 + w2)/3
  let sxy = (x0 - xm)*(w0 - ym) + (x1 - xm)*(w1 - ym) + (x2 - xm)*(w2 - ym)
  let sxx = (x0 - xm)^2 + (x1 - xm)^2 + (x2 - xm)^2
  let slope = sxy/sxx
  if slope <= 0
    let failures = failures + 1
  end
  let spw[$j] = xm - ym/slope
end
let spo_width_lo_ps = spw[0]*1e12
let spo_width_centre_ps = spw[1]*1e12
let spo_width_hi_ps = spw[2]*1e12
let spo_pump_lo_ps = spo_lo_ps - spo_width_lo_ps
let spo_pump_centre_ps = spo_centre_ps - spo_width_centre_ps
let spo_pump_hi_ps = spo_hi_ps - spo_width_hi_ps
print spo_width_lo_ps spo_width_centre_ps spo_width_hi_ps
print spo_pump_lo_ps spo_pump_centre_ps spo_pump_hi_ps

* charge gain over +-500 ps at the centre
* Both lines are forced through 1 ohm and the meters, to keep a 500 ps error from
* walking them out of the window. A width left at -1 is a measure that failed.
alterparam vdset = -0.41
alterparam rforce = 1
let gq = vector(7)
let gt = vector(7)
let gu = vector(7)
let gd = vector(7)
let gub = vector(7)
let gdb = vector(7)
let tops = vector(4)
let runts = 0
let m = 0
foreach off -500e-12 -100e-12 -20e-12 0 20e-12 100e-12 500e-12
  alterparam offset = $off
  reset
  tran 10p 54n
  let vh = v(vdd)[0]/2
  let upw = -1
  let dnw = -1
  let upbw = -1
  let dnbw = -1
  let ivp = i(vmp) + i(vmcp)
  let ivn = i(vmn) + i(vmcn)
  meas tran qvp integ ivp from=32.552n to=52.897n
  meas tran qvn integ ivn from=32.552n to=52.897n
  meas tran tref when v(ref)=$&vh rise=1 td=45.5n
  meas tran tfb when v(fb)=$&vh rise=1 td=45.5n
  meas tran upw trig v(up) val=$&vh rise=1 td=45.5n targ v(up) val=$&vh fall=1 td=45.5n
  meas tran dnw trig v(dn) val=$&vh rise=1 td=45.5n targ v(dn) val=$&vh fall=1 td=45.5n
  meas tran upbw trig v(upb) val=$&vh fall=1 td=45.5n targ v(upb) val=$&vh rise=1 td=45.5n
  meas tran dnbw trig v(dnb) val=$&vh fall=1 td=45.5n targ v(dnb) val=$&vh rise=1 td=45.5n
  if m = 3
    meas tran up_top max v(up) from=45.5n to=48.5n
    meas tran dn_top max v(dn) from=45.5n to=48.5n
    meas tran upb_floor min v(upb) from=45.5n to=48.5n
    meas tran dnb_floor min v(dnb) from=45.5n to=48.5n
    let const.tops[0] = up_top
    let const.tops[1] = dn_top
    let const.tops[2] = upb_floor
    let const.tops[3] = dnb_floor
  end
  if upw < 20p or upw > 1n or dnw < 20p or dnw > 1n or abs(tfb - tref - ($off)) > 100p
    let const.failures = const.failures + 1
  end
  if upbw < 0 or dnbw < 0 or upbw > 1n or dnbw > 1n
    let const.failures = const.failures + 1
  end
  if upbw < 20p or dnbw < 20p
    let const.runts = const.runts + 1
  end
  let const.gq[m] = (qvp - qvn)/10
  let const.gt[m] = tfb - tref
  let const.gu[m] = upw
  let const.gd[m] = dnw
  let const.gub[m] = upbw
  let const.gdb[m] = dnbw
  let const.m = const.m + 1
end
setplot const

* charge over icp times the offset, width gain and pump factor, each against zero offset
let gain = vector(7)
let wgain = vector(7)
let bgain = vector(7)
foreach i 0 1 2 4 5 6
  let span = gt[$i] - gt[3]
  let gain[$i] = (gq[$i] - gq[3])/(icp*span)
  let wgain[$i] = ((gu[$i] - gd[$i]) - (gu[3] - gd[3]))/span
  let bgain[$i] = ((gub[$i] - gdb[$i]) - (gub[3] - gdb[3]))/span
  if wgain[$i] <= 0 or gain[$i] <= 0
    let failures = failures + 1
  end
end
let charge_gain_m500 = gain[0]
let charge_gain_m100 = gain[1]
let charge_gain_m20 = gain[2]
let charge_gain_p20 = gain[4]
let charge_gain_p100 = gain[5]
let charge_gain_p500 = gain[6]
let width_gain_m500 = wgain[0]
let width_gain_m100 = wgain[1]
let width_gain_m20 = wgain[2]
let width_gain_p20 = wgain[4]
let width_gain_p100 = wgain[5]
let width_gain_p500 = wgain[6]
let bar_width_gain_m500 = bgain[0]
let bar_width_gain_m20 = bgain[2]
let bar_width_gain_p20 = bgain[4]
let bar_width_gain_p500 = bgain[6]
let pump_factor_m500 = gain[0]/wgain[0]
let pump_factor_m100 = gain[1]/wgain[1]
let pump_factor_m20 = gain[2]/wgain[2]
let pump_factor_p20 = gain[4]/wgain[4]
let pump_factor_p100 = gain[5]/wgain[5]
let pump_factor_p500 = gain[6]/wgain[6]
let held_reset_ps = (gu[3] + gd[3])/2*1e12
let held_reset_bar_ps = (gub[3] + gdb[3])/2*1e12
let held_zero_charge_fc = gq[3]*1e15
let up_top_v = tops[0]
let dn_top_v = tops[1]
let upb_floor_v = tops[2]
let dnb_floor_v = tops[3]
let runt_bar_pulses = runts
print charge_gain_m500 charge_gain_m100 charge_gain_m20 charge_gain_p20 charge_gain_p100 charge_gain_p500
print width_gain_m500 width_gain_m100 width_gain_m20 width_gain_p20 width_gain_p100 width_gain_p500
print pump_factor_m500 pump_factor_m100 pump_factor_m20 pump_factor_p20 pump_factor_p100 pump_factor_p500
print bar_width_gain_m500 bar_width_gain_m20 bar_width_gain_p20 bar_width_gain_p500
print held_reset_ps held_reset_bar_ps held_zero_charge_fc
print up_top_v dn_top_v upb_floor_v dnb_floor_v runt_bar_pulses
alterparam rforce = 1e12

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
