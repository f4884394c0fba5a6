#!/usr/bin/env tclsh
# Waveform model of the common-mode record

namespace eval ::salta::cmrr_model {
    variable vdd 1.2

    # 50 mV of common mode from 2 ms, 0.5 mV of it at OUT over the last two
    # periods and three times as much before, with a slow drift on OUT. The
    # gain copy carries 0.5 mV of differential input at a gain of 98.
    variable record {
        freq 50 start 2e-3 ready 17.5e-6 stop 62e-3
        body 50e-3 out 0.5e-3 early_out 1.5e-3 out_phase 2.1 drift 0.2e-3
        input 0.5e-3 gain 98 gain_phase 0.4
    }
}

# Common-mode gain, differential gain and rejection in dB, from the model
proc ::salta::cmrr_model::expected {} {
    variable record
    dict with record {}
    return [list [expr {20 * log10($out / $body)}] [expr {20 * log10($gain)}] \
        [expr {20 * log10($body * $gain / $out)}]]
}

proc ::salta::cmrr_model::rows {} {
    variable record
    variable vdd
    dict with record {}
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
        set ready_level [expr {$t > $ready ? $vdd : 0.0}]

        # common mode from its start, as a delayed sine source gives it
        set phase [expr {2 * $pi * $freq * ($t - $start)}]
        set common [expr {$t > $start ? $body * sin($phase) : 0.0}]
        set amplitude [expr {$t < $window ? $early_out : $out}]
        set output [expr {0.24 + $drift * $t / $stop
            + ($t > $start ? $amplitude * sin($phase + $out_phase) : 0.0)}]

        # differential input of the gain copy, half on each lead
        set wave [expr {2 * $pi * $freq * $t}]
        set differential [expr {$input * sin($wave)}]
        set gain_output [expr {$output + $gain * $input * sin($wave + $gain_phase)}]
        lappend rows [list [format %.9e $t] [format %.12e $output] [format %.12e $gain_output] \
            [format %.9e $ready_level] [format %.12e $common] \
            [format %.12e [expr {0.5 * $differential}]] [format %.12e [expr {-0.5 * $differential}]]]
    }
    return [list {time v(out) v(out_gain) v(ready) v(body) v(bodyp_gain) v(bodyn_gain)} $rows]
}

proc ::salta::cmrr_model::write {path} {
    lassign [rows] header rows
    set f [open $path w]
    puts $f [join $header " "]
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

# write the table when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [file join [file dirname [file normalize [info script]]] cmrr_record.txt]
    puts "cmrr_model: writing $path"
    ::salta::cmrr_model::write $path
}
