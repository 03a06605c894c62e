* reference input buffer, clock divider and run retiming flop
.subckt refbuf refin ref clk en run rstb vdd vss

* ac-coupled self-biased input
xcin refin ina cap_cmim w=20u l=20u m=1 ; 0.6p, large against the 20f input
xrfb ina inb vss rppd w=0.5u l=24u b=0 m=1 ; 12.6k, 7.5 ns with the coupling cap, so the edges settle in about 40 ns
xi1p inb ina vdd vdd sg13_lv_pmos w=3u l=0.13u
xi1n inb ina vss vss sg13_lv_nmos w=1.5u l=0.13u
* The second inverter trips below the first, so at dc the chain sits at the rails and not at
* mid-supply. With every stage at its trip point the flops had no operating point at ss, -40 c.
xi2p inc inb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xi2n inc inb vss vss sg13_lv_nmos w=3u l=0.13u
xi3p rinb inc vdd vdd sg13_lv_pmos w=3u l=0.13u
xi3n rinb inc vss vss sg13_lv_nmos w=1.5u l=0.13u
xi4p rint rinb vdd vdd sg13_lv_pmos w=6u l=0.13u
xi4n rint rinb vss vss sg13_lv_nmos w=3u l=0.13u

* flop clocks
* The two flops load their clock with a gate capacitance that follows their state, so on rint
* they moved the ref edge by 0.1 to 0.3 ps whenever run changed. They have a buffer of their own.
xi5p finb inc vdd vdd sg13_lv_pmos w=2u l=0.13u
xi5n finb inc vss vss sg13_lv_nmos w=1u l=0.13u
xi6p fint finb vdd vdd sg13_lv_pmos w=3u l=0.13u ; four clock gates of each flop
xi6n fint finb vss vss sg13_lv_nmos w=1.5u l=0.13u

* ref to the pfd, held low while en is low
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1 refn rint vdd vdd sg13_lv_pmos w=4u l=0.13u
xr2 refn en vdd vdd sg13_lv_pmos w=4u l=0.13u
xr3 refn rint rs vss sg13_lv_nmos w=4u l=0.13u
xr4 rs en vss vss sg13_lv_nmos w=4u l=0.13u
xr5 ref refn vdd vdd sg13_lv_pmos w=8u l=0.13u ; pfd, logic clock input and wire
xr6 ref refn vss vss sg13_lv_nmos w=4u l=0.13u

* clk = ref/2, toggles on the falling edge of ref, runs in standby
xdv1 dv_qb fint dv_ma vss sg13_lv_nmos w=0.5u l=0.13u
xdv2 dv_qb finb dv_ma vdd sg13_lv_pmos w=1u l=0.13u
xdv3 dv_mb dv_ma vdd vdd sg13_lv_pmos w=1u l=0.13u
xdv4 dv_mb dv_ma vss vss sg13_lv_nmos w=0.5u l=0.13u
xdv5 dv_mc dv_mb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xdv6 dv_mc dv_mb vss vss sg13_lv_nmos w=0.3u l=0.3u
xdv7 dv_mc finb dv_ma vss sg13_lv_nmos w=0.3u l=0.13u
xdv8 dv_mc fint dv_ma vdd sg13_lv_pmos w=0.3u l=0.13u
xdv9 dv_mb finb dv_sa vss sg13_lv_nmos w=0.5u l=0.13u
xdv10 dv_mb fint dv_sa vdd sg13_lv_pmos w=1u l=0.13u
xdv11 dv_q dv_sa vdd vdd sg13_lv_pmos w=1u l=0.13u
xdv12 dv_q dv_sa vss vss sg13_lv_nmos w=0.5u l=0.13u
xdv13 dv_sf dv_q vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xdv14 dv_sf dv_q vss vss sg13_lv_nmos w=0.3u l=0.3u
xdv15 dv_sf fint dv_sa vss sg13_lv_nmos w=0.3u l=0.13u
xdv16 dv_sf finb dv_sa vdd sg13_lv_pmos w=0.3u l=0.13u
xdv17 dv_qb dv_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xdv18 dv_qb dv_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1 clk dv_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ; 10f logic clock input and wire
xc2 clk dv_qb vss vss sg13_lv_nmos w=2u l=0.13u

* run retimed on the rising edge of ref
xrf1 run finb rf_ma vss sg13_lv_nmos w=0.5u l=0.13u
xrf2 run fint rf_ma vdd sg13_lv_pmos w=1u l=0.13u
xrf3 rf_mb rf_ma vdd vdd sg13_lv_pmos w=1u l=0.13u
xrf4 rf_mb rf_ma vss vss sg13_lv_nmos w=0.5u l=0.13u
xrf5 rf_mc rf_mb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xrf6 rf_mc rf_mb vss vss sg13_lv_nmos w=0.3u l=0.3u
xrf7 rf_mc fint rf_ma vss sg13_lv_nmos w=0.3u l=0.13u
xrf8 rf_mc finb rf_ma vdd sg13_lv_pmos w=0.3u l=0.13u
xrf9 rf_mb fint rf_sa vss sg13_lv_nmos w=0.5u l=0.13u
xrf10 rf_mb finb rf_sa vdd sg13_lv_pmos w=1u l=0.13u
xrf11 rf_q rf_sa vdd vdd sg13_lv_pmos w=1u l=0.13u
xrf12 rf_q rf_sa vss vss sg13_lv_nmos w=0.5u l=0.13u
xrf13 rf_sf rf_q vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xrf14 rf_sf rf_q vss vss sg13_lv_nmos w=0.3u l=0.3u
xrf15 rf_sf finb rf_sa vss sg13_lv_nmos w=0.3u l=0.13u
xrf16 rf_sf fint rf_sa vdd sg13_lv_pmos w=0.3u l=0.13u
xrf17 rf_qb rf_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xrf18 rf_qb rf_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1 rstb rf_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ; pfd and counter reset inputs
xs2 rstb rf_qb vss vss sg13_lv_nmos w=1u l=0.13u

.ends refbuf
