tracking-window comparators on slow differential ramps at three common modes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/window.spice
.include ../circuits/filter.spice
.temp 27
.param vdd=1.2
.param cmoff=0
.param vcm={0.47*vdd}
.param clkper=8.138e-9
.option method=trap

.subckt driver in out vdd vss
xd1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xd3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xd4 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends driver

vsup vdd 0 {vdd}
vwin vdd wvdd 0
vclks clks 0 pulse(0 {vdd} 1n 100p 100p {clkper/2-100p} {clkper})
xdrv clks clk vdd 0 driver

* Vd held at -0.41 V, then down and up through the lo trip and up and down through the hi
* trip at 0.5 mV a ns (4 mV a clk period), at a common mode of vcm + cmoff (vcm as sim::vcm)
vvd vd 0 pwl(0 -0.41 0.2u -0.41 0.25u -0.45 1.25u -0.95 2.25u -0.45 2.3u -0.35 3.3u 0.1 4.3u -0.35)
bvp sp 0 v={vcm+cmoff}+v(vd)/2
bvn sn 0 v={vcm+cmoff}-v(vd)/2
rsp sp vp 1k
rsn sn vn 1k
xfilter vp vn c1p c1n 0 filter
vip vp wvp 0
vin vn wvn 0
ibias vdd ibias 20u
xwindow wvp wvn clk hi lo ibias wvdd 0 window

cwvp wvp 0 2f
cwvn wvn 0 2f
cwclk clk 0 2f
chi hi 0 5f
clo lo 0 5f

