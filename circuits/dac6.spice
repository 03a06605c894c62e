* 6-bit r-2r trim dac with rc output filter
.subckt dac6 d0 d1 d2 d3 d4 d5 out vdd vss

* ladder, r = 25k, 2r as two units in series
* the code lines from the logic switch the 2r legs themselves, so the dac has no switch of its own
* and costs no transistor in the loop deck; a 1k driver is 2 % of a leg, fitted out by the trim
xrt1 x0 t0 vss rppd w=0.5u l=48u b=0
xrt2 t0 vss vss rppd w=0.5u l=48u b=0
xr0a d0 m0 vss rppd w=0.5u l=48u b=0
xr0b m0 x0 vss rppd w=0.5u l=48u b=0
xrs0 x0 x1 vss rppd w=0.5u l=48u b=0
xr1a d1 m1 vss rppd w=0.5u l=48u b=0
xr1b m1 x1 vss rppd w=0.5u l=48u b=0
xrs1 x1 x2 vss rppd w=0.5u l=48u b=0
xr2a d2 m2 vss rppd w=0.5u l=48u b=0
xr2b m2 x2 vss rppd w=0.5u l=48u b=0
xrs2 x2 x3 vss rppd w=0.5u l=48u b=0
xr3a d3 m3 vss rppd w=0.5u l=48u b=0
xr3b m3 x3 vss rppd w=0.5u l=48u b=0
xrs3 x3 x4 vss rppd w=0.5u l=48u b=0
xr4a d4 m4 vss rppd w=0.5u l=48u b=0
xr4b m4 x4 vss rppd w=0.5u l=48u b=0
xrs4 x4 x5 vss rppd w=0.5u l=48u b=0
xr5a d5 m5 vss rppd w=0.5u l=48u b=0
xr5b m5 x5 vss rppd w=0.5u l=48u b=0

* output filter, about 50 ns
xrf x5 out vss rppd w=0.5u l=48u b=0
xcf out vss cap_cmim w=26u l=26u

* wiring
cwd0 d0 vss 1f
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwd3 d3 vss 1f
cwd4 d4 vss 1f
cwd5 d5 vss 1f
cwm0 m0 vss 1f
cwm1 m1 vss 1f
cwm2 m2 vss 1f
cwm3 m3 vss 1f
cwm4 m4 vss 1f
cwm5 m5 vss 1f
cwx0 x0 vss 1f
cwx1 x1 vss 1f
cwx2 x2 vss 1f
cwx3 x3 vss 1f
cwx4 x4 vss 1f
cwx5 x5 vss 1f
cwt0 t0 vss 1f
.ends dac6
