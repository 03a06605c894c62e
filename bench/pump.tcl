# pump bench: refbuf, pfd, pump and filter held in lock around a phase integrator at the tank's KVCO

namespace eval pump {
    variable fref 245.76e6
    variable ndiv 30

    # Charge curve at the trips' mean: a coarse run over +-1 ns, then a fine run about the static
    # offset that the coarse run finds, since a mismatch sample can move it past 50 ps. The trips
    # take three errors about the mean's static offset.
    variable curve_offsets {0 100e-12 -100e-12 500e-12 -500e-12 1000e-12 -1000e-12}
    variable fine_offsets {0 20e-12 -20e-12}
    variable edge_offsets {0 25e-12 -25e-12}
    variable edge_shift 75e-12
    variable edge_tries 4
    variable fine_tries 2
    variable gain_offsets {20e-12 100e-12 500e-12}

    # periods a phase offset is held: one to settle, then the charge is read over the rest
    variable hold_periods 3
    variable read_periods 2
    variable warm_periods 3

    # line range: the pump current a side may fall by this share before a line is at its end
    variable current_drop 0.1
    variable sweep_step 0.01

    variable precharge_periods 50
    variable release 6e-9
    variable lock_periods 14
    variable spur_periods 8
    variable step 10e-12
    variable options "method=trap reltol=1e-4 rshunt=1e9"
    variable figures [dict create]
}

proc pump::period {} {
    variable fref
    expr {1.0 / $fref}
}

proc pump::target {} {
    variable fref
    variable ndiv
    expr {$ndiv * $fref}
}

proc pump::tag {seconds} {
    set ps [expr {int(round($seconds * 1e12))}]
    expr {$ps < 0 ? "m[expr {-$ps}]" : "p$ps"}
}

# one ngspice run with its cpu printed
proc pump::run {name body {temp ""}} {
    set before $sim::cpu
    set values [sim::run $name $body $temp]
    puts [format "cpu of the run %s: %.1f s" $name [expr {$sim::cpu - $before}]]
    return $values
}

proc pump::supplies {vdd} {
    variable options
    return "vsupply vdd 0 $vdd\nvground vss 0 0\n.option $options\n"
}

# last stages of refbuf, from the inverter that drives rinb to the ref driver, with en high
proc pump::refstage {} {
    join [list \
        ".subckt refstage in out vdd vss" \
        "xa1 rinb in vdd vdd sg13_lv_pmos w=3u l=0.13u" \
        "xa2 rinb in vss vss sg13_lv_nmos w=1.5u l=0.13u" \
        "xb1 rint rinb vdd vdd sg13_lv_pmos w=6u l=0.13u" \
        "xb2 rint rinb vss vss sg13_lv_nmos w=3u l=0.13u" \
        "xc1 refn rint vdd vdd sg13_lv_pmos w=4u l=0.13u" \
        "xc2 refn vdd vdd vdd sg13_lv_pmos w=4u l=0.13u" \
        "xc3 refn rint rs vss sg13_lv_nmos w=4u l=0.13u" \
        "xc4 rs vdd vss vss sg13_lv_nmos w=4u l=0.13u" \
        "xd1 out refn vdd vdd sg13_lv_pmos w=8u l=0.13u" \
        "xd2 out refn vss vss sg13_lv_nmos w=4u l=0.13u" \
        "cwrinb rinb vss 4f" \
        "cwrint rint vss 6f" \
        ".ends refstage"] "\n"
}

# pfd and pump with their wire loads, as pll_loop places them; the lines are the caller's, and
# with the lines held the cmfb feeds them directly rather than through the filter's resistors
proc pump::core {code {c1p pvp} {c1n pvn}} {
    set nets [dict create up up upb upb dn dn dnb dnb vp pvp vn pvn c1p $c1p c1n $c1n vcm vcm ibias ib_pump \
        en en preset vss vdd vdd vss vss]
    if {[model::has_port pump icp0]} {
        set nets [dict merge $nets [model::code_nets $code]]
    }
    set text "xpfd ref fb rstb up upb dn dnb vdd vss pfd\n"
    append text "[model::instance xpump pump $nets]\n"
    foreach net {up upb dn dnb ref rstb} {
        append text "cw$net $net vss 2f\n"
    }
    append text "cwfb fb vss 10f\ncwvcm vcm vss 2f\n"
    return $text
}

# filter on the lines, with their wire loads and the tank's
proc pump::filter {} {
    return "vmeter_p pvp vp 0\nvmeter_n pvn vn 0\nxfilter vp vn c1p c1n vss filter\ncwvp vp vss 24f\ncwvn vn vss 24f\nctank_vp vp vss 40f\nctank_vn vn vss 40f\n"
}