.control
set cms = ( -0.1 0 0.1 )
set tags = ( m100 0 p100 )
set pairs = ( ah1 ah2 bh1 bh2 al1 al2 bl1 bl2 )
set comparators = ( l l h h )
set digits = ( 1 2 1 2 )
let half_period = 4.069e-9
let failures = 0
let lo_trips = vector(3)
let hi_trips = vector(3)
let k = 1
foreach cm $cms
  alterparam cmoff = $cm
  reset

  * reset clears the save list
  save all
  foreach device $pairs
    save @n.xwindow.x{$device}.nsg13_lv_nmos[vds] @n.xwindow.x{$device}.nsg13_lv_nmos[vdss]
  end
  tran 100p 4.3u
  set tag = $tags[$&k]
  let vh = v(vdd)[0]/2
  let start = v(vdd)[0]/10
  let vdiff = v(vp) - v(vn)

  * a failed measure keeps its old value, so each starts from one that cannot occur
  foreach edge lo_on lo_off hi_on hi_off
    let t_$edge = -1
  end
  meas tran t_lo_on when v(lo)=vh rise=1 from=0.25u
  meas tran t_lo_off when v(lo)=vh fall=1 from=1.25u
  meas tran t_hi_on when v(hi)=vh rise=1 from=2.3u
  meas tran t_hi_off when v(hi)=vh fall=1 from=3.3u
  foreach edge lo_on lo_off hi_on hi_off
    if t_$edge < 0
      echo "no $edge at cm$tag"
      let const.failures = const.failures + 1
    end
  end
  meas tran lo_on find vdiff at=t_lo_on
  meas tran lo_off find vdiff at=t_lo_off
  meas tran hi_on find vdiff at=t_hi_on
  meas tran hi_off find vdiff at=t_hi_off
  meas tran hi_centre find v(hi) at=0.19u
  meas tran lo_centre find v(lo) at=0.19u
  let lo_trip = (lo_on + lo_off)/2
  let hi_trip = (hi_on + hi_off)/2
  let lo_split = lo_off - lo_on
  let hi_split = hi_on - hi_off
  let const.lo_trips[k-1] = lo_trip
  let const.hi_trips[k-1] = hi_trip
  echo "lo_assert_cm$tag = $&lo_on"
  echo "lo_clear_cm$tag = $&lo_off"
  echo "hi_assert_cm$tag = $&hi_on"
  echo "hi_clear_cm$tag = $&hi_off"
  echo "lo_trip_cm$tag = $&lo_trip"
  echo "hi_trip_cm$tag = $&hi_trip"
  echo "lo_split_cm$tag = $&lo_split"
  echo "hi_split_cm$tag = $&hi_split"
  echo "centre_levels_cm$tag = $&hi_centre $&lo_centre"

  * saturation margin (vds - vdss) of each input pair device in the clk cycle that switches
  * the output, read as the latch nodes start to rise (o1 + o2 = vdd/10), when the pairs still
  * steer it; pairs a then b, the fa side first
  let j = 1
  foreach edge lo_on lo_off hi_on hi_off
    set comparator = $comparators[$&j]
    let j = j + 1
    if t_$edge < 0
      continue
    end
    let t_from = t_$edge - half_period
    let latch = v(xwindow.{$comparator}_o1) + v(xwindow.{$comparator}_o2)
    let t_decide = -1
    meas tran t_decide when latch=start rise=1 from=$&t_from
    if t_decide < t_from
      echo "no latch decision before $edge at cm$tag"
      let const.failures = const.failures + 1
    end
    let index = 1
    foreach letter a a b b
      set device = {$letter}{$comparator}$digits[$&index]
      let margin = @n.xwindow.x{$device}.nsg13_lv_nmos[vds] - @n.xwindow.x{$device}.nsg13_lv_nmos[vdss]
      let m_$&index = 1e3
      meas tran m_$&index find margin at=t_decide
      if m_$&index > 10
        echo "no margin of x$device at cm$tag"
        let const.failures = const.failures + 1
      end
      let index = index + 1
    end
    let m_1 = m_1*1e3
    let m_2 = m_2*1e3
    let m_3 = m_3*1e3
    let m_4 = m_4*1e3
    echo "margin_mv_{$edge}_cm$tag = $&m_1 $&m_2 $&m_3 $&m_4"
  end

  * charge into the window's vp and vn pins over the clk rise (evaluate) and fall (reset) of
  * one cycle at Vd = -0.41 V, and the supply over twelve cycles, of the whole deck and of the
  * window alone (its tails, followers, latches and divider)
  if $cm = 0
    meas tran q_vp_rise integ i(vip) from=122.6n to=126.9n
    meas tran q_vp_fall integ i(vip) from=126.9n to=130.9n
    meas tran q_vn_rise integ i(vin) from=122.6n to=126.9n
    meas tran q_vn_fall integ i(vin) from=126.9n to=130.9n
    meas tran supply_avg avg i(vsup) from=97.656n to=195.312n
    meas tran window_avg avg i(vwin) from=97.656n to=195.312n
    let q_vp_rise_fc = q_vp_rise*1e15
    let q_vp_fall_fc = q_vp_fall*1e15
    let q_vn_rise_fc = q_vn_rise*1e15
    let q_vn_fall_fc = q_vn_fall*1e15
    let power_uw = -supply_avg*v(vdd)[0]*1e6
    echo "kickback_vp_fc = $&q_vp_rise_fc $&q_vp_fall_fc"
    echo "kickback_vn_fc = $&q_vn_rise_fc $&q_vn_fall_fc"
    let window_ua = window_avg*1e6
    echo "power_uw = $&power_uw"
    echo "window_supply_ua = $&window_ua"
  end
  let k = k + 1
end

* trip moves from vcm to vcm - 0.1 and vcm + 0.1 V, and the spread of the three trips
setplot const
let lo_down_mv = (lo_trips[0] - lo_trips[1])*1e3
let lo_up_mv = (lo_trips[2] - lo_trips[1])*1e3
let hi_down_mv = (hi_trips[0] - hi_trips[1])*1e3
let hi_up_mv = (hi_trips[2] - hi_trips[1])*1e3
let lo_move_mv = (vecmax(lo_trips) - vecmin(lo_trips))*1e3
let hi_move_mv = (vecmax(hi_trips) - vecmin(hi_trips))*1e3
echo "lo_moves_mv = $&lo_down_mv $&lo_up_mv"
echo "hi_moves_mv = $&hi_down_mv $&hi_up_mv"
echo "lo_move_mv = $&lo_move_mv"
echo "hi_move_mv = $&hi_move_mv"
echo "failed_measures = $&failures"
.endc
.end
