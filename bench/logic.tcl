# logic: the Verilator bench with the loop model, the Icarus reset test and the d_cosim wrapper

namespace eval logic {
    variable cpu [dict create]
}

proc logic::dir {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path $::env(SIGNOFF_DIR)
    } else {
        set path [file join $sim::root build logic]
    }
    file mkdir $path
    return $path
}

# every module of the logic, the cosimulation wrapper included
proc logic::sources {} {
    set files [lsort [glob -directory [file join $sim::root logic] *.sv]]
    if {[llength $files] == 0} {
        error "no SystemVerilog sources in logic/"
    }
    return $files
}

# run a tool in a folder, add its CPU time under label, and return its output
proc logic::tool {label folder args} {
    variable cpu
    set times [file join $folder $label.time]
    set here [pwd]
    cd $folder
    set failed [catch {exec /usr/bin/time -f "cpu_seconds %U %S" -o $times {*}$args 2>@1} output]
    cd $here
    set seconds [expr {[file exists $times] ? [sim::cpu_seconds $times] : ""}]
    if {$seconds ne ""} {
        if {![dict exists $cpu $label]} {
            dict set cpu $label 0.0
        }
        dict set cpu $label [expr {[dict get $cpu $label] + $seconds}]
    }
    if {$failed} {
        error "$label failed in $folder:\n$output"
    }
    return $output
}

proc logic::figure {output name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        error "the run printed no $name"
    }
    return $value
}

proc logic::bench {} {
    set folder [file join [dir] bench]
    file mkdir $folder
    set tb [file join $sim::root logic tb logic_bench.cpp]
    logic::tool verilator $folder verilator --cc --exe --build -j 1 -O2 --top-module pll_logic \
        -Wno-fatal -Wno-DECLFILENAME --Mdir obj -CFLAGS "-O2 -std=c++17" {*}[sources] $tb -o logic_bench
    set output [logic::tool logic_bench $folder [file join $folder obj logic_bench] [file join $sim::root tests cases]]
    puts $output
    figure $output failures
}

proc logic::reset_test {} {
    set folder [file join [dir] reset]
    file mkdir $folder
    set tb [file join $sim::root logic tb reset_test.sv]
    logic::tool iverilog $folder iverilog -g2012 -o reset_test.vvp -s reset_test $tb {*}[sources]
    set output [logic::tool vvp $folder vvp -n reset_test.vvp]
    puts $output
    figure $output reset_unknowns
}

proc logic::main {} {
    variable cpu
    set start [clock milliseconds]
    logic::bench
    logic::reset_test
    set parts {}
    dict for {label seconds} $cpu {
        lappend parts "$label [format %.1f $seconds] s"
    }
    puts "cpu: [join $parts {, }], wall [expr {([clock milliseconds] - $start) / 1000}] s"
}

# d_cosim library of logic/pll_cosim.sv with run asserted on clk edge release_clock, and tank_en
# or pump_en in from_logic driven by the sequencer from reset instead of held high by the wrapper
proc logic::cosim_build {folder {release_clock 16} {from_logic {}}} {
    if {$release_clock < 10} {
        error "the wrapper cannot release before clk edge 10"
    }
    set held {tank_en pump_en}
    set options {}
    foreach net $from_logic {
        if {$net ni $held} {
            error "$net cannot come from the logic's sequencer: only tank_en and pump_en are held by the wrapper"
        }
    }
    foreach net $held parameter {TANK_FROM_LOGIC PUMP_FROM_LOGIC} {
        lappend options -G$parameter=[expr {$net in $from_logic}]
    }
    file mkdir $folder
    # vlnggen names its library after a .v source, and the sources here are .sv
    file delete -force [file join $folder .so] [file join $folder _obj_dir]
    logic::tool vlnggen $folder ngspice vlnggen -- --top-module pll_cosim -GRELEASE_CLOCK=$release_clock \
        {*}$options -Wno-fatal -Wno-DECLFILENAME {*}[sources]
    set library [file join $folder pll_cosim.so]
    file rename -force [file join $folder .so] $library

    # the enables that the wrapper holds, for cosim_start
    set kept {}
    foreach net $held {
        if {$net ni $from_logic} {
            lappend kept $net
        }
    }
    set stream [open [file rootname $library].held w]
    puts $stream $kept
    close $stream
    return $library
}