# Charge into each line a reference period against the error at the pfd pins, one transient with
# the lines held at vd. ref comes through refbuf as in the lock run, and fb through the counter's
# output stage from a source that steps through the errors, each held hold_periods, with the
# charge read over the last read_periods. The source's edges allow for both stages' delays from
# the run precharge. The lines are held because the charge of a 1 ns error would move a free
# line by about 80 mV a period on C2. cm moves the lines' common mode from vcm.
proc pump::charge_run {name code vd errors start {temp ""} {cm 0}} {
    variable hold_periods
    variable read_periods
    variable warm_periods
    set vdd $::env(SIGNOFF_VDD)
    set period [period]
    set vcm [expr {[sim::vcm $vdd] + $cm}]
    set vp [expr {$vcm + $vd / 2.0}]
    set vn [expr {$vcm - $vd / 2.0}]

    # reference edge k at the pins, from the source's crossing of 0.4 V at 0.55 ns + k T
    set first [expr {0.55e-9 + [dict get $start ref_delay]}]
    set lead [dict get $start stage]
    set slots [list [lindex $errors 0]]
    set index 0
    foreach error $errors {
        set count [expr {$hold_periods + ($index == 0 ? $warm_periods : 0)}]
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            lappend slots $error
        }
        incr index
    }
    set falls {}
    set slot 0
    foreach error $slots {
        lappend falls [expr {$first + $slot * $period + $error - $lead}]
        incr slot
    }
    set stop [expr {$first + ([llength $slots] - 0.5) * $period}]
    set points [list 0 $vdd]
    foreach fall $falls next [concat [lrange $falls 1 end] [expr {[lindex $falls end] + $period}]] {
        set rise [expr {($fall + $next) / 2}]
        lappend points [format %.6e [expr {$fall - 20e-12}]] $vdd [format %.6e [expr {$fall + 20e-12}]] 0 \
            [format %.6e [expr {$rise - 20e-12}]] 0 [format %.6e [expr {$rise + 20e-12}]] $vdd
    }

    set body [supplies $vdd]
    append body [model::bias pump]
    append body "xrefbuf refin ref clk vdd vdd refbuf_rstb vdd vss refbuf\ncclk clk vss 10f\ncrefbuf_rstb refbuf_rstb vss 2f\n"
    append body "[loop::reference 0.5n]\n"
    append body "vdivider xm2source 0 pwl([join $points { }])\nrdivider xm2source xm2 1k\n"
    append body "[loop::counter_stage]\n"
    # The pfd is held in reset through the operating point and released half a period after the
    # first reference edge. A flop that settles there with up or dn asserted drives a servo to its
    # rail, and its slew back lasts over 100 ns of charge readings.
    set released [expr {$first + 0.5 * $period}]
    append body "vrstb rstb 0 pwl(0 0 [format %.6e $released] 0 [format %.6e [expr {$released + 20e-12}]] $vdd)\nven en 0 $vdd\n"
    append body [core $code]
    append body "vmeter_p pvp 0 $vp\nvmeter_n pvn 0 $vn\n"
    append body ".ic v(xrefbuf.ina)=[dict get $start coupling]\n"
    append body ".tran 10p [format %.6e $stop] 0 10p\n"

    append body ".control\nrun\nlet half = $vdd / 2\n"
    set index 0
    set slot 1
    foreach error $errors {
        set count [expr {$hold_periods + ($index == 0 ? $warm_periods : 0)}]
        set read [expr {$slot + $count - $read_periods}]
        set from [format %.6e [expr {$first + ($read - 0.5) * $period}]]
        set to [format %.6e [expr {$first + ($read + $read_periods - 0.5) * $period}]]
        set edge [format %.6e [expr {$first + ($read - 0.45) * $period}]]
        foreach vector {qp qn tref tfb} {
            append body "let $vector = -1\n"
        }
        append body "meas tran qp integ i(vmeter_p) from=$from to=$to\n"
        append body "meas tran qn integ i(vmeter_n) from=$from to=$to\n"
        append body "meas tran tref when v(ref)=half rise=1 td=$edge\n"
        append body "meas tran tfb when v(fb)=half rise=1 td=$edge\n"
        append body "let qp_$index = qp / $read_periods\nlet qn_$index = qn / $read_periods\n"
        append body "let error_$index = tfb - tref\nprint qp_$index qn_$index error_$index\n"
        if {$index == 0} {
            append body "let width = -1\nmeas tran width trig v(up) val=half rise=1 td=$edge targ v(up) val=half fall=1 td=$edge\n"
            append body "let reset_width = width\nprint reset_width\n"
        }
        incr slot $count
        incr index
    }
    append body ".endc\n"
    set values [run $name $body $temp]

    set pins {}
    set charges_p {}
    set charges_n {}
    for {set index 0} {$index < [llength $errors]} {incr index} {
        set pin [sim::value $values error_$index $name]
        set aim [lindex $errors $index]
        # a pin error far from its aim is a missed edge, not a stage delay
        if {abs($pin - $aim) > 50e-12} {
            error [format "the run %s read an error of %.1f ps at the pins where it aimed at %.0f ps" \
                $name [expr {$pin * 1e12}] [expr {$aim * 1e12}]]
        }
        lappend pins $pin
        lappend charges_p [sim::value $values qp_$index $name]
        lappend charges_n [sim::value $values qn_$index $name]
    }
    set width [sim::value $values reset_width $name]
    if {$width <= 0 || $width > 1e-9} {
        error [format "the run %s read an up pulse of %.1f ps at its first error" $name [expr {$width * 1e12}]]
    }
    dict create vd $vd aims $errors errors $pins charges_p $charges_p charges_n $charges_n reset $width
}

