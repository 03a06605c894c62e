# oscillator bench: band edges, varactor trim and KVCO at the corner of the run

namespace eval vco {
    variable target 7.3728e9
    variable coil [file join $sim::root bench coil.spice]

    # ramps read the slope at 50 steps a cycle, band edges the frequency at 200
    variable ramp_steps 50
    variable edge_steps 200
    variable ramp_time 20e-9
    variable segment_time 12e-9
    variable hold_time 2e-9
    variable window_time 0.3e-9
    variable skip_time 0.3e-9
    variable coarse_slot 1.0e-9
    variable coarse_skip 0.4e-9
    variable edge 20e-12

    # every sixteenth bank code, for the first look at the bank
    variable coarse_codes {0 16 32 48 64 80 96 112 127}

    variable fitted {}
    variable common {}
    variable coarse [dict create]
    variable edges [dict create]
}

proc vco::vdd {} {
    return $::env(SIGNOFF_VDD)
}

proc vco::fit_temp {} {
    sim::corner_temp $::env(SIGNOFF_CORNER)
}

proc vco::run_temp {} {
    return $::env(SIGNOFF_TEMP)
}

proc vco::python {args} {
    sim::python vco_fit.py {*}$args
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

# oscillator, tank, coil and DACs on nets outp outn vp vn ib_vco vdd vss
proc vco::instances {trim bandnets enable} {
    variable coil
    foreach name {dp1 dp2 dn1 dn2} {
        check_code $name [dict get $trim $name]
    }
    set text ".include $coil\n"
    append text "xcore outp outn $enable ib_vco vdd vss vco_core\n"
    append text "xtank outp outn $bandnets vp vn dp1 dp2 dn1 dn2 vdd vss tank_array\n"
    append text "xcoil outp outn coil\n"
    foreach name {dp1 dp2 dn1 dn2} {
        append text "xdac_$name [bits [dict get $trim $name] 6] $name vdd vss dac6\n"
        append text "cw_$name $name vss 20f\n"
    }
    return $text
}

proc vco::tank_instances {trim band {enable vdd}} {
    if {![string is integer -strict $band] || $band < 0 || $band > 127} {
        error "bank code $band is outside 0..127"
    }
    instances $trim [bits $band 7] $enable
}

# bias with its other outputs in their receiving diodes, output loads and supplies
proc vco::fixture {} {
    set vdd [vdd]
    set text "vsupply vdd 0 $vdd\nvground vss 0 0\n"
    append text "xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias\n"
    foreach name {cml pump win out} {
        append text "xload_$name ib_$name ib_$name vss vss sg13_lv_nmos w=4u l=2u\n"
    }
    append text "cw_vcm vcm vss 20f\n"

    # prescaler and output buffer inputs, and their routes at 0.2 fF/um
    foreach side {outp outn} {
        append text "xprescaler_$side $side vss cap_cmim w=4.04u l=4.04u\n"
        append text "xoutbuf_$side $side vss cap_cmim w=4.04u l=4.04u\n"
        append text "cw_prescaler_$side $side vss 12f\n"
        append text "cw_outbuf_$side $side vss 16f\n"
    }

    # a current kick starts the oscillator from the balanced operating point
    append text "ikick outn outp pulse(0 200u 10p 10p 10p 40p)\n"
    append text ".option method=trap\n"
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

# transient with the differential output and one control column written for NumPy
proc vco::transient {name body stop step temp second} {
    set data [file join $sim::dir $name.txt]
    file delete $data
    append body ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]\n"
    append body ".control\nsave v(outp) v(outn) v(vp) v(vn)\nrun\n"
    append body "wrdata $data v(outp)-v(outn) $second\n.endc\n"
    sim::run $name $body $temp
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

# first look at the bank: frequency at Vd = -0.4 V for every sixteenth code
proc vco::coarse_pass {temp trim} {
    variable coarse
    variable coarse_codes
    variable ramp_steps
    variable hold_time
    variable coarse_slot
    variable coarse_skip
    if {[dict exists $coarse $temp]} {
        return [dict get $coarse $temp]
    }
    set vcm [expr {[vdd] / 2.0}]

    set steps {}
    set rows {}
    set time 0.0
    foreach code $coarse_codes {
        set length [expr {$time == 0.0 ? $hold_time + $coarse_slot : $coarse_slot}]
        lappend steps $time $code
        lappend rows [list $code -0.4 [expr {$time + $length - $coarse_slot + $coarse_skip}] [expr {$time + $length}]]
        set time [expr {$time + $length}]
    }
    set body [fixture]
    append body [control [list 0 -0.4 $vcm]]
    append body [band_sources $steps]
    append body [instances $trim [band_nets] vdd]
    # the top of the bank sets the step, 9.5 GHz at most
    set name coarse_[string map {- m} $temp]
    set step [expr {1.0 / (9.5e9 * $ramp_steps)}]
    set data [transient $name $body $time $step $temp "v(vp)-v(vn)"]
    set values [python coarse $data [schedule_file $name $rows] --step $step]

    set result [dict create]
    foreach code $coarse_codes {
        dict set result $code [sim::value $values f_$code $name]
    }
    puts "bank at $temp C, every sixteenth code at Vd -0.4 V (schematic):"
    foreach code $coarse_codes {
        puts [format "  code %3d  %.4f GHz" $code [expr {[dict get $result $code] / 1e9}]]
    }
    puts [format "start-up %.2f ns from the kick, amplitude %.3f V a side" \
        [expr {[sim::value $values startup_s $name] * 1e9}] [sim::value $values amplitude_v $name]]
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

# slow Vd ramp at a fixed band and trim; returns the data file
proc vco::ramp {name trim band from to temp} {
    variable ramp_steps
    variable ramp_time
    variable hold_time
    set vcm [expr {[vdd] / 2.0}]
    set stop [expr {$hold_time + $ramp_time}]
    set body [fixture]
    append body [control [list 0 $from $vcm $hold_time $from $vcm $stop $to $vcm]]
    append body [tank_instances $trim $band]
    transient $name $body $stop [expr {1.0 / (8.5e9 * $ramp_steps)}] $temp "v(vp)-v(vn)"
}

# the trim at the corner's own temperature: each pair alone at two code sets, fitted in NumPy
proc vco::fit_trim {} {
    variable fitted
    variable common
    variable target
    variable hold_time
    variable segment_time
    variable ramp_steps
    if {$fitted ne ""} {
        return $fitted
    }
    set temp [fit_temp]
    set nominal [dict create dp1 [ideal_code n -0.6] dn1 [ideal_code p -0.6] \
        dp2 [ideal_code n -0.2] dn2 [ideal_code p -0.2]]
    set band [expr {round([code_at [coarse_pass $temp $nominal] $target])}]
    puts "trim fitted at $temp C on bank code $band"

    # vn sweeps the n segment, then vp the p segment, so each is seen alone
    set vcm [expr {[vdd] / 2.0}]
    set sweep $segment_time
    set stop [expr {$hold_time + 2 * $sweep}]
    set from -1.1
    set to 0.4
    set points [list 0 [expr {$vcm + $from / 2}] [expr {$vcm - $from / 2}] \
        $hold_time [expr {$vcm + $from / 2}] [expr {$vcm - $from / 2}] \
        [expr {$hold_time + $sweep}] [expr {$vcm + $from / 2}] [expr {$vcm - $to / 2}] \
        $stop [expr {$vcm + $to / 2}] [expr {$vcm - $to / 2}]]
    set parked {1 {dp2 63 dn2 0} 2 {dp1 63 dn1 0}}
    set arguments {}
    foreach pair {1 2} {
        foreach set {a b} aim {-0.6 -0.2} {
            set codes [dict create n$pair [ideal_code n $aim] p$pair [ideal_code p $aim]]
            set trim [dict merge [dict get $parked $pair] \
                [dict create dp$pair [dict get $codes n$pair] dn$pair [dict get $codes p$pair]]]
            set body [fixture]
            append body [lines $points]
            append body [tank_instances $trim $band]
            set data [transient fit_$pair$set $body $stop [expr {1.0 / (8.5e9 * $ramp_steps)}] $temp \
                "2*($vcm-v(vn)) 2*(v(vp)-$vcm)"]
            lappend arguments --ramp "$data@n$pair=[dict get $codes n$pair],p$pair=[dict get $codes p$pair]"
        }
    }
    set values [python trim {*}$arguments --cycles 5 \
        --n-window [expr {$hold_time + 0.5e-9}],[expr {$hold_time + $sweep}] \
        --p-window [expr {$hold_time + $sweep + 0.3e-9}],$stop]
    foreach name {n1 p1 n2 p2} {
        puts [format "segment %s: turn-on %+.1f mV a code, width %.3f V, step %.2f MHz" $name \
            [expr {1e3 * [sim::value $values ${name}_volts_per_code]}] [sim::value $values ${name}_width] \
            [expr {[sim::value $values ${name}_step_hz] / 1e6}]]
    }
    set fitted [dict create dp1 [sim::value $values n1] dp2 [sim::value $values n2] \
        dn1 [sim::value $values p1] dn2 [sim::value $values p2]]
    set common [dict create dp1 [sim::value $values common_n1] dp2 [sim::value $values common_n2] \
        dn1 [sim::value $values common_p1] dn2 [sim::value $values common_p2]]
    puts [format "trim %s: pair turn-on points %.3f and %.3f V, predicted deviation %.1f %%" \
        $fitted [sim::value $values turn_on_1] [sim::value $values turn_on_2] \
        [sim::value $values predicted_dev_pct]]
    return $fitted
}

# codes first..last split into chains in which each code only adds bank bits to the one before
proc vco::chains {first last} {
    set codes {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend codes [list [ones $code] $code]
    }
    set order {}
    foreach item [lsort -index 0 -integer [lsort -index 1 -integer $codes]] {
        lappend order [lindex $item 1]
    }
    set used [dict create]
    set chains {}
    foreach code $order {
        if {[dict exists $used $code]} {
            continue
        }
        set chain [list $code]
        dict set used $code 1
        while 1 {
            set tail [lindex $chain end]
            set next ""
            foreach candidate $order {
                if {![dict exists $used $candidate] && ($tail & $candidate) == $tail} {
                    set next $candidate
                    break
                }
            }
            if {$next eq ""} {
                break
            }
            lappend chain $next
            dict set used $next 1
        }
        lappend chains $chain
    }
    return $chains
}

proc vco::ones {code} {
    set count 0
    for {set bit 0} {$bit < 7} {incr bit} {
        incr count [expr {($code >> $bit) & 1}]
    }
    return $count
}

# band edges at Vd = -0.8 and 0 V for every code whose band may touch 7.2 to 7.8 GHz.
# Switching bank bits off is slow (their nodes charge through weak pull-ups, several
# ns), so each transient starts settled at one code and only switches bits on.
proc vco::band_edges {trim} {
    variable edges
    variable edge_steps
    variable hold_time
    variable window_time
    variable skip_time
    variable edge
    variable figures
    set temp [run_temp]
    if {[dict exists $edges [list $trim $temp]]} {
        return [dict get $edges [list $trim $temp]]
    }
    set table [coarse_pass $temp $trim]
    set ends [list [code_near $table 7.2e9] [code_near $table 7.8e9]]
    set first [expr {max(0, int(floor([tcl::mathfunc::min {*}$ends])) - 2)}]
    set last [expr {min(127, int(ceil([tcl::mathfunc::max {*}$ends])) + 2)}]
    set fastest 0.0
    dict for {code freq} $table {
        if {$code <= $last + 16 && $code >= $first - 16} {
            set fastest [expr {max($fastest, $freq)}]
        }
    }
    set step [expr {1.0 / (1.02 * $fastest * $edge_steps)}]
    set vcm [expr {[vdd] / 2.0}]

    set values [dict create]
    set index 0
    foreach chain [chains $first $last] {
        # each code at one edge and then the other, so Vd changes once a code
        set steps {}
        set rows {}
        set points {}
        set time 0.0
        set vd -0.8
        foreach code $chain {
            lappend steps $time $code
            foreach half {0 1} {
                set settle [expr {$time == 0.0 ? $hold_time + $skip_time : $skip_time}]
                set stop [expr {$time + $settle + $window_time}]
                lappend rows [list $code $vd [expr {$time + $settle}] $stop]
                lappend points $time $vd $vcm [expr {$stop - $edge}] $vd $vcm
                set time $stop
                if {$half == 0} {
                    set vd [expr {$vd == -0.8 ? 0.0 : -0.8}]
                }
            }
        }
        set body [fixture]
        append body [control $points]
        append body [band_sources $steps]
        append body [instances $trim [band_nets] vdd]
        set name edges_[string map {- m} $temp]_[incr index]
        set data [transient $name $body $time $step $temp "v(vp)-v(vn)"]
        set values [dict merge $values [python edges $data [schedule_file $name $rows]]]
    }

    set result {}
    set path [file join $sim::dir edges_[string map {- m} $temp].table]
    set stream [open $path w]
    for {set code $first} {$code <= $last} {incr code} {
        set row [list $code [sim::value $values low_$code edges] [sim::value $values high_$code edges]]
        lappend result $row
        puts $stream [join $row " "]
    }
    close $stream
    set measured [python figures $path]
    foreach key {cover_low_ghz cover_high_ghz overlap_pct step_max_mhz} {
        dict set figures $key [sim::value $measured $key edges]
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

# a gain the measurement refuses (one that changes sign, say) is logged and returns nothing
proc vco::kvco_ramp {name trim band} {
    variable hold_time
    set data [ramp $name $trim $band -0.8 0.0 [run_temp]]
    if {[catch {python kvco $data --start [expr {$hold_time + 0.5e-9}] --cycles 5} values]} {
        set lines [lsearch -all -inline -not [split [string trim $values] \n] "child process exited abnormally"]
        puts "KVCO of the run $name not measured: [lindex $lines end]"
        return ""
    }
    return $values
}

proc vco::main {} {
    variable target
    variable figures [dict create]
    variable ramp_time
    variable hold_time
    set corner [sim::corner]
    puts "vco bench at [dict get $corner name], [dict get $corner temp] C, vdd [vdd] V, schematic"

    set trim [fit_trim]

    # make kvco names its band and skips the band edges
    if {[info exists ::env(SIGNOFF_BAND)] && $::env(SIGNOFF_BAND) ne ""} {
        set band [expr {int($::env(SIGNOFF_BAND))}]
        puts "band $band from SIGNOFF_BAND; band edges not measured"
        gains $trim $band
        return
    }

    set rows [band_edges $trim]
    puts "band edges at [run_temp] C (code, GHz at Vd -0.8 V and at 0 V, schematic):"
    foreach row $rows {
        lassign $row code low high
        puts [format "  %3d  %.4f  %.4f" $code [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    foreach key {cover_low_ghz cover_high_ghz overlap_pct step_max_mhz} {
        sim::figure $key [dict get $figures $key]
    }
    if {[dict get $corner seed] ne ""} {
        return
    }

    set band [band_for $target $trim]
    puts "band for N 30 is code $band"
    gains $trim $band
}

# KVCO,diff, KVCO,CM and the peak ratio at one band with the trim held
proc vco::gains {trim band} {
    variable ramp_time
    variable hold_time
    set trimmed [kvco_ramp kvco_trimmed $trim $band]
    if {$trimmed eq ""} {
        return
    }
    set mean [sim::value $trimmed kvco_mean kvco_trimmed]
    sim::figure kvco_mhz_per_v [expr {$mean / 1e6}]
    sim::figure kvco_dev_pct [sim::value $trimmed kvco_dev_pct kvco_trimmed]

    # common-mode gain at Vd = -0.4 V
    set vcm [expr {[vdd] / 2.0}]
    set stop [expr {$hold_time + 0.4 * $ramp_time}]
    set body [fixture]
    append body [control [list 0 -0.4 [expr {$vcm - 0.1}] $hold_time -0.4 [expr {$vcm - 0.1}] $stop -0.4 [expr {$vcm + 0.1}]]]
    append body [tank_instances $trim $band]
    variable ramp_steps
    set data [transient kvco_cm $body $stop [expr {1.0 / (8.5e9 * $ramp_steps)}] [run_temp] "(v(vp)+v(vn))/2"]
    set cm [python cm $data --start [expr {$hold_time + 0.5e-9}] --cycles 5]
    sim::figure kvco_cm_pct [expr {100.0 * abs([sim::value $cm kvco_cm kvco_cm]) / $mean}]

    # all four segments at one turn-on point
    variable common
    set single [kvco_ramp kvco_common $common $band]
    if {$single eq ""} {
        return
    }
    sim::figure kvco_peak_ratio [expr {[sim::value $trimmed kvco_peak kvco_trimmed] / [sim::value $single kvco_peak kvco_common]}]
    puts [format "one common turn-on (%s): peak %.1f MHz/V; trimmed peak %.1f MHz/V" $common \
        [expr {[sim::value $single kvco_peak kvco_common] / 1e6}] [expr {[sim::value $trimmed kvco_peak kvco_trimmed] / 1e6}]]
}
