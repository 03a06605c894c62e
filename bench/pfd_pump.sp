pfd, pump and filter with a known ref to fb offset
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/pfd.spice
.include ../circuits/pump.spice
.include ../circuits/filter.spice
.temp 27
.param vdd=1.2
.param period=4.069e-9
.param offset=0
.param vdset=-0.4
.param cmset=0
.param enable=1
.param presetting=0
.param rforce=1e12
.param code=3
.option method=trap

* cmos-like clock drivers
.subckt driver in out vdd vss
xd1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xd3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xd4 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends driver

vsup vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {period/2} 60p 60p {period/2-60p} {period})
vfbs fbs 0 pulse(0 {vdd} {period/2+offset} 60p 60p {period/2-60p} {period})
xdr refs ref vdd 0 driver
xdf fbs fb vdd 0 driver
vrstb rstb 0 {vdd}
ven en 0 {enable*vdd}
vpre preset 0 {presetting*vdd}
vcm vcm 0 {vdd/2}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}
ibias vdd ibias 20u

xpfd ref fb rstb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pvp pvn vcm ibias icp0 icp1 icp2 en preset vdd 0 pump
vmp pvp vp 0
vmn pvn vn 0
xfilter vp vn 0 filter

* forcing sources for the standby leakage, open (1e12) during the transients
rfp vp fvp {rforce}
rfn vn fvn {rforce}
vfp fvp 0 {vdd/2-0.2}
vfn fvn 0 {vdd/2+0.2}

* wire loads
cwref ref 0 2f
cwfb fb 0 2f
cwup up 0 2f
cwupb upb 0 2f
cwdn dn 0 2f
cwdnb dnb 0 2f
cwvp vp 0 4f
cwvn vn 0 4f

.ic v(vp)={vdd/2+vdset/2+cmset} v(xfilter.c1p)={vdd/2+vdset/2+cmset}
+ v(vn)={vdd/2-vdset/2+cmset} v(xfilter.c1n)={vdd/2-vdset/2+cmset}

.control
* pump current of every code, fixed source and fixed sink at the centre of the range
alterparam rforce = 1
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

* standby leakage into the control lines at the centre, then the preset levels
alterparam enable = 0
alterparam rforce = 1
reset
op
let standby_leak_vp_pa = i(vfp)*1e12
let standby_leak_vn_pa = i(vfn)*1e12
print standby_leak_vp_pa standby_leak_vn_pa
alterparam rforce = 1e12
alterparam presetting = 1
reset
op
let preset_vp = v(vp)
let preset_vn = v(vn)
print preset_vp preset_vn
alterparam enable = 1
alterparam presetting = 0

setplot const
let qp = vector(15)
let qn = vector(15)
let uw = vector(15)
let dw = vector(15)
let rw = vector(15)
let k = 0
foreach vd -0.4 -0.22 -0.58 0 -0.8
  foreach off -20e-12 0 20e-12
    alterparam vdset = $vd
    alterparam offset = $off
    alterparam cmset = 0
    reset
    tran 10p 54n
    let vh = v(vdd)[0]/2
    meas tran qvp integ i(vmp) from=32.552n to=52.897n
    meas tran qvn integ i(vmn) from=32.552n to=52.897n
    meas tran upw trig v(up) val=$&vh rise=1 td=46.794n targ v(up) val=$&vh fall=1 td=46.794n
    meas tran dnw trig v(dn) val=$&vh rise=1 td=46.794n targ v(dn) val=$&vh fall=1 td=46.794n
    meas tran rstw trig v(xpfd.r_and) val=$&vh fall=1 td=46.794n targ v(xpfd.r_and) val=$&vh rise=1 td=46.794n
    let qp[k] = qvp/5
    let qn[k] = qvn/5
    let uw[k] = upw
    let dw[k] = dnw
    let rw[k] = rstw
    let k = k + 1
  end
end

* static phase offset, fb minus ref, where the differential charge per cycle is zero
let qd = qp - qn
let slope_c = (qd[2] - qd[0])/40e-12
let spo_ps = -qd[1]/slope_c*1e12
let spo_hi_ps = -qd[4]/((qd[5] - qd[3])/40e-12)*1e12
let spo_lo_ps = -qd[7]/((qd[8] - qd[6])/40e-12)*1e12

* charge per cycle per ps of offset on each line, centre and range ends (pump current times the pfd width gain)
let qgain_up_vp_ua = (qp[2] - qp[1])/20e-12*1e6
let qgain_dn_vp_ua = (qp[1] - qp[0])/20e-12*1e6
let qgain_up_vn_ua = (qn[1] - qn[2])/20e-12*1e6
let qgain_dn_vn_ua = (qn[0] - qn[1])/20e-12*1e6
let qgain_up_vp_vd0_ua = (qp[11] - qp[10])/20e-12*1e6
let qgain_dn_vp_vd0_ua = (qp[10] - qp[9])/20e-12*1e6
let qgain_up_vn_vd0_ua = (qn[10] - qn[11])/20e-12*1e6
let qgain_dn_vn_vd0_ua = (qn[9] - qn[10])/20e-12*1e6
let qgain_up_vp_vdm08_ua = (qp[14] - qp[13])/20e-12*1e6
let qgain_dn_vp_vdm08_ua = (qp[13] - qp[12])/20e-12*1e6
let qgain_up_vn_vdm08_ua = (qn[13] - qn[14])/20e-12*1e6
let qgain_dn_vn_vdm08_ua = (qn[12] - qn[13])/20e-12*1e6
let spo_vd0_ps = -qd[10]/((qd[11] - qd[9])/40e-12)*1e12
let spo_vdm08_ps = -qd[13]/((qd[14] - qd[12])/40e-12)*1e12
let up_width_ps = uw[1]*1e12
let dn_width_ps = dw[1]*1e12
let reset_low_ps = rw[1]*1e12
let width_gain = ((uw[2] - dw[2]) - (uw[0] - dw[0]))/40e-12
let qcm_fc = (qp[1] + qn[1])/2*1e15

print up_width_ps dn_width_ps reset_low_ps width_gain spo_ps spo_hi_ps spo_lo_ps spo_vd0_ps spo_vdm08_ps qcm_fc
print qgain_up_vp_ua qgain_dn_vp_ua qgain_up_vn_ua qgain_dn_vn_ua
print qgain_up_vp_vd0_ua qgain_dn_vp_vd0_ua qgain_up_vn_vd0_ua qgain_dn_vn_vd0_ua
print qgain_up_vp_vdm08_ua qgain_dn_vp_vdm08_ua qgain_up_vn_vdm08_ua qgain_dn_vn_vdm08_ua

* common-mode hold, started 30 mV high at the centre with no offset
alterparam vdset = -0.4
alterparam offset = 0
alterparam cmset = 0.03
reset
tran 10p 300n
meas tran cm_end avg v(vp) from=293.0n to=297.07n
meas tran cmn_end avg v(vn) from=293.0n to=297.07n
meas tran supply_avg avg i(vsup) from=293.0n to=297.07n
let cm_error_mv = ((cm_end + cmn_end)/2 - v(vdd)[0]/2)*1e3
let vd_end = cm_end - cmn_end
let power_uw = -supply_avg*v(vdd)[0]*1e6

print cm_error_mv vd_end power_uw
.endc
.end
