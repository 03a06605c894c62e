# oscillator bench: band edges, varactor trim and KVCO at the corner of the run

namespace eval vco {
    variable target 7.3728e9
    variable coil [file join $sim::root bench coil.spice]
    variable converter [file join $sim::root bench converter.spice]
    variable top [file join $sim::root circuits pll.spice]

    # band edges and ramps at 50 steps a cycle, read through the trapezoidal correction
    variable steps 50
    variable ramp_time 16e-9
    variable edge 20e-12

    # The prescaler, running with the counter held, pulls the tank once every six cycles, so
    # every frequency is read over whole groups of six and drift is one group against the next.
    variable period 6
    variable drift_limit 0.2e6
    variable first_hold 24e-9
    variable lead ""

    # band-edge slots: a settle, then twelve cycles at 6.5 GHz or above
    variable edge_window 2.0e-9
    variable edge_skip 0.3e-9

    # Wait at the start of every chain of band-edge codes. Released bank nodes charge through
    # their pull-ups for about 10 ns at ss_hot (hand run from code 15 to 16), and a chain start
    # can release several times as much capacitance as that run did.
    variable release_wait 15e-9

    # largest gap between a held-out band edge read and its prediction from the calibrated .ac table
    variable fit_limit 1.0

    # Bank codes of the coarse table at Vd = -0.4 V, each resonated by .ac. Two of them are read
    # by transient to calibrate the rest. The second only adds bank bits to the first, so its
    # slot waits on no pull-up, and the two bracket the target at every corner.
    variable coarse_codes {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 127}
    variable calibration_codes {32 96}
    variable sweep "lin 19 6.0e9 9.6e9"

    # trim: .ac sweep of tank_array over Vd at segment codes aimed by the square law at these
    # turn-on points, and a short run from the kick for the tank amplitude
    variable sweep_from -1.75
    variable sweep_to 1.1
    variable sweep_step 0.03
    variable sweep_aims {-1.0 -0.7 -0.4 -0.1 0.2}
    variable swing_time 6e-9

    variable fitted {}
    variable common {}
    variable fit_band ""
    variable amplitude ""
    variable coarse [dict create]
    variable edges [dict create]
    variable figures [dict create]
}

proc vco::vdd {} {
    return $::env(SIGNOFF_VDD)
}

# as %g, so that -40 and -40.0 name one temperature
proc vco::fit_temp {} {
    format %g [sim::corner_temp $::env(SIGNOFF_CORNER)]
}

proc vco::run_temp {} {
    format %g $::env(SIGNOFF_TEMP)
}

proc vco::vcm {} {
    sim::vcm [vdd]
}

proc vco::python {args} {
    sim::python vco_fit.py {*}$args
}

proc vco::table {args} {
    sim::python band_table.py {*}$args
}

proc vco::step {fastest} {
    variable steps
    expr {1.0 / ($fastest * $steps)}
}

proc vco::bits {value count} {
    set levels {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend levels [expr {($value >> $bit) & 1 ? "vdd" : "vss"}]
    }
    return $levels
}

proc vco::check_code {name code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "$name code $code is outside 0..63"
    }
}

# pll_osc with the coil and the converter load; tank on tankp tankn, control on vp vn.
# The counter is held in reset with the divider enabled, so the prescaler loads the tank
# as it does in the loop.
proc vco::instances {trim bandnets enable} {
    variable coil
    variable converter
    variable top
    foreach name {dp1 dp2 dn1 dn2} {
        check_code $name [dict get $trim $name]
    }
    set codes {}
    foreach name {dp1 dp2 dn1 dn2} {
        lappend codes {*}[bits [dict get $trim $name] 6]
    }
    set text ".include $top\n.include $coil\n.include $converter\n"
    append text "xosc tankp tankn outp outn vp vn vss fb $enable vdd vdd vss $bandnets [join $codes] ib_vco ib_cml ib_out vdd vss pll_osc\n"
    append text "cfb fb vss 10f\n"
    append text "xcoil tankp tankn coil\n"
    append text "xload outp outn vss converter\n"
    append text "cwire_outp outp vss 16f\ncwire_outn outn vss 16f\n"
    return $text
}

proc vco::tank_instances {trim band {enable vdd}} {
    if {![string is integer -strict $band] || $band < 0 || $band > 127} {
        error "bank code $band is outside 0..127"
    }
    instances $trim [bits $band 7] $enable
}

# supplies, bias with its other outputs in their receiving diodes, and the start-up kick
proc vco::fixture {} {
    set vdd [vdd]
    set text "vsupply vdd 0 $vdd\nvground vss 0 0\n"
    append text "xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias\n"
    foreach name {pump win} {
        append text "xload_$name ib_$name ib_$name vss vss sg13_lv_nmos w=4u l=2u\n"
    }
    append text "cw_vcm vcm vss 20f\n"

    # 5 fC across the tank after a clean operating point
    append text "ikick tankp tankn pulse(0 60u 0 10p 10p 80p 1)\n"
    append text ".option method=trap rshunt=1e9\n"
    return $text
}

# control lines from PWL points {time vd vcm}
proc vco::control {points} {
    set levels {}
    foreach {time vd vcm} $points {
        lappend levels $time [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]
    }
    lines $levels
}

# control lines from PWL points {time vp vn}, through 50 ohm into the filter's shunt capacitor
proc vco::lines {points} {
    set vp {}
    set vn {}
    foreach {time p n} $points {
        lappend vp [format "%.6g %.6g" $time $p]
        lappend vn [format "%.6g %.6g" $time $n]
    }
    set text "vcontrol_p vp_source 0 pwl([join $vp { }])\n"
    append text "vcontrol_n vn_source 0 pwl([join $vn { }])\n"
    foreach line {vp vn} {
        append text "r_$line ${line}_source $line 50\n"
        append text "c_$line $line vss 1p\n"
        append text "cw_$line $line vss 24f\n"
    }
    return $text
}

