# Post script tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::salta::measure::*
set cases [file join $root tests cases]
source [file join $cases models.tcl]

# return the values printed under name, in order
proc figures {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc case_table {name} {
    return [read_table [file join $::cases $name]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# cut every column of a table at time stop
proc truncate {table stop} {
    set count 0
    foreach t [dict get $table time] {
        if {$t > $stop} {
            break
        }
        incr count
    }
    dict map {name values} $table {lrange $values 0 $count-1}
}

# set a column to value from time start on
proc hold_from {table name start value} {
    set column {}
    foreach t [dict get $table time] v [dict get $table $name] {
        lappend column [expr {$t >= $start ? $value : $v}]
    }
    dict set table $name $column
}

# Run a post script as signoff does, in a run folder with a supply. An empty
# folder or supply is left out of the environment. Return the exit code and
# the output lines.
proc run_post {script table {dir {}} {vdd 1.2}} {
    if {$dir eq {}} {
        set dir $::cases
    }
    set settings {}
    if {$dir ne "none"} {
        lappend settings SIGNOFF_DIR=$dir
    }
    if {$vdd ne "none"} {
        lappend settings SIGNOFF_VDD=$vdd
    }
    set code [catch {
        exec env -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$settings tclsh [file join $::root scripts $script] {*}$table
    } output]
    return [list $code [split $output \n]]
}

# wake

test wake-each {both wakes are measured, each to its own answer} -body {
    set lines [wake_figures [case_table wake_two.txt] 1.2]
    set result {}
    foreach number {1 2} wake [figures $lines wake_us] release [figures $lines release_mv] {
        lassign [::salta::model::wake_expected $number] expected_wake expected_step
        lappend result [near $wake [expr {$expected_wake * 1e6}] 0.05] \
            [near $release [expr {abs($expected_step) * 1e3}] 0.001]
    }
    list [llength [figures $lines wake_us]] [llength [figures $lines release_mv]] $result
} -result {2 2 {1 1 1 1}}

test wake-known {the wakes take 82.88 us and 500 us, the steps 0.9 mV and 1.377 mV} -body {
    set lines [wake_figures [case_table wake_two.txt] 1.2]
    list {*}[lmap value [figures $lines wake_us] {format %.1f $value}] \
        {*}[lmap value [figures $lines release_mv] {format %.3f $value}]
} -result {82.9 500.0 0.900 1.377}

test wake-band {the band is 1 mV: 2 mV would end each wake earlier} -body {
    set lines [wake_figures [case_table wake_two.txt] 1.2]
    set result {}
    foreach number {1 2} wake [figures $lines wake_us] {
        lassign [::salta::model::wake_expected $number 2e-3] wide
        lappend result [expr {$wake - $wide * 1e6 > 10}]
    }
    set result
} -result {1 1}

test wake-release-edge {each release is timed on the falling edge of the reset} -body {
    set lines [wake_figures [case_table wake_two.txt] 1.2]
    lmap line $lines {
        if {![regexp {^wake \d: enable (\S+) us, release (\S+) us} $line -> enable release]} {
            continue
        }
        list $enable $release
    }
} -result {{5.000 16.500} {1500.000 1511.500}}

test wake-script {the post prints the figures of both wakes} -body {
    lassign [run_post wake.tcl wake_two.txt] code lines
    list $code [lmap value [figures $lines wake_us] {format %.1f $value}] \
        [lmap value [figures $lines release_mv] {format %.3f $value}]
} -result {0 {82.9 500.0} {0.900 1.377}}

test wake-no-reset {a table without the reset fails} -body {
    wake_figures [dict remove [case_table wake_two.txt] v(x1.rst)] 1.2
} -returnCodes error -match glob -result {*no column v(x1.rst)*}

test wake-no-enable {a run in which enable never rises fails} -body {
    wake_figures [hold_from [case_table wake_two.txt] v(enable) 0 0.0] 1.2
} -returnCodes error -match glob -result {*enable never rises*}

test wake-short-run {a run that ends inside the last window fails} -body {
    wake_figures [truncate [case_table wake_two.txt] 2.4e-3] 1.2
} -returnCodes error -match glob -result {*outside the run*}

test wake-early-power-down {enable falling inside a window fails} -body {
    wake_figures [hold_from [case_table wake_two.txt] v(enable) 1.8e-3 0.0] 1.2
} -returnCodes error -match glob -result {*inside its window*}

test wake-no-release {a reset that is never released fails} -body {
    wake_figures [hold_from [case_table wake_two.txt] v(x1.rst) 1.4e-3 1.2] 1.2
} -returnCodes error -match glob -result {*no falling crossing*}

# start-up

foreach {name worst} {startup_ramp_slowest ramp_n startup_enable_slowest unit_p} {
    test startup-cases-$name "every case of $name is measured to its own answer" -body {
        set lines [startup_figures [case_table $name.txt] 1.2]
        set result {}
        foreach case {unit_p unit_n ramp_p ramp_n} {
            set line [lsearch -inline -glob $lines "$case: *"]
            regexp {within 1 % at (\S+) us} $line -> start
            lappend result [near $start [expr {[::salta::model::startup_expected $name $case] * 1e6}] 0.001]
        }
        set result
    } -result {1 1 1 1}

    test startup-worst-$name "the worst case of $name is $worst, and each edge keeps its own" -body {
        set lines [startup_figures [case_table $name.txt] 1.2]
        set expected {}
        foreach case {unit_p unit_n ramp_p ramp_n} {
            dict set expected $case [expr {[::salta::model::startup_expected $name $case] * 1e6}]
        }
        set enable [expr {max([dict get $expected unit_p], [dict get $expected unit_n])}]
        set ramp [expr {max([dict get $expected ramp_p], [dict get $expected ramp_n])}]
        list [near [figures $lines start_enable_us] $enable 0.001] \
             [near [figures $lines start_ramp_us] $ramp 0.001] \
             [near [figures $lines start_us] [dict get $expected $worst] 0.001] \
             [llength [figures $lines start_us]]
    } -result {1 1 1 1}
}

test startup-known {the slowest cases take 0.198, 10.263 and 6.605 us} -body {
    set slow_ramp [startup_figures [case_table startup_ramp_slowest.txt] 1.2]
    set slow_enable [startup_figures [case_table startup_enable_slowest.txt] 1.2]
    list [figures $slow_ramp start_enable_us] [figures $slow_ramp start_ramp_us] [figures $slow_ramp start_us] \
         [figures $slow_enable start_enable_us] [figures $slow_enable start_ramp_us] [figures $slow_enable start_us]
} -result {0.1982 10.2631 10.2631 6.6052 2.8421 6.6052}

test startup-band {the band is 1 %: 2 % would end the slowest case earlier} -body {
    set lines [startup_figures [case_table startup_ramp_slowest.txt] 1.2]
    set wide [expr {[::salta::model::startup_expected startup_ramp_slowest ramp_n 0.02] * 1e6}]
    expr {[figures $lines start_us] - $wide > 0.3}
} -result 1

test startup-script {the post prints all three start-up figures} -body {
    lassign [run_post startup.tcl startup_ramp_slowest.txt] code lines
    list $code [figures $lines start_enable_us] [figures $lines start_ramp_us] [figures $lines start_us] \
        [llength [lsearch -all -glob $lines {*within 1 %*}]]
} -result {0 0.1982 10.2631 10.2631 4}

test startup-no-case {a table without one of the cases fails} -body {
    startup_figures [dict remove [case_table startup_ramp_slowest.txt] ramp_n] 1.2
} -returnCodes error -match glob -result {*no column ramp_n*}

test startup-not-started {a copy that never starts fails} -body {
    startup_figures [hold_from [case_table startup_ramp_slowest.txt] unit_n 0 0.0] 1.2
} -returnCodes error -match glob -result {*did not start*}

test startup-no-ramp {a supply that never ramps fails} -body {
    startup_figures [hold_from [case_table startup_ramp_slowest.txt] v(vddr) 0 0.0] 1.2
} -returnCodes error -match glob -result {*no rising crossing*}

test startup-before-edge {a copy already settled at its edge fails} -body {
    set table [case_table startup_ramp_slowest.txt]
    set final [lindex [dict get $table unit_p] end]
    startup_figures [hold_from $table unit_p 0 $final] 1.2
} -returnCodes error -match glob -result {*edge did not start it*}

# loop

foreach name {loop_last_low loop_last_high} {
    test loop-$name "the margin of $name is read at its last unity crossing" -body {
        set lines [loop_figures [case_table $name.txt]]
        lassign [lindex [::salta::model::loop_expected $name] end] crossover margin
        list [near [figures $lines pm_deg] $margin 0.5] \
             [near [figures $lines crossover_khz] [expr {$crossover / 1e3}] [expr {0.005 * $crossover / 1e3}]]
    } -result {1 1}
}

test loop-known {the last crossings hold 7.2 deg and 109.5 deg} -body {
    list [format %.0f [figures [loop_figures [case_table loop_last_low.txt]] pm_deg]] \
         [format %.0f [figures [loop_figures [case_table loop_last_high.txt]] pm_deg]]
} -result {7 110}

test loop-script {the post prints the crossover and the margin} -body {
    lassign [run_post loop.tcl loop_last_low.txt] code lines
    list $code [format %.0f [figures $lines pm_deg]] [format %.0f [figures $lines crossover_khz]]
} -result {0 7 26401}

test loop-no-column {a table without one probe column fails} -body {
    loop_figures [dict remove [case_table loop_last_low.txt] ix2i]
} -returnCodes error -match glob -result {*no column ix2i*}

# gain

test gain-known {a gain of 100 on a drift reads 40 dB over the last two periods} -body {
    set lines [gain_figures [case_table channel_drift.txt] 1.2]
    near [figures $lines gain_db] 40.0 0.01
} -result 1

test gain-script {the post prints the gain} -body {
    lassign [run_post gain.tcl channel_drift.txt] code lines
    list $code [format %.2f [figures $lines gain_db]]
} -result {0 40.00}

test gain-not-awake {a channel that never becomes ready fails} -body {
    gain_figures [hold_from [case_table channel_drift.txt] v(ready) 0 0.0] 1.2
} -returnCodes error -match glob -result {*no rising crossing*}

test gain-no-input {a table without the input fails} -body {
    gain_figures [dict remove [case_table channel_drift.txt] v(bodyn)] 1.2
} -returnCodes error -match glob -result {*no column v(bodyn)*}

# run folder and supply

foreach {script table} {wake.tcl wake_two.txt startup.tcl startup_ramp_slowest.txt
                        loop.tcl loop_last_low.txt gain.tcl channel_drift.txt} {
    test post-no-folder-$script "$script without SIGNOFF_DIR fails" -body {
        lassign [run_post $script $table none] code lines
        list $code [string match {*SIGNOFF_DIR is not set*} $lines]
    } -result {1 1}

    test post-no-supply-$script "$script without SIGNOFF_VDD fails" -body {
        lassign [run_post $script $table {} none] code lines
        list $code [string match {*SIGNOFF_VDD is not set*} $lines]
    } -result {1 1}

    test post-garbled-$script "$script on a garbled table fails" -body {
        lassign [run_post $script garbled_table.txt] code lines
        list $code [string match {*not a number*} $lines]
    } -result {1 1}

    test post-no-table-$script "$script without a table name fails" -body {
        lassign [run_post $script {}] code lines
        list $code [string match {*one table name*} $lines]
    } -result {1 1}
}

cleanupTests
