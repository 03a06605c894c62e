* outbuf: cml output buffer with pre-driver, resistor loaded
.subckt outbuf inp inn outp outn en ibias vdd vss

* enable
xmeninv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; static load only
xmeninv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* bias mirror
xmpass ibias en nb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; opens the 20 uA input in standby
xmdiode nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 ; unit of every tail, 20 uA
xmoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* input coupling and bias
xcinp inp gp cap_cmim w=6.3u l=6.3u m=1 ; 60 ff, about 22 ff seen by the tank in series with the pair
xcinn inn gn cap_cmim w=6.3u l=6.3u m=1
xrbp gp vbin vss rppd w=0.5u l=19u b=0 m=1 ; 10k, corner near 200 mhz
xrbn gn vbin vss rppd w=0.5u l=19u b=0 m=1
xrvt vdd vbin vss rppd w=0.5u l=7.3u b=0 m=1 ; vbin at 0.8 vdd keeps the pre-driver tail out of triode at ss_hot
xrvb vbin vbot vss rppd w=0.5u l=30u b=0 m=1
xmvsw vbot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* pre-driver
xmpt tp nb vss vss sg13_lv_nmos w=4u l=1u ng=1 m=110 ; 2.2 ma
xmp1 qn gp tp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 ; steers fully at 0.15 v a side
xmp2 qp gn tp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrpn vdd qn vss rppd w=2u l=2.8u b=0 m=1 ; 400 ohm, near 1/(w c) of the main gates
xrpp vdd qp vss rppd w=2u l=2.8u b=0 m=1

* main gate coupling and bias
* the main gates are ac coupled and biased from a replica, so the pre-driver drop no longer eats
* the headroom of the main pair at 1.14 v
xcqn qn gqn cap_cmim w=20u l=20u m=1 ; 600 ff, about 7 times the main gate
xcqp qp gqp cap_cmim w=20u l=20u m=1
xrgn gqn vbm vss rppd w=0.5u l=9.35u b=0 m=1 ; 5k, corner near 50 mhz
xrgp gqp vbm vss rppd w=0.5u l=9.35u b=0 m=1
xmgref pg nb vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmgdio pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* replica current, vgs over a matched rppd
* The main current follows vgs/r rather than the constant-gm bias, so it rises at ss, -40 c
* where the swing is short and falls at ff, 1.14 v, 125 c where the output common mode sags.
* The rppd matches the load resistors, so the swing does not move with the resistor corner.
xmvb vd pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; 20 ua into the vgs device
xmv1 vd vg vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 ; long, so vgs sits near threshold
xmvoff vd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmv2 vq vd vg vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xrv vg vss vss rppd w=0.5u l=22u b=0 m=1 ; 11.6k, about 40 ua at tt
xmvp vq vq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2
xmgsrc vbm vq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2
xmrep vbm vbm vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 m=1 ; 1/85 of a main device, 3.4 ma a side at rest

* main stage
* no tail: the pair works pseudo-differentially, since a tail does not fit under 1.14 v at 125 c
xmm1 outn gqp vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 ; smallest width the pre-driver can switch
xmm2 outp gqn vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xrln vdd outn vss rppd w=4u l=1.58u b=0 m=1 ; 120 ohm back termination
xrlp vdd outp vss rppd w=4u l=1.58u b=0 m=1
.ends outbuf