# bank code sources stepping at the given times, {time code} pairs
proc vco::band_sources {steps} {
    variable edge
    set vdd [vdd]
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        set previous ""
        set points {}
        foreach {time code} $steps {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            if {$previous eq ""} {
                lappend points "0 $level"
            } elseif {$level != $previous} {
                lappend points [format "%.6g %s" $time $previous] [format "%.6g %s" [expr {$time + $edge}] $level]
            }
            set previous $level
        }
        append text "vband$bit band${bit}_source 0 pwl([join $points { }])\n"
        append text "rband$bit band${bit}_source band$bit 100\n"
    }
    return $text
}

proc vco::band_nets {} {
    return "band0 band1 band2 band3 band4 band5 band6"
}

# transient with the tank's differential voltage and control columns written for NumPy
proc vco::transient {name body stop step temp columns} {
    set data [file join $sim::dir $name.txt]
    file delete $data
    append body ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]\n"
    append body ".control\nsave v(tankp) v(tankn) v(vp) v(vn)\nrun\nset numdgt=15\n"
    append body "wrdata $data v(tankp)-v(tankn) $columns\n.endc\n"
    set before $sim::cpu
    sim::run $name $body $temp
    set cpu [expr {$sim::cpu - $before}]
    puts [format "cpu of the run %s: %.0f s, %.2f s a simulated ns" $name $cpu [expr {$cpu / ($stop * 1e9)}]]
    return $data
}

proc vco::schedule_file {name rows} {
    set path [file join $sim::dir $name.schedule]
    set stream [open $path w]
    foreach row $rows {
        puts $stream [join $row " "]
    }
    close $stream
    return $path
}

proc vco::mhz {hz} {
    format %.3f [expr {$hz / 1e6}]
}

# refuses a reading whose drift is over the bound, and prints the drift it accepted
proc vco::accept {what drift} {
    variable drift_limit
    variable period
    if {abs($drift) > $drift_limit} {
        error "$what: drift [mhz $drift] MHz from one group of $period cycles to the next, over the bound of [mhz $drift_limit] MHz"
    }
    puts "  drift [mhz $drift] MHz between the last two groups of $period cycles accepted for $what"
}

# hold before the first reading of a transient: the settling that the coarse pass measured
proc vco::lead {} {
    variable lead
    variable first_hold
    expr {$lead eq "" ? $first_hold : $lead}
}