# charge curve at vd from a coarse run and a fine run about its static offset, as one run's dict
proc pump::curve {name code vd start {temp ""} {cm 0}} {
    variable curve_offsets
    variable fine_offsets
    variable fine_tries
    set coarse [charge_run ${name}_coarse $code $vd $curve_offsets $start $temp $cm]
    set figures [charge_figures $coarse [nominal $code]]
    for {set try 0} {$try < $fine_tries} {incr try} {
        set offset [expr {[sim::value $figures static_offset_ps ${name}_coarse] * 1e-12}]
        set aims {}
        foreach aim $fine_offsets {
            lappend aims [expr {$offset + $aim}]
        }
        set label [expr {$try == 0 ? "${name}_fine" : "${name}_fine_$try"}]
        set fine [charge_run $label $code $vd $aims $start $temp $cm]
        set curve $coarse
        foreach key {aims errors charges_p charges_n} {
            dict set curve $key [concat [dict get $coarse $key] [dict get $fine $key]]
        }
        dict set curve fine [llength $curve_offsets]
        set figures [charge_figures $curve [nominal $code]]
        if {[dict exists $figures gain_small]} {
            return $curve
        }
        puts [format "the zero of the run %s and its coarse run lies %+.1f ps from the coarse run's, so the fine errors move there" \
            $label [expr {[sim::value $figures static_offset_ps $label] - $offset * 1e12}]]
    }
    error "no fine run of $name lies within 30 ps of the static offset in $fine_tries tries"
}

# charge curve sorted by the error at the pins, as the model reads it
proc pump::curve_args {run} {
    set rows {}
    foreach error [dict get $run errors] up [dict get $run charges_p] down [dict get $run charges_n] {
        lappend rows [list $error $up $down]
    }
    set rows [lsort -real -index 0 $rows]
    set columns {{} {} {}}
    foreach row $rows {
        for {set index 0} {$index < 3} {incr index} {
            lset columns $index [concat [lindex $columns $index] [format %.6e [lindex $row $index]]]
        }
    }
    set args [list --errors=[join [lindex $columns 0] ,] --charges-p=[join [lindex $columns 1] ,] \
        --charges-n=[join [lindex $columns 2] ,]]
    if {[dict exists $run fine]} {
        set fine {}
        foreach error [lrange [dict get $run errors] [dict get $run fine] end] {
            lappend fine [format %.6e $error]
        }
        lappend args --fine=[join $fine ,]
    }
    return $args
}

# static offset and charge gains over nominal from a charge run, read once for each curve
proc pump::charge_figures {run nominal} {
    variable figures
    set args [list {*}[curve_args $run] --nominal $nominal]
    if {![dict exists $figures $args]} {
        dict set figures $args [sim::python loop_model.py charge {*}$args]
    }
    dict get $figures $args
}

