* loop filter, one rc branch and a ripple capacitor on each control line
.subckt filter vp vn vss

* vp side
xrp vp c1p vss rppd w=1u l=89.2u b=0 m=1 ; 23k at 260 ohm/sq with heads
xc1pa c1p vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5p, 4998 um2 under the mim.g area limit
xc1pb c1p vss cap_cmim w=70.7u l=70.7u m=1
xc2p vp vss cap_cmim w=25.15u l=25.15u m=1 ; 0.95p

* vn side
xrn vn c1n vss rppd w=1u l=89.2u b=0 m=1
xc1na c1n vss cap_cmim w=70.7u l=70.7u m=1
xc1nb c1n vss cap_cmim w=70.7u l=70.7u m=1
xc2n vn vss cap_cmim w=25.15u l=25.15u m=1

.ends filter