# .ac resonance across the tank for each bank code at each Vd; returns the file of vd code f.
# Every operating point needs gmin stepping on this deck, so the plain Newton pass is skipped.
proc vco::resonances {name temp trim vds codes} {
    variable sweep
    set vdd [vdd]
    set vcm [vcm]
    set body [fixture]
    append body "iac tankp tankn dc 0 ac 1\n"
    append body "vcontrol_p vp_source 0 dc $vcm\nvcontrol_n vn_source 0 dc $vcm\n"
    foreach line {vp vn} {
        append body "r_$line ${line}_source $line 50\nc_$line $line vss 1p\ncw_$line $line vss 24f\n"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        append body "vband$bit band${bit}_source 0 dc 0\nrband$bit band${bit}_source band$bit 100\n"
    }
    append body [instances $trim [band_nets] vdd]
    append body ".option noopiter\n"

    set data [file join $sim::dir $name.txt]
    file delete $data
    append body ".control\nset appendwrite\nset wr_singlescale\nset numdgt=12\n"
    foreach vd $vds {
        append body [format "alter vcontrol_p dc = %.6g\nalter vcontrol_n dc = %.6g\n" \
            [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]]
        foreach code $codes {
            for {set bit 0} {$bit < 7} {incr bit} {
                append body "alter vband$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append body "ac $sweep\n"
            append body "let vd = 0 * real(frequency) + $vd\nlet code = 0 * real(frequency) + $code\n"
            append body "wrdata $data vd code real(v(tankp) - v(tankn)) imag(v(tankp) - v(tankn))\n"
        }
    }
    append body ".endc\n"
    set before $sim::cpu
    sim::run $name $body $temp
    set path [file join $sim::dir $name.table]
    set values [table resonance $data --out $path]
    set count [sim::value $values sweeps $name]
    if {$count != [llength $vds] * [llength $codes]} {
        error "the run $name resonated $count sweeps of [expr {[llength $vds] * [llength $codes]}]"
    }
    puts [format "cpu of the run %s: %.0f s for %d .ac sweeps" $name [expr {$sim::cpu - $before}] $count]
    return $path
}

# First look at the bank at Vd = -0.4 V: .ac resonances of the coarse codes, calibrated on the
# calibration codes read by transient after a long hold that measures the settling time
proc vco::coarse_pass {temp trim} {
    variable coarse
    variable coarse_codes
    variable calibration_codes
    variable first_hold
    variable edge_window
    variable edge_skip
    variable period
    variable drift_limit
    variable lead
    if {[dict exists $coarse $temp]} {
        return [dict get $coarse $temp]
    }

    set tag [string map {- m} $temp]
    set resonances [resonances resonance_$tag $temp $trim {-0.4} $coarse_codes]
    set stream [open $resonances]
    set fastest 0.0
    foreach line [split [string trim [read $stream]] \n] {
        lassign $line vd code freq
        if {[lsearch -integer $calibration_codes $code] >= 0} {
            set fastest [expr {max($fastest, $freq)}]
        }
    }
    close $stream

    set name coarse_$tag
    set step [step [expr {1.02 * $fastest}]]
    foreach scale {1 2} {
        # the first code is read at the end of the hold
        set steps [list 0.0 [lindex $calibration_codes 0]]
        set rows [list [list [lindex $calibration_codes 0] -0.4 [expr {$first_hold - $edge_window}] $first_hold]]
        set time $first_hold
        set previous [lindex $calibration_codes 0]
        foreach code [lrange $calibration_codes 1 end] {
            set start [expr {$time + [settle_after $previous $code $scale]}]
            set stop [expr {$start + $edge_window}]
            lappend steps $time $code
            lappend rows [list $code -0.4 $start $stop]
            set time $stop
            set previous $code
        }
        set body [fixture]
        append body [control [list 0 -0.4 [vcm]]]
        append body [band_sources $steps]
        append body [instances $trim [band_nets] vdd]
        set data [transient $name $body $time $step $temp "v(vp)-v(vn)"]
        set values [python coarse $data [schedule_file $name $rows] --step $step \
            --period $period --drift-limit $drift_limit]

        set settled [sim::value $values settled_s $name]
        puts [format "settling at %s C: drift under %s MHz from one group of %d cycles to the next from %.1f ns after the kick (schematic, run %s)" \
            $temp [mhz $drift_limit] $period [expr {$settled * 1e9}] $name]
        if {$lead eq ""} {
            set lead [expr {max(4e-9, $settled + 2e-9)}]
            puts [format "every later transient holds %.1f ns before its first reading" [expr {$lead * 1e9}]]
        }
        set readings [dict create]
        set refused [catch {
            foreach code $calibration_codes {
                accept "the calibration reading of code $code" [sim::value $values drift_$code $name]
                dict set readings $code [sim::value $values f_$code $name]
            }
        } refusal]
        if {!$refused} {
            break
        }
        puts "$refusal; the calibration runs again with every wait after a step doubled"
    }
    if {$refused} {
        error $refusal
    }
    puts [format "start-up %.2f ns from the kick, amplitude %.3f V a side" \
        [expr {[sim::value $values startup_s $name] * 1e9}] [sim::value $values amplitude_v $name]]

    set path [file join $sim::dir $name.table]
    set pairs {}
    dict for {code freq} $readings {
        lappend pairs $code:$freq
    }
    set calibration [table calibrate $resonances --vd -0.4 --reading [join $pairs ,] --out $path]
    puts "bank at $temp C at Vd -0.4 V from .ac (run resonance_$tag), calibrated on codes $calibration_codes (run $name, schematic):"
    dict for {code freq} $readings {
        puts [format "  code %3d read %.4f GHz, %+.2f MHz from its .ac resonance" $code [expr {$freq / 1e9}] \
            [expr {[sim::value $calibration ac_shift_${code}_hz $name] / 1e6}]]
    }
    set result [dict create]
    set stream [open $path]
    foreach line [split [string trim [read $stream]] \n] {
        lassign $line code freq
        dict set result $code $freq
    }
    close $stream
    foreach code $coarse_codes {
        if {![dict exists $result $code]} {
            error "the calibrated table of the run $name lacks code $code"
        }
        if {$code % 16 == 0 || $code == 127} {
            puts [format "  code %3d  %.4f GHz" $code [expr {[dict get $result $code] / 1e9}]]
        }
    }

    set points {}
    dict for {code freq} $result {
        lappend points $code:$freq
    }
    set capacitance [python capacitance [join $points ,]]
    puts [format "tank capacitance per side at bank code 0 %.0f fF, bank step %.2f fF a code (estimate from the 1.2 nH coil)" \
        [sim::value $capacitance base_ff] [sim::value $capacitance unit_ff]]
    dict set coarse $temp $result
    return $result
}

# bank code at which the coarse pass meets a frequency, by 1/f^2 interpolation
proc vco::code_at {table freq} {
    set codes [lsort -integer [dict keys $table]]
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [expr {1.0 / pow([dict get $table $low], 2)}]
        set b [expr {1.0 / pow([dict get $table $high], 2)}]
        set x [expr {1.0 / pow($freq, 2)}]
        if {($x - $a) * ($x - $b) <= 0 && $a != $b} {
            return [expr {$low + ($high - $low) * ($x - $a) / ($b - $a)}]
        }
    }
    error [format "the bank does not reach %.4f GHz" [expr {$freq / 1e9}]]
}

# as code_at, but the end of the bank where it stops short of the frequency
proc vco::code_near {table freq} {
    if {[catch {code_at $table $freq} code]} {
        set codes [lsort -integer [dict keys $table]]
        set ends [list [lindex $codes 0] [lindex $codes end]]
        set code [lindex $ends [expr {abs([dict get $table [lindex $ends 0]] - $freq) > abs([dict get $table [lindex $ends 1]] - $freq)}]]
    }
    return $code
}

proc vco::ideal_code {kind vd} {
    set values [python code --kind $kind --target $vd --vdd [vdd] \
        --process $::env(SIGNOFF_PROCESS) --temp [fit_temp]]
    sim::value $values code
}

# trim from the square-law picture, pair turn-on points at -0.6 and -0.2 V
proc vco::nominal_trim {} {
    dict create dp1 [ideal_code n -0.6] dn1 [ideal_code p -0.6] \
        dp2 [ideal_code n -0.2] dn2 [ideal_code p -0.2]
}

# slow Vd ramp at a fixed band and trim after the settling hold, with the lines' common mode cm from
# vcm; returns the data file
proc vco::ramp {name trim band from to temp {cm 0}} {
    variable ramp_time
    set hold [lead]
    set stop [expr {$hold + $ramp_time}]
    set level [expr {[vcm] + $cm}]
    set body [fixture]
    append body [control [list 0 $from $level $hold $from $level $stop $to $level]]
    append body [tank_instances $trim $band]
    transient $name $body $stop [step 8.5e9] $temp "v(vp)-v(vn)"
}

