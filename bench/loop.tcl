# closed loop at n = 30 in the two-run form: a settle run around a fitted oscillator and divider,
# and a count run of the whole transistor deck started in lock

namespace eval loop {
    variable fref 245.76e6
    variable ndiv 30
    variable start_error 30e-12

    # lead of the fitted oscillator at release that gave start_error at tt (163.4 ps), where the
    # settle starts begin, since the counter's output stage alone delays fb by about 190 ps
    variable start_offset 163e-12
    variable release 6e-9
    variable tries 3
    variable settle_step 10e-12
    variable count_cycles 10
    variable release_clock 10
    # the count run's first counted error, past the static offset, and the largest phase step
    # of the reference that may set it
    variable start_beyond 45e-12
    variable step_limit 0.8e-9
    # tank cycles that the loop may move the tank against the reference over the counted cycles
    variable move_limit 0.35
    variable precharge_periods 50
    variable drift_limit 0.1e-12

    # control ramp of the lock point over the control range
    variable ramp_from -0.78
    variable ramp_to 0.0
    # hold before the ramp, raised to the vco bench's settling time at the corner
    variable ramp_hold 10e-9
    variable ramp_time 30e-9

    # the prescaler pulls the tank in a pattern of one divider period, so a frequency is read
    # over whole periods
    variable ramp_cycles 30
    variable band_hz 12e6

    # the count run's lock point is kept near -0.25 V, so that the settle run's, about 0.25 V
    # lower at 200 steps a cycle, falls inside the trip window
    variable lock_centre -0.25
    variable lock_reach 0.25

    # gain for the band guess, the count-run gain at tt
    variable kvco_estimate 36e6

