#!/usr/bin/env tclsh
# Waveform model of the supply ripple table

namespace eval ::salta::psrr_model {
    variable vdd 1.2

    # 5 mV of ripple from 2 ms, 0.1 mV of it at OUT over the last two periods
    # and three times as much before, and a gain of 100 on the gain copy
    variable ripple {
        freq 50 start 2e-3 ready 17.5e-6 stop 62e-3
        supply 5e-3 out 0.1e-3 early_out 0.3e-3 out_phase 0.7
        input 0.5e-3 gain 100 gain_phase 0.3
    }
}

# Supply gain, differential gain and rejection in dB, worked out from the model
proc ::salta::psrr_model::expected {} {
    variable ripple
    dict with ripple {}
    return [list [expr {20 * log10($out / $supply)}] [expr {20 * log10($gain)}] \
        [expr {20 * log10($supply * $gain / $out)}]]
}

proc ::salta::psrr_model::rows {} {
    variable ripple
    variable vdd
    dict with ripple {}
    set pi [expr {acos(-1)}]
    set window [expr {$stop - 2.0 / $freq}]

    # sample every 0.1 ms and on both sides of the ready edge
    set grid {}
    for {set n 0} {$n <= round($stop * 1e7)} {incr n 1000} {
        lappend grid $n
    }
    lappend grid [expr {round($ready * 1e7) - 1}] [expr {round($ready * 1e7) + 1}]

    set rows {}
    foreach n [lsort -integer -unique $grid] {
        set t [expr {$n * 1e-7}]
        set phase [expr {$t < $start ? 0.0 : 2 * $pi * $freq * ($t - $start)}]
        set on [expr {$t < $start ? 0.0 : 1.0}]
        set size [expr {$t < $window ? $early_out : $out}]
        set signal [expr {$on * $input * sin($phase)}]
        set rest [expr {0.24 + 0.02 * $t + $on * $size * sin($phase + $out_phase)}]
        lappend rows [list $t $rest \
            [expr {$rest + 0.01 * $t + $on * $gain * $input * sin($phase + $gain_phase)}] \
            [expr {$t < $ready ? 0.0 : $vdd}] \
            [expr {$vdd + $on * $supply * sin($phase)}] \
            [expr {0.5 * $signal}] [expr {-0.5 * $signal}]]
    }
    return [list {time v(out) v(out_gain) v(ready) v(vdd) v(bodyp_gain) v(bodyn_gain)} $rows]
}

# Write the table as ngspice's wrdata does
proc ::salta::psrr_model::write {path} {
    lassign [rows] header rows
    set f [open $path w]
    puts $f [join [lmap name $header {format %-17s $name}] " "]
    foreach row $rows {
        puts $f [join [lmap value $row {format %17.10e $value}] " "]
    }
    close $f
}

# write the table when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    puts "psrr model: writing psrr_ripple.txt in $folder"
    ::salta::psrr_model::write [file join $folder psrr_ripple.txt]
}
