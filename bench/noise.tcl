# oscillator and pump noise for the jitter estimate

namespace eval noise {
    variable settle 4e-9
    variable kicks 24
    variable cycles 8
    variable charges {2e-15 4e-15}
    variable kick_width 2e-12
    variable steps 100
    variable phases 12

    # 1e6 H feeds a bias point at dc and is an open circuit from 1 kHz up
    variable feed 1e6
    variable noise_sweep "dec 10 1k 30g"

    # pump nodes that its loops set while idle: dummy lines fed, servo outputs held
    variable pump_holds {dp feed dnd feed gnp source gpn source}
}

proc noise::python {args} {
    sim::python noise.py {*}$args
}

# node names as the transient saves them, and the nets that force them in the noise deck
proc noise::nodes {} {
    return {tankp tankp tankn tankn xosc.xcore.gn1 gn1 xosc.xcore.gn2 gn2 xosc.xcore.gp1 gp1 xosc.xcore.gp2 gp2 ib_vco ib_vco}
}

# the vco fixture without the coil, whose dc short would tie tankp to tankn
proc noise::core_instances {trim band} {
    set text [vco::tank_instances $trim $band]
    if {![regsub -line {^xcoil .*$} $text "" text]} {
        error "the vco fixture has no coil instance to leave out"
    }
    return $text
}

# Kick j lands cycles * j cycles plus a van der Corput fraction after the settling, so the
# kicks of each size spread over the cycle. A golden-ratio step was tried and folded into
# eighths when the period was 0.1 % off the target.
proc noise::corput {index} {
    set value 0.0
    set weight 0.5
    while {$index > 0} {
        set value [expr {$value + ($index & 1) * $weight}]
        set index [expr {$index >> 1}]
        set weight [expr {$weight / 2.0}]
    }
    return $value
}

proc noise::kick_source {period settle} {
    variable kicks
    variable cycles
    variable charges
    variable kick_width
    set points {0 0}
    set rows {}
    for {set index 0} {$index < $kicks} {incr index} {
        set charge [lindex $charges [expr {$index % [llength $charges]}]]
        set fraction [expr {[corput [expr {$index / 2}]] + ($index % 2) / (2.0 * $kicks)}]
        set start [expr {$settle + ($cycles * $index + $fraction) * $period}]
        set peak [expr {2.0 * $charge / $kick_width}]
        lappend points [format "%.6e 0 %.6e %.6e %.6e 0" $start [expr {$start + $kick_width / 2}] $peak [expr {$start + $kick_width}]]
        lappend rows [list [expr {$start + $kick_width / 2}] $charge]
    }
    set stop [expr {$settle + ($cycles * $kicks + 1) * $period}]
    # current into tankp alone, the single-ended isf that a device noise current there sees
    list "ikick_isf vss tankp pwl([join $points { }])\n" $rows $stop
}

proc noise::isf {name trim band vd period} {
    variable steps
    variable phases
    variable settle
    set vcm [sim::vcm [vco::vdd]]
    lassign [kick_source $period $settle] source rows stop

    set body [vco::fixture]
    append body [vco::control [list 0 $vd $vcm]]
    append body [vco::tank_instances $trim $band]
    append body $source
    set step [expr {$period / $steps}]
    set data [file join $sim::dir $name.txt]
    set saved {}
    foreach {node net} [nodes] {
        lappend saved "v($node)"
    }
    append body ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]\n"
    append body ".control\nsave [join $saved { }]\nrun\nset wr_singlescale\nset numdgt=15\n"
    append body "wrdata $data [join $saved { }]\n.endc\n"
    file delete $data
    sim::run $name $body

    set schedule [vco::schedule_file $name $rows]
    set json [file join $sim::dir $name.json]
    set values [python isf $data $schedule --phases $phases --out $json --coil $vco::coil]
    list $json $values
}