    # reltol 1e-3 moved no figure of the count run and takes 11 % off the whole deck. KLU gave the
    # same newton iterations at tt, but its operating point met a singular matrix at ff_cold, so the
    # whole deck stays on Sparse.
    variable options "method=trap reltol=1e-4 rshunt=1e9"
    variable whole_options "method=trap reltol=1e-3 rshunt=1e9"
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

proc loop::step {steps} {
    expr {1.0 / ($steps * [loop::target])}
}

# trapezoidal slow-down of an oscillator at the given steps a cycle
proc loop::slowdown {steps} {
    set angle [expr {2 * acos(-1) / $steps}]
    expr {$angle * $angle / 12.0}
}

proc loop::codes {trim band} {
    set codes [vco::bits $band 7]
    foreach dac {dp1 dp2 dn1 dn2} {
        lappend codes {*}[vco::bits [dict get $trim $dac] 6]
    }
    join $codes
}

proc loop::supplies {vdd {options ""}} {
    if {$options eq ""} {
        set options $loop::options
    }
    set root $sim::root
    join [list \
        ".include $root/circuits/pll.spice" \
        ".include $root/bench/coil.spice" \
        ".include $root/bench/converter.spice" \
        "vsupply vdd 0 $vdd" \
        "vground vss 0 0" \
        ".option $options"] "\n"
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

# pump current code from the logic's register, through its output resistance
proc loop::pump_code_lines {vdd code} {
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vicp$bit icpsource$bit 0 $level" "ricp$bit icpsource$bit icp$bit 1k"
    }
    join $lines "\n"
}

# 5 fC across the tank after a clean operating point, so no coupling capacitor starts off its bias
proc loop::tank_kick {} {
    return "ikick tankp tankn pulse(0 60u 0 10p 10p 80p 1)"
}

# measures go in the control block, because a .meas line makes ngspice -b run the whole
# transient a second time after the block
proc loop::wrdata {file vectors {measures ""}} {
    set lines [list ".control" "run"]
    if {$measures ne ""} {
        lappend lines $measures
    }
    lappend lines "set wr_singlescale" "set numdgt=15" "wrdata $file $vectors" ".endc"
    join $lines "\n"
}

# the run retiming flop in refbuf has no defined state in the operating point, and one
# solution starts the loop released with up asserted, so it is started in reset
proc loop::held {vdd top} {
    set flop ${top}xloop.xrefbuf
    return "v(${top}rstb)=0 v($flop.rf_q)=0 v($flop.rf_sa)=$vdd"
}

proc loop::lines {vdd vd} {
    set vcm [sim::vcm $vdd]
    list [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]
}

# one transient with its cpu printed
proc loop::run {name body simulated} {
    loop::finish [loop::start $name $body $simulated]
}

# the same, started in the background
proc loop::start {name body simulated} {
    list [sim::start $name $body] $simulated
}

proc loop::finish {job} {
    lassign $job run simulated
    set name [lindex $run 0]
    set values [sim::finish $run]
    set cpu [sim::cpu_seconds [file join $sim::dir $name.time]]
    puts [format "cpu of the run %s: %.1f s, %.2f s a simulated ns" $name $cpu [expr {$cpu / ($simulated * 1e9)}]]
    return $values
}

# oscillator, trim, divider and output with vp and vn forced in a ramp; the divider runs, so the
# tank sees the prescaler's load as in lock
proc loop::ramp {name vdd trim band steps from to hold ramp} {
    set step [loop::step $steps]
    set vcm [sim::vcm $vdd]
    set stop [expr {$hold + $ramp}]
    set body [loop::supplies $vdd]
    append body "\n[loop::output_load]"
    append body "\nxbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias"
    append body "\nxosc tankp tankn outp outn vp vn vdd fb vdd vdd vdd vss [loop::codes $trim $band] ib_vco ib_cml ib_out vdd vss pll_osc"
    append body "\ncfb fb vss 10f"
    append body "\nbvd vd 0 v = {$from + [expr {$to - $from}] * min(1, max(0, time - $hold) / $ramp)}"
    append body "\nbvp vpforce 0 v = {$vcm + v(vd) / 2}"
    append body "\nbvn vnforce 0 v = {$vcm - v(vd) / 2}"
    append body "\nrvp vpforce vp 10"
    append body "\nrvn vnforce vn 10"
    append body "\n[loop::tank_kick]"
    append body "\n.tran $step $stop 0 $step"
    append body "\n[loop::wrdata $name.txt {v(tankp)-v(tankn) v(vd)}]"
    loop::run $name $body $stop
    file join $sim::dir $name.txt
}

proc loop::lock_point {name vdd trim band steps from to hold ramp cycles} {
    set data [loop::ramp $name $vdd $trim $band $steps $from $to $hold $ramp]
    sim::python lock.py lockpoint $data [loop::target] $hold $cycles
}

# zero of the pump's net charge against phase offset, from the charges of a model::pump_run
proc loop::static_offset {pump run} {
    set found [sim::python lock.py offset [join $model::offsets ,] \
        [join [dict get $pump charges_p] ,] [join [dict get $pump charges_n] ,]]
    sim::value $found static_offset_ps $run
}

# refbuf alone from a cold start: the settled level of its coupling node, sampled where the
# loop runs start (half a nanosecond before a rising reference edge)
proc loop::precharge {vdd} {
    variable precharge_periods
    set period [loop::period]
    set at [expr {$precharge_periods * $period}]
    set stop [expr {$at + 3.5 * $period}]
    set body [loop::supplies $vdd]
    append body "\nxrefbuf refin ref clk vdd vss rstb vdd vss refbuf"
    append body "\ncref ref vss 10f"
    append body "\ncclk clk vss 10f"
    append body "\ncrstb rstb vss 5f"
    append body "\n[loop::reference 0.5n]"
    append body "\n.tran 10p $stop 0 10p"
    append body "\n[loop::wrdata precharge.txt v(ref) "meas tran coupling_v find v(xrefbuf.ina) at=$at"]"
    loop::start precharge $body $stop
}

proc loop::coupling {job} {
    variable precharge_periods
    variable drift_limit
    set period [loop::period]
    set at [expr {$precharge_periods * $period}]
    set values [loop::finish $job]
    set drift [sim::value [sim::python lock.py reference [file join $sim::dir precharge.txt] $period $at] ref_drift_ps precharge]
    puts [format "reference period drift after %d periods of the run precharge: %.4f ps" $precharge_periods $drift]
    if {$drift > $drift_limit * 1e12} {
        error "reference period still moves by $drift ps after $precharge_periods periods: no release"
    }
    sim::value $values coupling_v precharge
}

proc loop::check_drift {values run} {
    variable drift_limit
    set drift [sim::value $values ref_drift_ps $run]
    if {$drift > $drift_limit * 1e12} {
        error "the reference period moved by $drift ps at release in the run $run, over [expr {$drift_limit * 1e12}] ps"
    }
    return $drift
}

# the counter's output stage, as in circuits/counter.spice, driven from the fitted divider at xm2
proc loop::counter_stage {} {
    join [list \
        "xstage_m2p m2 xm2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1" \
        "xstage_m2n m2 xm2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1" \
        "xstage_f1p fbn m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1" \
        "xstage_f1n fbn m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1" \
        "xstage_f2p fb fbn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1" \
        "xstage_f2n fb fbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1" \
        "cstage_xm2 xm2 vss 1f" \
        "cstage_m2 m2 vss 1f" \
        "cstage_fbn fbn vss 1f"] "\n"
}

# transistor reference path, pfd, pump, filter and window around the fitted oscillator and divider
# offset: time the fitted oscillator is ahead at release, so its first edge comes that much early
proc loop::settle {name vdd vd oscillator offset stop coupling code} {
    variable ndiv
    variable settle_step
    variable release
    lassign [loop::lines $vdd $vd] vp vn
    set target [loop::target]
    set gain [dict get $oscillator osc_gain_hz_per_v]
    set curvature [dict get $oscillator osc_curvature_hz_per_v2]
    set body [loop::supplies $vdd]
    append body "\nxbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias"
    append body "\nxloop refin ref clk fb rstb run vss vdd vdd icp0 icp1 icp2 vp vn hi lo ib_pump ib_win vcm vdd vss pll_loop"
    append body "\n[loop::pump_code_lines $vdd $code]"
    append body "\n[loop::reference 0.5n]"
    append body "\n[loop::release_request $vdd]"

    # the fitted divider counts from the release, as the counter does
    append body "\nbphase 0 phase i = {v(rstb) > $vdd / 2 ? $target + $gain * (v(vp) - v(vn) - $vd) + $curvature * (v(vp) - v(vn) - $vd)**2 : 0}"
    append body "\ncphase phase 0 1"

    # no edge before three quarters of the first count, so the first one comes one count after
    # release; xm2 falls where fb rises, since the stage inverts
    append body "\nbdivider xm2source 0 v = {v(phase) > [expr {0.75 * $ndiv}] ? $vdd / 2 - $vdd / 2 * tanh(60 * sin(2 * pi * v(phase) / $ndiv)) : $vdd}"
    append body "\nrdivider xm2source xm2 1k"
    append body "\n[loop::counter_stage]"

    append body "\nctank_lines_p vp vss 40f"
    append body "\nctank_lines_n vn vss 40f"
    append body "\n.ic v(vp)=$vp v(vn)=$vn v(phase)=[expr {$target * $offset}] v(xloop.xrefbuf.ina)=$coupling [loop::held $vdd {}]"
    append body "\n.tran $settle_step $stop 0 $settle_step"
    append body "\n[loop::wrdata $name.txt {v(ref) v(fb)}]"
    loop::run $name $body $stop
    sim::python lock.py [expr {$name eq "settle" ? "settle" : "start"}] [file join $sim::dir $name.txt] [loop::period] $release
}

# the logic's reset: high at time zero, so that Verilator sees a falling edge, and released
# well before clk's first rising edge
proc loop::logic_reset {vdd} {
    return "vlogic_rstb rstbsource 0 pwl(0 $vdd 0.1n $vdd 0.15n 0 1n 0 1.05n $vdd)\nrlogic_rstb rstbsource logic_rstb 1k"
}

# latest time at which the logic can request the release: clk's first rising edge falls on the
# first or second falling reference edge, whichever the divider's operating point gives
proc loop::release_latest {} {
    variable release_clock
    set period [loop::period]
    expr {0.5e-9 + 1.5 * $period + ($release_clock - 1) * 2 * $period + 1e-9}
}

# whole transistor deck from the lock point, with the codes, the enables from div_en on and the
# release request from the logic in d_cosim
#
# The deck stops at the counter's release, again mid-way through the first reference cycle, where
# it moves the off-chip reference by a phase step so that the next cycle starts start_beyond past
# the static offset, and once more after the counted cycles.
proc loop::whole {name vdd trim band vd coupling code library offset} {
    variable whole_options
    variable count_cycles
    variable start_beyond
    variable step_limit
    set step [loop::step 50]
    set period [loop::period]
    set delay 0.5e-9
    set high [expr {$period / 2 - 100e-12}]
    set stop [expr {[loop::release_latest] + ($count_cycles + 5) * $period + $step_limit}]
    lassign [loop::lines $vdd $vd] vp vn
    set codes [dict merge [dict create band $band] $trim]
    set nets [dict create logic_rstb logic_rstb]
    set body [loop::supplies $vdd $whole_options]
    append body "\n[loop::output_load]"
    append body "\nxpll refin outp outn tankp tankn vp vn run preset tank_en div_en pump_en ref_en out_en n31 icp0 icp1 icp2"
    append body " [loop::code_nets] clk fb hi lo vdd vss pll"
    append body "\n[logic::cosim_lines $library $vdd $codes $code 0 1 $nets]"
    append body "\n[loop::logic_reset $vdd]"
    append body "\nclogic_clk clk vss 10f"
    append body "\nclogic_fb fb vss 5f"
    append body "\nclogic_hi hi vss 5f"
    append body "\nclogic_lo lo vss 5f"
    append body "\nclogic_rstb logic_rstb vss 5f"
    append body "\n[loop::reference $delay]"
    append body "\n[loop::tank_kick]"

    # d_cosim gives every output zero in the operating point, so the lines start at the levels
    # that the wrapper drives before the hand-over
    set start [logic::cosim_start $library $vdd $codes $code 0 $nets]
    append body "\n.ic v(vp)=$vp v(vn)=$vn v(xpll.xloop.xrefbuf.ina)=$coupling [loop::held $vdd xpll.]"
    append body "\n.ic $start"
    append body "\n.tran $step $stop 0 $step"

    set half [expr {$vdd / 2}]
    set target [expr {$offset + $start_beyond}]
    set lines [list ".control" "stop when v(xpll.rstb) > $half" "run" "delete all"]

    # reference edges at the source, counted from the release
    lappend lines \
        "let released = time\[length(time) - 1\]" \
        "let first_ref = $delay + (floor((released - $delay) / $period) + 1) * $period" \
        "let pause = first_ref + [expr {0.75 * $period}]" \
        "stop when time > \$&pause" "resume" "delete all"

    # the first error, and the phase step that sets the next one
    lappend lines \
        "let ref_first = -1" "let fb_first = -1" \
        "let ref_from = first_ref - [expr {0.25 * $period}]" \
        "meas tran ref_first when v(xpll.ref)=$half rise=1 from=\$&ref_from" \
        "meas tran fb_first when v(fb)=$half rise=1 from=\$&released" \
        "let release_error = fb_first - ref_first" \
        "let phase_step = release_error - $target" \
        "print released release_error phase_step pause" \
        "if ref_first < 0 or fb_first < 0 or abs(phase_step) > $step_limit" \
        "echo Error: no phase step of the reference within $step_limit s sets the start error" \
        "quit" \
        "end" \
        "let moved = $delay + phase_step" \
        "alter @vref\[pulse\] = \[ 0 0.8 \$&moved 100p 100p $high $period \]"

    # ten counted cycles from the first shifted reference edge, power over their last five
    lappend lines \
        "let count_from = first_ref + phase_step + $period" \
        "let count_to = count_from + [expr {$count_cycles * $period}]" \
        "let finish = count_to + [expr {0.9 * $period}]" \
        "stop when time > \$&finish" "resume" \
        "rusage traniter tranpoints" \
        "let supply_from = count_to - [expr {5 * $period}]" \
        "meas tran supply_current avg i(vsupply) from=\$&supply_from to=\$&count_to"
    set vectors {time tank ref rint fb vp vn c1p c1n}
    lappend lines \
        "let tank = v(tankp) - v(tankn)" \
        "let ref = v(xpll.ref)" \
        "let rint = v(xpll.xloop.xrefbuf.rint)" \
        "let c1p = v(xpll.xloop.c1p)" \
        "let c1n = v(xpll.xloop.c1n)"
    foreach net [concat [loop::code_nets] {icp0 icp1 icp2 n31 tank_en div_en pump_en ref_en out_en preset run}] {
        lappend vectors $net
    }
    set written {}
    foreach vector [lrange $vectors 1 end] {
        lappend written [expr {$vector in {tank ref rint c1p c1n} ? $vector : "v($vector)"}]
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "wrdata $name.txt $written" ".endc"
    append body "\n[join $lines \n]"
    loop::start $name $body $stop
}

# solver, newton iterations and time points of a run, from its log
proc loop::iterations {name} {
    set stream [open [file join $sim::dir $name.log]]
    set text [read $stream]
    close $stream
    if {![regexp {Using (\S+)[^\n]* as Direct Linear Solver} $text -> solver] ||
        ![regexp {Transient iterations = ([0-9]+)} $text -> iterations] ||
        ![regexp {Transient timepoints = ([0-9]+)} $text -> points]} {
        error "the run $name printed no solver or iteration count"
    }
    list $solver $iterations $points
}

# d_cosim library of the logic, built once a run in the run folder
proc loop::logic_library {} {
    variable release_clock
    set start [clock milliseconds]
    set library [logic::cosim_build [file join $sim::dir cosim] $release_clock]
    puts [format "cpu of the logic build (ngspice vlnggen, Verilator): %.1f s, wall %d s" \
        [dict get $logic::cpu vlnggen] [expr {([clock milliseconds] - $start) / 1000}]]
    return $library
}

# bank and trim nets of the pll instance, in its port order
proc loop::code_nets {} {
    set nets {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend nets band$bit
    }
    foreach dac {dp1 dp2 dn1 dn2} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend nets ${dac}_$bit
        }
    }
    join $nets
}

