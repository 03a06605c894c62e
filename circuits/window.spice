.subckt window vp vn clk hi lo ibias vdd vss

* bias
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ; sinks the 20u
xnf vbp ibias vss vss sg13_lv_nmos w=1u l=2u ; 1/16 of ib_win into xpd
xpd vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ; wide with its mirrors, so the follower sources need little headroom

* clock
xk1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* thresholds as fractions of vdd, 240k in all, centred on vcm = 0.47 vdd
* The lo taps sit 0.65 v apart at 1.2 v, not 0.70 v, so that at ss_hot the lo trip lies about
* 70 mv inside the lines' range. Nearer its end a wake past lo stalls before the tracker can step.
xr1 vdd rn_lo vss rppd w=0.5u l=120.9u b=0 m=1 ; 62k, vcm + 0.325 v at tap at 1.2 v
xr2 rn_lo rn_hi vss rppd w=0.5u l=103.0u b=0 m=1 ; 53k, vcm + 0.06 v
xr3 rn_hi rp_hi vss rppd w=0.5u l=46.6u b=0 m=1 ; 24k, vcm - 0.06 v
xr4 rp_hi rp_lo vss rppd w=0.5u l=103.0u b=0 m=1 ; 53k, vcm - 0.325 v
xr5 rp_lo vss vss rppd w=0.5u l=92.9u b=0 m=1 ; 48k
xc1 rn_lo vss cap_cmim w=12u l=12u m=1 ; 0.2p against kickback
xc2 rn_hi vss cap_cmim w=12u l=12u m=1
xc3 rp_hi vss cap_cmim w=12u l=12u m=1
xc4 rp_lo vss cap_cmim w=12u l=12u m=1

* Each line is compared with its own tap on an nmos pair of its own, and the two pairs'
* drain currents add on fa and fb. A pair with a current-source tail answers its own input
* difference alone, so a common-mode move shifts both pairs alike and cancels. The tails run
* continuously, since clocked tails left up to 80 mV between the ramp directions.
* Each pair has a tail on each side and a resistor between the sources, because a plain pair
* at 0.1 v of common-mode offset steers nearly all its tail, and the trip then follows the
* ratio of the two tails. The drains sit on resistor loads about 0.2 v below vdd, where every
* input device stays saturated, and nmos followers bring them down to the latch. Precharged
* drains discharged by the pairs took the upper pair out of saturation before the latch fired.
* A strongarm latch on the loads stopped the bench's transients with a time step too small.
* vp and the p tap reach their pair through matched pmos followers, since an nmos gate
* cannot take vp at the lo trip (0.09 to 0.29 v at 1.14 v).
* hi, vd above -0.12 v, fa below fb
xfh1 vss vp h_fp h_fp sg13_lv_pmos w=8u l=0.5u ; body on source, wide for a small shift at vcm + 0.1 v
xfh2 vss rp_hi h_ft h_ft sg13_lv_pmos w=8u l=0.5u
xfh3 h_fp vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 1.25u
xfh4 h_ft vbp vdd vdd sg13_lv_pmos w=4u l=2u
xfh5 h_fp vss cap_cmim w=19u l=19u m=1 ; 0.5p against kickback
xfh6 h_ft vss cap_cmim w=19u l=19u m=1
xah1 h_fa h_fp h_sa1 vss sg13_lv_nmos w=2u l=0.5u
xah2 h_fb h_ft h_sa2 vss sg13_lv_nmos w=2u l=0.5u
xah3 h_sa1 ibias vss vss sg13_lv_nmos w=1u l=8u ; 0.6u a side
xah4 h_sa2 ibias vss vss sg13_lv_nmos w=1u l=8u
xah5 h_sa1 h_sa2 vss rppd w=0.5u l=388.7u b=0 m=1 ; 200k, linear over about 0.2 v at the pair
xbh1 h_fa rn_hi h_sb1 vss sg13_lv_nmos w=2u l=0.5u
xbh2 h_fb vn h_sb2 vss sg13_lv_nmos w=2u l=0.5u
xbh3 h_sb1 ibias vss vss sg13_lv_nmos w=1u l=8u
xbh4 h_sb2 ibias vss vss sg13_lv_nmos w=1u l=8u
xbh5 h_sb1 h_sb2 vss rppd w=0.5u l=388.7u b=0 m=1
* loads, followers down to the latch
xhr1 vdd h_fa vss rppd w=0.5u l=194.3u b=0 m=1 ; 100k, 0.2 v drop keeps every pair device in saturation
xhr2 vdd h_fb vss rppd w=0.5u l=194.3u b=0 m=1
xhs1 vdd h_fa h_ga vss sg13_lv_nmos w=1u l=1u ; a vgs down, so the pmos latch inputs are well on
xhs2 vdd h_fb h_gb vss sg13_lv_nmos w=1u l=1u
xhs3 h_ga ibias vss vss sg13_lv_nmos w=1u l=16u ; 0.5u
xhs4 h_gb ibias vss vss sg13_lv_nmos w=1u l=16u
* latch, fed from ga and gb
xht h_ts clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xh1 h_x1 h_ga h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh2 h_x2 h_gb h_ts vdd sg13_lv_pmos w=2u l=0.3u
xh3 h_o1 h_o2 h_x1 vdd sg13_lv_pmos w=1u l=0.13u
xh4 h_o2 h_o1 h_x2 vdd sg13_lv_pmos w=1u l=0.13u
xh5 h_o1 h_o2 vss vss sg13_lv_nmos w=1u l=0.13u
xh6 h_o2 h_o1 vss vss sg13_lv_nmos w=1u l=0.13u
xh7 h_o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh8 h_o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh9 h_x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh10 h_x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl1 h_la h_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhl2 h_q h_qb h_la vdd sg13_lv_pmos w=1u l=0.13u
xhl3 h_q h_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl4 h_q h_qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl5 h_lb h_o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhl6 h_qb h_q h_lb vdd sg13_lv_pmos w=1u l=0.13u
xhl7 h_qb h_o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl8 h_qb h_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xhl9 hi h_qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xhl10 hi h_qb vss vss sg13_lv_nmos w=1u l=0.13u

