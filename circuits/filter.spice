* loop filter, one rc branch and a ripple capacitor on each control line
.subckt filter vp vn c1p c1n vss

* The PFD gives about 2.1 to 3 times the pump's nominal charge per radian, so the filter's
* impedance is half the plan's and the loop keeps the plan's bandwidth at the pump's codes.

* vp side
xrp vp c1p vss rppd w=1u l=44.6u b=0 m=1 ; 11.7k at 260 ohm/sq with heads
xc1pa c1p vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5p, 4998 um2 under the mim.g area limit
xc1pb c1p vss cap_cmim w=70.7u l=70.7u m=1
xc1pc c1p vss cap_cmim w=70.7u l=70.7u m=1
xc1pd c1p vss cap_cmim w=70.7u l=70.7u m=1
xc2p vp vss cap_cmim w=35.57u l=35.57u m=1 ; 1.9p, the plan's ratio to c1

* vn side
xrn vn c1n vss rppd w=1u l=44.6u b=0 m=1
xc1na c1n vss cap_cmim w=70.7u l=70.7u m=1
xc1nb c1n vss cap_cmim w=70.7u l=70.7u m=1
xc1nc c1n vss cap_cmim w=70.7u l=70.7u m=1
xc1nd c1n vss cap_cmim w=70.7u l=70.7u m=1
xc2n vn vss cap_cmim w=35.57u l=35.57u m=1

.ends filter
