# Waveform measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]
namespace import ::salta::measure::*

set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $cases models.tcl]

# build a wake record with a known answer
# OUT holds at VCM in reset, steps by step at release and decays with tau.
proc wake_record {release ready_delay step tau {enable 5e-6} {stop 1.2e-3}} {
    set times {}
    set out {}
    set ready {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.2e-6}]} {
        lappend times $t
        if {$t < $release} {
            lappend out 0.24
        } else {
            lappend out [expr {0.24 + $step * exp(-($t - $release) / $tau)}]
        }
        lappend ready [expr {$t < $release + $ready_delay ? 0.0 : 1.2}]
    }
    return [list $times $out $ready]
}

proc write_table {path header rows} {
    set f [open $path w]
    puts $f $header
    foreach row $rows {
        puts $f $row
    }
    close $f
}

test wake-exponential {settling of a 10 mV step with 31 us lands at tau ln 10} -body {
    lassign [wake_record 30e-6 1e-6 10e-3 31e-6] times out ready
    set wake [wake_time $times $out $ready 5e-6 0.6]
    expr {abs($wake - (25e-6 + 31e-6 * log(10))) < 0.5e-6}
} -result 1

test wake-factor-two {a tau twice as long is told apart} -body {
    lassign [wake_record 30e-6 1e-6 10e-3 62e-6] times out ready
    set wake [wake_time $times $out $ready 5e-6 0.6]
    expr {abs($wake - (25e-6 + 31e-6 * log(10))) < 0.5e-6}
} -result 0

test wake-sign {a negative step settles in the same time} -body {
    lassign [wake_record 30e-6 1e-6 -10e-3 31e-6] times out ready
    set wake [wake_time $times $out $ready 5e-6 0.6]
    expr {abs($wake - (25e-6 + 31e-6 * log(10))) < 0.5e-6}
} -result 1

test wake-ready-later {ready later than the band entry sets the wake} -body {
    lassign [wake_record 30e-6 200e-6 10e-3 31e-6] times out ready
    set wake [wake_time $times $out $ready 5e-6 0.6]
    expr {abs($wake - 225e-6) < 0.5e-6}
} -result 1

test wake-band-later {a band entry later than ready sets the wake} -body {
    lassign [wake_record 30e-6 1e-6 100e-3 31e-6] times out ready
    set wake [wake_time $times $out $ready 5e-6 0.6]
    expr {abs($wake - (25e-6 + 31e-6 * log(100))) < 0.5e-6}
} -result 1

test wake-late-release {a release after the window fails} -body {
    lassign [wake_record 1.1e-3 1e-6 10e-3 31e-6] times out ready
    wake_time $times $out $ready 5e-6 0.6
} -returnCodes error -match glob -result {*ready*}

test wake-no-ready {ready that never rises fails} -body {
    lassign [wake_record 30e-6 2e-3 10e-3 31e-6] times out ready
    wake_time $times $out $ready 5e-6 0.6
} -returnCodes error -match glob -result {*no rising crossing*}

test wake-not-settled {OUT outside the band at the window end fails} -body {
    lassign [wake_record 30e-6 1e-6 10e-3 31e-6] times out ready
    set out [lreplace $out end end 0.5]
    last_entry $times $out [lindex $out end-1] 1e-3 5e-6 [lindex $times end]
} -returnCodes error -match glob -result {*outside the band*}

test crossing-edge {rising and falling crossings of one pulse differ} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [first_crossing $times $values 0.5 rise] [first_crossing $times $values 0.5 fall]
} -result {1.5 3.5}

test release-sign {a release step keeps its sign} -body {
    set times {0 10e-6 29e-6 29.9e-6 40e-6 1e-3 1.1e-3}
    set up [release_step $times {0.24 0.24 0.24 0.24 0.25 0.242 0.242} 30e-6 5e-6]
    set down [release_step $times {0.24 0.24 0.24 0.24 0.23 0.238 0.238} 30e-6 5e-6]
    list [expr {abs($up - 2e-3) < 1e-9}] [expr {abs($down + 2e-3) < 1e-9}]
} -result {1 1}

