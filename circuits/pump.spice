* differential current-steering charge pump with common-mode feedback
.subckt pump up upb dn dnb vp vn c1p c1n vcm ibias icp0 icp1 icp2 en preset vdd vss

* enable
xen1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* start phases from three delays on en
xst1 en sd1 vss rppd w=0.5u l=390u b=0 m=1
xst2 sd1 vss cap_cmim w=14u l=14u m=1
xst3 sd1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xst4 en sd2 vss rppd w=0.5u l=390u b=0 m=1
xst5 sd2 vss cap_cmim w=18u l=18u m=1
xst6 sd2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xst10 sa1 sd1 vdd vdd sg13_lv_pmos w=0.5u l=1u ; long against the crowbar current of the slow edge
xst11 sa1 sd1 vss vss sg13_lv_nmos w=0.5u l=1u
xst12 sa2 sd2 vdd vdd sg13_lv_pmos w=0.5u l=1u
xst13 sa2 sd2 vss vss sg13_lv_nmos w=0.5u l=1u
xst16 sq1 sa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xst17 sq1 sa1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* sh, en and not sh1, a few ns
xst60 en sh1 vss rppd w=0.5u l=40u b=0 m=1
xst61 sh1 vss cap_cmim w=12u l=12u m=1
xst62 sh1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xst63 sha sh1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xst64 sha sh1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xst65 shb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xst66 shb sha vdd vdd sg13_lv_pmos w=1u l=0.13u
xst67 shb en sx4 vss sg13_lv_nmos w=1u l=0.13u
xst68 sx4 sha vss vss sg13_lv_nmos w=1u l=0.13u
xst69 sh shb vdd vdd sg13_lv_pmos w=4u l=0.13u
xst70 sh shb vss vss sg13_lv_nmos w=2u l=0.13u

* st, en and not sd1
xst18 stb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xst19 stb sa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xst20 stb en sx1 vss sg13_lv_nmos w=1u l=0.13u
xst21 sx1 sa1 vss vss sg13_lv_nmos w=1u l=0.13u
xst22 st stb vdd vdd sg13_lv_pmos w=2u l=0.13u
xst23 st stb vss vss sg13_lv_nmos w=1u l=0.13u

* sd, sd1 and not sd2
xst24 sdb sq1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xst25 sdb sa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xst26 sdb sq1 sx2 vss sg13_lv_nmos w=1u l=0.13u
xst27 sx2 sa2 vss vss sg13_lv_nmos w=1u l=0.13u
xst28 sd sdb vdd vdd sg13_lv_pmos w=0.5u l=2u ; slow edges on the tail switch
xst29 sd sdb vss vss sg13_lv_nmos w=0.5u l=4u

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

* second and third copy of the coded pmos reference while st is high
* They triple the current and the diode at the same density, so pref reaches its
* level three times faster with the same code.
xst100 hpx pref vdd vdd sg13_lv_pmos w=40u l=1u m=2
xst101 hpx st pref vss sg13_lv_nmos w=4u l=0.13u
xst106 hpx stb pref vdd sg13_lv_pmos w=8u l=0.13u
xst102 hpd nb vss vss sg13_lv_nmos w=1u l=2u m=16
xst103 hpe gc vss vss sg13_lv_nmos w=1u l=2u m=10
xst104 hpd st pref vss sg13_lv_nmos w=4u l=0.13u
xst105 hpe st pref vss sg13_lv_nmos w=4u l=0.13u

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

* precharge by charge sharing
* Each cap sits at the far rail through standby and is shared onto its node for the
* first few ns after en, which lands the node near its level before the mirrors run.
xst80 cnbg en vdd vdd sg13_lv_pmos w=1u l=0.13u
xst81 cnbg vss cap_cmim w=10u l=10u m=1
xst82 cnbg sh nbg vss sg13_lv_nmos w=4u l=0.13u
xst83 cnbg shb nbg vdd sg13_lv_pmos w=8u l=0.13u
xst84 cpa enb vss vss sg13_lv_nmos w=1u l=0.13u
xst85 cpa vss cap_cmim w=15u l=15u m=1
xst86 cpa sh pa vss sg13_lv_nmos w=4u l=0.13u
xst87 cpa shb pa vdd sg13_lv_pmos w=8u l=0.13u
xst88 cnb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xst89 cnb vss cap_cmim w=10u l=10u m=1
xst90 cnb sh nb vss sg13_lv_nmos w=4u l=0.13u
xst91 cnb shb nb vdd sg13_lv_pmos w=8u l=0.13u
xst92 cpref enb vss vss sg13_lv_nmos w=1u l=0.13u
xst93 cpref vss cap_cmim w=40u l=40u m=1
xst94 cpref sh pref vss sg13_lv_nmos w=8u l=0.13u
xst95 cpref shb pref vdd sg13_lv_pmos w=16u l=0.13u
xst96 cgn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xst97 cgn vss cap_cmim w=11u l=11u m=1
xst98 cgn sh gn vss sg13_lv_nmos w=4u l=0.13u
xst99 cgn shb gn vdd sg13_lv_pmos w=8u l=0.13u

