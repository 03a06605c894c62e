* prescaler: cells 0 and 1 of the divider in cml, clock output to the counter in cmos
.subckt prescaler inp inn p0 modin modout ck en rstb ibias vdd vss

* control inverters
xenbp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpbp pb p0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpbn pb p0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmibp modinb modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmibn modinb modin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* release buffer
* rstb is buffered here so the external line sees one small gate and every reset device
* lets go within a few tens of ps.
xrsap rsa rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrsan rsa rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrlsp rls rsa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; tail switch and the next stage
xrlsn rls rsa vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrstp rst rls vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; five reset gates and the dummy steering switch
xrstn rst rls vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* clock bias
* The latches have no tail. The clock gates sit at the vgs of the ibias diode, so the
* current follows the reference and a stack of three devices still switches at 1.14 v.
xnd ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; clock devices of 6u mirror it about 6 times
xnoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; standby turns every clock device off
xcdec ibias vss cap_cmim w=10u l=10u m=1                   ; holds the bias line against clock kickback

* input coupling
xcip inp ckp cap_cmim w=8u l=8u m=1                         ; 96 ff in series with the clock gates
xcin inn ckn cap_cmim w=8u l=8u m=1
xrbp ckp ibias vss rppd w=0.5u l=20u b=0 m=1               ; 10k, corner well below 6.8 ghz
xrbn ckn ibias vss rppd w=0.5u l=20u b=0 m=1

* cell 0, master of a: d = not a and not m
xa01rp vdd da0p vss rppd w=1u l=7.7u b=0 m=1      ; 2k, 2.6k loses the swallow at 7.9 ghz ss_hot
xa01rn vdd da0n vss rppd w=1u l=7.7u b=0 m=1
xa01t da0n a0n a01x vss sg13_lv_nmos w=4u l=0.13u ng=2
xa01f da0p a0p a01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xa01m da0p m0p a01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xa01x a01x m0n a01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xa01r da0p rst a01s vss sg13_lv_nmos w=8u l=0.13u ng=2      ; d = 0 in reset, wins against the series pair
xa01h1 da0p da0n a01h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa01h2 da0n da0p a01h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa01c1 a01s ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2      ; 6u and 4u pairs, scaled with the 2k loads
xa01c2 a01h ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* cell 0, slave of a
xa02rp vdd a0p vss rppd w=1u l=7.7u b=0 m=1
xa02rn vdd a0n vss rppd w=1u l=7.7u b=0 m=1
xa02t1 a0n da0p a02s vss sg13_lv_nmos w=4u l=0.13u ng=2
xa02t2 a0p da0n a02s vss sg13_lv_nmos w=4u l=0.13u ng=2
xa02h1 a0p a0n a02h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa02h2 a0n a0p a02h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa02c1 a02s ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xa02c2 a02h ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* cell 0, master of m: d = a and m1 and p0
* pb forces the master low while p0 is low, wide so it wins against the series pair.
xm01rp vdd dm0p vss rppd w=1u l=7.7u b=0 m=1
xm01rn vdd dm0n vss rppd w=1u l=7.7u b=0 m=1
xm01t dm0n a0p m01x vss sg13_lv_nmos w=4u l=0.13u ng=2
xm01f dm0p a0n m01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xm01m dm0p m1n m01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xm01p dm0p pb m01s vss sg13_lv_nmos w=6u l=0.13u ng=2
xm01x m01x m1p m01s vss sg13_lv_nmos w=4u l=0.13u ng=2
xm01h1 dm0p dm0n m01h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm01h2 dm0n dm0p m01h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm01c1 m01s ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm01c2 m01h ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* cell 0, slave of m
xm02rp vdd m0p vss rppd w=1u l=7.7u b=0 m=1
xm02rn vdd m0n vss rppd w=1u l=7.7u b=0 m=1
xm02t1 m0n dm0p m02s vss sg13_lv_nmos w=4u l=0.13u ng=2
xm02t2 m0p dm0n m02s vss sg13_lv_nmos w=4u l=0.13u ng=2
xm02h1 m0p m0n m02h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm02h2 m0n m0p m02h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm02c1 m02s ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm02c2 m02h ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* cell 1 clock: buffer on the master of cell 0, then ac coupled
* The buffer takes the master, half a tank cycle ahead of a0, so the mod pulse of cell 1
* covers a whole high phase of a0 at 7.9 ghz ss_hot as well as at ff_cold.
* In reset the tail is steered to a pair with both gates at vdd, so b1 rests at zero difference
* and its own common mode. The coupling caps then start from the mean of the running clock.
xbf1 b1n da0p b1t vss sg13_lv_nmos w=6u l=0.13u ng=2      ; gates on the master
xbf2 b1p da0n b1t vss sg13_lv_nmos w=6u l=0.13u ng=2
xbfs b1t rls b1s vss sg13_lv_nmos w=10u l=0.13u ng=2      ; under 20 mv drop at 320 ua
xbfd b1d rst b1s vss sg13_lv_nmos w=4u l=0.13u ng=1
xbd1 b1n vdd b1d vss sg13_lv_nmos w=2u l=0.13u ng=1         ; equal halves of the tail in reset
xbd2 b1p vdd b1d vss sg13_lv_nmos w=2u l=0.13u ng=1
xbft b1s ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=2      ; about 320 ua
xbfrp vdd b1p vss rppd w=1u l=7.5u b=0 m=1             ; 2k, about 0.6 v swing
xbfrn vdd b1n vss rppd w=1u l=7.5u b=0 m=1
xc1p b1n ck1p cap_cmim w=10u l=10u m=1                       ; 150 ff, about five times the clock gates
xc1n b1p ck1n cap_cmim w=10u l=10u m=1
xrb1p ck1p ibias vss rppd w=0.5u l=40u b=0 m=1             ; 20k, slow against the swallow cycle
xrb1n ck1n ibias vss rppd w=0.5u l=40u b=0 m=1

