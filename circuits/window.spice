* tracking-window comparators on the differential control voltage
.subckt window vp vn clk hi lo ibias vdd vss

* bias input
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ; sinks the 20u, the comparators draw no static current

* thresholds as fractions of vdd, 240k in all, centred on vcm = 0.47 vdd
xr1 vdd rn_lo vss rppd w=0.5u l=111.2u b=0 m=1 ; 57k, vcm + 0.35 v at tap at 1.2 v
xr2 rn_lo rn_hi vss rppd w=0.5u l=112.7u b=0 m=1 ; 58k, vcm + 0.06 v
xr3 rn_hi rp_hi vss rppd w=0.5u l=46.6u b=0 m=1 ; 24k, vcm - 0.06 v
xr4 rp_hi rp_lo vss rppd w=0.5u l=112.7u b=0 m=1 ; 58k, vcm - 0.35 v
xr5 rp_lo vss vss rppd w=0.5u l=83.2u b=0 m=1 ; 43k
xc1 rn_lo vss cap_cmim w=12u l=12u m=1 ; 0.2p against kickback
xc2 rn_hi vss cap_cmim w=12u l=12u m=1
xc3 rp_hi vss cap_cmim w=12u l=12u m=1
xc4 rp_lo vss cap_cmim w=12u l=12u m=1

* clock
xk1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* The pmos inputs sum vp with the upper tap against vn with the lower tap. At a common
* mode of vcm both sides then hold the same pair of gate voltages at the trip point, so
* the trip does not depend on the input devices' curvature. The taps scale with vdd.
* hi, vd above -0.12 v, side two wins
xht h_ts clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xh1a h_x1 vp h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh1b h_x1 rn_hi h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh2a h_x2 rp_hi h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh2b h_x2 vn h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh3 h_o1 h_o2 h_x1 vdd sg13_lv_pmos w=1u l=0.13u
xh4 h_o2 h_o1 h_x2 vdd sg13_lv_pmos w=1u l=0.13u
xh5 h_o1 h_o2 vss vss sg13_lv_nmos w=1u l=0.13u
xh6 h_o2 h_o1 vss vss sg13_lv_nmos w=1u l=0.13u
xh7 h_o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh8 h_o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh9 h_x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh10 h_x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl1 h_la h_o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhl2 h_q h_qb h_la vdd sg13_lv_pmos w=1u l=0.13u
xhl3 h_q h_o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl4 h_q h_qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl5 h_lb h_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhl6 h_qb h_q h_lb vdd sg13_lv_pmos w=1u l=0.13u
xhl7 h_qb h_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl8 h_qb h_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl9 hi h_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xhl10 hi h_qb vss vss sg13_lv_nmos w=1u l=0.13u

* lo, vd below -0.70 v, side one wins
xlt l_ts clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xl1a l_x1 vp l_ts vdd sg13_lv_pmos w=2u l=0.3u
xl1b l_x1 rn_lo l_ts vdd sg13_lv_pmos w=2u l=0.3u
xl2a l_x2 rp_lo l_ts vdd sg13_lv_pmos w=2u l=0.3u
xl2b l_x2 vn l_ts vdd sg13_lv_pmos w=2u l=0.3u
xl3 l_o1 l_o2 l_x1 vdd sg13_lv_pmos w=1u l=0.13u
xl4 l_o2 l_o1 l_x2 vdd sg13_lv_pmos w=1u l=0.13u
xl5 l_o1 l_o2 vss vss sg13_lv_nmos w=1u l=0.13u
xl6 l_o2 l_o1 vss vss sg13_lv_nmos w=1u l=0.13u
xl7 l_o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl8 l_o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl9 l_x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl10 l_x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xll1 l_la l_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xll2 l_q l_qb l_la vdd sg13_lv_pmos w=1u l=0.13u
xll3 l_q l_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xll4 l_q l_qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xll5 l_lb l_o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xll6 l_qb l_q l_lb vdd sg13_lv_pmos w=1u l=0.13u
xll7 l_qb l_o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xll8 l_qb l_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xll9 lo l_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xll10 lo l_qb vss vss sg13_lv_nmos w=1u l=0.13u

.ends window