* start switches
* While st is high each servoed device is a diode through its dummy switch onto the
* fixed device. sd, which follows, triples the vn servo's tail (xst50, xst51).
xst40 gpn st dnd vss sg13_lv_nmos w=4u l=0.13u
xst41 gpn stb dnd vdd sg13_lv_pmos w=8u l=0.13u
xst42 gnp st dp vss sg13_lv_nmos w=4u l=0.13u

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
xst50 sbt nbg vss vss sg13_lv_nmos w=1u l=2u m=8 ; tail times three while sd is high
xst51 bnt sd sbt vss sg13_lv_nmos w=2u l=0.13u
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

* cmfb, nmos pair on the dummy common mode against vcm, pmos sources into the c1 nodes
* Below the filter's resistor each line is a plain integrator, so a proportional loop with
* a large gain stays stable there and no current step lifts the lines through the resistor.
xcs1 dp cms vss rppd w=0.5u l=390u b=0 m=1 ; 200k, with 400k cms trailed the dummies by 20 mV 130 ns after en
xcs2 dnd cms vss rppd w=0.5u l=390u b=0 m=1
xct1 ct1 nbg vss vss sg13_lv_nmos w=1u l=2u m=7 ; 17.5u each side for three times the loss at ss
xct2 ct2 nbg vss vss sg13_lv_nmos w=1u l=2u m=7
xcr ct1 ct2 vss rppd w=1u l=4u b=0 m=1 ; 1k of degeneration against the gain at -40 c
xca ca cms ct1 vss sg13_lv_nmos w=20u l=0.5u m=2 ; weak inversion for gain
xcb cg vcm ct2 vss sg13_lv_nmos w=20u l=0.5u m=2
xcm0 ca ca vdd vdd sg13_lv_pmos w=10u l=1u
xcm1 cg ca vdd vdd sg13_lv_pmos w=10u l=1u ; takes the cms side's current off cg
xci cg nbg vss vss sg13_lv_nmos w=1u l=2u m=1 ; 2.5u at zero error
xcd cg cg vdd vdd sg13_lv_pmos w=20u l=2u ; one to one, the mirror pole stays above 10 mhz
xcop cx cg vdd vdd sg13_lv_pmos w=20u l=2u ; longer sources would load cg and slow the mirror
xcon cy cg vdd vdd sg13_lv_pmos w=20u l=2u

* vp side cascode
* vn sits above vp over the whole window, so the vp source would see up to 0.7 v more
* drain voltage than the vn source. The cascode gate follows c1n down by an nmos vgs, which
* holds cx near c1n and the two sources within 0.1u of each other.
xcq cz cf cx vdd sg13_lv_pmos w=20u l=0.5u m=2 ; 20u fingers, a 40u finger has a higher threshold at ss
xcf vdd c1n cf vss sg13_lv_nmos w=0.5u l=1u ; narrow, its vgs puts cx just under c1n
xcfs cf nbg vss vss sg13_lv_nmos w=1u l=2u m=1 ; 2.5u

* line switch gate, low only with en high and the preset open
xcn1 cpo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcn2 cpo presetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcn3 cpo en cpx vss sg13_lv_nmos w=0.5u l=0.13u
xcn4 cpx presetb vss vss sg13_lv_nmos w=0.5u l=0.13u

* outputs, to vss while the preset holds the lines
* Current into c1 would flow through the filter's resistor into the preset and leave the c1
* nodes charging long after it opens, so the sources run into vss at their own level instead.
* The line switches also open in standby, since the switches and the cascode drew 6 na from
* c1p at ss, 125 c.
xcw1 cz cpo c1p vdd sg13_lv_pmos w=16u l=0.5u
xcw2 cz preset vss vss sg13_lv_nmos w=1u l=0.5u ; long against leakage
xcw3 cy cpo c1n vdd sg13_lv_pmos w=16u l=0.5u ; wide, the vn source has 0.19 v to spare at the lo trip
xcw4 cy preset vss vss sg13_lv_nmos w=1u l=0.5u

* off in standby
xco0 ca en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xco1 cg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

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
