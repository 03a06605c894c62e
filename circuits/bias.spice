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
xmpo3 ib_pump vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpo4 ib_win vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpo5 ib_out vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* vcm divider
xrt vdd vcm vss rppd w=0.5u l=190u b=0 m=1 ; 99k, 6 uA through the pair
xrb vcm vss vss rppd w=0.5u l=190u b=0 m=1
.ends bias
