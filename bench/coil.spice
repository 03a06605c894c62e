* differential coil, 1.2 nh pi model with q of 10 at 7.5 ghz
.subckt coil outp outn
lcoil outp mid 1.2n
rcoil mid outn 5.65 ; wl/q at 7.5 ghz
cshp outp subp 12f
rsubp subp 0 100
cshn outn subn 12f
rsubn subn 0 100
.ends coil
