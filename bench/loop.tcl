# closed loop from the lock point of the n = 30 band
#
# The whole transistor deck costs about 16 s of CPU a nanosecond, so 800 ns would pass 30 minutes
# a corner. Two runs serve in its place: settle, with the reference path, pfd, pump, filter and
# window on transistors around an oscillator and divider fitted at this corner, and count, ten
# reference cycles of the whole transistor deck started in lock.

namespace eval loop {
    variable fref 245.76e6
    variable ndiv 30
    variable start_error 30e-12
    variable run_ns 800
    variable release 6e-9
    variable tries 3
    variable settle_step 10e-12
}

proc loop::period {} {
    variable fref
    expr {1.0 / $fref}
}

proc loop::target {} {
    variable fref
    variable ndiv
    expr {$ndiv * $fref}
}

# the loop's own step, 50 a tank cycle
proc loop::step {} {
    expr {1.0 / (50.0 * [loop::target])}
}

proc loop::codes {trim band} {
    set codes [vco::bits $band 7]
    foreach dac {dp1 dp2 dn1 dn2} {
        lappend codes {*}[vco::bits [dict get $trim $dac] 6]
    }
    join $codes
}

proc loop::supplies {vdd} {
    set root $sim::root
    join [list \
        ".include $root/circuits/pll.spice" \
        ".include $root/bench/coil.spice" \
        ".include $root/bench/converter.spice" \
        "vsupply vdd 0 $vdd" \
        "vground vss 0 0" \
        ".option method=trap reltol=1e-4 rshunt=1e9"] "\n"
}

proc loop::output_load {} {
    join [list \
        "xcoil tankp tankn coil" \
        "xload outp outn vss converter" \
        "cwire_outp outp vss 16f" \
        "cwire_outn outn vss 16f"] "\n"
}

# off-chip reference, 0.8 V from 50 ohm with 100 ps edges, first rising edge at delay
proc loop::reference {delay} {
    set period [loop::period]
    set high [expr {$period / 2 - 100e-12}]
    return "vref refsource 0 pulse(0 0.8 $delay 100p 100p $high $period)\nrref refsource refin 50"
}

# release request from the logic, through its output resistance
proc loop::release_request {vdd} {
    variable release
    return "vrun runsource 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $vdd)\nrrun runsource run 1k"
}

# 5 fC across the tank after a clean operating point, so no coupling capacitor starts off its bias
proc loop::tank_kick {} {
    return "ikick tankp tankn pulse(0 60u 0 10p 10p 80p 1)"
}

proc loop::wrdata {file vectors} {
    return ".control\nrun\nset wr_singlescale\nset numdgt=15\nwrdata $file $vectors\n.endc"
}

proc loop::lines {vdd vd} {
    set vcm [expr {$vdd / 2.0}]
    list [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]
}

# oscillator, trim, divider and output at the loop's step, vp and vn forced, counter held
proc loop::lock_point {vdd trim band} {
    set step [loop::step]
    set vcm [expr {$vdd / 2.0}]
    set body [loop::supplies $vdd]
    append body "\n[loop::output_load]"
    append body "\nxbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias"
    append body "\nxosc tankp tankn outp outn vp vn vss fb vdd vdd vdd vss [loop::codes $trim $band] ib_vco ib_cml ib_out vdd vss pll_osc"
    append body "\ncfb fb vss 10f"
    append body "\nbvd vd 0 v = {-0.6 + 0.4 * max(0, time - 10n) / 30n}"
    append body "\nbvp vpforce 0 v = {$vcm + v(vd) / 2}"
    append body "\nbvn vnforce 0 v = {$vcm - v(vd) / 2}"
    append body "\nrvp vpforce vp 10"
    append body "\nrvn vnforce vn 10"
    append body "\n[loop::tank_kick]"
    append body "\n.tran $step 40n 0 $step"
    append body "\n[loop::wrdata lockpoint_$band.txt {v(tankp)-v(tankn) v(vd)}]"
    sim::run lockpoint_$band $body
    sim::python lock.py lockpoint [file join $sim::dir lockpoint_$band.txt] [loop::target] 10e-9
}

# transistor reference path, pfd, pump, filter and window around the fitted oscillator and divider
# offset: time the fitted oscillator is ahead at release, so its first edge comes that much early
proc loop::settle {name vdd vd oscillator offset stop} {
    variable ndiv
    variable settle_step
    lassign [loop::lines $vdd $vd] vp vn
    set target [loop::target]
    set gain [dict get $oscillator osc_gain_hz_per_v]
    set curvature [dict get $oscillator osc_curvature_hz_per_v2]
    set body [loop::supplies $vdd]
    append body "\nxbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias"
    append body "\nxloop refin ref clk fb rstb run vss vdd vdd vp vn hi lo ib_pump ib_win vcm vdd vss pll_loop"
    append body "\n[loop::reference 0.5n]"
    append body "\n[loop::release_request $vdd]"
    # the fitted divider counts from the release, as the counter does
    append body "\nbphase 0 phase i = {v(rstb) > $vdd / 2 ? $target + $gain * (v(vp) - v(vn) - $vd) + $curvature * (v(vp) - v(vn) - $vd)**2 : 0}"
    append body "\ncphase phase 0 1"
    # no edge before three quarters of the first count, so the first one comes one count after release
    append body "\nbdivider fbsource 0 v = {v(phase) > [expr {0.75 * $ndiv}] ? $vdd / 2 + $vdd / 2 * tanh(30 * sin(2 * pi * v(phase) / $ndiv)) : 0}"
    append body "\nrdivider fbsource fb 1k"
    append body "\nctank_lines_p vp vss 40f"
    append body "\nctank_lines_n vn vss 40f"
    append body "\n.ic v(vp)=$vp v(vn)=$vn v(xloop.xfilter.c1p)=$vp v(xloop.xfilter.c1n)=$vn v(phase)=[expr {$target * $offset}]"
    append body "\n.tran $settle_step $stop 0 $settle_step"
    append body "\n[loop::wrdata $name.txt {v(ref) v(fb)}]"
    sim::run $name $body
    sim::python lock.py [expr {$name eq "settle" ? "settle" : "start"}] [file join $sim::dir $name.txt] [loop::period]
}

