#!/usr/bin/env tclsh
# command benches of pepper-tank: tclsh bench/pll.tcl loop|model|pump|vco|noise|logic|logic_cosim

set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here vco.tcl]
source [file join $here loop.tcl]
source [file join $here noise.tcl]
source [file join $here model.tcl]
source [file join $here pump.tcl]
source [file join $here logic.tcl]

set bench [lindex $argv 0]
set start [clock milliseconds]
switch -- $bench {
    vco {
        # the vco runs yield the cores to the loop and model runs, whose chains are longer
        set sim::niceness 10
        vco::main
    }
    loop { loop::main }
    model { model::main }
    pump { pump::main }
    noise { noise::main }
    logic {
        logic::main
        exit 0
    }
    logic_cosim {
        logic::cosim_demo
        exit 0
    }
    default {
        puts stderr "usage: tclsh bench/pll.tcl loop|model|pump|vco|noise|logic|logic_cosim"
        exit 2
    }
}
puts "cpu: ngspice [format %.1f $sim::cpu] s, wall [expr {([clock milliseconds] - $start) / 1000}] s"