test release-known {a step twice as large reads twice} -body {
    set times {0 10e-6 29e-6 29.9e-6 40e-6 1e-3 1.1e-3}
    set one [release_step $times {0.24 0.24 0.24 0.24 0.25 0.242 0.242} 30e-6 5e-6]
    set two [release_step $times {0.24 0.24 0.24 0.24 0.25 0.244 0.244} 30e-6 5e-6]
    expr {abs($two - 2 * $one) < 1e-9 && abs($one - 2e-3) < 1e-9}
} -result 1

test sine-known {a 40 Hz sine on drift and offset returns its amplitude} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-5}]
        lappend times $t
        lappend values [expr {0.3 + 0.01 * $t + 0.05 * sin(2 * acos(-1) * 40 * $t + 0.3)}]
    }
    set amplitude [sine_amplitude $times $values 40 0.005 0.035]
    expr {abs($amplitude - 0.05) < 1e-4}
} -result 1

test sine-factor-two {half the amplitude reads half} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-5}]
        lappend times $t
        lappend values [expr {0.025 * cos(2 * acos(-1) * 40 * $t)}]
    }
    expr {abs([sine_amplitude $times $values 40 0.005 0.035] - 0.025) < 1e-4}
} -result 1

test sine-empty {a window without samples fails} -body {
    sine_amplitude {0 1 2} {0 1 0} 40 5 6
} -returnCodes error -match glob -result {*samples*}

test table-good {a table reads by column} -setup {
    set path [makeFile {} good_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 0.2} {2e-6 0.3}}
} -body {
    column [read_table $path] v(out)
} -result {0.1 0.2 0.3}

test table-missing {a missing table fails} -body {
    read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled value fails} -body {
    read_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a short row fails} -body {
    read_table [file join $cases short_row_table.txt]
} -returnCodes error -match glob -result {*fields*}

test table-backward {time going back fails} -body {
    read_table [file join $cases backward_table.txt]
} -returnCodes error -match glob -result {*back in time*}

test bench-table-run-folder {a post reads its table from the run folder signoff names} -setup {
    set path [makeFile {} good_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 0.2} {2e-6 0.3}}
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file dirname $path]
} -body {
    column [bench_table good_table.txt] v(out)
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0.1 0.2 0.3}

test bench-table-missing {a run folder without the table fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
} -body {
    bench_table no_such_table.txt
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {*no table*}

test table-missing-column {a missing column fails} -setup {
    set path [makeFile {} good_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 0.2} {2e-6 0.3}}
} -body {
    column [read_table $path] v(ready)
} -returnCodes error -match glob -result {*no column v(ready)*}

test table-nan {a nan value fails} -setup {
    set path [makeFile {} nan_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 nan} {2e-6 0.3}}
} -body {
    read_table $path
} -returnCodes error -match glob -result {*'nan', not a finite number*}

test table-inf {an infinite value fails, written or overflowing} -setup {
    set path [makeFile {} inf_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 -inf} {2e-6 0.3}}
    set overflow [makeFile {} overflow_table.txt]
    write_table $overflow {time v(out)} {{0 0.1} {1e-6 0.2} {2e-6 1e999}}
} -body {
    list [catch {read_table $path} one] [string match {*not a finite number*} $one] \
         [catch {read_table $overflow} two] [string match {*not a finite number*} $two]
} -result {1 1 1 1}

test table-header-only {a table without rows fails} -setup {
    set path [makeFile {} empty_table.txt]
    write_table $path {time v(out)} {}
} -body {
    read_table $path
} -returnCodes error -match glob -result {*fewer than two rows*}

test table-twice-named {two columns of one name fail} -setup {
    set path [makeFile {} twice_table.txt]
    write_table $path {time v(out) v(out)} {{0 0.1 0.2} {1e-6 0.2 0.3} {2e-6 0.3 0.4}}
} -body {
    read_table $path
} -returnCodes error -match glob -result {*two columns named v(out)*}

test table-folder {a folder in place of a table fails} -body {
    read_table $cases
} -returnCodes error -match glob -result {*no table*}

# run with SIGNOFF_DIR and SIGNOFF_VDD as given, unset where empty
proc with_run {dir vdd script} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    if {$vdd ne ""} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set code [catch {uplevel 1 $script} result]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return -code $code $result
}

