* differential current-steering charge pump with common-mode feedback
.subckt pump up upb dn dnb vp vn vcm ibias icp0 icp1 icp2 en preset vdd vss

* enable
xen1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias input
* The mirrors, servos and cmfb amplifier stay biased while en is low, and en only opens
* the line switches and the cmfb injection. Started from the rails, the 2 pf servo nodes
* and the mirror gates took over 60 ns to settle.
xnb0 ibias ibias vss vss sg13_lv_nmos w=1u l=2u m=8 ; 20u diode, long units against channel-length modulation

* fixed pmos reference, 20u, for the cmfb sources
xpr0 pref0 ibias vss vss sg13_lv_nmos w=1u l=2u m=8
xpr1 pref0 pref0 vdd vdd sg13_lv_pmos w=20u l=1u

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
xca0 pa ibias vss vss sg13_lv_nmos w=1u l=2u m=7
xca1 pa ga vss vss sg13_lv_nmos w=1u l=2u m=1
xca2 ga icp0 ibias vss sg13_lv_nmos w=0.5u l=0.13u
xca3 ga icp0b ibias vdd sg13_lv_pmos w=0.5u l=0.13u
xca4 ga icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa pa pa vdd vdd sg13_lv_pmos w=4u l=2u m=7

* bit 1, 7 fixed pmos units and 2 switched
xcc0 nb pa vdd vdd sg13_lv_pmos w=4u l=2u m=7
xcc1 nb gb vdd vdd sg13_lv_pmos w=4u l=2u m=2
xcc2 gb icp1b pa vdd sg13_lv_pmos w=0.5u l=0.13u
xcc3 gb icp1 pa vss sg13_lv_nmos w=0.5u l=0.13u
xcc4 gb icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb nb nb vss vss sg13_lv_nmos w=1u l=2u m=8

* bit 2, 8 fixed nmos units and 5 switched, into the coded pmos reference
xcd0 pref nb vss vss sg13_lv_nmos w=1u l=2u m=8
xcd1 pref gc vss vss sg13_lv_nmos w=1u l=2u m=5
xcd2 gc icp2 nb vss sg13_lv_nmos w=0.5u l=0.13u
xcd3 gc icp2b nb vdd sg13_lv_pmos w=0.5u l=0.13u
xcd4 gc icp2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpr3 pref pref vdd vdd sg13_lv_pmos w=40u l=1u ; unit of the source mirror, 20u at code 0

* nmos reference from the coded pmos reference
xnr0 gn pref vdd vdd sg13_lv_pmos w=40u l=1u
xnr1 gn gn vss vss sg13_lv_nmos w=18.4u l=1u ; sink unit, 15 % wide to cancel the higher drain voltage of xkn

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
xbqt bqt ibias vss vss sg13_lv_nmos w=1u l=2u m=8 ; 20u tail
xbq1 bqa dp bqt vss sg13_lv_nmos w=24u l=0.5u
xbq2 bqb vp bqt vss sg13_lv_nmos w=24u l=0.5u
xbq3 bqa bqa vdd vdd sg13_lv_pmos w=8u l=2u
xbq4 gnp bqa vdd vdd sg13_lv_pmos w=8u l=2u
xbq5 bqb bqb vdd vdd sg13_lv_pmos w=8u l=2u
xbq6 bqc bqb vdd vdd sg13_lv_pmos w=8u l=2u
xbq7 bqc bqc vss vss sg13_lv_nmos w=4u l=2u
xbq8 gnp bqc vss vss sg13_lv_nmos w=4u l=2u
xbpc gnp vss cap_cmim w=36u l=36u m=1 ; 2p sets the dominant pole of the servo
xbpd dp vss cap_cmim w=26u l=26u m=1 ; 1p holds the dummy through one-sided pulses
* The dummy node and the servo output each integrate, and with the load mirrors the loop
* had no phase margin and rang at 20 to 30 mhz. The cap from dummy to gate closes a
* direct path around the servo amplifier.
xbpf dp gnp cap_cmim w=36u l=36u m=1 ; 2p

* vn side servo, drives the source gate
* Both halves of the nmos pair are mirrored to the output, so gpn can fall well below
* the tail and drive the source hard with vn at 0.89 v.
xbnt bnt ibias vss vss sg13_lv_nmos w=1u l=2u m=4 ; 10u tail
xbn1 bna dnd bnt vss sg13_lv_nmos w=24u l=0.5u
xbn2 bnb vn bnt vss sg13_lv_nmos w=24u l=0.5u
xbn3 bna bna vdd vdd sg13_lv_pmos w=40u l=1u ; low source-gate voltage keeps the pair saturated at vn = 0.89 v
xbn4 gpn bna vdd vdd sg13_lv_pmos w=40u l=1u
xbn5 bnb bnb vdd vdd sg13_lv_pmos w=40u l=1u
xbn6 bnc bnb vdd vdd sg13_lv_pmos w=40u l=1u
xbn7 bnc bnc vss vss sg13_lv_nmos w=4u l=2u
xbn8 gpn bnc vss vss sg13_lv_nmos w=4u l=2u
xbnc gpn vdd cap_cmim w=36u l=36u m=1
xbnd dnd vss cap_cmim w=26u l=26u m=1
xbnf dnd gpn cap_cmim w=36u l=36u m=1