# enables held high by the wrapper of a library from cosim_build
proc logic::held_enables {library} {
    set path [file rootname $library].held
    if {![file exists $path]} {
        error "no $path beside $library"
    }
    set stream [open $path]
    set held [string trim [read $stream]]
    close $stream
    foreach net $held {
        if {$net ni {tank_en pump_en}} {
            error "$path names $net, not an enable that the wrapper holds"
        }
    }
    return $held
}

# nets of each port vector, in the order that the built library takes its pins
proc logic::port_order {library kind} {
    set header [file join [file dirname $library] _obj_dir $kind.h]
    if {![file exists $header]} {
        error "no $header beside $library"
    }
    set stream [open $header]
    set text [read $stream]
    close $stream
    set names {
        pins {logic_rstb clk fb hi lo host_icp2 host_icp1 host_icp0 host_n31 host_track}
        codes {host_band6 host_band5 host_band4 host_band3 host_band2 host_band1 host_band0
               host_dp1_5 host_dp1_4 host_dp1_3 host_dp1_2 host_dp1_1 host_dp1_0
               host_dp2_5 host_dp2_4 host_dp2_3 host_dp2_2 host_dp2_1 host_dp2_0
               host_dn1_5 host_dn1_4 host_dn1_3 host_dn1_2 host_dn1_1 host_dn1_0
               host_dn2_5 host_dn2_4 host_dn2_3 host_dn2_2 host_dn2_1 host_dn2_0}
        lines {tank_en div_en pump_en out_en ref_en preset run icp2 icp1 icp0 n31
               locked lost cal_fail hunt busy}
        code_lines {band6 band5 band4 band3 band2 band1 band0 dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0
                    dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
                    dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0}
    }
    set order {}
    foreach {-> port msb lsb} [regexp -all -inline {VL_DATA\([0-9]*,(\w+),([0-9]+),([0-9]+)\)} $text] {
        if {![dict exists $names $port] || [llength [dict get $names $port]] != $msb - $lsb + 1} {
            error "port $port\[$msb:$lsb\] of $header is not the wrapper's"
        }
        lappend order $port
    }
    if {[llength $order] != 2} {
        error "$header holds [llength $order] port vectors, not two"
    }
    set nets {}
    foreach port $order {
        lappend nets {*}[dict get $names $port]
    }
    return $nets
}

proc logic::bits {value count} {
    set levels {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1 ? "vdd" : "vss"}]
    }
    return $levels
}

