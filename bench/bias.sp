* bias bench: output currents and start-up from a supply ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../circuits/bias.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias

* consumer diodes, w=4u l=2u, and the pump's own input diode
vmvco ib_vco dvco 0
vmcml ib_cml dcml 0
vmpump ib_pump dpump 0
vmwin ib_win dwin 0
vmout ib_out dout 0
xdvco dvco dvco vss vss sg13_lv_nmos w=4u l=2u
xdcml dcml dcml vss vss sg13_lv_nmos w=4u l=2u
xdpump dpump dpump vss vss sg13_lv_nmos w=1u l=2u m=8
xdwin dwin dwin vss vss sg13_lv_nmos w=4u l=2u
xdout dout dout vss vss sg13_lv_nmos w=4u l=2u
cvcm vcm vss 50f

.option method=trap
.tran 2n 6u

.control
run
let ib_vco = -1
let ib_cml = -1
let ib_pump = -1
let ib_win = -1
let ib_out = -1
let start_time = -1
meas tran ib_vco avg i(vmvco) from=5u to=6u
meas tran ib_cml avg i(vmcml) from=5u to=6u
meas tran ib_pump avg i(vmpump) from=5u to=6u
meas tran ib_win avg i(vmwin) from=5u to=6u
meas tran ib_out avg i(vmout) from=5u to=6u
meas tran pin_vco avg v(dvco) from=5u to=6u
meas tran vcm avg v(vcm) from=5u to=6u
meas tran isupply avg i(vdd) from=5u to=6u
let target = 0.9*ib_vco
meas tran start_time when i(vmvco)=$&target rise=1
let supply_power = -v(vdd)*i(vdd)
meas tran power avg supply_power from=5u to=6u
meas tran startup_gate avg v(xbias.nsu) from=5u to=6u
let failures = 0
if ib_vco < 0 or ib_cml < 0 or ib_pump < 0 or ib_win < 0 or ib_out < 0 or start_time < 0
  let failures = 1
end
let lowest = 1e6*min(ib_vco, min(ib_cml, min(ib_pump, min(ib_win, ib_out))))
echo "ib_min_ua = $&lowest"
echo "measure_failures = $&failures"
.endc
.end