# Line range, standby leakage and the preset level from dc runs of the pump with each line forced and swept while
# the other sits at vcm. With up held the fixed source drives vp and the fixed sink vn, and a line
# ends where that current falls by current_drop of its value at vcm. The servoed sink on vp and
# source on vn match the fixed ones only while their servo holds the dummy node at the line, so
# with the pfd in reset the line also ends where the dummy moves 10 mV from where it sits at vcm.
proc pump::line_run {name code {temp ""}} {
    variable sweep_step
    set vdd $::env(SIGNOFF_VDD)
    set vcm [sim::vcm $vdd]
    set body [supplies $vdd]
    append body [model::bias pump]
    append body ".param enable=1 up=0 presetting=0 rforce=1\n"
    append body "vup up 0 {up * $vdd}\nvupb upb 0 {(1 - up) * $vdd}\nvdn dn 0 0\nvdnb dnb 0 $vdd\n"
    append body "ven en_source 0 {enable * $vdd}\nren en_source en 1k\n"
    append body "vpreset preset 0 {presetting * $vdd}\n"
    set nets [dict create up up upb upb dn dn dnb dnb vp vp vn vn c1p c1p c1n c1n vcm vcm ibias ib_pump en en preset preset vdd vdd vss vss]
    if {[model::has_port pump icp0]} {
        set nets [dict merge $nets [model::code_nets $code]]
    }
    append body "[model::instance xpump pump $nets]\n"
    append body "xfilter vp vn c1p c1n vss filter\nrline_p vp line_p {rforce}\nrline_n vn line_n {rforce}\n"
    append body "vline_p line_p 0 $vcm\nvline_n line_n 0 $vcm\n"
    append body ".control\n"

    # standby: pump off, lines held 0.2 V either side of vcm, current from the pump into each line
    append body "alterparam enable = 0\nreset\n"
    append body "alter vline_p dc = [expr {$vcm - 0.2}]\nalter vline_n dc = [expr {$vcm + 0.2}]\nop\n"
    append body "let leak_vp_a = i(vline_p)\nlet leak_vn_a = i(vline_n)\nprint leak_vp_a leak_vn_a\n"
    append body "alter vline_p dc = $vcm\nalter vline_n dc = $vcm\n"

    # preset: lines free, pfd in reset, preset divider on
    append body "alterparam enable = 1\nalterparam rforce = 1e12\nalterparam presetting = 1\nreset\nop\n"
    append body "let preset_vd = v(vp) - v(vn)\nprint preset_vd\n"
    append body "alterparam rforce = 1\nalterparam presetting = 0\n"
    append body "set wr_singlescale\nset numdgt=10\n"
    foreach {state level} {reset 0 up 1} {
        append body "alterparam enable = 1\nalterparam up = $level\nreset\n"
        append body "save all @n.xpump.xsp.nsg13_lv_pmos\[ids\] @n.xpump.xkn.nsg13_lv_nmos\[ids\]\n"
        foreach {line source} {vp vline_p vn vline_n} {
            set data [file join $sim::dir ${name}_${state}_$line.txt]
            append body "dc $source 0 $vdd $sweep_step\n"
            append body "wrdata $data v($line) abs(@n.xpump.xsp.nsg13_lv_pmos\[ids\]) abs(@n.xpump.xkn.nsg13_lv_nmos\[ids\]) v(xpump.dp)-v(vp) v(xpump.dnd)-v(vn)\n"
        }
    }
    append body ".endc\n"
    set values [run $name $body $temp]
    set files {}
    foreach state {reset up} {
        foreach line {vp vn} {
            lappend files [file join $sim::dir ${name}_${state}_$line.txt]
        }
    }
    set range [sim::python loop_model.py lines {*}$files --vcm $vcm --drop $pump::current_drop]
    set result [dict create leak_vp [sim::value $values leak_vp_a $name] leak_vn [sim::value $values leak_vn_a $name] \
        preset_vd [sim::value $values preset_vd $name]]
    foreach key {vp_low vp_high vn_low vn_high vd_min vd_max} {
        dict set result $key [sim::value $range ${key}_v $name]
    }
    return $result
}