# band whose 50-step lock point should fall at lock_centre, from the vco bench's coarse table at -0.4 V
proc loop::band_guess {trim} {
    variable lock_centre
    variable kvco_estimate
    set table [vco::coarse_pass [vco::run_temp] $trim]
    set reading [expr {[loop::target] / (1 - [loop::slowdown 50])}]
    set needed [expr {$reading - $kvco_estimate * ($lock_centre + 0.4)}]
    set code [vco::code_near $table $needed]
    puts [format "band guess: %.4f GHz on the coarse table at -0.4 V for %.4f GHz read at 50 steps at %.2f V, code %.2f" \
        [expr {$needed / 1e9}] [expr {[loop::target] / 1e9}] $lock_centre $code]
    expr {max(0, min(127, int(round($code))))}
}

# the band whose count-run lock point sits near lock_centre, from the guess
proc loop::find_band {vdd trim band} {
    variable tries
    variable ramp_from
    variable ramp_to
    variable ramp_hold
    variable ramp_time
    variable band_hz
    variable ramp_cycles
    variable lock_centre
    variable lock_reach
    set target [loop::target]
    for {set try 0} {$try < $tries} {incr try} {
        set name lockpoint_$band
        set point [loop::lock_point $name $vdd $trim $band 50 $ramp_from $ramp_to $ramp_hold $ramp_time $ramp_cycles]
        set side [sim::value $point lock_side $name]
        if {$side == 0} {
            set vd [sim::value $point vd_lock $name]
            set gain [sim::value $point osc_gain_hz_per_v $name]
            if {abs($vd - $lock_centre) <= $lock_reach} {
                return [list $band $point]
            }
            set moved [expr {int(round($gain * ($lock_centre - $vd) / $band_hz))}]
            if {$moved == 0} {
                set moved [expr {$vd < $lock_centre ? 1 : -1}]
            }
            puts [format "lock point of band %d at %.3f V, moved by %d codes toward %.2f V" $band $vd $moved $lock_centre]
        } else {
            # frequency falls with the code
            set moved [expr {int(round(($target - [sim::value $point osc_mid_hz $name]) / -$band_hz))}]
            if {$moved == 0} {
                set moved [expr {-int($side)}]
            }
            puts "target off the ramp of band $band, moved by $moved codes"
        }
        set band [expr {$band + $moved}]
    }
    error "no band within $tries tries holds $target Hz near $lock_centre V at the loop's step"
}

