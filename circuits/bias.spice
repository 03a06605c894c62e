* bias: beta-multiplier reference with start-up, always on
.subckt bias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss

* core
xmn1 vng vng vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; long for matching and output resistance
xmn2 vpg vng nr vss sg13_lv_nmos w=4u l=2u ng=1 m=4 ; k = 4
xrs nr vss vss rppd w=1u l=24u b=0 m=1 ; 6.2k sets 20 uA at tt
xmp1 vng vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 ; low overdrive, leaves 0.3 v for the outputs at 1.14 v
xmp2 vpg vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* start-up
* the weak pull-up holds nsu high until vng rises, and xmnst then pulls vpg into vng, so the
* zero-current state cannot persist
xmps nsu vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=1 ; under 1 uA
xmns nsu vng vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; overpowers the pull-up once running
xmnst vpg nsu vng vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* outputs, 20 uA each
xmpo1 ib_vco vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpo2 ib_cml vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpo4 ib_win vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpo5 ib_out vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* pump reference, the gate voltage of xmr1 over an rppd
* xmr2 follows xmr1's drain and holds vr at the gate voltage that xmr1 needs for its 20u.
* The pump current is then about vgs over xmrr, so that with the filter resistor it
* cancels the passive corner. xmr1 is sized where vgs rises with the corner just as
* much as the pump's own mirrors lose, so that icp times r stays flat at the corners.
xmr0 vgr vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 ; 20u from the core
xmr1 vgr vr vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmr2 vpr vgr vr vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xmrr vr vss vss rppd w=1u l=73.2u b=0 m=1 ; 18.9k, same width as the filter resistor
xmrc vgr vss cap_cmim w=12u l=12u m=1 ; 0.2p, dominant pole of the two-device loop
xmr3 vpr vpr vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmr4 ib_pump vpr vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* vcm divider, 0.47 of vdd
* The p segments need vcm at most 0.53 v and the n segments at least 0.54 v at ss,
* 1.14 v, -40 c, so vcm sits between the two. The divider tracks the dac ceiling of
* 63/64 vdd that limits the p segments.
xrt vdd vcm vss rppd w=0.5u l=201.3u b=0 m=1 ; 105k, 6 uA through the pair
xrb vcm vss vss rppd w=0.5u l=178.7u b=0 m=1 ; 93k
.ends bias