# tank_array alone at every Vd of the sweep, driven across the tank at the target frequency,
# with one instance for each segment and code of the layout and the other segments parked
proc vco::segment_sweep {name band layout temp} {
    variable target
    variable sweep_from
    variable sweep_to
    variable sweep_step
    set vdd [vdd]
    set vcm [vcm]
    set data [file join $sim::dir $name.txt]
    file delete $data
    set text "vsupply vdd 0 $vdd\nvground vss 0 0\n"
    append text "vcontrol_p vp 0 $vcm\nvcontrol_n vn 0 $vcm\n"
    append text "vreference_p reference_p 0 dc 0 ac 0.5\nvreference_n reference_n 0 dc 0 ac 0.5 180\n"
    append text "creference reference_p reference_n 10f\n"

    # the r-2r ladder's output is code/64 of vdd, so each level is a source
    set dacs {n1 dp1 n2 dp2 p1 dn1 p2 dn2}
    set bank [bits $band 7]
    set columns [list i(vreference_p)]
    set index 0
    foreach {segment code} $layout {
        set codes {dp1 63 dp2 63 dn1 0 dn2 0}
        if {$segment ne "parked"} {
            check_code $segment $code
            dict set codes [dict get $dacs $segment] $code
        }
        append text "vdrive_p$index tp$index 0 dc [expr {$vdd / 2}] ac 0.5\n"
        append text "vdrive_n$index tn$index 0 dc [expr {$vdd / 2}] ac 0.5 180\n"
        dict for {line level} $codes {
            append text "v${line}_$index ${line}_$index 0 [format %.6g [expr {$level * $vdd / 64.0}]]\n"
        }
        append text "xtank$index tp$index tn$index [join $bank] vp vn dp1_$index dp2_$index dn1_$index dn2_$index vdd vss tank_array\n"
        set pair [expr {$segment eq "parked" ? 1 : [string index $segment 1]}]
        lappend columns i(vdrive_p$index) v(xtank$index.sn${pair}a) v(xtank$index.sp${pair}a)
        incr index
    }

    append text ".control\nset wr_singlescale\n"
    set count [expr {int(round(($sweep_to - $sweep_from) / $sweep_step))}]
    for {set point 0} {$point <= $count} {incr point} {
        set vd [expr {$sweep_from + $point * $sweep_step}]
        append text [format "alter @vcontrol_p\[dc\] = %.6f\nalter @vcontrol_n\[dc\] = %.6f\n" \
            [expr {$vcm + $vd / 2}] [expr {$vcm - $vd / 2}]]
        append text "ac lin 1 $target $target\nlet vd = [format %.4f $vd]\n"
        append text "wrdata $data vd [join $columns]\nset appendwrite\ndestroy all\n"
    }
    append text ".endc\n"
    set before $sim::cpu
    sim::run $name $text $temp
    puts [format "cpu of the run %s: %.0f s, %d instances at %d points" $name [expr {$sim::cpu - $before}] \
        $index [expr {$count + 1}]]
    return $data
}

# tank amplitude a side that the trim measured at its fit band
proc vco::tank_amplitude {} {
    variable amplitude
    if {$amplitude eq ""} {
        error "no tank amplitude measured: the trim has not been fitted in this run"
    }
    return $amplitude
}

# tank amplitude a side at one band and trim, after a short run from the kick
proc vco::swing {name trim band temp} {
    variable swing_time
    set body [fixture]
    append body [control [list 0 -0.4 [vcm]]]
    append body [tank_instances $trim $band]
    set data [transient $name $body $swing_time [step 8.5e9] $temp ""]
    set values [sim::python segments.py swing $data --start [expr {$swing_time - 2e-9}] --stop $swing_time]
    sim::value $values swing_v $name
}

# The trim at the corner's own temperature from the segments' capacitance against Vd, averaged
# over the switch nodes' swing. The sweep codes are square-law aims across the control range and
# beyond, so the turn-on lines are read on both sides of every code the trim can need.
proc vco::fit_trim {} {
    variable fitted
    variable common
    variable fit_band
    variable target
    variable sweep_aims
    if {$fitted ne ""} {
        return $fitted
    }
    set temp [fit_temp]
    set first [nominal_trim]
    set band [expr {round([code_at [coarse_pass $temp $first] $target])}]
    set fit_band $band
    puts "trim fitted at $temp C on bank code $band"
    set after_coarse $sim::cpu

    variable amplitude
    set amplitude [swing trim_swing $first $band $temp]
    puts [format "tank amplitude %.3f V a side at Vd -0.4 V with trim %s (schematic, run trim_swing)" $amplitude $first]

    # Pair 2 takes the sweep of pair 1. A mismatch draw in the sweep deck would not be the
    # oscillator's own, so sweeping both pairs would tell nothing more.
    set layout {parked {}}
    foreach kind {n p} {
        set codes {}
        foreach vd $sweep_aims {
            lappend codes [ideal_code $kind $vd]
        }
        foreach code [lsort -integer -unique $codes] {
            lappend layout ${kind}1 $code
        }
    }
    set data [segment_sweep trim_sweep $band $layout $temp]
    set items {}
    foreach {segment code} $layout {
        lappend items [expr {$segment eq "parked" ? "parked" : "$segment=$code"}]
    }
    set values [sim::python segments.py trim $data --layout [join $items ,] --frequency $target \
        --swing $amplitude]
    foreach {segment code} $layout {
        if {$segment eq "parked"} {
            continue
        }
        if {[dict exists $values outside_${segment}_$code]} {
            puts "  segment $segment at code $code: turn-on outside the sweep, left out"
        } else {
            puts [format "  segment %s at code %d turns on at %+.3f V, its switch nodes swinging %.3f V" $segment $code \
                [sim::value $values centre_${segment}_$code trim_sweep] [sim::value $values node_swing_${segment}_$code trim_sweep]]
        }
    }
    foreach name {n1 p1 n2 p2} {
        puts [format "segment %s: turn-on %+.1f mV a code (line misfit %.1f mV), width %.3f V, step %.2f fF (%.2f MHz), reach %+.3f to %+.3f V" $name \
            [expr {1e3 * [sim::value $values ${name}_volts_per_code]}] \
            [expr {1e3 * [sim::value $values ${name}_misfit]}] [sim::value $values ${name}_width] \
            [sim::value $values ${name}_step_ff] [expr {[sim::value $values ${name}_step_hz] / 1e6}] \
            [sim::value $values ${name}_reach_low] [sim::value $values ${name}_reach_high]]
    }
    set fitted [dict create dp1 [sim::value $values n1] dp2 [sim::value $values n2] \
        dn1 [sim::value $values p1] dn2 [sim::value $values p2]]
    set common [dict create dp1 [sim::value $values common_n1] dp2 [sim::value $values common_n2] \
        dn1 [sim::value $values common_p1] dn2 [sim::value $values common_p2]]
    puts [format "trim %s: pair turn-on points %.3f and %.3f V, predicted deviation %.1f %%" \
        $fitted [sim::value $values turn_on_1] [sim::value $values turn_on_2] \
        [sim::value $values predicted_dev_pct]]
    puts [format "trim CPU: %.0f s of ngspice after the coarse pass" [expr {$sim::cpu - $after_coarse}]]
    return $fitted
}

