lc oscillator core with tank, coil and trim dacs
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/vco_core.spice
.include ../circuits/tank_array.spice
.include ../circuits/dac6.spice
.include coil.spice
.temp 27

.param vdd=1.2 band=64 vd=-0.4
.param codep1=16 codep2=8 coden1=48 coden2=59
.param vcm={vdd/2}
.func bit(code, k) {vdd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}

* supplies
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddx vddx 0 {vdd}

* bias and enable
vbias vbias 0 {vdd}
iibn vbias ibs 20u
ribn ibs ibn 2k
ven ens 0 {vdd}
ren ens en 1k

* control lines from the loop filter side
vvp vps 0 {vcm+vd/2}
rvp vps vp 2k
vvn vns 0 {vcm-vd/2}
rvn vns vn 2k
cvp vp 0 1p
cvn vn 0 1p

* start-up kick, stands in for noise
ikick 0 outp pulse(0 100u 0.1n 20p 20p 60p)

* differential probe for the small-signal loop gain, zero in the transient
iprobe outn outp dc 0 ac 1

xcore outp outn en ibn vddc 0 vco_core
xcoil outp outn coil
xtank outp outn b0 b1 b2 b3 b4 b5 b6 vp vn dp1 dp2 dn1 dn2 vdda 0 tank_array

* band code
vb0 b0 0 {bit(band,0)}
vb1 b1 0 {bit(band,1)}
vb2 b2 0 {bit(band,2)}
vb3 b3 0 {bit(band,3)}
vb4 b4 0 {bit(band,4)}
vb5 b5 0 {bit(band,5)}
vb6 b6 0 {bit(band,6)}

* trim dacs
xdp1 p10 p11 p12 p13 p14 p15 dp1 vdda 0 dac6
xdp2 p20 p21 p22 p23 p24 p25 dp2 vdda 0 dac6
xdn1 n10 n11 n12 n13 n14 n15 dn1 vdda 0 dac6
xdn2 n20 n21 n22 n23 n24 n25 dn2 vdda 0 dac6
vp10 p10 0 {bit(codep1,0)}
vp11 p11 0 {bit(codep1,1)}
vp12 p12 0 {bit(codep1,2)}
vp13 p13 0 {bit(codep1,3)}
vp14 p14 0 {bit(codep1,4)}
vp15 p15 0 {bit(codep1,5)}
vp20 p20 0 {bit(codep2,0)}
vp21 p21 0 {bit(codep2,1)}
vp22 p22 0 {bit(codep2,2)}
vp23 p23 0 {bit(codep2,3)}
vp24 p24 0 {bit(codep2,4)}
vp25 p25 0 {bit(codep2,5)}
vn10 n10 0 {bit(coden1,0)}
vn11 n11 0 {bit(coden1,1)}
vn12 n12 0 {bit(coden1,2)}
vn13 n13 0 {bit(coden1,3)}
vn14 n14 0 {bit(coden1,4)}
vn15 n15 0 {bit(coden1,5)}
vn20 n20 0 {bit(coden2,0)}
vn21 n21 0 {bit(coden2,1)}
vn22 n22 0 {bit(coden2,2)}
vn23 n23 0 {bit(coden2,3)}
vn24 n24 0 {bit(coden2,4)}
vn25 n25 0 {bit(coden2,5)}

* prescaler and output buffer inputs
xlpp outp 0 cap_cmim w=4u l=4u
xlpn outn 0 cap_cmim w=4u l=4u
xlop outp 0 cap_cmim w=4u l=4u
xlon outn 0 cap_cmim w=4u l=4u

* copy of the core and loads without the tank, driven in ac for the fixed capacitance
xcorex xp xn vddx xibn vddx 0 vco_core
ixibn vbias xibs 20u
rxibn xibs xibn 2k
xlxpp xp 0 cap_cmim w=4u l=4u
xlxpn xn 0 cap_cmim w=4u l=4u
xlxop xp 0 cap_cmim w=4u l=4u
xlxon xn 0 cap_cmim w=4u l=4u
vacp acp 0 dc 0 ac 1
cacp acp xp 100p
vacn acn 0 dc 0 ac 1 180
cacn acn xn 100p

.option method=trap
.control
set noaskquit
let vdd_v = @vddc[dc]

* standby
alter ven dc=0
op
let standby_current = -i(vddc)
echo "standby_current = $&standby_current"
alter ven dc=$&vdd_v
op

* fixed capacitance a side: core copy and loads from ac, plus the coil's own 12 fF
ac lin 1 7.5g 7.5g
let yside = -i(vacp)/v(xp)
let cside = imag(yside)/(2*pi*7.5e9)
let cfix = cside + 12e-15
echo "fixed_capacitance_side = $&cfix"
destroy all

* start-up margin: core conductance over tank loss at the small-signal resonance
ac lin 1001 5g 10g
let ydiff = 1/(v(outp) - v(outn))
let yim = imag(ydiff)
let yre = real(ydiff)
let gcore = real(i(vacp)/v(xp))
let f0 = -1
meas ac f0 when yim=0 cross=1
if f0 > 0
  meas ac gtotal find yre at=$&f0
  meas ac gneg find gcore at=$&f0
  let gtank = 2*gtotal + gneg
  let margin = gneg/gtank
  echo "small_signal_resonance = $&f0"
  echo "core_conductance_side = $&gneg"
  echo "startup_margin = $&margin"
else
  echo "startup_margin = fail"
end
destroy all

* about 200 steps a cycle at the top of the bank
tran 0.58p 12n 0 0.58p
rusage time
rusage trantime
let vdiff = v(outp) - v(outn)

* a failed measure keeps its old value, so every one starts invalid
let tl1 = -1
let tl2 = -1
let t90 = -1
meas tran tl1 when vdiff=0 rise=40
meas tran tl2 when vdiff=0 rise=70
if tl1 > 0 & tl2 > tl1
  let freq = 30/(tl2 - tl1)
  echo "frequency = $&freq"
  meas tran vmax_p max v(outp) from=$&tl1 to=$&tl2
  meas tran vmin_p min v(outp) from=$&tl1 to=$&tl2
  meas tran vmax_d max vdiff from=$&tl1 to=$&tl2
  meas tran vavg_p avg v(outp) from=$&tl1 to=$&tl2
  meas tran iavg_core avg i(vddc) from=$&tl1 to=$&tl2
  meas tran iavg_dac avg i(vdda) from=$&tl1 to=$&tl2
  let amp_se = (vmax_p - vmin_p)/2
  let amp_diff = vmax_d
  let out_dc = vavg_p
  let core_current = -iavg_core
  let core_power = core_current*vdd_v
  let dac_current = -iavg_dac
  let thr = 0.9*vmax_d
  meas tran t90 when vdiff=$&thr rise=1
  let startup_time = t90 - 0.1e-9
  echo "amplitude_se = $&amp_se"
  echo "amplitude_diff = $&amp_diff"
  echo "output_dc = $&out_dc"
  echo "core_current = $&core_current"
  echo "core_power = $&core_power"
  echo "dac_tank_current = $&dac_current"
  if t90 > 0 & amp_diff > 0.2
    echo "startup_time = $&startup_time"
    echo "oscillation = 1"
  else
    echo "oscillation = 0"
  end
else
  echo "oscillation = 0"
end
.endc
.end
