* differential current-steering charge pump with common-mode feedback
.subckt pump up upb dn dnb vp vn vcm ibias icp0 icp1 icp2 en preset vdd vss

* enable
xen1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias input and gated nmos bias line
xnb0 ibias ibias vss vss sg13_lv_nmos w=1u l=2u m=8 ; 20u diode, long units against channel-length modulation
xnb1 ibias en nbg vss sg13_lv_nmos w=1u l=0.13u ; passes the diode voltage, no dc current
xnb2 nbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the mirrors off in standby

* fixed pmos reference, 20u, for the cmfb sources
xpr0 pref0 nbg vss vss sg13_lv_nmos w=1u l=2u m=8
xpr1 pref0 pref0 vdd vdd sg13_lv_pmos w=20u l=1u
xpr2 pref0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* current code
* Three mirrors in a chain scale the reference by 8/7, 9/7 and 13/8, one per bit, so the
* pump current follows 160u times 1.12 to the code. The ratios sit 1 to 3 % above the
* ideal powers of 1.12 to make up for the output mirror, whose diode voltage rises with code.
xcb0 icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcb1 icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb2 icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcb3 icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb4 icp2b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcb5 icp2b icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 0, 7 fixed nmos units and 1 switched
xca0 pa nbg vss vss sg13_lv_nmos w=1u l=2u m=7
xca1 pa ga vss vss sg13_lv_nmos w=1u l=2u m=1
xca2 ga icp0 nbg vss sg13_lv_nmos w=0.5u l=0.13u
xca3 ga icp0b nbg vdd sg13_lv_pmos w=0.5u l=0.13u
xca4 ga icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa pa pa vdd vdd sg13_lv_pmos w=4u l=2u m=7
xpa0 pa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 1, 7 fixed pmos units and 2 switched
xcc0 nb pa vdd vdd sg13_lv_pmos w=4u l=2u m=7
xcc1 nb gb vdd vdd sg13_lv_pmos w=4u l=2u m=2
xcc2 gb icp1b pa vdd sg13_lv_pmos w=0.5u l=0.13u
xcc3 gb icp1 pa vss sg13_lv_nmos w=0.5u l=0.13u
xcc4 gb icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb nb nb vss vss sg13_lv_nmos w=1u l=2u m=8
xnb3 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2, 8 fixed nmos units and 5 switched, into the coded pmos reference
xcd0 pref nb vss vss sg13_lv_nmos w=1u l=2u m=8
xcd1 pref gc vss vss sg13_lv_nmos w=1u l=2u m=5
xcd2 gc icp2 nb vss sg13_lv_nmos w=0.5u l=0.13u
xcd3 gc icp2b nb vdd sg13_lv_pmos w=0.5u l=0.13u
xcd4 gc icp2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpr3 pref pref vdd vdd sg13_lv_pmos w=40u l=1u ; unit of the source mirror, 20u at code 0
xpr4 pref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* nmos reference from the coded pmos reference
xnr0 gn pref vdd vdd sg13_lv_pmos w=40u l=1u
xnr1 gn gn vss vss sg13_lv_nmos w=18.4u l=1u ; sink unit, 15 % wide to cancel the higher drain voltage of xkn
xnr2 gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Each side has one fixed device and one servoed to it. The servo holds the
* dummy node at the output voltage with no other dc path there, so source and
* sink match at the output voltage and the static phase offset does not follow
* the channel-length modulation across the control range.
xsp sp pref vdd vdd sg13_lv_pmos w=40u l=1u m=8 ; fixed source, low overdrive for headroom
xkp np gnp vss vss sg13_lv_nmos w=24u l=0.5u m=8 ; servoed sink, headroom at vp = 0.19 v
xsn sn gpn vdd vdd sg13_lv_pmos w=40u l=0.5u m=8 ; servoed source, headroom at vn = 0.89 v
xkn nn gn vss vss sg13_lv_nmos w=16u l=1u m=8 ; fixed sink

* vp side servo, drives the sink gate
* The window puts vp anywhere from 0.19 to 0.48 v at 1.14 v, too wide for either pair
* alone, so a pmos pair and an nmos pair share the output. The nmos pair reaches it
* through mirrors, so gnp can still fall to the 0.13 v that the sink needs at ff, 125 c.
xbpt bpt pref0 vdd vdd sg13_lv_pmos w=20u l=1u ; 20u tail
xbp1 bpa dp bpt vdd sg13_lv_pmos w=40u l=0.5u ; wide for a low source-gate voltage
xbp2 gnp vp bpt vdd sg13_lv_pmos w=40u l=0.5u
xbp3 bpa bpa vss vss sg13_lv_nmos w=4u l=2u
xbp4 gnp bpa vss vss sg13_lv_nmos w=4u l=2u
xbqt bqt nbg vss vss sg13_lv_nmos w=1u l=2u m=8 ; 20u tail
xbq1 bqa dp bqt vss sg13_lv_nmos w=24u l=0.5u
xbq2 bqb vp bqt vss sg13_lv_nmos w=24u l=0.5u
xbq3 bqa bqa vdd vdd sg13_lv_pmos w=8u l=2u
xbq4 gnp bqa vdd vdd sg13_lv_pmos w=8u l=2u
xbq5 bqb bqb vdd vdd sg13_lv_pmos w=8u l=2u
xbq6 bqc bqb vdd vdd sg13_lv_pmos w=8u l=2u
xbq7 bqc bqc vss vss sg13_lv_nmos w=4u l=2u
xbq8 gnp bqc vss vss sg13_lv_nmos w=4u l=2u
xbpc gnp vss cap_cmim w=36u l=36u m=1 ; 2p sets the dominant pole of the servo
xbpo gnp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbpd dp vss cap_cmim w=26u l=26u m=1 ; 1p holds the dummy through one-sided pulses
* The dummy node and the servo output each integrate, and with the load mirrors the loop
* had no phase margin and rang at 20 to 30 mhz. The cap from dummy to gate closes a
* direct path around the servo amplifier.
xbpf dp gnp cap_cmim w=36u l=36u m=1 ; 2p