* cell 1 with p held high: master of a, d = not a and not m
xa11rp vdd da1p vss rppd w=1u l=15u b=0 m=1      ; 3.9k, half rate allows the larger swing
xa11rn vdd da1n vss rppd w=1u l=15u b=0 m=1
xa11t da1n a1n a11x vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11f da1p a1p a11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11m da1p m1p a11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11x a11x m1n a11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11h1 da1p da1n a11h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11h2 da1n da1p a11h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa11c1 a11s ck1n vss vss sg13_lv_nmos w=3u l=0.13u ng=2      ; half the width of cell 0 at half rate
xa11c2 a11h ck1p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* cell 1, slave of a
xa12rp vdd a1p vss rppd w=1u l=15u b=0 m=1
xa12rn vdd a1n vss rppd w=1u l=15u b=0 m=1
xa12t1 a1n da1p a12s vss sg13_lv_nmos w=3u l=0.13u ng=2
xa12t2 a1p da1n a12s vss sg13_lv_nmos w=3u l=0.13u ng=2
xa12h1 a1p a1n a12h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa12h2 a1n a1p a12h vss sg13_lv_nmos w=3u l=0.13u ng=2
xa12c1 a12s ck1p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xa12c2 a12h ck1n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* cell 1, master of m: d = a and modin
xm11rp vdd dm1p vss rppd w=1u l=15u b=0 m=1
xm11rn vdd dm1n vss rppd w=1u l=15u b=0 m=1
xm11t dm1n a1p m11x vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11f dm1p a1n m11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11m dm1p modinb m11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11x m11x modin m11s vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11h1 dm1p dm1n m11h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11h2 dm1n dm1p m11h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11c1 m11s ck1n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm11c2 m11h ck1p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* cell 1, slave of m
xm12rp vdd m1p vss rppd w=1u l=15u b=0 m=1
xm12rn vdd m1n vss rppd w=1u l=15u b=0 m=1
xm12t1 m1n dm1p m12s vss sg13_lv_nmos w=3u l=0.13u ng=2
xm12t2 m1p dm1n m12s vss sg13_lv_nmos w=3u l=0.13u ng=2
xm12h1 m1p m1n m12h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm12h2 m1n m1p m12h vss sg13_lv_nmos w=3u l=0.13u ng=2
xm12c1 m12s ck1p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm12c2 m12h ck1n vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* mod output of cell 0, cml level
xmop vdd m0p modout vss sg13_lv_nmos w=1u l=0.13u ng=1      ; follower keeps the external load off m0p
xmon modout ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset state
* Cell 0 is held through its master of a, whose d is forced low while rst is high, so a0 m0
* settle at 0 0 on the running tank and let go only on a clock phase. Cell 1 and its buffer
* see no clock edge in reset, so its latches are held at a1 m1 = 0 1 with the masters equal to
* the slaves. The slaves that become transparent at release then copy what they hold, and ck
* rests high. With m1 high the first clock of cell 1 is a swallow, so ck's first edge comes
* two tank cycles after the buffer has started. A first clock straight from the starting
* buffer raises a1 late and leaves a runt low phase of ck at ss_hot. With p0 high, cell 0
* also swallows once before the first fb edge.
xra1 a1p rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; agrees with its master, so no fight
xrm1 m1n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrd1 da1p rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; fights its data pair through the half-open clock
xrdm1 dm1n rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; the same