proc loop::main {} {
    variable tries
    variable start_error
    variable release
    variable ndiv
    variable count_cycles
    variable ramp_hold
    variable ramp_cycles
    variable move_limit
    set corner [sim::corner]
    set vdd [dict get $corner vdd]
    set period [loop::period]
    set target [loop::target]
    set netlist $::env(SIGNOFF_NETLIST)

    # refbuf's precharge needs nothing of the oscillator, so it runs beside the logic build and the trim fit
    set precharge [loop::precharge $vdd]

    # the logic's library first, so that a failed build stops the bench before its long runs
    set library [loop::logic_library]

    set trim [vco::fit_trim]
    set guess [loop::band_guess $trim]
    puts "trim from vco::fit_trim at [sim::corner_temp [dict get $corner name]] C: $trim"
    sim::figure band_guess $guess %d

    # no ramp is read before the oscillator has settled as far as the coarse pass measured
    set ramp_hold [expr {max($ramp_hold, [vco::lead])}]
    puts [format "lock-point ramp holds %.1f ns before the ramp" [expr {$ramp_hold * 1e9}]]

    # count-run lock point at 50 steps a tank cycle
    lassign [loop::find_band $vdd $trim $guess] band point
    set data [file join $sim::dir lockpoint_$band.txt]
    set vd_count [sim::value $point vd_lock lockpoint_$band]
    set gain_count [sim::value $point osc_gain_hz_per_v lockpoint_$band]
    puts "count-run lock point from lockpoint_$band (schematic, 50 steps a tank cycle)"
    sim::figure band_lock $band %d
    sim::figure band_moved [expr {$band - $guess}] %d
    sim::figure lock_vd_count_v $vd_count %.4f
    sim::figure lock_gain_count_mhz_per_v [expr {$gain_count / 1e6}]

    # settle-run lock point from the same ramp, corrected for the trapezoidal slow-down, since the
    # settle run's oscillator is fitted and integrates exactly
    set fine [sim::python lock.py lockpoint $data $target $ramp_hold $ramp_cycles [loop::step 50]]
    if {[sim::value $fine lock_side lockpoint_$band] != 0} {
        error "the corrected reading of lockpoint_$band holds no lock point"
    }
    set vd [sim::value $fine vd_lock lockpoint_$band]
    set gain [sim::value $fine osc_gain_hz_per_v lockpoint_$band]
    puts "settle-run lock point from lockpoint_$band, corrected by f = tan(pi f' h) / (pi h) (schematic)"
    sim::figure lock_vd_settle_v $vd %.4f
    sim::figure lock_gain_settle_mhz_per_v [expr {$gain / 1e6}]

    # pump code from the gain over the tracking window and the pump's charge gain, as the model
    # bench chooses it. The PFD gives two to three times the nominal charge a unit of phase error, so
    # the run length, the comparison and the count run's charge check take the charge gain measured
    # at the chosen code.
    lassign [sim::trips] low high
    set window [sim::python lock.py gain $data $ramp_hold $ramp_cycles $low $high]
    set kvco_low [sim::value $window kvco_low_hz_per_v lockpoint_$band]
    set kvco_high [sim::value $window kvco_high_hz_per_v lockpoint_$band]
    puts [format "KVCO,diff over the trip window from lockpoint_%d: %.2f to %.2f MHz/V" $band [expr {$kvco_low / 1e6}] [expr {$kvco_high / 1e6}]]
    set pumps [dict create 3 [model::pump_run pump_3 3 $vd]]
    set ratio [expr {[dict get $pumps 3 icp] / [sim::pump_current 3]}]
    set chosen [sim::python loop_model.py code --kvco-low $kvco_low --kvco-high $kvco_high --charge-ratio $ratio]
    set code [expr {int([sim::value $chosen icp_code loop_model])}]
    if {![dict exists $pumps $code]} {
        dict set pumps $code [model::pump_run pump_$code $code $vd]
    }
    set icp [dict get $pumps $code icp]
    puts [format "charge gain %.1f uA at code 3, %.2f times its nominal current; %.1f uA at code %d (runs pump_3 and pump_%d at Vd %.3f V, schematic)" \
        [expr {[dict get $pumps 3 icp] * 1e6}] $ratio [expr {$icp * 1e6}] $code $code $vd]
    sim::figure pump_code $code %d
    sim::figure pump_charge_gain_ua [expr {$icp * 1e6}]
    set offset [expr {[loop::static_offset [dict get $pumps $code] pump_$code] * 1e-12}]
    puts "static offset from the net charge of the run pump_$code at -20, 0 and +20 ps (schematic)"
    sim::figure static_offset_ps [expr {$offset * 1e12}] %.3f

    # refbuf's coupling node at its settled level
    set coupling [loop::coupling $precharge]

    # the count run needs only the 50-step lock point, so it runs beside the settle chain
    set count [loop::whole count $vdd $trim $band $vd_count $coupling $code $library $offset]

    # run length from the model at this corner's gain
    set sized [sim::python loop_model.py runlength --kvco $gain --icp $icp --n $ndiv --netlist $netlist]
    set run_ns [sim::value $sized run_ns loop_model]
    puts "run length from model/loop_model.py runlength at the settle run's gain and code $code"
    sim::figure residual_ps [sim::value $sized residual_ps loop_model] %.3f

    # settle: the fitted oscillator's phase at release set for the start error, from a short run
    set offset_lead $loop::start_offset
    set short [expr {$release + 3.5 * $period}]
    for {set try 0} {$try < $tries} {incr try} {
        set values [loop::settle settle_start$try $vdd $vd $fine $offset_lead $short $coupling $code]
        loop::check_drift $values settle_start$try
        set first [sim::value $values start_error_ps settle_start$try]
        set offset_lead [expr {$offset_lead + ($first * 1e-12 - $start_error)}]
        if {abs($first * 1e-12 - $start_error) < 1e-12} {
            break
        }
    }
    set stop [expr {$release + $run_ns * 1e-9}]
    set settled [loop::settle settle $vdd $vd $fine $offset_lead $stop $coupling $code]
    puts "lock_error_ps, start_error_ps and run_ns from the run settle: pll_loop and bias on transistors, oscillator and divider fitted to the corrected reading of lockpoint_$band, fb through the counter's output stage, $run_ns ns from release (schematic)"
    sim::figure ref_drift_settle_ps [loop::check_drift $settled settle] %.4f
    sim::figure lock_error_ps [sim::value $settled lock_error_ps settle]
    sim::figure start_error_ps [sim::value $settled start_error_ps settle]
    sim::figure run_ns $run_ns %.0f

    # count: the whole transistor deck at its own step, with the logic driving it
    set values [loop::finish $count]
    lassign [loop::iterations count] solver iterations points
    puts "count run on $solver: $iterations newton iterations over $points time points"
    set filter [sim::python loop_model.py filter --netlist $netlist]
    set codes [list band=$band]
    foreach dac {dp1 dp2 dn1 dn2} {
        lappend codes $dac=[dict get $trim $dac]
    }
    lappend codes icp=$code n31=0
    set counted [sim::python lock.py count [file join $sim::dir count.txt] \
        --period $period --target $target --vdd $vdd \
        --offset-ps [expr {$offset * 1e12}] --charge-gain-ua [expr {$icp * 1e6}] \
        --c1 [sim::value $filter filter_c1_f loop_model] --c2 [sim::value $filter filter_c2_f loop_model] \
        --step-at [sim::value $values pause count] --codes [join $codes ,] --settle [file join $sim::dir settle.phase] --move-limit $move_limit --cycles $count_cycles]
    puts [format "count, sign, read-back and power from the run count: whole transistor deck, codes, enables from div_en on and run from the logic in d_cosim, release at %.2f ns, reference moved by %.1f ps mid-way through the first cycle, %d cycles counted from there (schematic)" \
        [expr {[sim::value $values released count] * 1e9}] [expr {[sim::value $values phase_step count] * 1e12}] $count_cycles]
    set read {}
    foreach name {band dp1 dp2 dn1 dn2 icp n31} {
        lappend read "$name [sim::value $counted ${name}_read count]"
    }
    puts "codes read from the lines after the hand-over: [join $read {, }]"
    sim::figure release_error_ps [expr {[sim::value $values release_error count] * 1e12}] %.3f
    sim::figure ref_drift_count_ps [loop::check_drift $counted count] %.4f
    foreach name {count_min count_max tank_frequency_error_ppm tank_phase_move_cycles predicted_move_cycles
                  correction_sign charge_ratio_min charge_ratio_max sign_cycles transistor_start_error_ps
                  transistor_mean_error_ps vd_change_mv start_frequency_error_mhz codes_read enables_read} {
        sim::figure $name [sim::value $counted $name count]
    }
    sim::figure power_mw [expr {-[sim::value $values supply_current count] * $vdd * 1e3}]

    # phase-step response against the model
    set compared [sim::python loop_model.py compare [file join $sim::dir settle.txt] --period $period \
        --kvco $gain --icp $icp --n $ndiv --netlist $netlist]
    puts "model_error_pct from model/loop_model.py compare on the run settle (model against schematic)"
    sim::figure model_error_pct [sim::value $compared model_error_pct loop_model]
}