test bench-table-no-folder {a post without SIGNOFF_DIR fails and reads no other folder} -setup {
    set path [makeFile {} good_table.txt]
    write_table $path {time v(out)} {{0 0.1} {1e-6 0.2} {2e-6 0.3}}
} -body {
    with_run {} 1.2 {bench_table [file tail $path]}
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test bench-table-no-name {a post without a table name fails} -body {
    with_run $cases 1.2 {bench_table {}}
} -returnCodes error -match glob -result {*no table named*}

test bench-vdd-given {the supply is read from SIGNOFF_VDD} -body {
    list [with_run $cases 1.08 {bench_vdd}] [with_run $cases 1.32 {bench_vdd}]
} -result {1.08 1.32}

test bench-vdd-missing {a post without SIGNOFF_VDD fails and takes no default} -body {
    with_run $cases {} {bench_vdd}
} -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

test bench-vdd-garbled {a supply that is no voltage fails} -body {
    list [catch {with_run $cases 1.2V {bench_vdd}}] [catch {with_run $cases nan {bench_vdd}}] \
         [catch {with_run $cases 1200 {bench_vdd}}] [catch {with_run $cases -1.2 {bench_vdd}}]
} -result {1 1 1 1}

test post-input {a post takes its supply and one table} -body {
    lassign [with_run $cases 1.2 {post_input wake_two.txt}] table vdd
    list $vdd [llength [column $table v(x1.rst)]] [expr {[lindex [column $table time] end]}]
} -result {1.2 2366 0.0026}

test post-input-arguments {a post without exactly one table name fails} -body {
    list [catch {with_run $cases 1.2 {post_input {}}}] \
         [catch {with_run $cases 1.2 {post_input {wake_two.txt wake_two.txt}}}]
} -result {1 1}

test value-known {a waveform is interpolated between samples} -body {
    set times {0 1 2 5}
    set values {0 10 -10 -20}
    list [value_at $times $values 0.25] [value_at $times $values 1.5] [value_at $times $values 3] \
         [value_at $times $values 5]
} -result {2.5 0.0 -13.333333333333334 -20}

test value-whole-numbers {samples written as whole numbers interpolate as reals} -body {
    list [value_at {0 3} {0 1} 1] [first_crossing {0 3} {0 3} 1 rise] \
         [crossings {0 3} {3 0} 2 fall] [last_entry {0 3 6} {3 0 0} 0 1 0 6]
} -result {0.3333333333333333 1.0 1.0 2.0}

test value-outside {a time outside the run fails} -body {
    value_at {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside the run*}

test value-lengths {times and values of unequal length fail} -body {
    value_at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*2 values on 3 times*}

test crossing-start {a crossing before start is passed over} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 1 0 0 1 1 0 0}
    list [first_crossing $times $values 0.25 rise] [first_crossing $times $values 0.25 rise 2] \
         [first_crossing $times $values 0.25 fall 2]
} -result {0.25 3.25 5.75}

test crossing-level {the level sets the crossing time} -body {
    set times {0 1 2}
    set values {0 1.2 1.2}
    list [first_crossing $times $values 0.6 rise] [first_crossing $times $values 0.012 rise]
} -result {0.5 0.01}

test crossing-none {a waveform that never crosses fails} -body {
    first_crossing {0 1 2} {0 0.2 0.4} 0.5 rise
} -returnCodes error -match glob -result {*no rising crossing of 0.5*}

test crossing-direction {a direction other than rise or fall fails} -body {
    first_crossing {0 1 2} {0 1 0} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-all {every crossing of a pulse train is found in order} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 1 1 0 0 1 0 0 1}
    list [crossings $times $values 0.5 rise] [crossings $times $values 0.5 fall]
} -result {{0.5 4.5 7.5} {2.5 5.5}}

test crossings-none {a waveform that never crosses gives no crossing} -body {
    crossings {0 1 2} {0 0.2 0.4} 0.5 rise
} -result {}

test crossings-garbled {a garbled waveform fails} -body {
    list [catch {crossings {0 1 2} {0 1} 0.5 rise}] [catch {crossings {0 1 2} {0 x 1} 0.5 rise}] \
         [catch {crossings {0 1 2} {0 1 0} 0.5 both}]
} -result {1 1 1}

