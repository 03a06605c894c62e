pump output compliance at the window trips, idle pump with the lines forced
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../circuits/pump.spice
.include ../circuits/filter.spice
.include ../circuits/bias.spice
.temp 125
.param vdd=1.14
.param vcm={0.47*vdd}
.param vd={-0.70*vdd/1.2}
.param cm=0
.param code=3
vsup vdd 0 {vdd}
vbsup vbdd 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpre preset 0 0
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp2 icp2 0 {vdd*floor(code/4)}
xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vbdd 0 bias
xpump up upb dn dnb vp vn c1p c1n vcm ib_pump icp0 icp1 icp2 en preset vdd 0 pump
xfilter vp vn c1p c1n 0 filter
vfp vp 0 {vcm+vd/2+cm}
vfn vn 0 {vcm-vd/2+cm}

* In idle the servoed sink (vp side) and source (vn side) carry the pump current through
* their dummy switches, which match the line switches, so the drop from each line to the
* device's drain is the drop of a pulse. Each stage needs its device's vdss plus the drop
* of its switch, and the margin is what the line leaves above that.
.control
let tolerance = 0.015
let required = 0.05
let failures = 0
setplot const
let sink_sat = vector(2)
let source_sat = vector(2)
let sink_margin = vector(2)
let source_margin = vector(2)
let vdtrip = vector(2)
let vdd_now = 0
op
let const.vdd_now = v(vdd)
setplot const
if vdd_now < 1
  let failures = failures + 1
end
let k = 0
foreach trip -0.70 -0.12
  let vdtrip[k] = $trip*const.vdd_now/1.2
  let vdnow = const.vdtrip[k]
  alterparam vd = $&vdnow

  * sink at the lowest vp, common mode low
  alterparam cm = -0.015
  reset
  op
  let vdss_sink = abs(@n.xpump.xkp.nsg13_lv_nmos[vdss])
  let drop_sink = v(vp) - v(xpump.np)
  let const.sink_sat[const.k] = vdss_sink + drop_sink
  let const.sink_margin[const.k] = v(vp) - const.sink_sat[const.k]
  let sink_ua = @n.xpump.xkp.nsg13_lv_nmos[ids]*1e6
  let gap_mv = (v(xpump.dp) - v(vp))*1e3
  echo "trip $trip sink: vp $&v(vp) V, vdss $&vdss_sink V, switch $&drop_sink V, $&sink_ua uA, dummy off the line $&gap_mv mV"

  * source at the highest vn, common mode high
  alterparam cm = 0.015
  reset
  op
  let vdss_source = abs(@n.xpump.xsn.nsg13_lv_pmos[vdss])
  let drop_source = v(xpump.sn) - v(vn)
  let const.source_sat[const.k] = vdss_source + drop_source
  let const.source_margin[const.k] = v(vdd) - v(vn) - const.source_sat[const.k]
  let source_ua = -@n.xpump.xsn.nsg13_lv_pmos[ids]*1e6
  let gap_mv = (v(xpump.dnd) - v(vn))*1e3
  echo "trip $trip source: vn $&v(vn) V, vdss $&vdss_source V, switch $&drop_source V, $&source_ua uA, dummy off the line $&gap_mv mV"
  if sink_ua < 50 or source_ua < 50
    let const.failures = const.failures + 1
  end
  let const.k = const.k + 1
end
setplot const
let k = 0
while k < 2
  let trip_v = vdtrip[k]
  let sat_sink = sink_sat[k]
  let sat_source = source_sat[k]
  let margin_sink_mv = sink_margin[k]*1e3
  let margin_source_mv = source_margin[k]*1e3
  let reach = vdd_now - sat_sink - sat_source - 2*tolerance - 2*required
  if k = 0
    set name = "lo"
  else
    set name = "hi"
  end
  echo "compliance_vd_$name = $&trip_v"
  echo "sink_sat_v_$name = $&sat_sink"
  echo "source_sat_v_$name = $&sat_source"
  echo "sink_margin_mv_$name = $&margin_sink_mv"
  echo "source_margin_mv_$name = $&margin_source_mv"
  echo "vd_reach_v_$name = $&reach"
  let k = k + 1
end
echo "common_mode_tolerance_mv = 15"
echo "measure_failures = $&failures"
.endc
.end
