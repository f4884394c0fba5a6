#!/usr/bin/env tclsh
# Waveform models of the test tables

namespace eval ::salta::model {
    variable vdd 1.2
    variable vcm 0.24

    # two wakes, the second with a slow drift across its window
    variable wakes {
        {enable 5e-6 release 16.5e-6 ready 17.5e-6 down 1205e-6
         kick 10e-3 tau 31e-6 offset -0.9e-3 drift 0.0}
        {enable 1500e-6 release 1511.5e-6 ready 1512.5e-6 down {}
         kick -20e-3 tau 20e-6 offset -0.6e-3 drift 2.0}
    }
    variable wake_stop 2600e-6

    # start-up cases, the ramp slowest in one and the enable edge in the other
    variable startups {
        startup_ramp_slowest {
            unit_p {sign 1 final 1.0e-6 delay 0.05e-6 tau 0.02e-6}
            unit_n {sign -1 final 1.5e-6 delay 0.06e-6 tau 0.03e-6}
            ramp_p {sign 1 final 1.0e-6 delay 7.0e-6 tau 0.5e-6}
            ramp_n {sign -1 final 1.5e-6 delay 7.5e-6 tau 0.6e-6}
        }
        startup_enable_slowest {
            unit_p {sign 1 final 1.0e-6 delay 2.0e-6 tau 1.0e-6}
            unit_n {sign -1 final 1.5e-6 delay 0.05e-6 tau 0.02e-6}
            ramp_p {sign 1 final 1.0e-6 delay 1.0e-6 tau 0.4e-6}
            ramp_n {sign -1 final 1.5e-6 delay 0.8e-6 tau 0.3e-6}
        }
    }
    variable enable_edge 5e-6
    variable ramp_start 5e-6
    variable ramp_time 10e-6
    variable startup_stop 25e-6

    # loop gains with three unity crossings, the last one low and then high
    variable loops {
        loop_last_low {gain 1e4 poles {1e3 20e6 200e6} f0 25e6 qz 1 qp 5}
        loop_last_high {gain 1e4 poles {1e3 50e6 1e12} f0 3e6 qz 50 qp 0.7}
    }

    # channel record: 1 mV at 40 Hz, a gain of 100 after the settling half
    variable channel {amplitude 0.5e-3 gain 100 settling 0.05 ready 0.01 drift 0.05 stop 0.1}
}

# Logic level with 2 ns edges centred on each toggle time
proc ::salta::model::logic {t initial toggles} {
    variable vdd
    set level $initial
    foreach toggle $toggles {
        if {$t >= $toggle + 1e-9} {
            set level [expr {1 - $level}]
        } elseif {$t > $toggle - 1e-9} {
            set share [expr {($t - $toggle + 1e-9) / 2e-9}]
            return [expr {$vdd * ($level + (1 - 2 * $level) * $share)}]
        } else {
            break
        }
    }
    return [expr {$vdd * $level}]
}

# OUT of the wake bench: zero in power-down, VCM in reset, then the
# release offset, a decaying kick and a drift
proc ::salta::model::wake_out {t} {
    variable wakes
    variable vcm
    set value 0.0
    foreach wake $wakes {
        if {$t < [dict get $wake enable]} {
            break
        }
        dict with wake {
            if {$down ne {} && $t >= $down} {
                set value 0.0
            } elseif {$t <= $release} {
                set value $vcm
            } else {
                set x [expr {$t - $release}]
                set value [expr {$vcm + $offset + $kick * exp(-$x / $tau) + $drift * $x}]
            }
        }
    }
    return $value
}

proc ::salta::model::wake_toggles {} {
    variable wakes
    set toggles [dict create enable {} reset {} ready {}]
    foreach wake $wakes {
        set down [dict get $wake down]
        dict lappend toggles enable [dict get $wake enable]
        dict lappend toggles reset [dict get $wake release]
        dict lappend toggles ready [dict get $wake ready]
        if {$down ne {}} {
            foreach name {enable reset ready} {
                dict lappend toggles $name $down
            }
        }
    }
    return [dict values $toggles]
}