# .noise of the tank's short-circuit currents at each bias phase, and of the trim dacs
proc noise::tank_noise {name trim band vd json} {
    variable feed
    variable noise_sweep
    set vdd [vco::vdd]
    set vcm [sim::vcm $vdd]
    set table [file join $sim::dir $name.bias]
    python bias $json --out $table
    set stream [open $table]
    set rows [split [string trim [read $stream]] \n]
    close $stream

    set body [vco::fixture]
    append body "vcontrol_p vp 0 [expr {$vcm + $vd / 2.0}]\nvcontrol_n vn 0 [expr {$vcm - $vd / 2.0}]\n"
    append body [core_instances $trim $band]

    # tankp and tankn held by sources, the others fed through an inductor
    set first [lindex $rows 1]
    foreach {node net} [nodes] value [lrange $first 1 end] {
        if {$node in {tankp tankn}} {
            append body "vforce_$net $node 0 dc $value ac 1\n"
        } else {
            append body "vforce_$net force_$net 0 $value\nlfeed_$net force_$net $node $feed\n"
        }
    }
    append body "hsense_p sense_p 0 vforce_tankp 1\nhsense_n sense_n 0 vforce_tankn 1\n"
    append body "hsense_s sense_s sense_n vforce_tankp 1\n"
    append body ".option sparse\n"

    # each side's current and their sum, whose excess over the two gives the correlation
    append body ".control\n"
    set index 0
    set plot 0
    foreach row [lrange $rows 1 end] {
        incr index
        foreach {node net} [nodes] value [lrange $row 1 end] {
            append body "alter vforce_$net dc = $value\n"
        }
        foreach sense {p n s} {
            # each noise command makes a spectrum plot and then a plot of the totals
            append body "noise v(sense_$sense) vforce_tankp $noise_sweep\n"
            append body "setplot noise[incr plot]\n"
            incr plot
            append body "wrdata [file join $sim::dir ${name}_${sense}_$index.txt] onoise_spectrum\n"
        }
    }
    foreach dac {dp1 dp2 dn1 dn2} {
        append body "noise v(xosc.$dac) vforce_tankp $noise_sweep\nsetplot noise[incr plot]\n"
        incr plot
        append body "wrdata [file join $sim::dir ${name}_$dac.txt] onoise_spectrum\n"
    }
    append body ".endc\n"
    sim::run $name $body
    return [file join $sim::dir $name]
}

proc noise::oscillator {trim band {vd -0.4}} {
    set period [expr {1.0 / $vco::target}]
    lassign [isf isf $trim $band $vd $period] json values
    puts [format "isf from the run isf (schematic): %s kicks, fit residual %.2f fs" \
        [sim::value $values kicks isf] [sim::value $values fit_residual_fs isf]]
    set spectra [tank_noise tank_noise $trim $band $vd $json]
    set out [file join $sim::dir OSC.json]
    set figures [python oscillator $json --spectra $spectra --temp [vco::run_temp] --coil $vco::coil --out $out]
    foreach key {isf_rms isf_dc isf_linearity_pct frequency_ghz tank_noise_pa_per_rthz tank_baseband_pa_per_rthz tank_flicker_corner_hz phase_noise_corner_hz phase_noise_1mhz_dbc dac_noise_1mhz_nv_per_rthz} {
        sim::figure $key [sim::value [dict merge $values $figures] $key oscillator]
    }
    return $out
}

# ports of a subcircuit as the netlist defines them, continuation lines included
proc noise::ports {cell} {
    set stream [open $::env(SIGNOFF_NETLIST)]
    set text [read $stream]
    close $stream
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "the netlist defines no subcircuit $cell"
    }
    lsearch -all -inline -not -regexp [split [string trim $ports]] {^$|=}
}

# an instance of cell with every port taken from nets, by name
proc noise::instance {name cell nets} {
    set line $name
    foreach port [ports $cell] {
        if {![dict exists $nets $port]} {
            error "no net for port $port of $cell"
        }
        lappend line [dict get $nets $port]
    }
    return "$line $cell\n"
}