* cmfb, nmos pair on the dummy common mode against vcm, small matched injection on vp and vn
xcs1 dp cms vss rppd w=0.5u l=780u b=0 m=1 ; 400k, averages the dummy nodes
xcs2 dnd cms vss rppd w=0.5u l=780u b=0 m=1
xct ct ibias vss vss sg13_lv_nmos w=1u l=2u m=2 ; 5u tail
xca ca cms ct vss sg13_lv_nmos w=10u l=0.5u ; near weak inversion for gain
xcb cb vcm ct vss sg13_lv_nmos w=10u l=0.5u
xcm0 ca ca vdd vdd sg13_lv_pmos w=2u l=2u
xcm2 cb cb vdd vdd sg13_lv_pmos w=2u l=2u ; matches the drain voltage of xca
xcm1 gi ca vdd vdd sg13_lv_pmos w=2u l=2u
xci0 gi gi vss vss sg13_lv_nmos w=1u l=4u
xcio gi enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; turns the sinks off while en is low
xcip vp gi vss vss sg13_lv_nmos w=0.5u l=4u ; 0 to 2.5u
xcin vn gi vss vss sg13_lv_nmos w=0.5u l=4u
xcfp vp pref0 cfp vdd sg13_lv_pmos w=4u l=2.5u ; fixed 2.5u, the switching charge per cycle draws the common mode down
xcfn vn pref0 cfn vdd sg13_lv_pmos w=4u l=2.5u
xcsp cfp enb vdd vdd sg13_lv_pmos w=1u l=1u ; one switch a source, a shared node would join vp and vn, long for low leakage
xcsn cfn enb vdd vdd sg13_lv_pmos w=1u l=1u

* steering, switches driven straight from the pfd
xwp1 vpx upb sp vdd sg13_lv_pmos w=20u l=0.13u ; vp side, up sources
xwp2 dpx up sp vdd sg13_lv_pmos w=20u l=0.13u
xwp3 vpx dn np vss sg13_lv_nmos w=12u l=0.13u ; vp side, dn sinks
xwp4 dpx dnb np vss sg13_lv_nmos w=12u l=0.13u
xwn1 vnx dnb sn vdd sg13_lv_pmos w=20u l=0.13u ; vn side, dn sources
xwn2 dndx dn sn vdd sg13_lv_pmos w=20u l=0.13u
xwn3 vnx up nn vss sg13_lv_nmos w=10u l=0.13u ; vn side, up sinks
xwn4 dndx upb nn vss sg13_lv_nmos w=10u l=0.13u

* line switches, open while en is low
* Each line and each dummy has a transmission gate, the dummy's always on, so sp, np, sn
* and nn sit at the same voltage whichever way the current is steered. A pmos alone on vn
* lost its gate drive to the body effect at vn = 0.62 v and starved the vn side.
xlp vp en vpx vss sg13_lv_nmos w=24u l=0.13u
xlp2 vp enb vpx vdd sg13_lv_pmos w=24u l=0.13u
xlpd dp vdd dpx vss sg13_lv_nmos w=24u l=0.13u
xlpd2 dp vss dpx vdd sg13_lv_pmos w=24u l=0.13u
xln vn enb vnx vdd sg13_lv_pmos w=48u l=0.13u
xln2 vn en vnx vss sg13_lv_nmos w=24u l=0.13u
xlnd dnd vss dndx vdd sg13_lv_pmos w=48u l=0.13u
xlnd2 dnd vdd dndx vss sg13_lv_nmos w=24u l=0.13u

* While en is low the inner side of each open gate is held at its dummy, which the servo
* keeps at the line voltage, so the gate leaks with almost no voltage across it.
xhp1 vpx enb dp vss sg13_lv_nmos w=1u l=0.13u
xhp2 vpx en dp vdd sg13_lv_pmos w=1u l=0.13u
xhn1 vnx enb dnd vss sg13_lv_nmos w=1u l=0.13u
xhn2 vnx en dnd vdd sg13_lv_pmos w=1u l=0.13u

* idle path while en is low
* The pfd can run for a few cycles before en rises. These switches keep every source and
* sink on its dummy node then, so the servos are not kicked by the open line switches.
xip1 dp en sp vdd sg13_lv_pmos w=20u l=0.13u ; same as the dummy switches
xip2 dp enb np vss sg13_lv_nmos w=12u l=0.13u
xin1 dnd en sn vdd sg13_lv_pmos w=20u l=0.13u
xin2 dnd enb nn vss sg13_lv_nmos w=10u l=0.13u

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
