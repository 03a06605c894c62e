* outbuf bench: swing into the converter load, supply power, duty cycle
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2
* tank amplitude a side at the ends of the corner's range
.param freq=7.3728e9 amplitude=0.55 amp_low=0.52 amp_high=0.59
.csparam amp_low={amp_low} amp_high={amp_high}
.include ../circuits/outbuf.spice
.include ../circuits/bias.spice
.include converter.spice

vdd vdd 0 {vsupply}
vss vss 0 0
ven en 0 {vsupply}

* tank through 280 ohm a side and 80 um of wire
vtp tankp 0 sin({vsupply/2} {amplitude} {freq} 0 0 0) ac 1 0
vtn tankn 0 sin({vsupply/2} {amplitude} {freq} 0 0 180) ac 1 180
rtp tankp inp 280
rtn tankn inn 280
cwip inp vss 16f
cwin inn vss 16f

* bias block on its own supply, so i(vdd) is the buffer alone
vddbias vddbias 0 {vsupply}
xbias ib_vco ib_cml ib_pump ib_win ibias vcm vddbias vss bias
xdvco ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=2u
xdcml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=2u
xdpump ib_pump ib_pump vss vss sg13_lv_nmos w=4u l=2u
xdwin ib_win ib_win vss vss sg13_lv_nmos w=4u l=2u

xbuf inp inn outp outn en ibias vdd vss outbuf

* 80 um of wire to the converter
cwop outp vss 16f
cwon outn vss 16f
xload outp outn vss converter

.option method=trap

.control
let flist = vector(4)
let alist = vector(4)
let flist[0] = 7.3728e9
let flist[1] = 7.3728e9
let flist[2] = 7.61856e9
let flist[3] = 7.61856e9
let alist[0] = amp_low
let alist[1] = amp_high
let alist[2] = amp_low
let alist[3] = amp_high
let failures = 0
let worst_swing = 1e3
let k = 0

foreach tag low_f7373 high_f7373 low_f7619 high_f7619
  let fhz = flist[k]
  let amp = alist[k]
  alterparam freq = $&fhz
  alterparam amplitude = $&amp
  reset
  * max step 1/50 of the cycle, 24 cycles, the last 8 measured
  let tstep = 1/(50*fhz)
  let tstop = 24/fhz
  let tstart = 16/fhz
  tran $&tstep $&tstop 0 $&tstep

  let vdiff = v(outp) - v(outn)
  let vmax = -99
  let vmin = 99
  let idd = 99
  let trise = -1
  let tfall = -1
  let vcross = -99
  meas tran vmax max vdiff from=$&tstart to=$&tstop
  meas tran vmin min vdiff from=$&tstart to=$&tstop
  meas tran idd avg i(vdd) from=$&tstart to=$&tstop
  meas tran trise when vdiff=0 rise=last
  meas tran tfall when vdiff=0 fall=last
  meas tran vcross find v(outp) when vdiff=0 rise=last
  meas tran semax max v(outp) from=$&tstart to=$&tstop
  meas tran semin min v(outp) from=$&tstart to=$&tstop
  if vmax = -99 or vmin = 99 or idd = 99 or trise < tstart or tfall < tstart or vcross = -99
    let failures = failures + 1
  end

  * large-signal load on inp, fundamental over the measured cycles, wire excluded
  let omega = 2*pi*fhz
  let i_in = (v(tankp) - v(inp))/280 - 16f*deriv(v(inp))
  let v_c = v(inp)*cos(omega*time)
  let v_s = v(inp)*sin(omega*time)
  let i_c = i_in*cos(omega*time)
  let i_s = i_in*sin(omega*time)
  meas tran vc integ v_c from=$&tstart to=$&tstop
  meas tran vsn integ v_s from=$&tstart to=$&tstop
  meas tran ic integ i_c from=$&tstart to=$&tstop
  meas tran isn integ i_s from=$&tstart to=$&tstop
  let load = 1e15*(ic*vsn - isn*vc)/(vc*vc + vsn*vsn)/omega

  let swing = 1000*(vmax - vmin)
  let current = -1000*idd
  let power = current*v(vdd)[0]
  let high = tfall - trise
  if high < 0
    let high = high + 1/fhz
  end
  let duty = 100*high*fhz
  let cross_offset = 1000*(vcross - (semax + semin)/2)
  if swing < worst_swing
    let worst_swing = swing
  end
  echo "swing_mvppd_$tag = $&swing"
  echo "supply_ma_$tag = $&current"
  echo "power_mw_$tag = $&power"
  echo "duty_percent_$tag = $&duty"
  echo "crossing_offset_mv_$tag = $&cross_offset"
  echo "tank_load_ff_$tag = $&load"
  let k = k + 1
end

* small-signal load on the tank, each side, wire excluded
ac lin 1 7.3728e9 7.3728e9
let yin = (v(tankp) - v(inp))/(280*v(inp))
let cin = 1e15*imag(yin)/(2*pi*7.3728e9) - 16
let tank_load_ff = cin
echo "tank_load_ff = $&tank_load_ff"

* standby
alter ven = 0
op
let standby = -1e6*i(vdd)
echo "standby_ua = $&standby"
echo "worst_swing_mvppd = $&worst_swing"
echo "measure_failures = $&failures"
.endc
.end
