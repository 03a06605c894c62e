# shared procedures of the command benches

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    variable cpu 0.0
    variable niceness 0
}

proc sim::corner {} {
    foreach name {CORNER PROCESS VDD TEMP HEADER NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)]} {
            error "SIGNOFF_$name is not set: run this bench through signoff, or source bench/dev-env.sh"
        }
    }
    dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
        vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
        seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
}

# nominal temperature of a named corner, for trims fitted at the corner's own temperature
proc sim::corner_temp {corner} {
    dict get {tt 27 ss_hot 125 ff_cold -40} $corner
}

# common mode of the control lines, as the bias divider sets it
proc sim::vcm {vdd} {
    expr {0.47 * $vdd}
}

# tracking-window trip points in Vd, lo then hi
proc sim::trips {} {
    return {-0.65 -0.12}
}

# pump current of a 3-bit code, about 12 % a step
proc sim::pump_current {code} {
    expr {160e-6 * pow(1.12, $code)}
}

# write DECK.sp in the run folder around the header and the cells, run it, and return its name = value lines
proc sim::run {name body {temp ""}} {
    sim::finish [sim::start $name $body $temp]
}

# the same run started in the background; sim::finish waits for it and reads it
proc sim::start {name body {temp ""}} {
    variable dir
    set header [open $::env(SIGNOFF_HEADER)]
    set text [read $header]
    close $header
    if {$temp ne ""} {
        regsub -line {^\.temp .*$} $text ".temp $temp" text
    }
    set path [file join $dir $name.sp]
    set deck [open $path w]
    puts $deck "* $name"
    puts $deck $text
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck $body
    puts $deck ".end"
    close $deck

    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    variable niceness
    set command [list /usr/bin/time -f "cpu_seconds %U %S" -o $name.time ngspice -b $path]
    if {$niceness > 0} {
        set command [list nice -n $niceness {*}$command]
    }
    set channel [open |[list {*}$command >& $log] w]
    cd $here
    list $name $channel
}

proc sim::finish {job} {
    variable dir
    variable cpu
    lassign $job name channel
    set log [file join $dir $name.log]
    if {[catch {close $channel}]} {
        error "ngspice failed on $name: see $log"
    }
    set stream [open $log]
    set output [read $stream]
    close $stream
    foreach pattern {{(?m)^Error[: ].*$} {(?m)^.*singular matrix.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $output line]} {
            error "ngspice reported on $name: $line (see $log)"
        }
    }
    set seconds [sim::cpu_seconds [file join $dir $name.time]]
    if {$seconds ne ""} {
        set cpu [expr {$cpu + $seconds}]
    }
    # a measure line goes on with its window after the value
    sim::values $output {^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)}
}

# user and system seconds that /usr/bin/time -f "cpu_seconds %U %S" wrote, or nothing
proc sim::cpu_seconds {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        return ""
    }
    expr {$user + $system}
}

# {name value} of every line of text that pattern takes apart
proc sim::values {text pattern} {
    set values [dict create]
    foreach {-> key value} [regexp -all -inline -line $pattern $text] {
        dict set values $key $value
    }
    return $values
}

# a figure that must exist in a run's values
proc sim::value {values key {run ""}} {
    if {![dict exists $values $key]} {
        error "the run $run printed no $key"
    }
    dict get $values $key
}

proc sim::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# numeric work in NumPy: model/NAME.py with arguments, returns its name = value lines
proc sim::python {script args} {
    variable root
    set output [exec python3 [file join $root model $script] {*}$args 2>@1]
    sim::values $output {^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$}
}
