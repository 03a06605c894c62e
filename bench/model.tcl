# phase-domain model from block measurements at the corner of the run

namespace eval model {
    variable fref 245.76e6
    variable temps {-40 27 125}
    variable offsets {-20e-12 0 20e-12}
    variable tries 3
    variable release_at 6e-9
    variable release_phases {0 60 120 180 240 300}
    variable release_spacing 50
    variable release_hold 5e-9
    variable ends {-40 125}
    variable balance_span {-0.4 0.1}
    variable balance_steps 5
    variable balance_errors {-15e-12 15e-12}
}

proc model::python {args} {
    sim::python loop_model.py {*}$args
}

# port names of a cell from its .subckt line in the run's netlist
proc model::ports {cell} {
    set stream [open $::env(SIGNOFF_NETLIST)]
    set text [string map {"\n+" " "} [read $stream]]
    close $stream
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "the netlist has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# an instance of cell wired by port name, so a port added to the cell must be named here
proc model::instance {name cell nets} {
    set line $name
    foreach port [ports $cell] {
        if {![dict exists $nets $port]} {
            error "no net for port $port of $cell"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell"
}

proc model::has_port {cell port} {
    expr {[lsearch -exact [ports $cell] $port] >= 0}
}

# bias with the outputs that the run does not use in their receiving diodes
proc model::bias {used} {
    set text "xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias\n"
    foreach name {vco cml pump win out} {
        if {$name in $used} {
            continue
        }
        append text "xload_$name ib_$name ib_$name vss vss sg13_lv_nmos w=4u l=2u\n"
    }
    return $text
}

# ramp of Vd at one band; returns the data file and the gains over the trip window
proc model::ramp {name trim band temp target trips {cm 0}} {
    set data [vco::ramp $name $trim $band -0.8 0.0 $temp $cm]
    list $data [gains $data $target $trips]
}

proc model::gains {data target trips} {
    lassign $trips low high
    python ramp $data --start [ramp_start] --step [ramp_step] --cycles $vco::period --target $target \
        --trip-lo=$low --trip-hi=$high
}

# a ramp holds its start for the settling that the coarse pass measured
proc model::ramp_start {} {
    expr {[vco::lead] + 0.3e-9}
}

proc model::ramp_step {} {
    vco::step 8.5e9
}

# frequency step of one bank code near freq, from the coarse pass
proc model::band_step {table freq} {
    set low [vco::code_at $table [expr {$freq - 1e6}]]
    set high [vco::code_at $table [expr {$freq + 1e6}]]
    expr {2e6 / abs($high - $low)}
}

# Lock band for a target: the ramp whose lock point sits inside the trip window. With nearest set,
# a target that no band holds inside the window, as where KVCO,diff has fallen below a band step over
# the window's span, takes the band whose lock point lies nearest it, so the loop is still judged.
proc model::lock_band {n trim temp step trips {cm 0} {nearest 0}} {
    variable fref
    variable tries
    set target [expr {$n * $fref}]
    set band [vco::band_guess $target $trim]
    lassign $trips low high
    set tried [dict create]
    for {set try 0} {$try < $tries && ![dict exists $tried $band]} {incr try} {
        set name ramp_n${n}_b$band
        lassign [ramp $name $trim $band $temp $target $trips $cm] data values
        if {[sim::value $values lock_side $name] == 0} {
            set vd [sim::value $values vd_lock $name]
            if {$vd >= $low && $vd <= $high} {
                puts [format "N = %d locks in band %d at Vd %+.3f V (run %s, schematic)" $n $band $vd $name]
                return [list $band $data $values]
            }
            dict set tried $band [list [expr {max($low - $vd, $vd - $high)}] $data $values]
        } else {
            dict set tried $band {}
        }
        # the frequency falls as the code rises
        set moved [expr {int(round(([sim::value $values f_centre $name] - $target) / $step))}]
        if {$moved == 0} {
            set moved [expr {[sim::value $values f_centre $name] > $target ? 1 : -1}]
        }
        set band [expr {$band + $moved}]
        puts "N = $n: lock point of run $name outside the trip window, band moved to $band"
    }
    set best ""
    dict for {code found} $tried {
        if {$found ne "" && ($best eq "" || [lindex $found 0] < [lindex [dict get $tried $best] 0])} {
            set best $code
        }
    }
    if {!$nearest || $best eq ""} {
        error "no band within $tries tries locks N = $n inside the trip window"
    }
    lassign [dict get $tried $best] distance data values
    puts [format "N = %d: no band locks inside the trip window; band %d, whose lock point %+.3f V lies %.3f V outside it, is taken (schematic)" \
        $n $best [dict get $values vd_lock] $distance]
    list $best $data $values
}

# pump current code as logic levels, or none where the pump has no code
proc model::code_nets {code} {
    set nets [dict create]
    foreach bit {0 1 2} {
        dict set nets icp$bit [expr {($code >> $bit) & 1 ? "vdd" : "vss"}]
    }
    return $nets
}

# charge per unit of phase error, reset pulse, standby leakage and preset levels; with gain_only
# set, the charge per unit of phase error alone, from the two outer offsets; cm moves the lines'
# common mode from vcm
proc model::pump_run {name code vd {temp ""} {gain_only 0} {cm 0}} {
    variable fref
    variable offsets
    set vdd $::env(SIGNOFF_VDD)
    set period [expr {1.0 / $fref}]
    set vcm [expr {[sim::vcm $vdd] + $cm}]
    set vp [expr {$vcm + $vd / 2.0}]
    set vn [expr {$vcm - $vd / 2.0}]

    set body "vsupply vdd 0 $vdd\nvground vss 0 0\n[bias pump]"
    append body ".param offset=0 enable=1 presetting=0 rforce=1e12\n"
    append body ".subckt edge_driver in out vdd vss\n"
    append body "xd1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u\nxd2 mid in vss vss sg13_lv_nmos w=1u l=0.13u\n"
    append body "xd3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u\nxd4 out mid vss vss sg13_lv_nmos w=2u l=0.13u\n"
    append body ".ends edge_driver\n"
    set high [expr {$period / 2 - 60e-12}]
    append body "vrefs refs 0 pulse(0 $vdd [expr {$period / 2}] 60p 60p $high $period)\n"
    append body "vfbs fbs 0 pulse(0 $vdd {[expr {$period / 2}] + offset} 60p 60p $high $period)\n"
    append body "xref refs ref vdd vss edge_driver\nxfb fbs fb vdd vss edge_driver\n"
    append body "vrstb rstb_source 0 $vdd\nrrstb rstb_source rstb 1k\n"
    append body "ven en_source 0 {enable * $vdd}\nren en_source en 1k\n"
    append body "vpreset preset_source 0 {presetting * $vdd}\nrpreset preset_source preset 1k\n"
    append body "xpfd ref fb rstb up upb dn dnb vdd vss pfd\n"
    set nets [dict create up up upb upb dn dn dnb dnb vp pvp vn pvn c1p c1p c1n c1n vcm vcm ibias ib_pump en en preset preset vdd vdd vss vss]
    if {$code ne ""} {
        set nets [dict merge $nets [code_nets $code]]
    }
    append body "[instance xpump pump $nets]\n"
    append body "vmeter_p pvp vp 0\nvmeter_n pvn vn 0\nxfilter vp vn c1p c1n vss filter\n"
    append body "cwire_vp vp vss 24f\ncwire_vn vn vss 24f\nctank_vp vp vss 40f\nctank_vn vn vss 40f\n"
    foreach net {up upb dn dnb ref fb} {
        append body "cwire_$net $net vss 2f\n"
    }
    # forcing sources for the leakage, open during the transients
    append body "rforce_p vp force_p {rforce}\nrforce_n vn force_n {rforce}\n"
    append body "vforce_p force_p 0 [expr {$vcm - 0.2}]\nvforce_n force_n 0 [expr {$vcm + 0.2}]\n"
    append body ".ic v(vp)=$vp v(vn)=$vn\n"
    append body ".option method=trap\n"

    set from [expr {6 * $period}]
    set to [expr {11 * $period}]
    set mark [expr {9.5 * $period}]
    append body ".control\n"
    if {!$gain_only} {
        append body "alterparam enable = 0\nalterparam rforce = 1\nreset\nop\n"
        append body "let leak_vp_a = i(vforce_p)\nlet leak_vn_a = i(vforce_n)\nprint leak_vp_a leak_vn_a\n"
        append body "alterparam rforce = 1e12\nalterparam presetting = 1\nreset\nop\n"
        append body "let preset_vd = v(vp) - v(vn)\nprint preset_vd\n"
    }
    append body "alterparam enable = 1\nalterparam presetting = 0\n"
    set index -1
    foreach offset $offsets {
        incr index
        if {$gain_only && $index == 1} {
            continue
        }
        append body "alterparam offset = $offset\nreset\ntran 10p [expr {11.5 * $period}]\n"
        append body "let half = $vdd / 2\n"
        foreach vector {qp qn width} {
            append body "let $vector = -1\n"
        }
        append body "meas tran qp integ i(vmeter_p) from=$from to=$to\n"
        append body "meas tran qn integ i(vmeter_n) from=$from to=$to\n"
        append body "meas tran width trig v(up) val=half rise=1 td=$mark targ v(up) val=half fall=1 td=$mark\n"
        append body "let qp_$index = qp\nlet qn_$index = qn\nlet width_$index = width\n"
        append body "print qp_$index qn_$index width_$index\n"
    }
    append body ".endc\n"
    set values [sim::run $name $body $temp]

    set span [expr {[lindex $offsets end] - [lindex $offsets 0]}]
    set cycles 5.0
    foreach key {qp_0 qn_0 qp_2 qn_2} {
        sim::value $values $key $name
    }
    set gain_p [expr {([dict get $values qp_2] - [dict get $values qp_0]) / $cycles / $span}]
    set gain_n [expr {([dict get $values qn_0] - [dict get $values qn_2]) / $cycles / $span}]
    if {$gain_p <= 0 || $gain_n <= 0} {
        error [format "the run %s gave a charge gain of the wrong sign (vp %.3g A, vn %.3g A)" $name $gain_p $gain_n]
    }
    if {$gain_only} {
        return [dict create icp [expr {($gain_p + $gain_n) / 2}] gain_p $gain_p gain_n $gain_n]
    }
    set width [sim::value $values width_1 $name]
    if {$width <= 0} {
        error "the run $name measured no up pulse at zero offset"
    }
    set charges_p {}
    set charges_n {}
    for {set index 0} {$index < [llength $offsets]} {incr index} {
        lappend charges_p [sim::value $values qp_$index $name]
        lappend charges_n [sim::value $values qn_$index $name]
    }
    dict create icp [expr {($gain_p + $gain_n) / 2}] gain_p $gain_p gain_n $gain_n reset $width \
        leak_vp [sim::value $values leak_vp_a $name] leak_vn [sim::value $values leak_vn_a $name] \
        preset_vd [sim::value $values preset_vd $name] charges_p $charges_p charges_n $charges_n
}

# first feedback edge after the counter's release from a tank-like source, at each tank phase;
# the releases follow one another in one transient, each later in the tank cycle, with the
# counter and prescaler reset between them
proc model::release_run {name target phases} {
    variable release_at
    variable release_spacing
    variable release_hold
    set vdd $::env(SIGNOFF_VDD)
    set tank_amplitude [vco::tank_amplitude]
    set cycle [expr {1.0 / $target}]
    set step [expr {$cycle / 50}]
    set points [list 0 0]
    set times {}
    set index 0
    foreach phase $phases {
        set at [expr {$release_at + $index * $release_spacing * $cycle + $phase / 360.0 * $cycle}]
        set low [expr {$at + $release_hold}]
        lappend times $at
        lappend points [format %.6e $at] 0 [format %.6e [expr {$at + 40e-12}]] $vdd \
            [format %.6e $low] $vdd [format %.6e [expr {$low + 40e-12}]] 0
        incr index
    }
    set stop [expr {[lindex $times end] + $release_hold}]
    set body "vsupply vdd 0 $vdd\nvground vss 0 0\n[bias cml]"
    append body "vtank_p tank_p 0 sin([expr {$vdd / 2}] $tank_amplitude $target 0 0 0)\n"
    append body "vtank_n tank_n 0 sin([expr {$vdd / 2}] $tank_amplitude $target 0 0 180)\n"
    append body "rtank_p tank_p inp 280\nrtank_n tank_n inn 280\ncwire_inp inp vss 12f\ncwire_inn inn vss 12f\n"
    append body "vrelease release 0 pwl([join $points { }])\n"
    append body "xrelease_1p release_b release vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
    append body "xrelease_1n release_b release vss vss sg13_lv_nmos w=0.5u l=0.13u\n"
    append body "xrelease_2p rstb release_b vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
    append body "xrelease_2n rstb release_b vss vss sg13_lv_nmos w=1u l=0.13u\n"
    set nets [dict create inp inp inn inn p0 vss modin modin modout modout ck ck en vdd rstb rstb ibias ib_cml vdd vdd vss vss]
    append body "[instance xprescaler prescaler $nets]\n"
    append body "xcounter ck vdd vdd vdd modin fb rstb vdd vss counter\n"
    append body "cwire_ck ck vss 2f\ncwire_modin modin vss 2f\ncwire_modout modout vss 2f\ncwire_fb fb vss 10f\ncwire_rstb rstb vss 2f\n"
    append body ".option method=trap rshunt=1e9\n"
    append body ".tran $step $stop 0 $step\n"
    append body ".control\nrun\nlet half = $vdd / 2\n"
    set index 0
    foreach at $times {
        append body "let released = -1\nlet first = -1\n"
        append body "meas tran released when v(rstb)=half rise=1 from=[format %.6e $at]\n"
        append body "meas tran first when v(fb)=half rise=1 from=[format %.6e $at]\n"
        append body "let release_delay_$index = first - released\nprint release_delay_$index\n"
        incr index
    }
    append body ".endc\n"
    set values [sim::run $name $body]
    if {![has_port prescaler rstb]} {
        puts "the prescaler has no rstb port: it runs free through the release (run $name)"
    }
    set delays {}
    set index 0
    foreach phase $phases {
        set delay [sim::value $values release_delay_$index $name]
        if {$delay <= 0 || $delay >= $release_hold} {
            error "the run $name found no feedback edge within [expr {$release_hold * 1e9}] ns of the release at tank phase $phase deg"
        }
        lappend delays $delay
        incr index
    }
    return $delays
}

# The delay falls with the tank phase except where the release moves to the next tank edge,
# and the latch resolves slowly next to that point. A second run fills that step of the first
# run's phases, and the largest error of both is taken.
proc model::release {target} {
    variable release_phases
    puts [format "counter release from a sine of %.3f V a side, the tank amplitude of the run trim_swing" [vco::tank_amplitude]]
    set delays [release_run release $target $release_phases]
    set fine [python refine --phases [join $release_phases ,] --delays [join $delays ,]]
    set phases {}
    for {set index 0} {$index < [sim::value $fine refine_count refine]} {incr index} {
        lappend phases [sim::value $fine refine_phase_$index refine]
    }
    set delays [concat $delays [release_run release_fine $target $phases]]
    set phases [concat $release_phases $phases]
    set errors [python release {*}$delays]
    set index 0
    foreach phase $phases delay $delays {
        puts [format "counter release at tank phase %5.1f deg: delay %.1f ps, %+.1f ps from the nearest reference edge (run %s, schematic)" \
            $phase [expr {$delay * 1e12}] [expr {[sim::value $errors release_error_${index}_s release] * 1e12}] \
            [expr {$index < [llength $release_phases] ? "release" : "release_fine"}]]
        incr index
    }
    set worst [expr {int([sim::value $errors release_worst release])}]
    list [lindex $phases $worst] [sim::value $errors release_error_s release] [llength $phases]
}

# window trips in Vd at the corner, lo then hi: Vd crosses each trip both ways, on lines loaded
# as by C2, and each trip is the mean of its two switching points, so the comparators' lag cancels
proc model::window_run {name} {
    variable fref
    set vdd $::env(SIGNOFF_VDD)
    set vcm [sim::vcm $vdd]
    set clock [expr {2.0 / $fref}]
    set body "vsupply vdd 0 $vdd\nvground vss 0 0\n[bias win]"
    append body ".subckt window_driver in out vdd vss\n"
    append body "xd1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u\nxd2 mid in vss vss sg13_lv_nmos w=1u l=0.13u\n"
    append body "xd3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u\nxd4 out mid vss vss sg13_lv_nmos w=2u l=0.13u\n"
    append body ".ends window_driver\n"
    append body "vclocks clocks 0 pulse(0 $vdd 1n 100p 100p [expr {$clock / 2 - 100e-12}] $clock)\n"
    append body "xclock clocks clk vdd vss window_driver\n"
    # each ramp runs 0.15 V either side of its trip, whose taps follow vdd
    set spans {}
    foreach trip [sim::trips] {
        set centre [expr {$trip * $vdd / 1.2}]
        lappend spans [format %.4f [expr {$centre - 0.15}]] [format %.4f [expr {$centre + 0.15}]]
    }
    lassign $spans lo_low lo_high hi_low hi_high
    append body "vvd vd 0 pwl(0 -0.41 0.1u -0.41 0.11u $lo_low 0.36u $lo_high 0.37u $hi_low 0.62u $hi_high 0.87u $hi_low 0.88u $lo_high 1.13u $lo_low)\n"
    append body "bvp sp 0 v=$vcm+v(vd)/2\nbvn sn 0 v=$vcm-v(vd)/2\n"
    append body "rsp sp vp 1k\nrsn sn vn 1k\ncline_vp vp vss 2p\ncline_vn vn vss 2p\n"
    append body "[instance xwindow window [dict create vp vp vn vn clk clk hi hi lo lo ibias ib_win vdd vdd vss vss]]\n"
    append body "cwire_clk clk vss 2f\ncwire_hi hi vss 5f\ncwire_lo lo vss 5f\n"
    append body ".option method=trap\n.tran 100p 1.13u\n"
    append body ".control\nrun\nlet half = $vdd / 2\nlet vdiff = v(vp) - v(vn)\n"
    foreach {vector output edge from} {lo_off lo fall 0.13u hi_on hi rise 0.37u hi_off hi fall 0.62u lo_on lo rise 0.88u} {
        append body "let t_$vector = -1\nlet vd_$vector = 9\n"
        append body "meas tran t_$vector when v($output)=half $edge=1 from=$from\n"
        append body "meas tran vd_$vector find vdiff at=\$&t_$vector\n"
        append body "print vd_$vector\n"
    }
    append body ".endc\n"
    set values [sim::run $name $body]
    foreach vector {hi_on hi_off lo_on lo_off} {
        set vd($vector) [sim::value $values vd_$vector $name]
    }
    set trips [python trips --lo-on=$vd(lo_on) --lo-off=$vd(lo_off) --hi-on=$vd(hi_on) --hi-off=$vd(hi_off) \
        --lo-span=$lo_low,$lo_high --hi-span=$hi_low,$hi_high]
    set low [sim::value $trips trip_lo_v trips]
    set high [sim::value $trips trip_hi_v trips]
    puts [format "window trips lo %+.3f V (asserts at %+.3f, clears at %+.3f) and hi %+.3f V (asserts at %+.3f, clears at %+.3f) (run %s, schematic)" \
        $low $vd(lo_on) $vd(lo_off) $high $vd(hi_on) $vd(hi_off) $name]
    list $low $high
}

# net common-mode current into the lines held at vd with their common mode cm from vcm, at the
# static offset between the run's errors or, where the pump no longer acts, at their mean
proc model::balance_current {code vd start cm} {
    variable fref
    variable balance_errors
    set name cm_[expr {$cm < 0 ? "m" : "p"}][format %03d [expr {int(round(abs($cm) * 1e3))}]]
    set run [pump::charge_run $name $code $vd $balance_errors $start "" $cm]
    set values [python balance --errors=[join [dict get $run errors] ,] --charges-p=[join [dict get $run charges_p] ,] \
        --charges-n=[join [dict get $run charges_n] ,] --period [expr {1.0 / $fref}] --nominal [pump::nominal $code]]
    set current [sim::value $values common_mode_a $name]
    if {[dict exists $values static_offset_ps]} {
        set where [format "at the static offset %+.1f ps" [dict get $values static_offset_ps]]
    } else {
        set where "at the mean of its errors, since the lines no longer follow the error there"
    }
    puts [format "common mode %+4.0f mV from vcm: %+.2f uA a line %s (run %s, schematic)" \
        [expr {$cm * 1e3}] [expr {$current * 1e6}] $where $name]
    return $current
}

# Common mode where the lines settle in lock, as an offset from vcm: the level where the net current
# of pump and CMFB into the lines is zero. The current is read at vcm and at the end of the span on
# the side that it points to, the bracket is halved balance_steps times, and the zero is interpolated.
proc model::balance {code vd start} {
    variable balance_span
    variable balance_steps
    set inner 0.0
    set inner_current [balance_current $code $vd $start $inner]
    set outer [lindex $balance_span [expr {$inner_current < 0 ? 0 : 1}]]
    set outer_current [balance_current $code $vd $start $outer]
    set levels [list $inner $outer]
    set currents [list $inner_current $outer_current]
    if {($inner_current < 0) == ($outer_current < 0)} {
        error [format "the lines' net common-mode current keeps its sign from vcm to vcm %+.2f V (%+.2f and %+.2f uA), so they settle nowhere in that span" \
            $outer [expr {$inner_current * 1e6}] [expr {$outer_current * 1e6}]]
    }
    for {set step 0} {$step < $balance_steps} {incr step} {
        set middle [expr {round(($inner + $outer) / 2 * 1e4) / 1e4}]
        set current [balance_current $code $vd $start $middle]
        lappend levels $middle
        lappend currents $current
        if {($current < 0) == ($inner_current < 0)} {
            set inner $middle
            set inner_current $current
        } else {
            set outer $middle
        }
    }
    sim::value [python level --levels=[join $levels ,] --currents=[join $currents ,]] level_v balance
}

# the coarse pass's bank table as a file for the model, code and frequency a line
proc model::band_table {table} {
    set path [file join $sim::dir band_table.txt]
    set stream [open $path w]
    foreach code [lsort -integer [dict keys $table]] {
        puts $stream "$code [dict get $table $code]"
    }
    close $stream
    return $path
}

# bank codes of the .ac table: every code from first to last, every fourth elsewhere, both ends
proc model::table_codes {first last} {
    set codes {}
    for {set code 0} {$code < 128} {incr code} {
        if {($code >= $first && $code <= $last) || $code % 4 == 0 || $code == 127} {
            lappend codes $code
        }
    }
    foreach code $vco::calibration_codes {
        if {[lsearch -integer $codes $code] < 0} {
            error "calibration code $code is not among the table's codes"
        }
    }
    return $codes
}

# ngspice CPU of the runs since a mark, printed under a label
proc model::cpu {label mark} {
    puts [format "cpu of %s: %.0f s" $label [expr {$sim::cpu - $mark}]]
}

proc model::main {} {
    variable fref
    variable temps
    variable ends
    set corner [sim::corner]
    set temp [dict get $corner temp]
    puts "model bench at [dict get $corner name], $temp C, vdd $::env(SIGNOFF_VDD) V: block figures from the schematic, loop figures from the model"

    # every code over the bands that the drift ramp and relock visit, so each band step, the
    # carries included, is read for itself rather than averaged over the vco bench's spacing
    set vco::coarse_codes [table_codes 28 100]

    set mark $sim::cpu
    set trim [vco::fit_trim]
    set table [vco::coarse_pass [vco::run_temp] $trim]
    set step [band_step $table [expr {30 * $fref}]]
    puts [format "band step near 7.3728 GHz %.2f MHz a code (coarse pass, schematic)" [expr {$step / 1e6}]]
    cpu "the trim and the coarse pass" $mark

    set mark $sim::cpu
    set trips [window_run window]
    cpu "the window run" $mark

    # The loop holds Vd, and only the CMFB holds the lines' common mode against the pump's switching
    # loss, so every gain of the loop is read at the level where the lines settle in lock.
    set mark $sim::cpu
    set coded [has_port pump icp0]
    set first [expr {$coded ? 0 : ""}]
    set start [pump::precharge $::env(SIGNOFF_VDD)]
    set centre [expr {([lindex $trips 0] + [lindex $trips 1]) / 2}]
    set cm [balance $first $centre $start]
    puts [format "the lines settle %+.1f mV from vcm in lock, at code %s and Vd %+.3f V (runs cm_*, schematic); the ramps and pump runs below hold them there" \
        [expr {$cm * 1e3}] $first $centre]
    sim::figure common_mode_mv [expr {$cm * 1e3}] %.2f
    cpu "the common-mode runs" $mark

    set params [dict create temp $temp ramp_start [ramp_start] ramp_step [ramp_step] ramp_cycles $vco::period \
        band_table [band_table $table] trip_lo_v [lindex $trips 0] trip_hi_v [lindex $trips 1]]
    set mark $sim::cpu
    foreach n {30 31} {
        lassign [lock_band $n $trim $temp $step $trips $cm 1] band($n) data values($n)
        dict set params ramp_${n}_[string map {- m} [expr {int($temp)}]] $data
        dict set params band_code_$n $band($n)
        puts [format "N = %d, band %d: KVCO,diff %.2f to %.2f MHz/V over the trip window (run ramp_n%d_b%d, schematic)" \
            $n $band($n) [expr {[dict get $values($n) kvco_low] / 1e6}] [expr {[dict get $values($n) kvco_high] / 1e6}] $n $band($n)]
    }

    # the n = 30 band at the other temperatures, trim held
    foreach other $temps {
        if {$other == int($temp)} {
            continue
        }
        set name ramp_n30_b$band(30)_[string map {- m} $other]
        set data [vco::ramp $name $trim $band(30) -0.8 0.0 $other $cm]
        dict set params ramp_30_[string map {- m} $other] $data
        puts "N = 30, band $band(30) at $other C with the trim held: run $name (schematic)"
    }
    cpu "the ramps" $mark

    # The pump bench's charge curve at the trips' mean, through refbuf and the counter's output
    # stage, at the lowest code: its small-signal gain over nominal chooses each N's code, and its
    # charge against error drives the time-domain runs. The rows' small-signal gain still comes
    # from pump_run's matched edge drivers, because the curve's gain (3.8 times nominal at ss_hot)
    # puts the bandwidth over 4 MHz with today's PFD and filter; the model prints both.
    set mark $sim::cpu
    set curve [pump::curve charge_$first $first $centre $start "" $cm]
    set figures [pump::charge_figures $curve [pump::nominal $first]]
    set ratio [sim::value $figures gain_small charge_$first]
    puts [format "small-signal charge gain %.3f times the nominal %.1f uA at code %s, static offset %+.2f ps at Vd %+.3f V (runs charge_%s_coarse and _fine, schematic)" \
        $ratio [expr {[pump::nominal $first] * 1e6}] $first [sim::value $figures static_offset_ps charge_$first] $centre $first]
    set measured [dict create]
    foreach n {30 31} {
        if {$coded} {
            set chosen [python code --kvco-low [dict get $values($n) kvco_low] \
                --kvco-high [dict get $values($n) kvco_high] --charge-ratio $ratio]
            set code($n) [expr {int([sim::value $chosen icp_code code])}]
            puts [format "N = %d: pump code %d (%.0f uA nominal), Icp g KVCO aimed at %s uA MHz/V with g from the run charge_%s" \
                $n $code($n) [sim::value $chosen icp_ua code] [sim::value $chosen gain_product code] $first]
        } else {
            set code($n) ""
            puts "N = $n: the pump has no current code, so it runs at its own current"
        }
        if {![dict exists $measured $code($n)]} {
            dict set measured $code($n) [pump_run pump_$code($n) $code($n) [dict get $values($n) vd_lock] "" 1 $cm]
        }
        set pump($n) [dict get $measured $code($n)]
        puts [format "N = %d: charge gain %.1f uA on vp, %.1f uA on vn (run pump_%s, matched edge drivers, schematic)" $n \
            [expr {[dict get $pump($n) gain_p] * 1e6}] [expr {[dict get $pump($n) gain_n] * 1e6}] $code($n)]
        dict set params icp_$n [dict get $pump($n) icp]
    }
    if {$code(30) ne $first} {
        set curve [pump::curve charge_$code(30) $code(30) $centre $start "" $cm]
    }
    set net {}
    foreach up [dict get $curve charges_p] down [dict get $curve charges_n] {
        lappend net [expr {($up - $down) / 2}]
    }
    set errors {}
    set sorted {}
    foreach index [lsort -real -indices [dict get $curve errors]] {
        lappend errors [format %.6e [lindex [dict get $curve errors] $index]]
        lappend sorted [format %.6e [lindex $net $index]]
    }
    dict set params charge_errors_s [join $errors ,]
    dict set params charge_net_c [join $sorted ,]
    dict set params charge_nominal_a [pump::nominal $code(30)]
    set fine {}
    foreach error [lrange [dict get $curve errors] [dict get $curve fine] end] {
        lappend fine [format %.6e $error]
    }
    dict set params charge_fine_s [join $fine ,]
    puts "N = 30: charge a side against the error at the pfd pins, lines held at Vd [format %+.3f $centre] V and [format %+.1f [expr {$cm * 1e3}]] mV of common mode (runs charge_$code(30)_coarse and _fine, schematic):"
    foreach error $errors charge $sorted {
        puts [format "  %+8.2f ps: %+8.2f fC" [expr {$error * 1e12}] [expr {$charge * 1e15}]]
    }

    set vd [dict get $values(30) vd_lock]
    set lines [pump::line_run lines_$code(30) $code(30)]
    foreach key {vd_min vd_max} {
        dict set params ${key}_v [dict get $lines $key]
    }
    dict set params reset_s [dict get $curve reset]
    dict set params leak_vp_a [dict get $lines leak_vp]
    dict set params leak_vn_a [dict get $lines leak_vn]
    dict set params preset_vd [dict get $lines preset_vd]
    puts [format "line range Vd %+.3f to %+.3f V (vp %.3f to %.3f V, vn %.3f to %.3f V), where a line's current falls by %.0f %% or its servo lets go (run lines_%s, schematic)" \
        [dict get $lines vd_min] [dict get $lines vd_max] [dict get $lines vp_low] [dict get $lines vp_high] \
        [dict get $lines vn_low] [dict get $lines vn_high] [expr {100 * $pump::current_drop}] $code(30)]
    puts [format "reset pulse %.0f ps (run charge_$code(30)_coarse, schematic)" [expr {[dict get $curve reset] * 1e12}]]
    puts [format "standby leakage %.3g A into vp, %.3g A into vn, preset Vd %+.3f V (run lines_$code(30), schematic)" \
        [dict get $lines leak_vp] [dict get $lines leak_vn] [dict get $lines preset_vd]]

    # the charge gain at the drift ramp's ends, for the ramp and the relock
    foreach end $ends {
        if {$end == int($temp)} {
            continue
        }
        set name pump_$code(30)_[string map {- m} $end]
        set gain [dict get [pump_run $name $code(30) $vd $end 1 $cm] icp]
        dict set params icp_30_at_[string map {- m} $end] $gain
        puts [format "N = 30: charge gain %.1f uA at %s C (run %s, schematic)" [expr {$gain * 1e6}] $end $name]
    }
    cpu "the pump runs" $mark

    set mark $sim::cpu
    lassign [release [expr {30 * $fref}]] phase error count
    dict set params release_error_s $error
    puts [format "release error %+.1f ps, the largest over %d tank phases, at %.1f deg (runs release and release_fine, schematic)" \
        [expr {$error * 1e12}] $count $phase]
    cpu "the release run" $mark

    # jitter is estimated where its row applies
    set jitter ""
    if {[dict get $corner name] eq "tt"} {
        set mark $sim::cpu
        set oscillator [noise::oscillator $trim $band(30) $vd]
        set pump_noise [noise::pump $vd [expr {$code(30) eq "" ? 0 : $code(30)}] [dict get $params reset_s]]
        set jitter [list --oscillator $oscillator --pump $pump_noise]
        cpu "the noise runs" $mark
    } else {
        puts "jitter is estimated at tt alone, where its row applies"
    }

    set path [file join $sim::dir model.params]
    set stream [open $path w]
    dict for {key value} $params {
        puts $stream "$key $value"
    }
    close $stream

    set output [exec python3 [file join $sim::root model loop_model.py] bench $path \
        --netlist $::env(SIGNOFF_NETLIST) --header $::env(SIGNOFF_HEADER) 2>@1]
    puts "model figures from the model on the block runs above:"
    puts $output

    if {$jitter ne ""} {
        set lock [gains [dict get $params ramp_30_[string map {- m} [expr {int($temp)}]]] [expr {30 * $fref}] $trips]
        set gain [sim::value $lock kvco_at_lock ramp_n30_b$band(30)]
        puts [format "jitter of N = 30 at KVCO,diff %.2f MHz/V and %.1f uA of charge gain (model estimate on the runs isf, tank_noise, pump_noise_off and pump_noise_on)" \
            [expr {$gain / 1e6}] [expr {[dict get $params icp_30] * 1e6}]]
        puts [exec python3 [file join $sim::root model noise.py] jitter --kvco $gain --icp [dict get $params icp_30] \
            --n 30 --netlist $::env(SIGNOFF_NETLIST) {*}$jitter 2>@1]
    }
}