# wait after a bank step: bits switched off charge through weak pull-ups, and a large change
# of capacitance moves the amplitude and with it the core's self-bias
proc vco::settle_after {previous code scale} {
    variable edge_skip
    set released [expr {$previous & ~$code}]
    set moved [expr {abs($code - $previous)}]
    expr {$scale * min(12e-9, $edge_skip + 6e-9 * ($released + $moved) / 64.0)}
}

# band-edge schedule over the chains: {steps rows points stop releases}
proc vco::edge_schedule {chains extra vds} {
    variable edge_window
    variable edge_skip
    variable edge
    variable release_wait
    set vcm [vcm]
    set steps {}
    set rows {}
    set points {}
    set time 0.0
    set vd -0.8
    set previous ""
    set releases 0
    foreach chain $chains {
        foreach code $chain {
            lappend steps $time $code
            if {$previous eq ""} {
                set settle [lead]
            } elseif {$code == [lindex $chain 0]} {
                set settle $release_wait
                incr releases
            } else {
                set settle [settle_after $previous $code 1]
            }
            set reads [list $vd [expr {$vd == -0.8 ? 0.0 : -0.8}]]
            if {[lsearch -integer $extra $code] >= 0} {
                lappend reads {*}$vds
            }
            foreach level $reads {
                set start [expr {$time + $settle}]
                set stop [expr {$start + $edge_window}]
                lappend rows [list $code $level $start $stop]
                lappend points $time $level $vcm [expr {$stop - $edge}] $level $vcm
                set time $stop
                set settle $edge_skip
            }
            set vd [lindex $reads 1]
            set previous $code
        }
    }
    list $steps $rows $points $time $releases
}

