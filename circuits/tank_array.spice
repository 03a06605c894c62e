* switched-capacitor tank: 7-bit bank and four varactor segments
.subckt tank_array outp outn band0 band1 band2 band3 band4 band5 band6 vp vn dp1 dp2 dn1 dn2 vdd vss

* bit 0, 1 unit a side
xc0p0 outp a0 cap_cmim w=1.7u l=1.7u ; 4.4 fF, with the switch parasitics a 2.4 fF step a side
xc0n0 outn b0 cap_cmim w=1.7u l=1.7u
xs0 a0 band0 b0 vss sg13_lv_nmos w=2u l=0.13u m=1 ; q near 25 with every bit on
xpda0 a0 band0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
xpdb0 b0 band0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
xpua0 a0 band0 vdd vdd sg13_lv_pmos w=0.15u l=2u m=1 ; a long channel isolates its own loss, off-state q near 30
xpub0 b0 band0 vdd vdd sg13_lv_pmos w=0.15u l=2u m=1
cwa0 a0 vss 1f ; scaled with the bit, so the binary ratio holds
cwb0 b0 vss 1f

* bit 1, 2 units a side
xc1p0 outp a1 cap_cmim w=1.7u l=1.7u
xc1p1 outp a1 cap_cmim w=1.7u l=1.7u
xc1n0 outn b1 cap_cmim w=1.7u l=1.7u
xc1n1 outn b1 cap_cmim w=1.7u l=1.7u
xs1 a1 band1 b1 vss sg13_lv_nmos w=2u l=0.13u m=2
xpda1 a1 band1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
xpdb1 b1 band1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
xpua1 a1 band1 vdd vdd sg13_lv_pmos w=0.15u l=2u m=2
xpub1 b1 band1 vdd vdd sg13_lv_pmos w=0.15u l=2u m=2
cwa1 a1 vss 2f
cwb1 b1 vss 2f

* bit 2, 4 units a side
xc2p0 outp a2 cap_cmim w=1.7u l=1.7u
xc2p1 outp a2 cap_cmim w=1.7u l=1.7u
xc2p2 outp a2 cap_cmim w=1.7u l=1.7u
xc2p3 outp a2 cap_cmim w=1.7u l=1.7u
xc2n0 outn b2 cap_cmim w=1.7u l=1.7u
xc2n1 outn b2 cap_cmim w=1.7u l=1.7u
xc2n2 outn b2 cap_cmim w=1.7u l=1.7u
xc2n3 outn b2 cap_cmim w=1.7u l=1.7u
xs2 a2 band2 b2 vss sg13_lv_nmos w=2u l=0.13u m=4
xpda2 a2 band2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
xpdb2 b2 band2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
xpua2 a2 band2 vdd vdd sg13_lv_pmos w=0.15u l=2u m=4
xpub2 b2 band2 vdd vdd sg13_lv_pmos w=0.15u l=2u m=4
cwa2 a2 vss 4f
cwb2 b2 vss 4f

* bit 3, 8 units a side
xc3p0 outp a3 cap_cmim w=1.7u l=1.7u
xc3p1 outp a3 cap_cmim w=1.7u l=1.7u
xc3p2 outp a3 cap_cmim w=1.7u l=1.7u
xc3p3 outp a3 cap_cmim w=1.7u l=1.7u
xc3p4 outp a3 cap_cmim w=1.7u l=1.7u
xc3p5 outp a3 cap_cmim w=1.7u l=1.7u
xc3p6 outp a3 cap_cmim w=1.7u l=1.7u
xc3p7 outp a3 cap_cmim w=1.7u l=1.7u
xc3n0 outn b3 cap_cmim w=1.7u l=1.7u
xc3n1 outn b3 cap_cmim w=1.7u l=1.7u
xc3n2 outn b3 cap_cmim w=1.7u l=1.7u
xc3n3 outn b3 cap_cmim w=1.7u l=1.7u
xc3n4 outn b3 cap_cmim w=1.7u l=1.7u
xc3n5 outn b3 cap_cmim w=1.7u l=1.7u
xc3n6 outn b3 cap_cmim w=1.7u l=1.7u
xc3n7 outn b3 cap_cmim w=1.7u l=1.7u
xs3 a3 band3 b3 vss sg13_lv_nmos w=2u l=0.13u m=8
xpda3 a3 band3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
xpdb3 b3 band3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
xpua3 a3 band3 vdd vdd sg13_lv_pmos w=0.15u l=2u m=8
xpub3 b3 band3 vdd vdd sg13_lv_pmos w=0.15u l=2u m=8
cwa3 a3 vss 8f
cwb3 b3 vss 8f