# refbuf alone from a cold start: its coupling node where the later runs start, the reference
# period's drift there, and the delays that place their feedback edges (reference source to ref,
# ref edge to rstb at the release, and the counter's output stage from the integrator's count)
proc pump::precharge {vdd} {
    variable precharge_periods
    variable release
    set period [period]
    set target [target]
    set at [expr {$precharge_periods * $period}]
    set released [expr {$at + $release}]
    set stop [expr {$released + 2.5 * $period}]
    set half [expr {$vdd / 2}]
    set body [supplies $vdd]
    append body "xrefbuf refin ref clk vdd run rstb vdd vss refbuf\n"
    append body "cref ref vss 10f\ncclk clk vss 10f\ncrstb rstb vss 5f\n"
    append body "[loop::reference 0.5n]\n"
    append body "vrun runsource 0 pwl(0 0 [format %.6e $released] 0 [format %.6e [expr {$released + 50e-12}]] $vdd)\nrrun runsource run 1k\n"
    append body "bphase 0 phase i = $target\ncphase phase 0 1\n"
    append body "bdivider xm2source 0 v = {$vdd / 2 - $vdd / 2 * tanh(60 * sin(2 * pi * v(phase) / $pump::ndiv))}\n"
    append body "rdivider xm2source xm2 1k\n[loop::counter_stage]\ncfb fb vss 12f\n"
    append body ".ic v(rstb)=0 v(xrefbuf.rf_q)=0 v(xrefbuf.rf_sa)=$vdd v(phase)=0\n"
    append body ".tran 10p [format %.6e $stop] 0 10p\n"
    set lines [list ".control" "run" \
        "meas tran coupling_v find v(xrefbuf.ina) at=[format %.6e $at]" \
        "meas tran source_at when v(refsource)=0.4 rise=1 td=[format %.6e $released]" \
        "meas tran ref_at when v(ref)=$half rise=1 td=[format %.6e $released]" \
        "meas tran rstb_at when v(rstb)=$half rise=1 td=[format %.6e $at]" \
        "meas tran fb_at when v(fb)=$half rise=1 td=[format %.6e [expr {$at + 0.5 * $period}]]" \
        "set wr_singlescale" "set numdgt=15" "wrdata precharge.txt v(ref)" ".endc"]
    append body [join $lines \n]
    set values [run precharge $body]
    set drift [sim::value [sim::python lock.py reference [file join $sim::dir precharge.txt] $period $at] ref_drift_ps precharge]
    puts [format "reference period drift after %d periods of the run precharge: %.4f ps" $precharge_periods $drift]
    if {$drift > 0.1} {
        error "reference period still moves by $drift ps after $precharge_periods periods: no release"
    }
    # the integrator counts N from time zero, so fb's edge after at + T/2 is due at 51 T
    set stage [expr {[sim::value $values fb_at precharge] - ($precharge_periods + 1) * $period}]
    set retime [expr {[sim::value $values rstb_at precharge] - [sim::value $values ref_at precharge]}]
    set delay [expr {[sim::value $values ref_at precharge] - [sim::value $values source_at precharge]}]
    foreach {name value} [list stage $stage retime $retime ref_delay $delay] {
        if {$value <= 0 || $value > 1e-9} {
            error [format "the run precharge gave a %s delay of %.1f ps" $name [expr {$value * 1e12}]]
        }
    }
    dict create coupling [sim::value $values coupling_v precharge] stage $stage retime $retime ref_delay $delay
}

# refbuf, pfd, pump and filter on transistors, fb from a phase integrator at the tank's KVCO about
# the lock point, divided by N through the counter's output stage. The integrator starts at the
# release with the phase that puts its first edge at the static offset.
proc pump::lock_run {name code vd gain offset start} {
    variable release
    variable lock_periods
    variable step
    variable ndiv
    set vdd $::env(SIGNOFF_VDD)
    set period [period]
    set target [target]
    set vcm [sim::vcm $vdd]
    set vp [expr {$vcm + $vd / 2.0}]
    set vn [expr {$vcm - $vd / 2.0}]

    # The release is retimed on the reference edge 0.5 ns + 2 T, and the first counted edge meets
    # the next. A static offset past the two delays starts the phase below zero, which only
    # delays that edge, since the divider stays high below 0.75 N.
    set phase [expr {$target * ([dict get $start retime] + [dict get $start stage] - $offset)}]
    if {abs($phase) > 0.5 * $ndiv} {
        error [format "the lock run's start phase %.2f cycles is outside -N/2 to N/2" $phase]
    }
    set stop [expr {0.5e-9 + (2 + $lock_periods) * $period + 0.5e-9}]

    set body [supplies $vdd]
    append body [model::bias pump]
    append body "xrefbuf refin ref clk vdd run rstb vdd vss refbuf\ncclk clk vss 10f\n"
    append body "[loop::reference 0.5n]\n[loop::release_request $vdd]\nven en 0 $vdd\n"
    append body [core $code c1p c1n]
    append body [filter]
    append body "bphase 0 phase i = {v(rstb) > $vdd / 2 ? $target + $gain * (v(vp) - v(vn) - $vd) : 0}\ncphase phase 0 1\n"
    append body "bdivider xm2source 0 v = {v(phase) > [expr {0.75 * $ndiv}] ? $vdd / 2 - $vdd / 2 * tanh(60 * sin(2 * pi * v(phase) / $ndiv)) : $vdd}\n"
    append body "rdivider xm2source xm2 1k\n[loop::counter_stage]\n"

    # common-mode error as a probe on a node of its own
    append body "bcm cm_error 0 v = {(v(vp) + v(vn)) / 2 - v(vcm)}\n"
    append body ".ic v(vp)=$vp v(vn)=$vn v(phase)=$phase"
    append body " v(xrefbuf.ina)=[dict get $start coupling] v(rstb)=0 v(xrefbuf.rf_q)=0 v(xrefbuf.rf_sa)=$vdd\n"
    append body ".tran $step [format %.6e $stop] 0 $step\n"
    set from [format %.6e [expr {$release + 3 * $period}]]
    set lines [list ".control" "run" \
        "meas tran cm_mean avg v(cm_error) from=$from to=[format %.6e $stop]" \
        "meas tran cm_low min v(cm_error) from=$from to=[format %.6e $stop]" \
        "meas tran cm_high max v(cm_error) from=$from to=[format %.6e $stop]" \
        "set wr_singlescale" "set numdgt=15" \
        "wrdata ${name}_vd.txt v(vp)-v(vn)" "wrdata $name.txt v(ref) v(fb)" \
        "rusage traniter tranpoints" ".endc"]
    append body [join $lines \n]
    set values [loop::run $name $body $stop]
    set edges [sim::python lock.py settle [file join $sim::dir $name.txt] $period $release]
    dict create values $values edges $edges phase $phase
}

