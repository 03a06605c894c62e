* lc oscillator core, nmos and pmos cross-coupled current reuse
.subckt vco_core outp outn en ibn vdd vss

* enable
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; drives one gate only
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff ibn enb vss vss sg13_lv_nmos w=1u l=0.13u ; standby takes the 20 ua to vss

* nmos bias, 1 to 45 mirror
xref ibn ibn vss vss sg13_lv_nmos w=0.7u l=0.13u ; one finger of the pair
xdec ibn vss cap_cmim w=8u l=8u ; 100 fF
xrgn1 ibn gn1 vss rppd w=0.5u l=19u b=0 ; 10k, far above the gate reactance, settles in about 2 ns
xrgn2 ibn gn2 vss rppd w=0.5u l=19u b=0

* nmos pair
xmn1 outp gn1 vss vss sg13_lv_nmos w=31.5u l=0.13u ng=45 ; 0.9 ma idle, start-up margin 1.7 at ss_hot mid band
xmn2 outn gn2 vss vss sg13_lv_nmos w=31.5u l=0.13u ng=45
xccn1 gn1 outn cap_cmim w=10u l=10u ; 150 fF, about four times the gate
xccn2 gn2 outp cap_cmim w=10u l=10u

* pmos pair, gates biased from their own drains
xmp1 outp gp1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=48 ; outputs near vdd/2 at 0.9 ma
xmp2 outn gp2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=48
xccp1 gp1 outn cap_cmim w=12u l=12u ; 220 fF, about four times the gate
xccp2 gp2 outp cap_cmim w=12u l=12u
xrgp1 outp gp1 vss rppd w=0.5u l=24u b=0 ; 12.5k sees twice the swing, short so the gate bias settles in about 3 ns
xrgp2 outn gp2 vss rppd w=0.5u l=24u b=0

* wiring
cwenb enb vss 1f
cwgn1 gn1 vss 1f
cwgn2 gn2 vss 1f
cwgp1 gp1 vss 1f
cwgp2 gp2 vss 1f
.ends vco_core