# Band edges at Vd = -0.8 and 0 V for every code whose band may touch 7.2 to 7.8 GHz, from .ac
# resonances at Vd = -0.4 V calibrated at each end by transient readings near both ends of the
# range. The codes next to the target and the codes in extra are read too and kept out of the
# calibration, and the run stops if the prediction misses them by more than fit_limit.
proc vco::band_edges {trim {extra {}} {vds {}}} {
    variable edges
    variable figures
    variable period
    variable drift_limit
    variable release_wait
    variable target
    variable fit_limit
    set temp [run_temp]
    if {[dict exists $edges [list $trim $temp]]} {
        return [dict get $edges [list $trim $temp]]
    }
    set table [coarse_pass $temp $trim]
    set ends [list [code_near $table 7.2e9] [code_near $table 7.8e9]]
    set first [expr {max(0, int(floor([tcl::mathfunc::min {*}$ends])) - 2)}]
    set last [expr {min(127, int(ceil([tcl::mathfunc::max {*}$ends])) + 2)}]

    set tag [string map {- m} $temp]
    set name edges_$tag
    set guess [expr {round([code_near $table $target])}]
    set held [lsort -integer -unique [concat [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] $extra]]
    foreach code $held {
        if {$code < $first || $code > $last} {
            error "code $code, read to check the calibrated table, is outside the codes $first to $last"
        }
    }
    set codes {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend codes $code
    }
    # the bank's shape is the same at every Vd, so one sweep a code serves both ends
    set resonances [resonances edges_resonance_$tag $temp $trim {-0.4} $codes]

    set chain_file [file join $sim::dir $name.chains]
    set plan [table chains --first $first --last $last --held-out [join $held ,] --out $chain_file]
    set stream [open $chain_file]
    set chains [lsearch -all -inline -not [split [string trim [read $stream]] \n] {}]
    close $stream

    # step from the fastest code read, whose .ac resonance lies above its reading
    set stream [open $resonances]
    set fastest 0.0
    foreach line [split [string trim [read $stream]] \n] {
        lassign $line vd code freq
        if {[lsearch -integer [concat {*}$chains] $code] >= 0} {
            set fastest [expr {max($fastest, $freq)}]
        }
    }
    close $stream
    set step [step [expr {1.02 * $fastest}]]

    lassign [edge_schedule $chains $extra $vds] steps rows points stop releases
    puts [format "band edges of codes %d to %d from .ac (run %s) calibrated on %d codes, with %s held out, in %d chains (%s), %d release waits of %.1f ns, %.1f ns of transient" \
        $first $last edges_resonance_$tag [sim::value $plan fitted_codes plan] $held [llength $chains] [join $chains {; }] \
        $releases [expr {$release_wait * 1e9}] [expr {$stop * 1e9}]]
    set body [fixture]
    append body [control $points]
    append body [band_sources $steps]
    append body [instances $trim [band_nets] vdd]
    set data [transient $name $body $stop $step $temp "v(vp)-v(vn)"]
    set values [python edges $data [schedule_file $name $rows] --step $step --period $period \
        --release-wait $release_wait --drift-limit $drift_limit]

    # settling after each chain start, read from the run itself
    set slowest ""
    foreach chain [lrange $chains 1 end] {
        set code [lindex $chain 0]
        if {[dict exists $values release_open_$code]} {
            puts "  code $code: drift still over [mhz $drift_limit] MHz a group at the end of its first slot"
        } else {
            set settled [sim::value $values release_settled_$code $name]
            if {$slowest eq "" || $settled > [lindex $slowest 1]} {
                set slowest [list $code $settled]
            }
        }
    }
    if {$slowest ne ""} {
        puts [format "slowest settling after a chain start: %.1f ns, at code %d (schematic, run %s)" \
            [expr {[lindex $slowest 1] * 1e9}] [lindex $slowest 0] $name]
    }

    # every refusal is printed before the run stops
    set refusals {}
    foreach chain $chains {
        foreach code $chain {
            foreach {edge label} {low -0.8 high 0} {
                if {[catch {accept "the band edge of code $code at Vd $label V" \
                        [sim::value $values drift_${edge}_$code $name]} refusal]} {
                    puts "  $refusal"
                    lappend refusals $refusal
                }
            }
        }
    }
    if {[llength $refusals]} {
        error "[llength $refusals] band-edge readings refused, the first: [lindex $refusals 0]"
    }

    set read [file join $sim::dir $name.read]
    set stream [open $read w]
    puts "band edges read (code, GHz at Vd -0.8 V and at 0 V, schematic, run $name):"
    foreach code [lsort -integer [concat {*}$chains]] {
        set low [sim::value $values low_$code $name]
        set high [sim::value $values high_$code $name]
        puts $stream "$code $low $high"
        puts [format "  %3d  %.4f  %.4f%s" $code [expr {$low / 1e9}] [expr {$high / 1e9}] \
            [expr {[lsearch -integer $held $code] >= 0 ? "  held out" : ""}]]
    }
    close $stream

    # the held-out gap refuses a prediction over fit_limit
    set path [file join $sim::dir $name.table]
    if {[catch {table edges $read --table $resonances --ac-vd -0.4 --first $first --last $last \
            --held-out [join $held ,] --out $path --limit $fit_limit} fit]} {
        error "band edges from the calibrated .ac table refused: [string trim $fit]"
    }
    sim::figure edge_fit_rms_mhz [sim::value $fit edge_fit_rms_mhz $name]
    sim::figure edge_fit_error_mhz [sim::value $fit edge_fit_error_mhz $name]
    set result {}
    set stream [open $path]
    foreach line [split [string trim [read $stream]] \n] {
        lappend result $line
    }
    close $stream

    set readings [dict create]
    foreach code $extra {
        foreach level $vds {
            set label vd_${code}_[string map {+ p - m} [format %+d [expr {round($level * 1000)}]]]
            accept "the reading of code $code at Vd $level V" [sim::value $values drift_$label $name]
            dict set readings $code $level [sim::value $values f_$label $name]
        }
    }
    dict set figures table $path
    dict set figures readings $readings
    dict set figures run $name
    set measured [python figures $path]
    foreach key {cover_low_ghz cover_high_ghz overlap_pct step_max_mhz} {
        dict set figures $key [sim::value $measured $key $name]
    }
    dict set edges [list $trim $temp] $result
    return $result
}

# bank code whose fine span holds the target nearest Vd = -0.4 V, by straight-line interpolation
proc vco::band_for {target trim} {
    set best ""
    foreach row [band_edges $trim] {
        lassign $row code low high
        if {$low <= $target && $target <= $high} {
            set vd [expr {-0.8 + 0.8 * ($target - $low) / ($high - $low)}]
            if {$best eq "" || abs($vd + 0.4) < $distance} {
                set best $code
                set distance [expr {abs($vd + 0.4)}]
            }
        }
    }
    if {$best eq ""} {
        error [format "no band holds %.4f GHz" [expr {$target / 1e9}]]
    }
    return $best
}

# bank code for a frequency from the coarse pass alone, for a bench that refines it itself
proc vco::band_guess {target trim} {
    expr {round([code_near [coarse_pass [run_temp] $trim] $target])}
}

# a gain the measurement refuses (one of zero or below, say) is logged and returns nothing
proc vco::kvco_ramp {name trim band} {
    variable period
    for {set try 0} {$try < 2} {incr try} {
        set data [ramp $name $trim $band -0.8 0.0 [run_temp]]
        set hold [lead]
        if {[catch {python kvco $data --hold $hold --period $period \
                --start [expr {$hold + 0.3e-9}] --cycles $period} values]} {
            set lines [lsearch -all -inline -not [split [string trim $values] \n] "child process exited abnormally"]
            puts "KVCO of the run $name not measured: [lindex $lines end]"
            return ""
        }
        if {![catch {accept "the ramp of the run $name" [sim::value $values drift_hz $name]} refusal]} {
            return $values
        }
        puts "$refusal; run again with a longer hold"
        lengthen
    }
    error $refusal
}

# a longer hold for every later transient, after a reading was refused
proc vco::lengthen {} {
    variable lead
    set lead [expr {1.5 * [lead]}]
    puts [format "every later transient holds %.1f ns before its first reading" [expr {$lead * 1e9}]]
}

# A temperature end at the corner's own temperature sees the corner's environment, and only its
# folder (ff_cold_temp_-40, say) tells it apart. A folder that does not tell gets the corner run,
# whose figures include the end's.
proc vco::temperature_end {folder} {
    regexp {_temp_-?[0-9.]+(_|$)} [file tail [file normalize $folder]]
}

