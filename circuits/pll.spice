* pll: pepper-tank top level, the coil and the converter load are outside

* reference, phase detector, pump, filter and window
.subckt pll_loop refin ref clk fb rstb run preset pump_en ref_en icp0 icp1 icp2 vp vn hi lo ib_pump ib_win vcm vdd vss
xrefbuf refin ref clk ref_en run rstb vdd vss refbuf
xpfd ref fb rstb up upb dn dnb vdd vss pfd
xpump up upb dn dnb vp vn c1p c1n vcm ib_pump icp0 icp1 icp2 pump_en preset vdd vss pump
xfilter vp vn c1p c1n vss filter
xwindow vp vn clk hi lo ib_win vdd vss window

* estimated wire loads, 0.2 fF/um of route and 2 fF at least
cwvp vp vss 24f
cwvn vn vss 24f
cwfb fb vss 10f
cwref ref vss 2f
cwclk clk vss 2f
cwrstb rstb vss 2f
cwup up vss 2f
cwupb upb vss 2f
cwdn dn vss 2f
cwdnb dnb vss 2f
cwhi hi vss 2f
cwlo lo vss 2f
cwicp0 icp0 vss 2f
cwicp1 icp1 vss 2f
cwicp2 icp2 vss 2f
.ends pll_loop

* oscillator, trim, divider and output
.subckt pll_osc tankp tankn outp outn vp vn rstb fb tank_en div_en out_en n31
+ band0 band1 band2 band3 band4 band5 band6
+ dp1_0 dp1_1 dp1_2 dp1_3 dp1_4 dp1_5 dp2_0 dp2_1 dp2_2 dp2_3 dp2_4 dp2_5
+ dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ ib_vco ib_cml ib_out vdd vss
xcore tankp tankn tank_en ib_vco vdd vss vco_core
xtank tankp tankn band0 band1 band2 band3 band4 band5 band6 vp vn dp1 dp2 dn1 dn2 vdd vss tank_array
xdacp1 dp1_0 dp1_1 dp1_2 dp1_3 dp1_4 dp1_5 dp1 vdd vss dac6
xdacp2 dp2_0 dp2_1 dp2_2 dp2_3 dp2_4 dp2_5 dp2 vdd vss dac6
xdacn1 dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn1 vdd vss dac6
xdacn2 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5 dn2 vdd vss dac6

* n = 30 + n31
xprescaler tankp tankn n31 modin modout ck div_en rstb ib_cml vdd vss prescaler
xcounter ck vdd vdd vdd modin fb rstb vdd vss counter

xoutbuf tankp tankn outp outn out_en ib_out vdd vss outbuf

* estimated wire loads, 0.2 fF/um of route and 2 fF at least
cwtankp_div tankp vss 12f
cwtankn_div tankn vss 12f
cwtankp_out tankp vss 16f
cwtankn_out tankn vss 16f
cwdp1 dp1 vss 20f
cwdp2 dp2 vss 20f
cwdn1 dn1 vss 20f
cwdn2 dn2 vss 20f
cwck ck vss 2f
cwmodin modin vss 2f
cwmodout modout vss 2f
.ends pll_osc

.subckt pll refin outp outn tankp tankn vp vn run preset tank_en div_en pump_en ref_en out_en n31 icp0 icp1 icp2
+ band0 band1 band2 band3 band4 band5 band6
+ dp1_0 dp1_1 dp1_2 dp1_3 dp1_4 dp1_5 dp2_0 dp2_1 dp2_2 dp2_3 dp2_4 dp2_5
+ dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ clk fb hi lo vdd vss
xloop refin ref clk fb rstb run preset pump_en ref_en icp0 icp1 icp2 vp vn hi lo ib_pump ib_win vcm vdd vss pll_loop
xosc tankp tankn outp outn vp vn rstb fb tank_en div_en out_en n31
+ band0 band1 band2 band3 band4 band5 band6
+ dp1_0 dp1_1 dp1_2 dp1_3 dp1_4 dp1_5 dp2_0 dp2_1 dp2_2 dp2_3 dp2_4 dp2_5
+ dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ ib_vco ib_cml ib_out vdd vss pll_osc
xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias

cwvcm vcm vss 2f
cwib_vco ib_vco vss 2f
cwib_cml ib_cml vss 2f
cwib_pump ib_pump vss 2f
cwib_win ib_win vss 2f
cwib_out ib_out vss 2f
.ends pll