* bit 4, 16 units a side
xc4p0 outp a4 cap_cmim w=1.7u l=1.7u
xc4p1 outp a4 cap_cmim w=1.7u l=1.7u
xc4p2 outp a4 cap_cmim w=1.7u l=1.7u
xc4p3 outp a4 cap_cmim w=1.7u l=1.7u
xc4p4 outp a4 cap_cmim w=1.7u l=1.7u
xc4p5 outp a4 cap_cmim w=1.7u l=1.7u
xc4p6 outp a4 cap_cmim w=1.7u l=1.7u
xc4p7 outp a4 cap_cmim w=1.7u l=1.7u
xc4p8 outp a4 cap_cmim w=1.7u l=1.7u
xc4p9 outp a4 cap_cmim w=1.7u l=1.7u
xc4p10 outp a4 cap_cmim w=1.7u l=1.7u
xc4p11 outp a4 cap_cmim w=1.7u l=1.7u
xc4p12 outp a4 cap_cmim w=1.7u l=1.7u
xc4p13 outp a4 cap_cmim w=1.7u l=1.7u
xc4p14 outp a4 cap_cmim w=1.7u l=1.7u
xc4p15 outp a4 cap_cmim w=1.7u l=1.7u
xc4n0 outn b4 cap_cmim w=1.7u l=1.7u
xc4n1 outn b4 cap_cmim w=1.7u l=1.7u
xc4n2 outn b4 cap_cmim w=1.7u l=1.7u
xc4n3 outn b4 cap_cmim w=1.7u l=1.7u
xc4n4 outn b4 cap_cmim w=1.7u l=1.7u
xc4n5 outn b4 cap_cmim w=1.7u l=1.7u
xc4n6 outn b4 cap_cmim w=1.7u l=1.7u
xc4n7 outn b4 cap_cmim w=1.7u l=1.7u
xc4n8 outn b4 cap_cmim w=1.7u l=1.7u
xc4n9 outn b4 cap_cmim w=1.7u l=1.7u
xc4n10 outn b4 cap_cmim w=1.7u l=1.7u
xc4n11 outn b4 cap_cmim w=1.7u l=1.7u
xc4n12 outn b4 cap_cmim w=1.7u l=1.7u
xc4n13 outn b4 cap_cmim w=1.7u l=1.7u
xc4n14 outn b4 cap_cmim w=1.7u l=1.7u
xc4n15 outn b4 cap_cmim w=1.7u l=1.7u
xs4 a4 band4 b4 vss sg13_lv_nmos w=2u l=0.13u m=16
xpda4 a4 band4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
xpdb4 b4 band4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
xpua4 a4 band4 vdd vdd sg13_lv_pmos w=0.15u l=2u m=16
xpub4 b4 band4 vdd vdd sg13_lv_pmos w=0.15u l=2u m=16
cwa4 a4 vss 16f
cwb4 b4 vss 16f