# Wake time and release step of wake number, worked out from the model
proc ::salta::model::wake_expected {number {band 1e-3} {window 1e-3}} {
    set wake [lindex $::salta::model::wakes $number-1]
    dict with wake {}
    set stop [expr {$enable + $window}]
    set final [wake_out $stop]

    # bisect the band entry, where the distance to final only shrinks
    set low [expr {$release + 1e-9}]
    set high $stop
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {abs([wake_out $middle] - $final) > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set wake_time [expr {max($high, $ready) - $enable}]
    set step [expr {$final - [wake_out [expr {$release - 0.5e-6}]]}]
    return [list $wake_time $step]
}

proc ::salta::model::wake_rows {} {
    variable wakes
    variable wake_stop
    lassign [wake_toggles] enable_toggles reset_toggles ready_toggles

    # sample every 2 us, every 0.25 us after each enable edge and at each edge
    set grid {}
    for {set n 0} {$n <= round($wake_stop * 1e9)} {incr n 2000} {
        lappend grid $n
    }
    foreach wake $wakes {
        set first [expr {round([dict get $wake enable] * 1e9)}]
        for {set n $first} {$n <= $first + 150000} {incr n 250} {
            lappend grid $n
        }
    }
    foreach toggle [concat $enable_toggles $reset_toggles $ready_toggles] {
        set n [expr {round($toggle * 1e9)}]
        lappend grid [expr {$n - 1}] [expr {$n + 1}]
    }

    set rows {}
    foreach n [lsort -integer -unique $grid] {
        set t [expr {$n * 1e-9}]
        lappend rows [list $t [wake_out $t] [logic $t 0 $ready_toggles] \
            [logic $t 0 $enable_toggles] [logic $t 1 $reset_toggles]]
    }
    return [list {time v(out) v(ready) v(enable) v(x1.rst)} $rows]
}

# Current of one start-up case
proc ::salta::model::startup_current {case edge t} {
    dict with case {}
    set start [expr {$edge + $delay}]
    if {$t <= $start} {
        return 0.0
    }
    return [expr {$sign * $final * (1 - exp(-($t - $start) / $tau))}]
}

# Time of each start-up edge as the post finds it
proc ::salta::model::startup_edges {} {
    variable enable_edge
    variable ramp_start
    variable ramp_time
    return [list $enable_edge [expr {$ramp_start + 0.01 * $ramp_time}]]
}

# Start-up time of one case, its last entry into 1 % of its value at the end
proc ::salta::model::startup_expected {table name {share 0.01}} {
    variable startups
    variable startup_stop
    set case [dict get $startups $table $name]
    set edge [lindex [startup_edges] [string match ramp_* $name]]
    set final [startup_current $case $edge $startup_stop]
    set low $edge
    set high $startup_stop
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {abs([startup_current $case $edge $middle] - $final) > $share * abs($final)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$high - $edge}]
}

proc ::salta::model::startup_rows {table} {
    variable startups
    variable vdd
    variable enable_edge
    variable ramp_start
    variable ramp_time
    variable startup_stop
    lassign [startup_edges] enable_time ramp_time_edge

    # sample every 20 ns, every 1 ns over the first 0.5 us after the edges
    set grid {}
    for {set n 0} {$n <= round($startup_stop * 1e9)} {incr n 20} {
        lappend grid $n
    }
    set first [expr {round($enable_edge * 1e9)}]
    for {set n $first} {$n <= $first + 500} {incr n} {
        lappend grid $n
    }
    lappend grid [expr {$first - 1}]

    set rows {}
    foreach n [lsort -integer -unique $grid] {
        set t [expr {$n * 1e-9}]
        set supply [expr {$vdd * min(1.0, max(0.0, ($t - $ramp_start) / $ramp_time))}]
        set row [list $t [logic $t 0 [list $enable_edge]] $supply]
        foreach name {unit_p unit_n ramp_p ramp_n} edge [list $enable_time $enable_time $ramp_time_edge $ramp_time_edge] {
            lappend row [startup_current [dict get $startups $table $name] $edge $t]
        }
        lappend rows $row
    }
    return [list {time v(enable) v(vddr) unit_p unit_n ramp_p ramp_n} $rows]
}

# Loop gain of one model at f, as {re im}, and its unwrapped phase in degrees
proc ::salta::model::loop_gain {loop f} {
    dict with loop {}
    set pi [expr {acos(-1)}]
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole)}]
    }

    # notch or peak of two second-order sections at f0
    set re [expr {$f0 * $f0 - $f * $f}]
    set magnitude [expr {$magnitude * hypot($re, $f * $f0 / $qz) / hypot($re, $f * $f0 / $qp)}]
    set phase [expr {$phase + atan2($f * $f0 / $qz, $re) - atan2($f * $f0 / $qp, $re)}]
    return [list [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]] \
        [expr {$phase * 180 / $pi}]]
}

