* tri-state phase-frequency detector, tspc flops with a delayed reset
.subckt pfd ref fb rstb up upb dn dnb vdd vss

* input buffers
* A tspc flop fires later on a slow clock edge by about a fifth of the edge time, so ref
* and fb pass through the same two inverters and reach the flops with the same edge.
xbr1 ref_n ref vdd vdd sg13_lv_pmos w=1u l=0.13u ; same small load on refbuf and on the counter
xbr2 ref_n ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xbr3 refi ref_n vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives the two clock gates of a flop
xbr4 refi ref_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xbf1 fb_n fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbf2 fb_n fb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbf3 fbi fb_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xbf4 fbi fb_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* up flop
xup1 up_a rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xup2 up_n1 refi up_a vdd sg13_lv_pmos w=1.5u l=0.13u
xup3 up_n1 rst vss vss sg13_lv_nmos w=1u l=0.13u
xup4 up_n2 up_n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xup5 up_n2 up_n1 up_b vss sg13_lv_nmos w=2u l=0.13u
xup6 up_b refi up_c vss sg13_lv_nmos w=2u l=0.13u
xup9 up_c r_d vss vss sg13_lv_nmos w=1.5u l=0.13u
xup10 up_n2 r_d vdd vdd sg13_lv_pmos w=4u l=0.13u ; reset pull-up
xup7 up_i up_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup8 up_i up_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* dn flop
xdn1 dn_a rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdn2 dn_n1 fbi dn_a vdd sg13_lv_pmos w=1.5u l=0.13u
xdn3 dn_n1 rst vss vss sg13_lv_nmos w=1u l=0.13u
xdn4 dn_n2 dn_n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdn5 dn_n2 dn_n1 dn_b vss sg13_lv_nmos w=2u l=0.13u
xdn6 dn_b fbi dn_c vss sg13_lv_nmos w=2u l=0.13u
xdn9 dn_c r_d vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn10 dn_n2 r_d vdd vdd sg13_lv_pmos w=4u l=0.13u
xdn7 dn_i dn_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn8 dn_i dn_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset
* r_d clears both second stages at once. rst follows one stage later and holds the first
* stages low, so a released r_d cannot set the flop again. The rppd from r_and to r_d
* supplies about a third of the pulse, since an rc spreads less over the corners than the
* gates do. With gates alone the pulse ran from 79 ps at ff_cold to 152 ps at ss_hot.
xur1 up_r up_n2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; also sharpens the output asymmetry
xur2 up_r up_n2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xdr1 dn_r dn_n2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xdr2 dn_r dn_n2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xra1 r_and up_r vdd vdd sg13_lv_pmos w=1u l=0.13u
xra2 r_and dn_r vdd vdd sg13_lv_pmos w=1u l=0.13u
xra3 r_and up_r r_s vss sg13_lv_nmos w=5u l=0.13u ; stacked pair, fast falling edge
xra4 r_s dn_r vss vss sg13_lv_nmos w=5u l=0.13u
xrd r_and r_d vss rppd w=0.5u l=2.2u b=0 m=1 ; sets the rc part of the pulse with the gate load of r_d
xrs1 rst r_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xrs2 rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrs3 rst r_d r_m vss sg13_lv_nmos w=0.75u l=0.13u
xrs4 r_m rstb vss vss sg13_lv_nmos w=0.75u l=0.13u

* up outputs, upb one inversion earlier than up
xuo1 up_j up_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xuo2 up_j up_i vss vss sg13_lv_nmos w=1u l=0.13u
xuo3 up up_j vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives the pump switch gates directly
xuo4 up up_j vss vss sg13_lv_nmos w=3u l=0.13u
xuo5 up_t up_n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xuo6 up_t up_n2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xuo7 upb up_t vdd vdd sg13_lv_pmos w=6u l=0.13u
xuo8 upb up_t vss vss sg13_lv_nmos w=3u l=0.13u

* dn outputs
xdo1 dn_j dn_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xdo2 dn_j dn_i vss vss sg13_lv_nmos w=1u l=0.13u
xdo3 dn dn_j vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo4 dn dn_j vss vss sg13_lv_nmos w=3u l=0.13u
xdo5 dn_t dn_n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdo6 dn_t dn_n2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xdo7 dnb dn_t vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo8 dnb dn_t vss vss sg13_lv_nmos w=3u l=0.13u

.ends pfd