test entry-from-above {a fall into the band is interpolated at its upper edge} -body {
    set times {0 1 2 3 4 5}
    set values {1.0 1.0 0.5 0.1 0.05 0.0}
    last_entry $times $values 0.0 0.2 1 5
} -result 2.75

test entry-from-below {a rise into the band is interpolated at its lower edge} -body {
    set times {0 1 2 3 4 5}
    set values {-1.0 -1.0 -0.5 -0.1 -0.05 0.0}
    last_entry $times $values 0.0 0.2 1 5
} -result 2.75

test entry-last {a second excursion sets the entry} -body {
    set times {0 1 2 3 4 5 6}
    set values {1.0 0.0 0.0 0.6 0.0 0.0 0.0}
    last_entry $times $values 0.0 0.2 0 6
} -result 3.6666666666666665

test entry-never-left {a waveform in the band all along enters at start} -body {
    last_entry {0 1 2 3} {0.1 0.0 -0.1 0.0} 0.0 0.2 1 3
} -result 1

test entry-garbled {a band or window that is empty fails} -body {
    list [catch {last_entry {0 1 2} {0 0 0} 0.0 0.0 0 2}] [catch {last_entry {0 1 2} {0 0 0} 0.0 0.1 2 1}] \
         [catch {last_entry {0 1 2} {0 0} 0.0 0.1 0 2}]
} -result {1 1 1}

test wake-window {the window is 1 ms: a drift across it sets the final value} -body {
    set table [read_table [file join $cases wake_two.txt]]
    set times [column $table time]
    set wake [wake_time $times [column $table v(out)] [column $table v(ready)] 1500e-6 0.6]
    lassign [::salta::model::wake_expected 2] expected
    expr {abs($wake - $expected) < 0.05e-6}
} -result 1

test release-window {the release step is taken 1 ms after enable, across a drift} -body {
    set table [read_table [file join $cases wake_two.txt]]
    set step [release_step [column $table time] [column $table v(out)] 1511.5e-6 1500e-6]
    lassign [::salta::model::wake_expected 2] wake expected
    expr {abs($step - $expected) < 1e-6}
} -result 1

test release-outside {a release before the run starts fails} -body {
    release_step {0 1e-6 2e-3} {0.24 0.24 0.25} 0.2e-6 0.1e-6
} -returnCodes error -match glob -result {*outside the run*}

test complex-known {products and quotients of {re im} pairs} -body {
    list [::salta::measure::cmul {1 2} {3 -1}] [::salta::measure::cdiv {5 5} {3 -1}] \
         [::salta::measure::cdiv {1 0} {0 2}] [::salta::measure::cmul {0 1} {0 1}]
} -result {{5 5} {1.0 2.0} {0.0 -0.5} {-1 0}}

test complex-zero {a division by zero fails} -body {
    ::salta::measure::cdiv {1 0} {0 0}
} -returnCodes error -match glob -result {*complex zero*}

# shared helpers

test finite-known {numbers are finite, nan, inf and words are not} -body {
    list [finite 1.5e-3] [finite nan] [finite -Inf] [finite abc]
} -result {1 0 0 0}

test solve-known {a 2 x 2 system with a known answer} -body {
    lmap value [solve 2 {0,0 2.0 0,1 1.0 1,0 1.0 1,1 3.0} {0 5.0 1 10.0}] {format %.6f $value}
} -result {1.000000 3.000000}

test solve-pivot {a zero on the diagonal needs the row swap} -body {
    lmap value [solve 2 {0,0 0.0 0,1 1.0 1,0 1.0 1,1 0.0} {0 2.0 1 3.0}] {format %.6f $value}
} -result {3.000000 2.000000}

test solve-singular {a singular system is an error} -body {
    solve 2 {0,0 1.0 0,1 2.0 1,0 2.0 1,1 4.0} {0 1.0 1 2.0}
} -returnCodes error -match glob -result {*singular*}

# step responses

