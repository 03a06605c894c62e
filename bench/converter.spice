* converter clock input: 100 ohm differential termination with pin capacitance
.subckt converter inp inn vss
xrterm inp inn vss rppd w=4u l=1.27u b=0 m=1
cpinp inp vss 150f
cpinn inn vss 150f
.ends converter