# whole transistor deck from the lock point
proc loop::whole {name vdd trim band vd stop} {
    set step [loop::step]
    lassign [loop::lines $vdd $vd] vp vn
    set body [loop::supplies $vdd]
    append body "\n[loop::output_load]"
    append body "\nxpll refin outp outn tankp tankn vp vn run vss vdd vdd vdd vdd vdd vss [loop::codes $trim $band] clk fb hi lo vdd vss pll"
    append body "\nclogic_clk clk vss 10f"
    append body "\nclogic_fb fb vss 5f"
    append body "\nclogic_hi hi vss 5f"
    append body "\nclogic_lo lo vss 5f"
    append body "\n[loop::reference 5e-10]"
    append body "\n[loop::release_request $vdd]"
    append body "\n[loop::tank_kick]"
    append body "\n.ic v(vp)=$vp v(vn)=$vn v(xpll.xloop.xfilter.c1p)=$vp v(xpll.xloop.xfilter.c1n)=$vn"
    append body "\n.tran $step $stop 0 $step"
    append body "\n.meas tran supply_current avg i(vsupply) from=[expr {$stop - 5 * [loop::period]}] to=$stop"
    append body "\n[loop::wrdata $name.txt {v(xpll.ref) v(fb) v(tankp)-v(tankn) v(vp)-v(vn)}]"
    sim::run $name $body
}

proc loop::main {} {
    variable tries
    variable start_error
    variable run_ns
    variable release
    variable ndiv
    set corner [sim::corner]
    set vdd [dict get $corner vdd]
    set period [loop::period]
    set target [loop::target]

    set trim [vco::fit_trim]
    set band [vco::band_guess $target $trim]
    puts "trim from vco::fit_trim at [sim::corner_temp [dict get $corner name]] C: $trim"
    puts "first band from vco::band_guess: $band"

    # lock point at the loop's own step, the band moved while the target is off the ramp
    for {set try 0} {$try < $tries} {incr try} {
        set point [loop::lock_point $vdd $trim $band]
        set side [sim::value $point lock_side lockpoint_$band]
        if {$side == 0} {
            break
        }
        # about 12 MHz a code, frequency falling with the code
        set moved [expr {int(round(($target - [sim::value $point osc_mid_hz lockpoint_$band]) / 12e6))}]
        if {$moved == 0} {
            set moved [expr {int($side)}]
        }
        set band [expr {$band - $moved}]
        puts "target off the ramp, band moved to $band"
    }
    if {$side != 0} {
        error "no band within $tries tries holds $target Hz at the loop's step"
    }
    set vd [sim::value $point vd_lock lockpoint]
    puts "lock point from lockpoint_$band (transistors, [format %.3g [loop::step]] s step): vd [format %.4f $vd] V, gain [format %.4g [expr {[dict get $point osc_gain_hz_per_v] / 1e6}]] MHz/V"

    # settle: the fitted oscillator's phase at release set for the start error, from a short run
    set offset [expr {-$start_error}]
    set short [expr {$release + 2.5 * $period}]
    for {set try 0} {$try < $tries} {incr try} {
        set first [sim::value [loop::settle settle_start$try $vdd $vd $point $offset $short] start_error_ps settle_start$try]
        set offset [expr {$offset + ($first * 1e-12 - $start_error)}]
        if {abs($first * 1e-12 - $start_error) < 1e-12} {
            break
        }
    }
    set stop [expr {$release + $run_ns * 1e-9}]
    set settled [loop::settle settle $vdd $vd $point $offset $stop]
    puts "lock_error_ps, start_error_ps and run_ns from the run settle: pll_loop and bias on transistors, oscillator and divider fitted to lockpoint_$band, $run_ns ns from release"
    sim::figure lock_error_ps [sim::value $settled lock_error_ps settle]
    sim::figure start_error_ps [sim::value $settled start_error_ps settle]
    sim::figure run_ns $run_ns %.0f

    # count: the whole transistor deck for ten reference cycles, started in lock; the start
    # error is the divider's own release latency, which the prescaler's free phase sets
    set stop [expr {$release + 11.5 * $period}]
    set values [loop::whole count $vdd $trim $band $vd $stop]
    set counted [sim::python lock.py count [file join $sim::dir count.txt] $period $target $release]
    puts "count, power and start frequency from the run count: whole transistor deck, ten reference cycles from release"
    foreach name {count_min count_max correction_sign transistor_start_error_ps transistor_mean_error_ps vd_change_mv start_frequency_error_mhz} {
        sim::figure $name [sim::value $counted $name count]
    }
    sim::figure power_mw [expr {-[sim::value $values supply_current count] * $vdd * 1e3}]
    if {[sim::value $counted count_min count] != $ndiv || [sim::value $counted count_max count] != $ndiv} {
        puts "the divider did not count $ndiv tank cycles in every reference cycle of the run count"
    }
}