# SPICE lines of the logic in a deck: library from cosim_build, codes a dict of band dp1 dp2 dn1 dn2,
# nets a dict renaming any input or output net, prefix naming the bridge-side digital nodes
proc logic::cosim_lines {library vdd codes pump n31 track {nets {}} {prefix lg}} {
    foreach name {band dp1 dp2 dn1 dn2} width {7 6 6 6 6} {
        set value [dict get $codes $name]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "$name code $value does not fit $width bits"
        }
    }
    if {$pump < 0 || $pump > 7} {
        error "pump code $pump does not fit 3 bits"
    }

    # constant lines, held at a supply rail
    set constant [dict create]
    foreach net {host_icp2 host_icp1 host_icp0} level [bits $pump 3] {
        dict set constant $net $level
    }
    dict set constant host_n31 [expr {$n31 ? "vdd" : "vss"}]
    dict set constant host_track [expr {$track ? "vdd" : "vss"}]
    foreach name {band dp1 dp2 dn1 dn2} width {7 6 6 6 6} {
        set bit [expr {$width - 1}]
        foreach level [bits [dict get $codes $name] $width] {
            dict set constant [expr {$name eq "band" ? "host_band$bit" : "host_${name}_$bit"}] $level
            incr bit -1
        }
    }

    set inputs [port_order $library inputs]
    set outputs [port_order $library outputs]
    set analog_in {}
    set digital_in {}
    foreach net $inputs {
        if {[dict exists $constant $net]} {
            lappend analog_in [dict get $constant $net]
        } else {
            lappend analog_in [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        }
        lappend digital_in ${prefix}_i[llength $digital_in]
    }
    set digital_out {}
    set analog_out {}
    set lines {}
    foreach net $outputs {
        set node ${prefix}_o[llength $digital_out]
        lappend digital_out $node
        set target [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        lappend analog_out ${prefix}_d[llength $analog_out]
        lappend lines "r${prefix}_$net ${prefix}_d[expr {[llength $analog_out] - 1}] $target 1k"
    }

    set low [expr {0.3 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set text {}
    lappend text ".model ${prefix}_in adc_bridge in_low=$low in_high=$high rise_delay=1p fall_delay=1p"
    lappend text ".model ${prefix}_out dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=50p t_fall=50p"
    # d_cosim posts every output change after delay, here the order of a flop's clock-to-output time
    lappend text ".model ${prefix}_logic d_cosim simulation=\"$library\" delay=100p"
    lappend text "a${prefix}_in \[[join $analog_in]\] \[[join $digital_in]\] ${prefix}_in"
    lappend text "a${prefix}_logic \[[join $digital_in]\] \[[join $digital_out]\] ${prefix}_logic"
    lappend text "a${prefix}_out \[[join $digital_out]\] \[[join $analog_out]\] ${prefix}_out"
    lappend text {*}$lines
    join $text "\n"
}

# output levels that the wrapper drives before the sequencer starts the oscillator, as in pll_cosim.sv,
# with the enables in held high and the others low as the sequencer leaves them in reset
proc logic::preset_levels {codes pump n31 {held {tank_en pump_en}}} {
    set levels [dict create tank_en [expr {"tank_en" in $held}] div_en 0 pump_en [expr {"pump_en" in $held}] \
        out_en 0 ref_en 0 preset 1 run 0 n31 [expr {$n31 ? 1 : 0}] locked 0 lost 0 cal_fail 0 hunt 0 busy 1]
    foreach net {icp2 icp1 icp0} level [bits $pump 3] {
        dict set levels $net [expr {$level eq "vdd"}]
    }
    foreach name {band dp1 dp2 dn1 dn2} width {7 6 6 6 6} {
        set bit [expr {$width - 1}]
        foreach level [bits [dict get $codes $name] $width] {
            dict set levels [expr {$name eq "band" ? "band$bit" : "${name}_$bit"}] [expr {$level eq "vdd"}]
            incr bit -1
        }
    }
    return $levels
}

# .ic terms that start every output of cosim_lines, on both sides of its 1 kOhm, at the wrapper's
# levels before the hand-over, since d_cosim gives every output zero in the operating point
proc logic::cosim_start {library vdd codes pump n31 {nets {}} {prefix lg}} {
    set levels [preset_levels $codes $pump $n31 [held_enables $library]]
    set terms {}
    set index 0
    foreach net [port_order $library outputs] {
        if {![dict exists $levels $net]} {
            error "no starting level for the wrapper output $net"
        }
        set volts [expr {[dict get $levels $net] ? $vdd : 0}]
        set target [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        lappend terms "v(${prefix}_d$index)=$volts" "v($target)=$volts"
        incr index
    }
    join $terms
}

# a short deck around the library: clk and fb from pulse sources, the codes and run read back,
# with the enables in from_logic driven by the sequencer
proc logic::cosim_demo {{from_logic {}}} {
    set folder [file join [dir] cosim]
    set release_clock 12
    set library [cosim_build $folder $release_clock $from_logic]
    set held [held_enables $library]
    set vdd 1.2
    set period [expr {2.0 / 245.76e6}]
    set codes [dict create band 57 dp1 20 dp2 6 dn1 41 dn2 59]
    set lines [cosim_lines $library $vdd $codes 3 0 1]
    set first_edge 2e-9
    set deck [file join $folder cosim_demo.sp]
    set stream [open $deck w]
    puts $stream "* d_cosim demo of the logic wrapper"
    puts $stream "vsupply vdd 0 $vdd"
    puts $stream "vground vss 0 0"
    puts $stream "* clk from refbuf, fb from the counter, each through its driver's resistance"
    puts $stream "vclk clksource 0 pulse(0 $vdd $first_edge 100p 100p [expr {$period / 2 - 100e-12}] $period)"
    puts $stream "rclk clksource clk 1k"
    puts $stream "cclk clk vss 10f"
    puts $stream "vfb fbsource 0 pulse(0 $vdd 1n 50p 50p [expr {$period / 4 - 50e-12}] [expr {$period / 2}])"
    puts $stream "rfb fbsource fb 1k"
    puts $stream "cfb fb vss 10f"
    puts $stream "* reset pulse at power-up, every other input low"
    puts $stream "vrstb rstbsource 0 pwl(0 $vdd 0.2n $vdd 0.25n 0 1n 0 1.05n $vdd)"
    puts $stream "rrstb rstbsource logic_rstb 1k"
    foreach net {hi lo} {
        puts $stream "r$net $net vss 1k"
    }
    puts $stream $lines
    foreach net {band0 band1 band2 band3 band4 band5 band6 run preset pump_en tank_en div_en ref_en out_en} {
        puts $stream "c$net $net vss 10f"
    }
    puts $stream ".tran 10p [expr {$first_edge + ($release_clock + 4) * $period}]"
    puts $stream ".control"
    puts $stream "run"
    puts $stream "set wr_singlescale"
    puts $stream "set numdgt=15"
    puts $stream "wrdata held.txt v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) [lmap net $held {string cat v($net)}] v(icp0) v(icp1) v(icp2)"
    foreach at [list 0.5e-9 [expr {$first_edge + ($release_clock + 3) * $period}]] name {band_start band_end} {
        puts $stream "let $name = 0"
        for {set bit 0} {$bit < 7} {incr bit} {
            puts $stream "meas tran level_$bit find v(band$bit) at=$at"
            puts $stream "let $name = $name + (level_$bit gt [expr {$vdd / 2}]) * [expr {1 << $bit}]"
        }
        puts $stream "echo $name = \$&$name"
    }
    puts $stream "meas tran codes_time when v(band0)=[expr {$vdd / 2}] rise=1"
    puts $stream "meas tran run_time when v(run)=[expr {$vdd / 2}] rise=1"
    puts $stream "meas tran preset_time when v(preset)=[expr {$vdd / 2}] fall=1"
    foreach net [concat $from_logic {div_en ref_en out_en}] {
        puts $stream "meas tran ${net}_time when v($net)=[expr {$vdd / 2}] rise=1"
    }
    puts $stream "let run_clock = floor((run_time - $first_edge) / $period) + 1"
    puts $stream "echo run_clock = \$&run_clock"
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
    set output [logic::tool ngspice $folder ngspice -b $deck]
    if {[regexp -line {^.*(Error|error:).*$} $output line]} {
        error "ngspice reported on $deck: $line"
    }
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(band_start|band_end|run_clock|codes_time|run_time|preset_time|\w+_en_time)\s*=\s*(\S+)} $line -> name value]} {
            puts "$name = $value"
        }
    }
    puts "held_changes = [held_changes [file join $folder held.txt] $vdd 0.3e-9]"
    puts "deck: $deck"
}

# crossings of vdd/2 after a time on lines that must hold from the start (codes and enables)
proc logic::held_changes {path vdd after} {
    set stream [open $path]
    set changes 0
    set previous {}
    while {[gets $stream line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[lindex $values 0] < $after} {
            continue
        }
        set levels {}
        foreach value [lrange $values 1 end] {
            lappend levels [expr {$value > $vdd / 2}]
        }
        if {$previous ne {}} {
            foreach old $previous new $levels {
                if {$old != $new} {
                    incr changes
                }
            }
        }
        set previous $levels
    }
    close $stream
    if {$previous eq {}} {
        error "no samples after $after s in $path"
    }
    return $changes
}
