* pepper-tank loop, behavioural: ideal oscillator, divider, pfd and pump around the real loop values

.param vdd=1.2 fref=245.76e6 ndiv=30
.param kvco=80e6 vd0=-0.4 f0={ndiv*fref}
.param icp=100e-6 rz=23e3 c1=15p c2=0.95p
.param tdelay=1n start_error=30p
.param vcm={vdd/2}

* reference, 50 ohm source and 100 ps edges
vref refsrc 0 pulse(0 {vdd} {tdelay} 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc ref 50
cref ref 0 10f

* oscillator phase in cycles: d(ph)/dt = f0 + kvco (vd - vd0)
bph 0 ph i = {f0} + {kvco}*(v(vp) - v(vn) - {vd0})
cph ph 0 1
.ic v(ph)={ndiv - f0*(tdelay + 50p + start_error)}

* divider: one rising edge every nth oscillator cycle
bfb fbraw 0 v = {vdd/2} + {vdd/2}*tanh(40*sin(2*pi*v(ph)/{ndiv}))
rfb fbraw fb 100
cfb fb 0 10f

* tri-state pfd with an 80 ps reset delay
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aup one refd nc_set rst up upb dff
adn one fbd nc_set2 rst dn dnb dff
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
aand [up dn] rstnow and
.model and d_and(rise_delay=80e-12 fall_delay=10e-12)
abuf rstnow rst buf
.model buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aone one high
.model high d_pullup
aset nc_set low
aset2 nc_set2 low
.model low d_pulldown
abr [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* differential pump: up raises vd
bpump_p 0 vp i = {icp}*(v(upa) - v(dna))
bpump_n vn 0 i = {icp}*(v(upa) - v(dna))

* filter, each side
rzp vp c1p {rz}
c1p c1p 0 {c1}
c2p vp 0 {c2}
rzn vn c1n {rz}
c1n c1n 0 {c1}
c2n vn 0 {c2}
.ic v(vp)={vcm + vd0/2} v(vn)={vcm - vd0/2} v(c1p)={vcm + vd0/2} v(c1n)={vcm - vd0/2}

.tran 2p 800n 0 2p uic
.control
run
set wr_singlescale
set numdgt=15
wrdata edges.txt v(ref) v(fb)
.endc
.end