* vn side servo, drives the source gate
* Both halves of the nmos pair are mirrored to the output, so gpn can fall well below
* the tail and drive the source hard with vn at 0.89 v.
xbnt bnt nbg vss vss sg13_lv_nmos w=1u l=2u m=4 ; 10u tail
xbn1 bna dnd bnt vss sg13_lv_nmos w=24u l=0.5u
xbn2 bnb vn bnt vss sg13_lv_nmos w=24u l=0.5u
xbn3 bna bna vdd vdd sg13_lv_pmos w=40u l=1u ; low source-gate voltage keeps the pair saturated at vn = 0.89 v
xbn4 gpn bna vdd vdd sg13_lv_pmos w=40u l=1u
xbn5 bnb bnb vdd vdd sg13_lv_pmos w=40u l=1u
xbn6 bnc bnb vdd vdd sg13_lv_pmos w=40u l=1u
xbn7 bnc bnc vss vss sg13_lv_nmos w=4u l=2u
xbn8 gpn bnc vss vss sg13_lv_nmos w=4u l=2u
xbnc gpn vdd cap_cmim w=36u l=36u m=1
xbno gpn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbnd dnd vss cap_cmim w=26u l=26u m=1
xbnf dnd gpn cap_cmim w=36u l=36u m=1

* cmfb, nmos pair on the dummy common mode against vcm, small matched injection on vp and vn
xcs1 dp cms vss rppd w=0.5u l=780u b=0 m=1 ; 400k, averages the dummy nodes
xcs2 dnd cms vss rppd w=0.5u l=780u b=0 m=1
xct ct nbg vss vss sg13_lv_nmos w=1u l=2u m=2 ; 5u tail
xca ca cms ct vss sg13_lv_nmos w=10u l=0.5u ; near weak inversion for gain
xcb cb vcm ct vss sg13_lv_nmos w=10u l=0.5u
xcm0 ca ca vdd vdd sg13_lv_pmos w=2u l=2u
xcm2 cb cb vdd vdd sg13_lv_pmos w=2u l=2u ; matches the drain voltage of xca
xcm1 gi ca vdd vdd sg13_lv_pmos w=2u l=2u
xci0 gi gi vss vss sg13_lv_nmos w=1u l=4u
xcip vp gi vss vss sg13_lv_nmos w=0.5u l=4u ; 0 to 2.5u
xcin vn gi vss vss sg13_lv_nmos w=0.5u l=4u
xcfp vp pref0 vdd vdd sg13_lv_pmos w=4u l=2.5u ; fixed 2.5u, the switching charge per cycle draws the common mode down
xcfn vn pref0 vdd vdd sg13_lv_pmos w=4u l=2.5u

* steering, switches driven straight from the pfd
* In standby the pfd is held in reset, so up and dn stay low and every output switch is open.
xwp1 vp upb sp vdd sg13_lv_pmos w=20u l=0.13u ; vp side, up sources
xwp2 dp up sp vdd sg13_lv_pmos w=20u l=0.13u
xwp3 vp dn np vss sg13_lv_nmos w=12u l=0.13u ; vp side, dn sinks
xwp4 dp dnb np vss sg13_lv_nmos w=12u l=0.13u
xwn1 vn dnb sn vdd sg13_lv_pmos w=20u l=0.13u ; vn side, dn sources
xwn2 dnd dn sn vdd sg13_lv_pmos w=20u l=0.13u
xwn3 vn up nn vss sg13_lv_nmos w=10u l=0.13u ; vn side, up sinks
xwn4 dnd upb nn vss sg13_lv_nmos w=10u l=0.13u

* preset divider, vd = -0.41 v about vcm at 1.2 v, drawn only while preset is high
xpe1 presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe2 presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd0 pd_t presetb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpd1 pd_t pd_n vss rppd w=1u l=83.6u b=0 m=1 ; 21.6k, vn at 0.641 vdd
xpd2 pd_n pd_p vss rppd w=1u l=79.5u b=0 m=1 ; 20.5k, vp at 0.299 vdd
xpd3 pd_p pd_b vss rppd w=1u l=69.6u b=0 m=1 ; 18k
xpd4 pd_b preset vss vss sg13_lv_nmos w=2u l=0.13u
xpp1 pd_p preset vp vss sg13_lv_nmos w=2u l=0.13u
xpp2 pd_p presetb vp vdd sg13_lv_pmos w=2u l=0.13u
xpn1 pd_n preset vn vss sg13_lv_nmos w=2u l=0.13u
xpn2 pd_n presetb vn vdd sg13_lv_pmos w=2u l=0.13u

.ends pump
