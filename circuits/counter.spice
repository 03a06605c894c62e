* counter: cells 2 and 3 of the divider in tspc, with a preset state
.subckt counter ck p1 p2 p3 modout fb rstb vdd vss

* release latch
* rstb low presets a2 m2 a3 m3 to 0 0 0 1, so fb and modout rest low. With cell 1 held at
* a1 m1 = 0 1 the first fb edge comes 25.5 tank cycles after the first edge of cell 0 (26.5 at
* n = 31), twelve more than from 1 0 and 0 0 0 0, which brings it near the next reference edge
* at the pfd. The prescaler holds ck high meanwhile. run is rstb latched while ck is low and
* cleared at once by rstb low, so the release waits for the first low phase of ck and ckg
* never gets a runt pulse.
xckbp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xckbn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp1 runb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp2 runb ckb ly vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp3 ly run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln1 runb rstb lx vss sg13_lv_nmos w=1u l=0.13u ng=1
xln2 lx ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xln3 lx run vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlip run runb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlin run runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* clock gate
xgp1 gq ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xgp2 gq run vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xgn1 gq ck gx vss sg13_lv_nmos w=2u l=0.13u ng=1
xgn2 gx run vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgip ckg gq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1              ; eight clock gates of cell 2
xgin ckg gq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* cell 2, clocked by ckg
xpb2p pb2 p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb2n pb2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa2u1 ua2 xa2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xa2u2 ua2 xm2 v2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xa2u3 v2 pb2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xa2d1 n1a2 xa2 w2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xa2d2 w2 xm2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xa2d3 w2 pb2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xa2p2 n1a2 ckg ua2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xa2p3 n2a2 ckg vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa2n2 n2a2 n1a2 sa2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2n3 sa2 ckg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2p4 xa2 n2a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa2n4 xa2 ckg ta2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xa2n5 ta2 n2a2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xa2pr xa2 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; reset sets the state low
xa2qp a2 xa2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xa2qn a2 xa2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm2u1 um2 a2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm2u2 um2 m3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm2d1 n1m2 a2 y2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm2d2 y2 m3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm2p2 n1m2 ckg um2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm2p3 n2m2 ckg vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm2n2 n2m2 n1m2 sm2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm2n3 sm2 ckg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm2p4 xm2 n2m2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm2n4 xm2 ckg tm2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm2n5 tm2 n2m2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm2pr xm2 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; reset sets the state low
xm2qp m2 xm2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm2qn m2 xm2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* cell 3, clocked by a2
xpb3p pb3 p3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb3n pb3 p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa3u1 ua3 xa3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa3u2 ua3 xm3 v3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa3u3 v3 pb3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa3d1 n1a3 xa3 w3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3d2 w3 xm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3d3 w3 pb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3p2 n1a3 a2 ua3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa3p3 n2a3 a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xa3n2 n2a3 n1a3 sa3 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xa3n3 sa3 a2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xa3p4 xa3 n2a3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xa3n4 xa3 a2 ta3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xa3n5 ta3 n2a3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xa3pr xa3 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; reset sets the state low
xa3qp a3 xa3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xa3qn a3 xa3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm3u1 um3 a3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm3d1 n1m3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm3p2 n1m3 a2 um3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm3p3 n2m3 a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm3n2 n2m3 n1m3 sm3 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xm3n3 sm3 a2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xm3p4 xm3 n2m3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xm3n4 xm3 a2 tm3 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xm3n5 tm3 n2m3 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xm3nr xm3 runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; reset sets m3 high, held until ck first falls
xm3qp m3 xm3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm3qn m3 xm3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* mod output to cell 1 of the prescaler
xmdp modout xm2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmdn modout xm2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* feedback output, the mod pulse of cell 2
xf1p fbn m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf1n fbn m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf2p fb fbn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                ; 10 ff of wire and pfd input
xf2n fb fbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
cwckb ckb vss 1f
cwrunb runb vss 1f
cwrun run vss 1f
cwlx lx vss 1f
cwly ly vss 1f
cwgq gq vss 1f
cwgx gx vss 1f
cwckg ckg vss 1f
cwa2 a2 vss 1f
cwa3 a3 vss 1f
cwfbn fbn vss 1f
cwm2 m2 vss 1f
cwm3 m3 vss 1f
cwn1a2 n1a2 vss 1f
cwn1a3 n1a3 vss 1f
cwn1m2 n1m2 vss 1f
cwn1m3 n1m3 vss 1f
cwn2a2 n2a2 vss 1f
cwn2a3 n2a3 vss 1f
cwn2m2 n2m2 vss 1f
cwn2m3 n2m3 vss 1f
cwpb2 pb2 vss 1f
cwpb3 pb3 vss 1f
cwsa2 sa2 vss 1f
cwsa3 sa3 vss 1f
cwsm2 sm2 vss 1f
cwsm3 sm3 vss 1f
cwta2 ta2 vss 1f
cwta3 ta3 vss 1f
cwtm2 tm2 vss 1f
cwtm3 tm3 vss 1f
cwua2 ua2 vss 1f
cwua3 ua3 vss 1f
cwum2 um2 vss 1f
cwum3 um3 vss 1f
cwv2 v2 vss 1f
cwv3 v3 vss 1f
cww2 w2 vss 1f
cww3 w3 vss 1f
cwxa2 xa2 vss 1f
cwxa3 xa3 vss 1f
cwxm2 xm2 vss 1f
cwxm3 xm3 vss 1f
cwy2 y2 vss 1f
.ends counter