proc noise::pump_deck {vd nets levels holds} {
    variable feed
    set vdd [vco::vdd]
    set vcm [sim::vcm $vdd]
    set body "vsupply vdd 0 $vdd\nvground vss 0 0\n"
    append body "xbias ib_vco ib_cml ib_pump ib_win ib_out vcm vdd vss bias\n"
    foreach load {vco cml win out} {
        append body "xload_$load ib_$load ib_$load vss vss sg13_lv_nmos w=4u l=2u\n"
    }
    append body "cw_vcm vcm vss 20f\n"
    foreach {net level} $levels {
        append body "vdrive_$net $net 0 $level\n"
    }
    append body [instance xpump pump $nets]
    variable pump_holds
    dict for {node value} $holds {
        if {[dict get $pump_holds $node] eq "feed"} {
            append body "vhold_$node hold_$node 0 $value\nlhold_$node hold_$node xpump.$node $feed\n"
        } else {
            append body "vhold_$node xpump.$node 0 $value\n"
        }
    }
    append body "vforce_p vp 0 dc [expr {$vcm + $vd / 2.0}] ac 1\n"
    append body "vforce_n vn 0 dc [expr {$vcm - $vd / 2.0}]\n"
    append body "hsense_p sense_p 0 vforce_p 1\nhsense_n sense sense_p vforce_n -1\n"
    append body ".option sparse\n"
}

# .noise of the difference of the two lines' short-circuit currents, idle and in a pulse
proc noise::pump {vd icp_code {pulse 150e-12}} {
    variable noise_sweep
    variable pump_holds
    set vdd [vco::vdd]
    if {![string is integer -strict $icp_code] || $icp_code < 0 || $icp_code > 7} {
        error "pump current code $icp_code is outside 0..7"
    }
    set nets [dict create up up upb upb dn dn dnb dnb vp vp vn vn c1p vp c1n vn vcm vcm ibias ib_pump \
        en vdd preset vss vdd vdd vss vss]
    foreach bit {0 1 2} {
        dict set nets icp$bit [expr {($icp_code >> $bit) & 1 ? "vdd" : "vss"}]
    }
    if {"icp0" ni [ports pump]} {
        puts "the pump in this netlist has no current code ports, so code $icp_code is not applied"
    }

    # idle, with every loop closed: the lines and the dummy nodes
    set off [file join $sim::dir pump_noise_off.txt]
    set dummy [file join $sim::dir pump_noise_dummy.txt]
    set idle_levels [list up 0 upb $vdd dn 0 dnb $vdd]
    set body [pump_deck $vd $nets $idle_levels {}]
    append body ".control\nop\n"
    foreach node [dict keys $pump_holds] {
        append body "let hold_$node = v(xpump.$node)\nprint hold_$node\n"
    }
    append body "noise v(sense) vforce_p $noise_sweep\nsetplot noise1\nwrdata $off onoise_spectrum\n"
    append body "noise v(xpump.dp, xpump.dnd) vforce_p $noise_sweep\nsetplot noise3\nwrdata $dummy onoise_spectrum\n.endc\n"
    set idle [sim::run pump_noise_off $body]
    set holds [dict create]
    foreach node [dict keys $pump_holds] {
        dict set holds $node [sim::value $idle hold_$node pump_noise_off]
    }

    # Between pulses each servo makes its sink (or source) follow the other device, so the
    # current a pulse delivers is the one the dummy node takes while idle. That is the dummy
    # voltage noise times the node's admittance with the servo output held.
    set admittance [file join $sim::dir pump_admittance.txt]
    set body [pump_deck $vd $nets $idle_levels [dict filter $holds key gnp gpn]]
    append body "itest_p vss xpump.dp dc 0 ac 1\nitest_n xpump.dnd vss dc 0 ac 1\n"
    append body ".control\nac $noise_sweep\nlet admittance = mag(2 / (v(xpump.dp) - v(xpump.dnd)))\n"
    append body "wrdata $admittance admittance\n.endc\n"
    sim::run pump_admittance $body

    # a static on state with the dummy nodes fed and the servo outputs held quiet, which
    # credits no tracking, for comparison
    set on [file join $sim::dir pump_noise_on.txt]
    set body [pump_deck $vd $nets [list up $vdd upb 0 dn $vdd dnb 0] $holds]
    append body ".control\nnoise v(sense) vforce_p $noise_sweep\nsetplot noise1\nwrdata $on onoise_spectrum\n.endc\n"
    sim::run pump_noise_on $body

    set out [file join $sim::dir PUMP.json]
    set period [expr {1.0 / 245.76e6}]
    set figures [python pump $off $dummy $admittance --held $on --pulse $pulse --period $period --icp-code $icp_code \
        --vd $vd --temp [vco::run_temp] --out $out]
    puts "pump noise from the runs pump_noise_off, pump_admittance and pump_noise_on (schematic), gated by a [format %.0f [expr {$pulse * 1e12}]] ps pulse a reference period"
    foreach key {on_fraction pump_on_white_pa_per_rthz pump_on_1mhz_pa_per_rthz pump_on_held_1mhz_pa_per_rthz pump_off_1mhz_pa_per_rthz pump_gated_1mhz_pa_per_rthz} {
        sim::figure $key [sim::value $figures $key pump]
    }
    return $out
}