# codes of a bank table from the first calibration code to the last
proc pump::bank_codes {codes calibration} {
    set calibration [lsort -integer $calibration]
    set first [lindex $calibration 0]
    set last [lindex $calibration end]
    set kept {}
    foreach code $codes {
        if {$code >= $first && $code <= $last} {
            lappend kept $code
        }
    }
    if {[llength $kept] < 2} {
        error "no bank codes from $first to $last among $codes"
    }
    return $kept
}

# KVCO,diff at the lock band of N = 30, as the model bench finds it, with the trips of the window run
proc pump::kvco {} {
    variable fref
    set temp $::env(SIGNOFF_TEMP)

    # The bench reads the bank only at N = 30, which the calibration codes bracket, so the .ac
    # pass resonates the codes between them alone. The calibrated table there is unchanged.
    set vco::coarse_codes [bank_codes $vco::coarse_codes $vco::calibration_codes]

    set trim [vco::fit_trim]
    set table [vco::coarse_pass [vco::run_temp] $trim]
    set step [model::band_step $table [expr {30 * $fref}]]
    set trips [model::window_run window]
    lassign [model::lock_band 30 $trim $temp $step $trips] band data values
    dict create band $band trips $trips vd [sim::value $values vd_lock ramp] \
        gain [sim::value $values kvco_at_lock ramp] low [sim::value $values kvco_low ramp] \
        high [sim::value $values kvco_high ramp]
}

# static offset at vd between the three charge runs' values, for the lock run's start
proc pump::offset_at {vd offsets} {
    set points [lsort -real -index 0 $offsets]
    lassign [lindex $points 0] v0 s0
    if {[llength $points] == 1} {
        return $s0
    }
    foreach point [lrange $points 1 end] {
        lassign $point v1 s1
        if {$vd <= $v1 || $point eq [lindex $points end]} {
            return [expr {$s0 + ($s1 - $s0) * ($vd - $v0) / ($v1 - $v0)}]
        }
        set v0 $v1
        set s0 $s1
    }
}

proc pump::cpu {label mark} {
    puts [format "cpu of %s: %.0f s" $label [expr {$sim::cpu - $mark}]]
}

# charge curve at the trips' mean, at one code
proc pump::centre {code trips start} {
    lassign $trips low high
    curve charge_centre_$code $code [expr {($low + $high) / 2}] $start
}

# charge runs at the trips about the centre's static offset, with the centre's run as centre
proc pump::charges {code trips centre start} {
    variable edge_offsets
    lassign $trips low high
    set runs [dict create centre $centre]
    set offset [expr {[sim::value [charge_figures $centre [nominal $code]] static_offset_ps charge_centre_$code] * 1e-12}]
    set aims {}
    foreach aim $edge_offsets {
        lappend aims [expr {$offset + $aim}]
    }
    foreach {label level} [list lo $low hi $high] {
        set run [edge_run charge_${label}_$code $code $level $aims $start]
        if {$run ne ""} {
            dict set runs $label $run
        }
    }
    return $runs
}

# Code as the model bench chooses it, from the small-signal charge gain at the lowest code, then
# the trips at the chosen code alone; returns the code and the runs of charges
proc pump::coded_runs {kvco start} {
    set trips [dict get $kvco trips]
    set code [expr {[model::has_port pump icp0] ? 0 : ""}]
    set centre [centre $code $trips $start]
    if {$code ne ""} {
        set figures [charge_figures $centre [nominal $code]]
        set ratio [sim::value $figures gain_small charge_centre_$code]
        set chosen [sim::python loop_model.py code --kvco-low [dict get $kvco low] --kvco-high [dict get $kvco high] --charge-ratio $ratio]
        set picked [expr {int([sim::value $chosen icp_code code])}]
        puts [format "pump code %d from Icp g KVCO aimed at %s uA MHz/V, with g %.3f from the run charge_centre_%d" $picked \
            [sim::value $chosen gain_product code] $ratio $code]
        if {$picked != $code} {
            set code $picked
            set centre [centre $code $trips $start]
        }
    }
    list $code [charges $code $trips $centre $start]
}

