#!/usr/bin/env tclsh
# Power-down supply current of both supplies

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::salta::powerdown {}

# Return the one value that a log prints as "name = number", refusing a
# missing, repeated or garbled one
proc ::salta::powerdown::log_figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*$" $log]
    if {[llength $values] == 0} {
        error "powerdown: the log prints no $name"
    }
    if {[llength $values] > 2} {
        error "powerdown: the log prints $name more than once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || ![::salta::measure::finite $value]} {
        error "powerdown: the log prints $name as '$value', not a number"
    }
    return $value
}

# Return the supply current in each window, the analog supply's there plus
# the digital supply's, which is the same in both because the sequencer
# holds its reset state through every power-down. A negative current
# would be a supply that charges the channel, so it is refused.
proc ::salta::powerdown::totals {analog digital} {
    set totals {}
    foreach value [concat [dict values $analog] [list $digital]] {
        if {![string is double -strict $value] || ![::salta::measure::finite $value] || $value < 0} {
            error "powerdown: '$value' is no supply current"
        }
    }
    if {![dict size $analog]} {
        error "powerdown: no analog window"
    }
    dict for {window value} $analog {
        dict set totals $window [expr {$value + $digital}]
    }
    return $totals
}

# Return the worse of the windows' totals
proc ::salta::powerdown::worst {totals} {
    if {![dict size $totals]} {
        error "powerdown: no window"
    }
    return [tcl::mathfunc::max {*}[dict values $totals]]
}

proc ::salta::powerdown::main {} {
    source [file join $::salta::root scripts command_bench.tcl]
    set root $::salta::root
    set dir [::salta::command::prepare powerdown $root]
    foreach needed [list [file join $root build cosim salta_seq_cosim.so] \
            [file join $root build seq salta_seq.spice]] {
        if {![file exists $needed]} {
            puts stderr "powerdown: $needed is missing, run make"
            exit 1
        }
    }
    cd $dir

    # analog supply through a wake and back, with the co-simulated sequencer
    set log [::salta::command::run_deck powerdown $root $dir \
        [file join $root benches powerdown_channel.sp] channel]
    foreach window {cold after} {
        dict set analog $window [log_figure $log i_${window}_analog_ua]
    }

    # digital supply of the routed sequencer in power-down
    set log [::salta::command::run_deck powerdown $root $dir \
        [file join $root benches powerdown_seq.sp] sequencer]
    set digital [log_figure $log i_digital_ua]

    set totals [totals $analog $digital]
    foreach window {cold after} {
        puts [format "i_%s_analog_ua = %.5f" $window [dict get $analog $window]]
    }
    puts [format "i_digital_ua = %.5f" $digital]
    foreach window {cold after} {
        puts [format "i_%s_ua = %.5f" $window [dict get $totals $window]]
    }
    puts [format "i_ua = %.5f" [worst $totals]]
}

namespace eval ::salta {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::salta::powerdown::main} message]} {
        puts stderr $message
        exit 1
    }
}