* cml to cmos from cell 1
* Cell 1 swings wide at half rate, so the pair is dc coupled and works as two switches.
* An ac-coupled input drifts during the long phase of a swallow cycle and adds an edge.
xcp1 ma a1n cst vss sg13_lv_nmos w=1u l=0.13u ng=1          ; about 150 ua while on
xcp2 mb a1p cst vss sg13_lv_nmos w=1u l=0.13u ng=1
xcpe cst en vss vss sg13_lv_nmos w=4u l=0.13u ng=2          ; standby switch, cml outputs sit at vdd then
xcm1 ma ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcm2 oa ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcm3 mb mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcm4 mc mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcm5 mc mc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcm6 oa mc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcoff oa enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; parks oa low in standby
xi2p qa oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n qa oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi3p ck qa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xi3n ck qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
cwenb enb vss 1f
cwpb pb vss 1f
cwmodinb modinb vss 1f
cwckp ckp vss 2f
cwckn ckn vss 2f
cwda0p da0p vss 1f
cwda0n da0n vss 1f
cwa01s a01s vss 1f
cwa01h a01h vss 1f
cwa0p a0p vss 2f
cwa0n a0n vss 2f
cwa02s a02s vss 1f
cwa02h a02h vss 1f
cwdm0p dm0p vss 1f
cwdm0n dm0n vss 1f
cwm01s m01s vss 1f
cwm01h m01h vss 1f
cwm0p m0p vss 1f
cwm0n m0n vss 1f
cwm02s m02s vss 1f
cwm02h m02h vss 1f
cwa01x a01x vss 1f
cwm01x m01x vss 1f
cwb1p b1p vss 1f
cwb1n b1n vss 1f
cwb1t b1t vss 1f
cwb1s b1s vss 1f
cwb1d b1d vss 1f
cwrsa rsa vss 1f
cwrls rls vss 1f
cwrst rst vss 1f
cwck1p ck1p vss 1f
cwck1n ck1n vss 1f
cwda1p da1p vss 1f
cwda1n da1n vss 1f
cwa11s a11s vss 1f
cwa11h a11h vss 1f
cwa1p a1p vss 1f
cwa1n a1n vss 1f
cwa12s a12s vss 1f
cwa12h a12h vss 1f
cwdm1p dm1p vss 1f
cwdm1n dm1n vss 1f
cwm11s m11s vss 1f
cwm11h m11h vss 1f
cwm1p m1p vss 1f
cwm1n m1n vss 1f
cwm12s m12s vss 1f
cwm12h m12h vss 1f
cwa11x a11x vss 1f
cwm11x m11x vss 1f
cwma ma vss 1f
cwmb mb vss 1f
cwmc mc vss 1f
cwcst cst vss 1f
cwoa oa vss 1f
cwqa qa vss 1f
.ends prescaler