* lo, vd below -0.70 v, fa below fb
xfl1 vss vp l_fp l_fp sg13_lv_pmos w=4u l=1u ; smaller shift, so the current source keeps headroom at vcm + 0.1 v
xfl2 vss rp_lo l_ft l_ft sg13_lv_pmos w=4u l=1u
xfl3 l_fp vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 1.25u
xfl4 l_ft vbp vdd vdd sg13_lv_pmos w=4u l=2u
xfl5 l_fp vss cap_cmim w=19u l=19u m=1 ; 0.5p
xfl6 l_ft vss cap_cmim w=19u l=19u m=1
xal1 l_fa l_ft l_sa1 vss sg13_lv_nmos w=2u l=0.5u
xal2 l_fb l_fp l_sa2 vss sg13_lv_nmos w=2u l=0.5u
xal3 l_sa1 ibias vss vss sg13_lv_nmos w=1u l=8u ; 0.6u a side
xal4 l_sa2 ibias vss vss sg13_lv_nmos w=1u l=8u
xal5 l_sa1 l_sa2 vss rppd w=0.5u l=388.7u b=0 m=1 ; 200k
xbl1 l_fa vn l_sb1 vss sg13_lv_nmos w=2u l=0.5u
xbl2 l_fb rn_lo l_sb2 vss sg13_lv_nmos w=2u l=0.5u
xbl3 l_sb1 ibias vss vss sg13_lv_nmos w=1u l=8u
xbl4 l_sb2 ibias vss vss sg13_lv_nmos w=1u l=8u
xbl5 l_sb1 l_sb2 vss rppd w=0.5u l=388.7u b=0 m=1
* loads, followers down to the latch
xlr1 vdd l_fa vss rppd w=0.5u l=194.3u b=0 m=1 ; 100k, 0.2 v drop keeps every pair device in saturation
xlr2 vdd l_fb vss rppd w=0.5u l=194.3u b=0 m=1
xls1 vdd l_fa l_ga vss sg13_lv_nmos w=1u l=1u ; a vgs down, so the pmos latch inputs are well on
xls2 vdd l_fb l_gb vss sg13_lv_nmos w=1u l=1u
xls3 l_ga ibias vss vss sg13_lv_nmos w=1u l=16u ; 0.5u
xls4 l_gb ibias vss vss sg13_lv_nmos w=1u l=16u
* latch, fed from ga and gb
xlt l_ts clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xl1 l_x1 l_ga l_ts vdd sg13_lv_pmos w=2u l=0.3u
xl2 l_x2 l_gb l_ts vdd sg13_lv_pmos w=2u l=0.3u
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