* bit 5, 32 units a side
xc5p0 outp a5 cap_cmim w=1.7u l=1.7u
xc5p1 outp a5 cap_cmim w=1.7u l=1.7u
xc5p2 outp a5 cap_cmim w=1.7u l=1.7u
xc5p3 outp a5 cap_cmim w=1.7u l=1.7u
xc5p4 outp a5 cap_cmim w=1.7u l=1.7u
xc5p5 outp a5 cap_cmim w=1.7u l=1.7u
xc5p6 outp a5 cap_cmim w=1.7u l=1.7u
xc5p7 outp a5 cap_cmim w=1.7u l=1.7u
xc5p8 outp a5 cap_cmim w=1.7u l=1.7u
xc5p9 outp a5 cap_cmim w=1.7u l=1.7u
xc5p10 outp a5 cap_cmim w=1.7u l=1.7u
xc5p11 outp a5 cap_cmim w=1.7u l=1.7u
xc5p12 outp a5 cap_cmim w=1.7u l=1.7u
xc5p13 outp a5 cap_cmim w=1.7u l=1.7u
xc5p14 outp a5 cap_cmim w=1.7u l=1.7u
xc5p15 outp a5 cap_cmim w=1.7u l=1.7u
xc5p16 outp a5 cap_cmim w=1.7u l=1.7u
xc5p17 outp a5 cap_cmim w=1.7u l=1.7u
xc5p18 outp a5 cap_cmim w=1.7u l=1.7u
xc5p19 outp a5 cap_cmim w=1.7u l=1.7u
xc5p20 outp a5 cap_cmim w=1.7u l=1.7u
xc5p21 outp a5 cap_cmim w=1.7u l=1.7u
xc5p22 outp a5 cap_cmim w=1.7u l=1.7u
xc5p23 outp a5 cap_cmim w=1.7u l=1.7u
xc5p24 outp a5 cap_cmim w=1.7u l=1.7u
xc5p25 outp a5 cap_cmim w=1.7u l=1.7u
xc5p26 outp a5 cap_cmim w=1.7u l=1.7u
xc5p27 outp a5 cap_cmim w=1.7u l=1.7u
xc5p28 outp a5 cap_cmim w=1.7u l=1.7u
xc5p29 outp a5 cap_cmim w=1.7u l=1.7u
xc5p30 outp a5 cap_cmim w=1.7u l=1.7u
xc5p31 outp a5 cap_cmim w=1.7u l=1.7u
xc5n0 outn b5 cap_cmim w=1.7u l=1.7u
xc5n1 outn b5 cap_cmim w=1.7u l=1.7u
xc5n2 outn b5 cap_cmim w=1.7u l=1.7u
xc5n3 outn b5 cap_cmim w=1.7u l=1.7u
xc5n4 outn b5 cap_cmim w=1.7u l=1.7u
xc5n5 outn b5 cap_cmim w=1.7u l=1.7u
xc5n6 outn b5 cap_cmim w=1.7u l=1.7u
xc5n7 outn b5 cap_cmim w=1.7u l=1.7u
xc5n8 outn b5 cap_cmim w=1.7u l=1.7u
xc5n9 outn b5 cap_cmim w=1.7u l=1.7u
xc5n10 outn b5 cap_cmim w=1.7u l=1.7u
xc5n11 outn b5 cap_cmim w=1.7u l=1.7u
xc5n12 outn b5 cap_cmim w=1.7u l=1.7u
xc5n13 outn b5 cap_cmim w=1.7u l=1.7u
xc5n14 outn b5 cap_cmim w=1.7u l=1.7u
xc5n15 outn b5 cap_cmim w=1.7u l=1.7u
xc5n16 outn b5 cap_cmim w=1.7u l=1.7u
xc5n17 outn b5 cap_cmim w=1.7u l=1.7u
xc5n18 outn b5 cap_cmim w=1.7u l=1.7u
xc5n19 outn b5 cap_cmim w=1.7u l=1.7u
xc5n20 outn b5 cap_cmim w=1.7u l=1.7u
xc5n21 outn b5 cap_cmim w=1.7u l=1.7u
xc5n22 outn b5 cap_cmim w=1.7u l=1.7u
xc5n23 outn b5 cap_cmim w=1.7u l=1.7u
xc5n24 outn b5 cap_cmim w=1.7u l=1.7u
xc5n25 outn b5 cap_cmim w=1.7u l=1.7u
xc5n26 outn b5 cap_cmim w=1.7u l=1.7u
xc5n27 outn b5 cap_cmim w=1.7u l=1.7u
xc5n28 outn b5 cap_cmim w=1.7u l=1.7u
xc5n29 outn b5 cap_cmim w=1.7u l=1.7u
xc5n30 outn b5 cap_cmim w=1.7u l=1.7u
xc5n31 outn b5 cap_cmim w=1.7u l=1.7u
xs5 a5 band5 b5 vss sg13_lv_nmos w=2u l=0.13u m=32
xpda5 a5 band5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
xpdb5 b5 band5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
xpua5 a5 band5 vdd vdd sg13_lv_pmos w=0.15u l=2u m=32
xpub5 b5 band5 vdd vdd sg13_lv_pmos w=0.15u l=2u m=32
cwa5 a5 vss 32f
cwb5 b5 vss 32f