# both noise runs at the lock point of the n = 30 band, and the jitter estimate
proc noise::main {} {
    set corner [sim::corner]
    set vdd [dict get $corner vdd]
    puts "noise bench at [dict get $corner name], [dict get $corner temp] C, vdd $vdd V, schematic"
    set trim [vco::fit_trim]
    set band [vco::band_guess $vco::target $trim]
    for {set try 0} {$try < 3} {incr try} {
        set point [loop::lock_point $vdd $trim $band]
        set side [sim::value $point lock_side lockpoint_$band]
        if {$side == 0} {
            break
        }
        # about 12 MHz a code, frequency falling with the code
        set moved [expr {int(round(($vco::target - [sim::value $point osc_mid_hz lockpoint_$band]) / 12e6))}]
        set band [expr {$band - ($moved == 0 ? int($side) : $moved)}]
    }
    if {$side != 0} {
        error "no band within three tries holds the target at the loop's step"
    }
    set vd [sim::value $point vd_lock lockpoint_$band]
    set kvco [sim::value $point osc_gain_hz_per_v lockpoint_$band]
    puts [format "lock point from lockpoint_%d (schematic): band %d, vd %.4f V, gain %.2f MHz/V" $band $band $vd [expr {$kvco / 1e6}]]

    set start $sim::cpu
    set oscillator [oscillator $trim $band $vd]
    set code [sim::value [sim::python loop_model.py code --kvco-low $kvco --kvco-high $kvco] icp_code loop_model]
    set pump [pump $vd $code]
    puts [format "cpu of the noise runs: %.0f s" [expr {$sim::cpu - $start}]]

    set values [python jitter --kvco $kvco --icp [sim::pump_current $code] --n 30 \
        --netlist $::env(SIGNOFF_NETLIST) --oscillator $oscillator --pump $pump]
    puts "jitter estimate from the oscillator and pump noise runs above and the model's loop gain"
    foreach key {jitter_fs jitter_reference_fs jitter_pump_fs jitter_filter_fs jitter_oscillator_fs jitter_dac_fs pump_input_1mhz_dbc} {
        sim::figure $key [sim::value $values $key jitter]
    }

    set name [dict get $corner name]
    set figure [file join $sim::dir phase_noise_$name.png]
    exec python3 [file join $sim::root model plots.py] phase_noise $oscillator $pump $kvco [sim::pump_current $code] 30 \
        $::env(SIGNOFF_NETLIST) $figure "Phase noise by source at $name, an estimate from the schematic (noise bench runs isf, tank_noise, pump_noise_off, pump_admittance)"
    puts "phase noise by source in $figure"
}
