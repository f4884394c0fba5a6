#!/usr/bin/env tclsh
# Waveform models of the step tables

namespace eval ::salta::steps_model {
    variable vdd 1.2
    variable vcm 0.24

    # Channel steps after a wake, times in us. OUT ramps to 98 % of its
    # change in ramp, and creeps to the rest by 1000 us after the step, so
    # that a shorter window reads a lower gain. A 10 mV glitch from 160 to
    # 184 us lies just outside the 20 us before the first step.
    variable ready 17.5
    variable steps {
        up   {at 205  input 8e-3    gain 100 ramp 67}
        back {at 1405 input 0       gain 99  ramp 80}
        down {at 2605 input -1.8e-3 gain 98  ramp 90}
    }
    variable glitch {160 172 184 10e-3}
    variable steps_stop 3800

    # Follower steps of 100 mV, times in us. OUT rings twice past its final
    # level, dips 1 % short of it between the bumps and creeps in by 15 us
    # after the step. The two tables swap the bumps. A 20 mV glitch from
    # 24.1 to 24.5 us lies between the first window and the 0.5 us before
    # the second step.
    variable follower {
        up   {at 5.0   input 0.1  gain 0.998}
        down {at 25.01 input -0.1 gain 0.997}
    }
    variable bumps {
        follower_first {up {0.06 0.04} down {0.025 0.015}}
        follower_last  {up {0.04 0.06} down {0.015 0.025}}
    }
    variable follower_glitch {24.1 24.3 24.5 -20e-3}
    variable follower_stop 45
}

# Interpolate a list of {time value} breakpoints, flat outside them
proc ::salta::steps_model::pwl {points t} {
    lassign [lindex $points 0] t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Breakpoints of the differential input and of OUT of the channel steps
proc ::salta::steps_model::step_points {} {
    variable steps
    variable vcm
    variable glitch
    set input_points {{0 0.0}}
    lassign $glitch start peak end size
    set out_points [list [list 0 $vcm] [list $start $vcm] [list $peak [expr {$vcm + $size}]] [list $end $vcm]]
    set level $vcm
    set previous 0.0
    foreach {name step} $steps {
        dict with step {}
        lappend input_points [list $at $previous] [list [expr {$at + 0.01}] $input]
        set change [expr {$gain * ($input - $previous)}]
        lappend out_points [list $at $level] \
            [list [expr {$at + $ramp}] [expr {$level + 0.98 * $change}]] \
            [list [expr {$at + 1000}] [expr {$level + $change}]]
        set level [expr {$level + $change}]
        set previous $input
    }
    return [list $input_points $out_points]
}

# Gain in dB and upper corner in Hz of each step: the 10 and 90 % levels
# lie on the ramp, so the rise is 0.8 / 0.98 of it
proc ::salta::steps_model::step_expected {name} {
    variable steps
    set step [dict get $steps $name]
    set rise [expr {0.8 / 0.98 * [dict get $step ramp] * 1e-6}]
    return [list [expr {20 * log10([dict get $step gain])}] \
        [expr {log(9) / (2 * acos(-1) * $rise)}]]
}

# Logic level with a 0.2 us edge centred on time
proc ::salta::steps_model::edge {t time} {
    variable vdd
    pwl [list [list [expr {$time - 0.1}] 0.0] [list [expr {$time + 0.1}] $vdd]] $t
}

proc ::salta::steps_model::step_rows {} {
    variable steps
    variable steps_stop
    variable ready
    lassign [step_points] input out

    # every 10 us, every 1 us around the steps, and on each breakpoint
    set grid {}
    for {set t 0} {$t <= $steps_stop} {incr t 10} {
        lappend grid $t
    }
    foreach {name step} $steps {
        set at [dict get $step at]
        for {set t [expr {$at - 25}]} {$t <= $at + 150} {incr t} {
            lappend grid $t
        }
    }
    foreach point [concat $input $out] {
        lappend grid [lindex $point 0]
    }
    lappend grid [expr {$ready - 0.1}] [expr {$ready + 0.1}]

    set rows {}
    foreach t [lsort -real -unique $grid] {
        set difference [pwl $input $t]
        lappend rows [list [format %.9e [expr {$t * 1e-6}]] [format %.9e [pwl $out $t]] \
            [format %.9e [edge $t $ready]] [format %.9e [expr {0.5 * $difference}]] \
            [format %.9e [expr {-0.5 * $difference}]]]
    }
    return [list {time v(out) v(ready) v(bodyp) v(bodyn)} $rows]
}

# Breakpoints of the follower's input and OUT, with the bumps of one table
proc ::salta::steps_model::follower_points {table} {
    variable follower
    variable bumps
    variable follower_glitch
    variable vcm
    set input_points [list [list 0 $vcm]]
    set out_points [list [list 0 $vcm]]
    set level $vcm
    set in_level $vcm
    foreach {name step} $follower {
        dict with step {}
        lassign [dict get $bumps $table $name] first second
        lappend input_points [list $at $in_level] [list [expr {$at + 0.01}] [expr {$in_level + $input}]]
        set in_level [expr {$in_level + $input}]
        set change [expr {$gain * $input}]
        set start [expr {$at + 0.05}]
        foreach {offset share} [list 0 0 0.4 [expr {1 + $first}] 0.8 0.99 1.2 [expr {1 + $second}] \
                                    1.6 0.99 10.0 1.0] {
            lappend out_points [list [expr {$start + $offset}] [expr {$level + $share * $change}]]
        }
        set level [expr {$level + $change}]
        if {$name eq "up"} {
            lassign $follower_glitch start peak end size
            lappend out_points [list $start $level] [list $peak [expr {$level + $size}]] [list $end $level]
        }
    }
    return [list $input_points $out_points]
}

# Overshoot of each step in percent: the larger bump over the final level
proc ::salta::steps_model::follower_expected {table name} {
    variable bumps
    return [expr {100 * [tcl::mathfunc::max {*}[dict get $bumps $table $name]]}]
}

proc ::salta::steps_model::follower_rows {table} {
    variable follower_stop
    lassign [follower_points $table] input out
    set grid {}
    for {set n 0} {$n <= $follower_stop * 20} {incr n} {
        lappend grid [expr {$n / 20.0}]
    }
    foreach point [concat $input $out] {
        lappend grid [lindex $point 0]
    }
    set rows {}
    foreach t [lsort -real -unique $grid] {
        lappend rows [list [format %.9e [expr {$t * 1e-6}]] [format %.9e [pwl $input $t]] \
            [format %.9e [pwl $out $t]]]
    }
    return [list {time v(in) v(out)} $rows]
}

proc ::salta::steps_model::write {path header rows} {
    set f [open $path w]
    puts $f [join $header " "]
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

proc ::salta::steps_model::write_all {folder} {
    write [file join $folder steps_record.txt] {*}[step_rows]
    foreach table {follower_first follower_last} {
        write [file join $folder $table.txt] {*}[follower_rows $table]
    }
}

# write the tables when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    puts "steps_model: writing the step tables into $folder"
    ::salta::steps_model::write_all $folder
}