* bit 6, 64 units a side
xc6p0 outp a6 cap_cmim w=1.7u l=1.7u
xc6p1 outp a6 cap_cmim w=1.7u l=1.7u
xc6p2 outp a6 cap_cmim w=1.7u l=1.7u
xc6p3 outp a6 cap_cmim w=1.7u l=1.7u
xc6p4 outp a6 cap_cmim w=1.7u l=1.7u
xc6p5 outp a6 cap_cmim w=1.7u l=1.7u
xc6p6 outp a6 cap_cmim w=1.7u l=1.7u
xc6p7 outp a6 cap_cmim w=1.7u l=1.7u
xc6p8 outp a6 cap_cmim w=1.7u l=1.7u
xc6p9 outp a6 cap_cmim w=1.7u l=1.7u
xc6p10 outp a6 cap_cmim w=1.7u l=1.7u
xc6p11 outp a6 cap_cmim w=1.7u l=1.7u
xc6p12 outp a6 cap_cmim w=1.7u l=1.7u
xc6p13 outp a6 cap_cmim w=1.7u l=1.7u
xc6p14 outp a6 cap_cmim w=1.7u l=1.7u
xc6p15 outp a6 cap_cmim w=1.7u l=1.7u
xc6p16 outp a6 cap_cmim w=1.7u l=1.7u
xc6p17 outp a6 cap_cmim w=1.7u l=1.7u
xc6p18 outp a6 cap_cmim w=1.7u l=1.7u
xc6p19 outp a6 cap_cmim w=1.7u l=1.7u
xc6p20 outp a6 cap_cmim w=1.7u l=1.7u
xc6p21 outp a6 cap_cmim w=1.7u l=1.7u
xc6p22 outp a6 cap_cmim w=1.7u l=1.7u
xc6p23 outp a6 cap_cmim w=1.7u l=1.7u
xc6p24 outp a6 cap_cmim w=1.7u l=1.7u
xc6p25 outp a6 cap_cmim w=1.7u l=1.7u
xc6p26 outp a6 cap_cmim w=1.7u l=1.7u
xc6p27 outp a6 cap_cmim w=1.7u l=1.7u
xc6p28 outp a6 cap_cmim w=1.7u l=1.7u
xc6p29 outp a6 cap_cmim w=1.7u l=1.7u
xc6p30 outp a6 cap_cmim w=1.7u l=1.7u
xc6p31 outp a6 cap_cmim w=1.7u l=1.7u
xc6p32 outp a6 cap_cmim w=1.7u l=1.7u
xc6p33 outp a6 cap_cmim w=1.7u l=1.7u
xc6p34 outp a6 cap_cmim w=1.7u l=1.7u
xc6p35 outp a6 cap_cmim w=1.7u l=1.7u
xc6p36 outp a6 cap_cmim w=1.7u l=1.7u
xc6p37 outp a6 cap_cmim w=1.7u l=1.7u
xc6p38 outp a6 cap_cmim w=1.7u l=1.7u
xc6p39 outp a6 cap_cmim w=1.7u l=1.7u
xc6p40 outp a6 cap_cmim w=1.7u l=1.7u
xc6p41 outp a6 cap_cmim w=1.7u l=1.7u
xc6p42 outp a6 cap_cmim w=1.7u l=1.7u
xc6p43 outp a6 cap_cmim w=1.7u l=1.7u
xc6p44 outp a6 cap_cmim w=1.7u l=1.7u
xc6p45 outp a6 cap_cmim w=1.7u l=1.7u
xc6p46 outp a6 cap_cmim w=1.7u l=1.7u
xc6p47 outp a6 cap_cmim w=1.7u l=1.7u
xc6p48 outp a6 cap_cmim w=1.7u l=1.7u
xc6p49 outp a6 cap_cmim w=1.7u l=1.7u
xc6p50 outp a6 cap_cmim w=1.7u l=1.7u
xc6p51 outp a6 cap_cmim w=1.7u l=1.7u
xc6p52 outp a6 cap_cmim w=1.7u l=1.7u
xc6p53 outp a6 cap_cmim w=1.7u l=1.7u
xc6p54 outp a6 cap_cmim w=1.7u l=1.7u
xc6p55 outp a6 cap_cmim w=1.7u l=1.7u
xc6p56 outp a6 cap_cmim w=1.7u l=1.7u
xc6p57 outp a6 cap_cmim w=1.7u l=1.7u
xc6p58 outp a6 cap_cmim w=1.7u l=1.7u
xc6p59 outp a6 cap_cmim w=1.7u l=1.7u
xc6p60 outp a6 cap_cmim w=1.7u l=1.7u
xc6p61 outp a6 cap_cmim w=1.7u l=1.7u
xc6p62 outp a6 cap_cmim w=1.7u l=1.7u
xc6p63 outp a6 cap_cmim w=1.7u l=1.7u
xc6n0 outn b6 cap_cmim w=1.7u l=1.7u
xc6n1 outn b6 cap_cmim w=1.7u l=1.7u
xc6n2 outn b6 cap_cmim w=1.7u l=1.7u
xc6n3 outn b6 cap_cmim w=1.7u l=1.7u
xc6n4 outn b6 cap_cmim w=1.7u l=1.7u
xc6n5 outn b6 cap_cmim w=1.7u l=1.7u
xc6n6 outn b6 cap_cmim w=1.7u l=1.7u
xc6n7 outn b6 cap_cmim w=1.7u l=1.7u
xc6n8 outn b6 cap_cmim w=1.7u l=1.7u
xc6n9 outn b6 cap_cmim w=1.7u l=1.7u
xc6n10 outn b6 cap_cmim w=1.7u l=1.7u
xc6n11 outn b6 cap_cmim w=1.7u l=1.7u
xc6n12 outn b6 cap_cmim w=1.7u l=1.7u
xc6n13 outn b6 cap_cmim w=1.7u l=1.7u
xc6n14 outn b6 cap_cmim w=1.7u l=1.7u
xc6n15 outn b6 cap_cmim w=1.7u l=1.7u
xc6n16 outn b6 cap_cmim w=1.7u l=1.7u
xc6n17 outn b6 cap_cmim w=1.7u l=1.7u
xc6n18 outn b6 cap_cmim w=1.7u l=1.7u
xc6n19 outn b6 cap_cmim w=1.7u l=1.7u
xc6n20 outn b6 cap_cmim w=1.7u l=1.7u
xc6n21 outn b6 cap_cmim w=1.7u l=1.7u
xc6n22 outn b6 cap_cmim w=1.7u l=1.7u
xc6n23 outn b6 cap_cmim w=1.7u l=1.7u
xc6n24 outn b6 cap_cmim w=1.7u l=1.7u
xc6n25 outn b6 cap_cmim w=1.7u l=1.7u
xc6n26 outn b6 cap_cmim w=1.7u l=1.7u
xc6n27 outn b6 cap_cmim w=1.7u l=1.7u
xc6n28 outn b6 cap_cmim w=1.7u l=1.7u
xc6n29 outn b6 cap_cmim w=1.7u l=1.7u
xc6n30 outn b6 cap_cmim w=1.7u l=1.7u
xc6n31 outn b6 cap_cmim w=1.7u l=1.7u
xc6n32 outn b6 cap_cmim w=1.7u l=1.7u
xc6n33 outn b6 cap_cmim w=1.7u l=1.7u
xc6n34 outn b6 cap_cmim w=1.7u l=1.7u
xc6n35 outn b6 cap_cmim w=1.7u l=1.7u
xc6n36 outn b6 cap_cmim w=1.7u l=1.7u
xc6n37 outn b6 cap_cmim w=1.7u l=1.7u
xc6n38 outn b6 cap_cmim w=1.7u l=1.7u
xc6n39 outn b6 cap_cmim w=1.7u l=1.7u
xc6n40 outn b6 cap_cmim w=1.7u l=1.7u
xc6n41 outn b6 cap_cmim w=1.7u l=1.7u
xc6n42 outn b6 cap_cmim w=1.7u l=1.7u
xc6n43 outn b6 cap_cmim w=1.7u l=1.7u
xc6n44 outn b6 cap_cmim w=1.7u l=1.7u
xc6n45 outn b6 cap_cmim w=1.7u l=1.7u
xc6n46 outn b6 cap_cmim w=1.7u l=1.7u
xc6n47 outn b6 cap_cmim w=1.7u l=1.7u
xc6n48 outn b6 cap_cmim w=1.7u l=1.7u
xc6n49 outn b6 cap_cmim w=1.7u l=1.7u
xc6n50 outn b6 cap_cmim w=1.7u l=1.7u
xc6n51 outn b6 cap_cmim w=1.7u l=1.7u
xc6n52 outn b6 cap_cmim w=1.7u l=1.7u
xc6n53 outn b6 cap_cmim w=1.7u l=1.7u
xc6n54 outn b6 cap_cmim w=1.7u l=1.7u
xc6n55 outn b6 cap_cmim w=1.7u l=1.7u
xc6n56 outn b6 cap_cmim w=1.7u l=1.7u
xc6n57 outn b6 cap_cmim w=1.7u l=1.7u
xc6n58 outn b6 cap_cmim w=1.7u l=1.7u
xc6n59 outn b6 cap_cmim w=1.7u l=1.7u
xc6n60 outn b6 cap_cmim w=1.7u l=1.7u
xc6n61 outn b6 cap_cmim w=1.7u l=1.7u
xc6n62 outn b6 cap_cmim w=1.7u l=1.7u
xc6n63 outn b6 cap_cmim w=1.7u l=1.7u
xs6 a6 band6 b6 vss sg13_lv_nmos w=2u l=0.13u m=64
xpda6 a6 band6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=64
xpdb6 b6 band6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=64
xpua6 a6 band6 vdd vdd sg13_lv_pmos w=0.15u l=2u m=64
xpub6 b6 band6 vdd vdd sg13_lv_pmos w=0.15u l=2u m=64
cwa6 a6 vss 64f
cwb6 b6 vss 64f