# Three errors about a trip's static offset, moved by edge_shift toward the zero while every
# charge read so far has the same sign; the runs' points are read together. A trip where the
# net charge keeps its sign over every try has no static offset in reach, which is reported
# and returns nothing, so that the lock run and the spur still follow.
proc pump::edge_run {name code vd aims start} {
    variable edge_shift
    variable edge_tries
    for {set try 0} {$try < $edge_tries} {incr try} {
        set label [expr {$try == 0 ? $name : "${name}_$try"}]
        set next [charge_run $label $code $vd $aims $start]
        if {$try == 0} {
            set run $next
        } else {
            foreach key {aims errors charges_p charges_n} {
                dict set run $key [concat [dict get $run $key] [dict get $next $key]]
            }
        }
        set signs {}
        foreach up [dict get $run charges_p] down [dict get $run charges_n] {
            lappend signs [expr {$up > $down ? 1 : -1}]
        }
        if {[llength [lsort -unique $signs]] > 1} {
            return $run
        }
        set signs [lindex $signs 0]
        set moved {}
        foreach aim $aims {
            lappend moved [expr {$aim - $signs * $edge_shift}]
        }
        puts [format "the run %s has no zero of the net charge from %.1f to %.1f ps, so the errors move by %+.0f ps" \
            $label [expr {[lindex [lsort -real $aims] 0] * 1e12}] [expr {[lindex [lsort -real $aims] end] * 1e12}] \
            [expr {-$signs * $edge_shift * 1e12}]]
        set aims $moved
    }
    set errors [lsort -real [dict get $run errors]]
    puts [format "no static offset at Vd %+.3f V: the net charge keeps one sign from %+.1f to %+.1f ps at the pins over %d runs from %s" \
        $vd [expr {[lindex $errors 0] * 1e12}] [expr {[lindex $errors end] * 1e12}] $edge_tries $name]
    return ""
}

proc pump::nominal {code} {
    expr {$code eq "" ? 100e-6 : [sim::pump_current $code]}
}