# build a first-order step of amplitude step with tau, and an optional
# second-order overshoot of peak (a share of the step)
proc step_record {step tau {peak 0.0} {dt 1e-6}} {
    set times {}
    set values {}
    for {set n 0} {$n <= round(4e-3 / $dt)} {incr n} {
        set t [expr {$n * $dt}]
        lappend times $t
        if {$t < 1e-3} {
            lappend values 0.24
        } else {
            set x [expr {($t - 1e-3) / $tau}]
            lappend values [expr {0.24 + $step * (1 - exp(-$x)) + $step * $peak * exp(-$x / 3) * sin($x)}]
        }
    }
    return [list $times $values]
}

test step-response-known {a 25 us first-order rise has tau ln 9 from 10 to 90 %} -body {
    lassign [step_record 0.8 25e-6] times values
    set response [step_response $times $values 1e-3 3e-3 8e-3]
    list [format %.2f [dict get $response gain]] [format %.1f [expr {[dict get $response rise] * 1e6}]] \
        [format %.2f [dict get $response overshoot_pct]]
} -result {100.00 54.9 0.00}

test step-response-falling {a falling step gives the same gain and rise} -body {
    lassign [step_record -0.18 25e-6] times values
    set response [step_response $times $values 1e-3 3e-3 -1.8e-3]
    list [format %.2f [dict get $response gain]] [format %.1f [expr {[dict get $response rise] * 1e6}]]
} -result {100.00 54.9}

test step-response-overshoot {a ringing step shows its overshoot} -body {
    lassign [step_record 0.1 10e-6 0.6] times values
    expr {[dict get [step_response $times $values 1e-3 3e-3 0.1] overshoot_pct] > 10}
} -result 1

test step-response-wrong-sign {an output that moves against the input is an error} -body {
    lassign [step_record 0.1 25e-6] times values
    step_response $times $values 1e-3 3e-3 -1e-3
} -returnCodes error -match glob -result {*moved*}

test step-response-no-step {an input step of zero is an error} -body {
    lassign [step_record 0.1 25e-6] times values
    step_response $times $values 1e-3 3e-3 0
} -returnCodes error -match glob -result {*of zero*}

test step-figures-known {gain and corner of a 100 x step with tau 25 us} -body {
    lassign [step_record 0.8 25e-6] times out
    set table [dict create time $times v(out) $out v(ready) {} v(bodyp) {} v(bodyn) {}]
    foreach t $times {
        dict lappend table v(ready) [expr {$t < 0.5e-3 ? 0.0 : 1.2}]
        dict lappend table v(bodyp) [expr {$t < 1e-3 ? 0.0 : 4e-3}]
        dict lappend table v(bodyn) [expr {$t < 1e-3 ? 0.0 : -4e-3}]
    }
    set lines [step_figures $table 1.2 {up 1e-3 3e-3}]
    lrange $lines 1 end
} -result {{gain_up_db = 40.0000} {f_high_up_hz = 6366.2}}

test step-figures-no-ready {a record in which ready never rises is an error} -body {
    lassign [step_record 0.8 25e-6] times out
    set table [dict create time $times v(out) $out v(ready) [lrepeat [llength $times] 0.0] \
        v(bodyp) [lrepeat [llength $times] 0.0] v(bodyn) [lrepeat [llength $times] 0.0]]
    step_figures $table 1.2 {up 1e-3 3e-3}
} -returnCodes error -match glob -result {*no rising crossing*}

test follower-figures-known {a ringing follower shows overshoot and a first-order one none} -body {
    lassign [step_record 0.1 10e-6 0.6 0.1e-6] times up
    set in {}
    foreach t $times v $up {
        lappend in [expr {$t < 1e-3 ? 0.24 : 0.34}]
    }
    set table [dict create time $times v(in) $in v(out) $up]
    set ringing [lindex [follower_figures $table {up 1e-3 3e-3}] 1]
    lassign [step_record 0.1 10e-6 0.0 0.1e-6] times smooth
    set table [dict create time $times v(in) $in v(out) $smooth]
    set clean [lindex [follower_figures $table {up 1e-3 3e-3}] 1]
    list [expr {[lindex $ringing 2] > 10}] $clean
} -result {1 {overshoot_up_pct = 0.000}}

cleanupTests