* varactor segments, one unit each
xcsn1p outp sn1a cap_cmim w=1.7u l=1.7u
xcsn1n outn sn1b cap_cmim w=1.7u l=1.7u
xmsn1 sn1a vn sn1b vss sg13_lv_nmos w=1u l=0.13u ; small, so the step spreads over about 0.4 v of gate drive
xrsn1a sn1a dp1 vss rppd w=0.5u l=29u b=0 ; 15k, longer adds more parasitic than it saves in loss
xrsn1b sn1b dp1 vss rppd w=0.5u l=29u b=0
cwsn1a sn1a vss 1f
cwsn1b sn1b vss 1f

xcsn2p outp sn2a cap_cmim w=1.7u l=1.7u
xcsn2n outn sn2b cap_cmim w=1.7u l=1.7u
xmsn2 sn2a vn sn2b vss sg13_lv_nmos w=1u l=0.13u
xrsn2a sn2a dp2 vss rppd w=0.5u l=29u b=0
xrsn2b sn2b dp2 vss rppd w=0.5u l=29u b=0
cwsn2a sn2a vss 1f
cwsn2b sn2b vss 1f

xcsp1p outp sp1a cap_cmim w=1.7u l=1.7u
xcsp1n outn sp1b cap_cmim w=1.7u l=1.7u
xmsp1 sp1a dn1 sp1b vss sg13_lv_nmos w=1u l=0.13u
xrsp1a sp1a vp vss rppd w=0.5u l=29u b=0
xrsp1b sp1b vp vss rppd w=0.5u l=29u b=0
cwsp1a sp1a vss 1f
cwsp1b sp1b vss 1f

xcsp2p outp sp2a cap_cmim w=1.7u l=1.7u
xcsp2n outn sp2b cap_cmim w=1.7u l=1.7u
xmsp2 sp2a dn2 sp2b vss sg13_lv_nmos w=1u l=0.13u
xrsp2a sp2a vp vss rppd w=0.5u l=29u b=0
xrsp2b sp2b vp vss rppd w=0.5u l=29u b=0
cwsp2a sp2a vss 1f
cwsp2b sp2b vss 1f

* fixed capacitance, puts code 0 near 8.3 ghz
xcfa outp outn cap_cmim w=2.86u l=2.86u
xcfb outn outp cap_cmim w=2.86u l=2.86u
.ends tank_array
