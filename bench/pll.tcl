#!/usr/bin/env tclsh
# command benches of pepper-tank: tclsh bench/pll.tcl vco|loop|model|noise

set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here vco.tcl]
source [file join $here loop.tcl]
source [file join $here noise.tcl]
source [file join $here model.tcl]

set bench [lindex $argv 0]
set start [clock milliseconds]
switch -- $bench {
    vco { vco::main }
    loop { loop::main }
    model { model::main }
    noise { noise::main }
    default {
        puts stderr "usage: tclsh bench/pll.tcl vco|loop|model|noise"
        exit 2
    }
}
puts "cpu: ngspice [format %.1f $sim::cpu] s, wall [expr {([clock milliseconds] - $start) / 1000}] s"