# Crossover and margin at every fall through one, worked out from the model
proc ::salta::model::loop_expected {name} {
    variable loops
    set loop [dict get $loops $name]
    set found {}
    set previous {}
    for {set k 0} {$k <= 8000} {incr k} {
        set f [expr {10 * 10 ** ($k / 1000.0)}]
        set magnitude [loop_magnitude $loop $f]
        if {$previous ne {} && $previous >= 1 && $magnitude < 1} {
            set low [expr {$f / 10 ** 0.001}]
            set high $f
            for {set n 0} {$n < 100} {incr n} {
                set middle [expr {sqrt($low * $high)}]
                if {[loop_magnitude $loop $middle] >= 1} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend found [list $high [expr {180 + [lindex [loop_gain $loop $high] 1]}]]
        }
        set previous $magnitude
    }
    return $found
}

proc ::salta::model::loop_magnitude {loop f} {
    lassign [lindex [loop_gain $loop $f] 0] re im
    return [expr {hypot($re, $im)}]
}

# Probe currents and voltages of Tian's two runs that give a loop gain T.
# The runs are made up, with V1, I1 and V2 fixed and I2 solved from
# 2 (I1 V2 - V1 I2) + V1 + I2 = T / (T + 1).
proc ::salta::model::tian_runs {gain} {
    set v1 {0.25 0.0}
    set i1 {0.1 0.0}
    set v2 {0.2 0.0}
    lassign $gain re im
    set d [expr {($re + 1) ** 2 + $im ** 2}]
    set ratio [list [expr {($re * ($re + 1) + $im * $im) / $d}] [expr {$im / $d}]]
    set i2 [list [expr {([lindex $ratio 0] - 0.25 - 2 * 0.1 * 0.2) / 0.5}] \
        [expr {[lindex $ratio 1] / 0.5}]]
    return [list $v1 $i1 $v2 $i2]
}

proc ::salta::model::loop_rows {name} {
    variable loops
    set loop [dict get $loops $name]
    set rows {}
    for {set k 0} {$k <= 800} {incr k} {
        set f [expr {10 * 10 ** ($k / 100.0)}]
        set row [list $f]
        foreach pair [tian_runs [lindex [loop_gain $loop $f] 0]] {
            lappend row {*}$pair
        }
        lappend rows $row
    }
    return [list {frequency ac1.vx1r ac1.vx1i ac1.ix1r ac1.ix1i vx2r vx2i ix2r ix2i} $rows]
}

# Channel record: the input and OUT at 40 Hz, OUT on a drift
proc ::salta::model::channel_rows {} {
    variable channel
    variable vdd
    dict with channel {}
    set pi [expr {acos(-1)}]
    set rows {}
    for {set n 0} {$n <= round($stop * 1e4)} {incr n} {
        set t [expr {$n * 1e-4}]
        set signal [expr {$amplitude * sin(2 * $pi * 40 * $t)}]
        set now [expr {$t < $settling ? 0.5 * $gain : $gain}]
        lappend rows [list $t \
            [expr {0.6 + $drift * $t + 2 * $now * $amplitude * sin(2 * $pi * 40 * $t + 0.4)}] \
            [expr {$t < $ready ? 0.0 : $vdd}] [expr {0.3 + $signal}] [expr {0.3 - $signal}]]
    }
    return [list {time v(out) v(ready) v(bodyp) v(bodyn)} $rows]
}

# Write one table as ngspice's wrdata does
proc ::salta::model::write {path header rows} {
    set f [open $path w]
    puts $f [join [lmap name $header {format %-17s $name}] " "]
    foreach row $rows {
        puts $f [join [lmap value $row {format %17.10e $value}] " "]
    }
    close $f
}

proc ::salta::model::write_all {folder} {
    variable startups
    variable loops
    write [file join $folder wake_two.txt] {*}[wake_rows]
    foreach name [dict keys $startups] {
        write [file join $folder $name.txt] {*}[startup_rows $name]
    }
    foreach name [dict keys $loops] {
        write [file join $folder $name.txt] {*}[loop_rows $name]
    }
    write [file join $folder channel_drift.txt] {*}[channel_rows]
}

# write the tables when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    puts "models: writing the test tables in $folder"
    ::salta::model::write_all $folder
}