# corner runs read band edges and gains, temperature ends the gains with the corner's trim
# held, and mismatch samples the band edges alone
proc vco::main {} {
    variable target
    variable figures
    variable fit_band
    set corner [sim::corner]
    set start $sim::cpu
    set kind corner
    if {[dict get $corner seed] ne ""} {
        set kind sample
    } elseif {[run_temp] != [fit_temp] || [temperature_end $sim::dir]} {
        set kind end
    }
    puts "vco bench at [dict get $corner name], [run_temp] C, vdd [vdd] V, schematic ([dict get {corner "corner run" end "temperature end" sample "mismatch sample"} $kind])"

    if {[info exists ::env(SIGNOFF_BAND)] && $::env(SIGNOFF_BAND) ne ""} {
        set band [expr {int($::env(SIGNOFF_BAND))}]
        puts "band $band from SIGNOFF_BAND; band edges not measured"
        gains [fit_trim] $band ""
        cpu $start
        return
    }

    switch -- $kind {
        sample {
            set trim [nominal_trim]
            puts "trim $trim from the square-law picture, not fitted in a mismatch sample"
            set guess [band_guess $target $trim]
            if {[catch {
                edges $trim [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]
                window_from_edges $trim
            } refusal]} {
                puts "band edges not measured: $refusal"
            }
        }
        end {
            set trim [fit_trim]
            puts "band $fit_band and trim held from [fit_temp] C; band edges not measured at a temperature end"
            gains $trim $fit_band "" 0
        }
        corner {
            # gains first, so that a refused band edge leaves the KVCO rows measured
            set trim [fit_trim]
            puts "band for N 30 from the coarse pass is code $fit_band"
            set span [gains $trim $fit_band ""]
            if {[catch {edges $trim {}} refusal]} {
                puts "band edges not measured: $refusal"
            } elseif {$span ne ""} {
                sim::figure window_step_ratio [expr {$span / ([dict get $figures step_max_mhz] * 1e6)}]
            }
        }
    }
    cpu $start
}

proc vco::cpu {start} {
    puts [format "vco bench CPU: %.0f s of ngspice" [expr {$sim::cpu - $start}]]
}