proc pump::main {} {
    variable curve_offsets
    variable gain_offsets
    variable spur_periods
    set corner [sim::corner]
    set vdd [dict get $corner vdd]
    set seed [dict get $corner seed]
    puts "pump bench at [dict get $corner name], [dict get $corner temp] C, vdd $vdd V[expr {$seed eq "" ? "" : ", mismatch seed $seed"}] (schematic)"

    set mark $sim::cpu
    set kvco [kvco]
    set vd [dict get $kvco vd]
    set gain [dict get $kvco gain]
    lassign [dict get $kvco trips] low high
    puts [format "N = 30 locks in band %d at Vd %+.3f V, KVCO,diff %.2f MHz/V there and %.2f to %.2f MHz/V over the trips %+.3f to %+.3f V (run ramp_n30_b%d, schematic tank in pll_osc with its loads, since tank_array is not drawn yet)" \
        [dict get $kvco band] $vd [expr {$gain / 1e6}] [expr {[dict get $kvco low] / 1e6}] [expr {[dict get $kvco high] / 1e6}] $low $high [dict get $kvco band]]
    sim::figure kvco_lock_mhz_per_v [expr {$gain / 1e6}]
    sim::figure vd_lock_v $vd %.4f
    cpu "the kvco runs" $mark

    set start [precharge $vdd]
    puts [format "reference source to ref %.1f ps, ref to rstb at the release %.1f ps, counter output stage %.1f ps (run precharge, schematic)" \
        [expr {[dict get $start ref_delay] * 1e12}] [expr {[dict get $start retime] * 1e12}] [expr {[dict get $start stage] * 1e12}]]

    set mark $sim::cpu
    lassign [coded_runs $kvco $start] code runs
    sim::figure pump_code [expr {$code eq "" ? -1 : $code}] %d
    set nominal [nominal $code]

    set statics {}
    foreach label {lo centre hi} {
        if {![dict exists $runs $label]} {
            puts "static_offset_${label}_ps is not printed: its trip has no static offset in reach (above)"
            continue
        }
        set run [dict get $runs $label]
        set figures [charge_figures $run $nominal]
        set offset [sim::value $figures static_offset_ps charge_${label}_$code]
        lappend statics [list [dict get $run vd] [expr {$offset * 1e-12}]]
        puts [format "static offset at Vd %+.3f V: %+.2f ps (run charge_%s_%s, schematic)" [dict get $run vd] $offset $label $code]
        sim::figure static_offset_${label}_ps $offset %.3f
    }
    set centre [dict get $runs centre]
    set figures [charge_figures $centre $nominal]
    puts [format "charge a period against the error at the pfd pins, lines held at Vd %+.3f V, code %s (%.1f uA nominal) (schematic):" \
        [dict get $centre vd] $code [expr {$nominal * 1e6}]]
    set index 0
    foreach aim [dict get $centre aims] error [dict get $centre errors] up [dict get $centre charges_p] down [dict get $centre charges_n] {
        set part [expr {$index < [dict get $centre fine] ? "coarse" : "fine"}]
        puts [format "  %+8.2f ps: %+8.2f fC into vp, %+8.2f fC into vn, %+8.2f fC differential (run charge_centre_%s_%s)" \
            [expr {$error * 1e12}] [expr {$up * 1e15}] [expr {$down * 1e15}] [expr {($up - $down) / 2 * 1e15}] $code $part]
        if {$part eq "coarse"} {
            sim::figure charge_[tag $aim]_fc [expr {($up - $down) / 2 * 1e15}] %.3f
        }
        incr index
    }
    puts "charge gain over nominal at each error from the static offset, the small-signal one from the slope within 30 ps of it (runs charge_centre_${code}_coarse and _fine)"
    foreach offset $gain_offsets {
        foreach sign {m p} {
            set name gain_${sign}[expr {int(round($offset * 1e12))}]
            sim::figure charge_$name [sim::value $figures $name charge_centre_$code] %.3f
        }
    }
    sim::figure charge_gain_small [sim::value $figures gain_small charge_centre_$code] %.3f
    cpu "the charge runs" $mark

    set mark $sim::cpu
    set lines [line_run lines_$code $code]
    puts [format "line range at %.2f V: vp %.3f to %.3f V, vn %.3f to %.3f V, so Vd %+.3f to %+.3f V about vcm %.3f V (run lines_%s, schematic)" \
        $vdd [dict get $lines vp_low] [dict get $lines vp_high] [dict get $lines vn_low] [dict get $lines vn_high] \
        [dict get $lines vd_min] [dict get $lines vd_max] [sim::vcm $vdd] $code]
    sim::figure vd_min_v [dict get $lines vd_min] %.4f
    sim::figure vd_max_v [dict get $lines vd_max] %.4f
    puts "standby leakage from the pump into each line, pump off, lines 0.2 V either side of vcm (run lines_$code, schematic)"
    sim::figure leak_vp_pa [expr {[dict get $lines leak_vp] * 1e12}] %.3f
    sim::figure leak_vn_pa [expr {[dict get $lines leak_vn] * 1e12}] %.3f
    cpu "the line run" $mark

    set mark $sim::cpu
    set offset [offset_at $vd $statics]
    set locked [lock_run lock $code $vd $gain $offset $start]
    set values [dict get $locked values]
    set edges [dict get $locked edges]
    puts [format "run lock: refbuf, pfd, pump, filter and bias on transistors, fb from a phase integrator at %.2f MHz/V about Vd %+.3f V divided by 30 through the counter's output stage, started %.2f cycles on so that its first edge meets the static offset %+.2f ps (schematic)" \
        [expr {$gain / 1e6}] $vd [dict get $locked phase] [expr {$offset * 1e12}]]
    sim::figure start_error_ps [sim::value $edges start_error_ps lock] %.3f
    sim::figure lock_error_ps [sim::value $edges lock_error_ps lock] %.3f
    sim::figure ref_drift_lock_ps [sim::value $edges ref_drift_ps lock] %.4f
    puts "common-mode error, (vp + vn) / 2 less vcm, from three periods after the release to the end of the run lock"
    foreach name {cm_mean cm_low cm_high} {
        sim::figure ${name}_mv [expr {[sim::value $values $name lock] * 1e3}] %.3f
    }
    set spur [sim::python spur.py [file join $sim::dir lock_vd.txt] --kvco $gain --fref $pump::fref --periods $spur_periods]
    puts [format "reference spur from the last %d periods of the run lock at the schematic tank's KVCO,diff %.2f MHz/V (tank_array is not drawn yet): lower %.2f dBc, upper %.2f dBc, at twice fref %.2f dBc, ripple %.3f mVpp with a drift of %+.3f mV taken out (schematic)" \
        $spur_periods [expr {$gain / 1e6}] [sim::value $spur spur_lower_dbc lock] [sim::value $spur spur_upper_dbc lock] \
        [sim::value $spur spur2_dbc lock] [sim::value $spur ripple_pp_mv lock] [sim::value $spur vd_drift_mv lock]]
    sim::figure ripple_pp_mv [sim::value $spur ripple_pp_mv lock] %.4f
    sim::figure vd_drift_mv [sim::value $spur vd_drift_mv lock] %.4f
    sim::figure ref_spur2_dbc [sim::value $spur spur2_dbc lock] %.3f
    sim::figure ref_spur_dbc [sim::value $spur spur_dbc lock] %.3f
    cpu "the lock runs" $mark
}