proc vco::edges {trim extra} {
    variable figures
    set rows [band_edges $trim $extra [sim::trips]]
    puts "band edges at [run_temp] C from the calibrated .ac table (code, GHz at Vd -0.8 V and at 0 V, schematic, run [dict get $figures run]):"
    foreach row $rows {
        lassign $row code low high
        puts [format "  %3d  %.4f  %.4f" $code [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    foreach key {cover_low_ghz cover_high_ghz overlap_pct step_max_mhz} {
        sim::figure $key [dict get $figures $key]
    }
}

# window-to-step ratio at the band that holds the target, from readings at the trip points
proc vco::window_from_edges {trim} {
    variable figures
    variable target
    set band [band_for $target $trim]
    set readings [dict get $figures readings]
    if {![dict exists $readings $band]} {
        error "band $band holds the target but was not read at the trip points (read: [dict keys $readings])"
    }
    lassign [sim::trips] low high
    set span [expr {[dict get $readings $band $high] - [dict get $readings $band $low]}]
    set ratio [python figures [dict get $figures table] --span $span]
    puts "trip window at band $band spans [mhz $span] MHz (run [dict get $figures run])"
    sim::figure window_step_ratio [sim::value $ratio window_step_ratio [dict get $figures run]]
}

# Control path of the run kvco_cm, {time vd vcm} points: a hold at vcm - 0.15 V, the common
# mode ramped to vcm + 0.15 V at Vd = -0.4 V at the rate of the KVCO,CM row, then Vd ramped
# from -0.5 to -0.3 V at vcm + 0.1 V and at vcm - 0.1 V at the rate of the trimmed ramp.
proc vco::shift_path {hold vcm} {
    set times [shift_times $hold]
    list 0 -0.4 [expr {$vcm - 0.15}] $hold -0.4 [expr {$vcm - 0.15}] \
        [dict get $times cm_end] -0.4 [expr {$vcm + 0.15}] \
        [dict get $times up_start] -0.5 [expr {$vcm + 0.1}] [dict get $times up_stop] -0.3 [expr {$vcm + 0.1}] \
        [dict get $times down_start] -0.5 [expr {$vcm - 0.1}] [dict get $times down_stop] -0.3 [expr {$vcm - 0.1}]
}

# times along shift_path; cm_low and cm_high bound the KVCO,CM row's vcm - 0.1 to vcm + 0.1 V
proc vco::shift_times {hold} {
    variable ramp_time
    set cm_rate [expr {0.2 / (0.4 * $ramp_time)}]
    set vd_rate [expr {0.8 / $ramp_time}]
    set cm_end [expr {$hold + 0.3 / $cm_rate}]
    set up_start [expr {$cm_end + 1.5e-9}]
    set up_stop [expr {$up_start + 0.2 / $vd_rate}]
    set down_start [expr {$up_stop + 3e-9}]
    dict create cm_low [expr {$hold + 0.05 / $cm_rate}] cm_high [expr {$hold + 0.25 / $cm_rate}] \
        cm_minus_high [expr {$hold + 0.1 / $cm_rate}] cm_plus_low [expr {$hold + 0.2 / $cm_rate}] cm_end $cm_end \
        up_start $up_start up_stop $up_stop down_start $down_start down_stop [expr {$down_start + 0.2 / $vd_rate}] \
        trimmed_low [expr {$hold + 0.3 / $vd_rate}] trimmed_high [expr {$hold + 0.5 / $vd_rate}]
}

# rows of a wrdata file up to a time, with the tank and one control column (1 for Vd, 2 for
# the common mode), for the readings of one stretch of a run
proc vco::slice {data name stop column} {
    set path [file join $sim::dir $name.txt]
    set input [open $data]
    set output [open $path w]
    while {[gets $input line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] > $stop} {
            break
        }
        puts $output [join [list {*}[lrange $fields 0 1] {*}[lrange $fields [expr {2 * $column}] [expr {2 * $column + 1}]]] " "]
    }
    close $input
    close $output
    return $path
}

# KVCO,diff over Vd -0.5 to -0.3 V and KVCO,CM about vcm - 0.1, vcm and vcm + 0.1 V, printed
# for the reader and never judged. Each stretch is read from 0.3 ns after it starts, as the
# rows are, and the run at vcm is the trimmed ramp over the same Vd.
proc vco::shifted_gains {data hold times trimmed row_cm} {
    variable period
    set skip 0.3e-9
    set readings {
        cm_minus cm cm_start cm_minus_high 2
        cm_plus cm cm_plus_low cm_end 2
        diff_plus kvco up_start up_stop 1
        diff_minus kvco down_start down_stop 1
    }
    dict set times cm_start $hold
    foreach {name command from to column} $readings {
        set part [slice $data kvco_cm_$name [dict get $times $to] $column]
        set values [python $command $part --hold $hold --period $period \
            --start [expr {[dict get $times $from] + $skip}] --cycles $period]
        set gain($name) [expr {[sim::value $values [expr {$command eq "cm" ? "kvco_cm" : "kvco_mean"}] kvco_cm] / 1e6}]
    }
    set centre [python kvco [slice $trimmed kvco_trimmed_centre [dict get $times trimmed_high] 1] --hold $hold \
        --period $period --start [expr {[dict get $times trimmed_low] + $skip}] --cycles $period]
    set gain(diff_centre) [expr {[sim::value $centre kvco_mean kvco_trimmed] / 1e6}]
    set gain(cm_centre) [expr {$row_cm / 1e6}]
    puts "KVCO at three common modes (MHz/V; diff over Vd -0.5 to -0.3 V, CM over 0.1 V about vcm - 0.1 and"
    puts "vcm + 0.1 V at Vd -0.4 V and over the row's 0.2 V about vcm; runs kvco_cm and kvco_trimmed, schematic):"
    foreach {label diff common} {"vcm - 0.1 V" diff_minus cm_minus "vcm" diff_centre cm_centre "vcm + 0.1 V" diff_plus cm_plus} {
        puts [format "  %-12s KVCO,diff %6.2f  KVCO,CM %6.2f" $label $gain($diff) $gain($common)]
    }
}

# KVCO,diff, KVCO,CM, the peak ratio and the trip window at one band with the trim held;
# returns the window's span in Hz, or nothing where KVCO was not measured. Without stretch
# the KVCO,CM and peak-ratio runs are left out, as at a temperature end.
proc vco::gains {trim band step_max {stretch 1}} {
    variable ramp_time
    variable period
    set trimmed [kvco_ramp kvco_trimmed $trim $band]
    if {$trimmed eq ""} {
        return ""
    }
    set mean [sim::value $trimmed kvco_mean kvco_trimmed]
    puts "KVCO figures at band $band from the run kvco_trimmed (schematic)"
    sim::figure kvco_mhz_per_v [expr {$mean / 1e6}]
    sim::figure kvco_dev_pct [sim::value $trimmed kvco_dev_pct kvco_trimmed]
    sim::figure centre_ghz [expr {[sim::value $trimmed f_centre kvco_trimmed] / 1e9}] %.6f
    set lowest [sim::value $trimmed window_min_hz_per_v kvco_trimmed]
    if {$lowest > 0} {
        sim::figure window_kvco_ratio [sim::value $trimmed window_kvco_ratio kvco_trimmed]
    } else {
        puts "KVCO,diff is not above zero over the trip window: lowest [mhz $lowest] MHz/V (run kvco_trimmed)"
    }
    set span [sim::value $trimmed window_span_hz kvco_trimmed]
    puts "trip window spans [mhz $span] MHz at band $band"
    if {$step_max ne ""} {
        sim::figure window_step_ratio [expr {$span / ($step_max * 1e6)}]
    }
    if {!$stretch} {
        puts "KVCO,CM and the peak ratio are judged at the corners only; not run here"
        return $span
    }

    # common-mode gain at Vd = -0.4 V, then KVCO,diff at vcm + 0.1 and vcm - 0.1 V
    set vcm [vcm]
    set hold [lead]
    set path [shift_path $hold $vcm]
    set stop [lindex $path end-2]
    set body [fixture]
    append body [control $path]
    append body [tank_instances $trim $band]
    set data [transient kvco_cm $body $stop [step 8.5e9] [run_temp] "v(vp)-v(vn) (v(vp)+v(vn))/2"]
    set times [shift_times $hold]
    set cm [python cm [slice $data kvco_cm_row [dict get $times cm_high] 2] --hold $hold --period $period \
        --start [dict get $times cm_low] --cycles $period --diff $mean]
    accept "the ramp of the run kvco_cm" [sim::value $cm drift_hz kvco_cm]
    sim::figure kvco_cm_pct [sim::value $cm kvco_cm_pct kvco_cm]
    if {[catch {shifted_gains $data $hold $times [file join $sim::dir kvco_trimmed.txt] \
            [sim::value $cm kvco_cm kvco_cm]} refusal]} {
        puts "KVCO at vcm - 0.1 and vcm + 0.1 V not measured: $refusal"
    }

    # all four segments at one turn-on point
    variable common
    set single [kvco_ramp kvco_common $common $band]
    if {$single eq ""} {
        return $span
    }
    set peak [python peak [file join $sim::dir kvco_trimmed.txt] [file join $sim::dir kvco_common.txt] \
        --start [expr {$hold + 0.3e-9}] --cycles $period]
    sim::figure kvco_peak_ratio [sim::value $peak kvco_peak_ratio kvco_common]
    puts [format "one common turn-on (%s): peak %.1f MHz/V; trimmed peak %.1f MHz/V" $common \
        [expr {[sim::value $single kvco_peak kvco_common] / 1e6}] [expr {[sim::value $trimmed kvco_peak kvco_trimmed] / 1e6}]]
    return $span
}
