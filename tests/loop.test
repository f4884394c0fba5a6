# Loop probe tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::salta::measure::*
set cases [file join $root tests cases]
source [file join $cases models.tcl]

# return the loop gain of three real poles on a list of frequencies
proc three_poles {freqs gain poles} {
    set result {}
    foreach f $freqs {
        set value [list $gain 0.0]
        foreach p $poles {
            set value [::salta::measure::cdiv $value [list 1.0 [expr {$f / $p}]]]
        }
        lappend result $value
    }
    return $result
}

proc analytic_margin {gain poles} {
    set pi [expr {acos(-1)}]
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach p $poles {
            set magnitude [expr {$magnitude / hypot(1, $middle / $p)}]
        }
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    set margin 180.0
    foreach p $poles {
        set margin [expr {$margin - atan($low / $p) * 180 / $pi}]
    }
    return [list $low $margin]
}

set freqs {}
for {set k 0} {$k <= 350} {incr k} {
    lappend freqs [expr {10 * 10 ** ($k / 50.0)}]
}

test margin-analytic {three poles give the margin worked out by hand} -body {
    lassign [phase_margin $freqs [three_poles $freqs 1000 {1e3 1e6 1e7}]] crossover margin
    lassign [analytic_margin 1000 {1e3 1e6 1e7}] expected_crossover expected_margin
    list [expr {abs($margin - $expected_margin) < 0.2}] \
         [expr {abs($crossover / $expected_crossover - 1) < 0.01}]
} -result {1 1}

test margin-second-pole {a second pole at half the frequency is told apart} -body {
    lassign [phase_margin $freqs [three_poles $freqs 1000 {1e3 0.5e6 1e7}]] crossover margin
    lassign [analytic_margin 1000 {1e3 1e6 1e7}] expected_crossover expected_margin
    expr {abs($margin - $expected_margin) > 5}
} -result 1

test margin-below-one {a loop gain that starts below one fails} -body {
    phase_margin $freqs [three_poles $freqs 0.5 {1e3}]
} -returnCodes error -match glob -result {*below one*}

test margin-no-crossing {a loop gain that never falls through one fails} -body {
    phase_margin $freqs [three_poles $freqs 1e9 {1e9}]
} -returnCodes error -match glob -result {*never falls*}

# run the two-pole follower of tests/cases through both injections
proc probe_run {} {
    set dir [makeDirectory tian_run]
    file copy -force [file join $::root tests cases tian_two_pole.sp] $dir
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b tian_two_pole.sp 2>@1} log]
    cd $here
    if {$failed && ![file exists [file join $dir probe.txt]]} {
        error "ngspice did not run: $log"
    }
    set table [read_table [file join $dir probe.txt]]
    foreach name {v1 i1 v2 i2} column {ac1.vx1 ac1.ix1 vx2 ix2} {
        set $name {}
        foreach re [column $table ${column}r] im [column $table ${column}i] {
            lappend $name [list $re $im]
        }
    }
    return [list [column $table frequency] $v1 $i1 $v2 $i2]
}

test probe-ngspice {the probe in ngspice finds the margin of the two-pole follower} -body {
    lassign [probe_run] f v1 i1 v2 i2
    lassign [phase_margin $f [tian_loop_gain $v1 $i1 $v2 $i2]] crossover margin
    lassign [analytic_margin 1000 {1e3 1e6 1e7}] expected_crossover expected_margin
    list [expr {abs($margin - $expected_margin) < 0.2}] \
         [expr {abs($crossover / $expected_crossover - 1) < 0.01}]
} -result {1 1}

test probe-swapped {swapped injections give no valid margin} -body {
    lassign [probe_run] f v1 i1 v2 i2
    set failed [catch {phase_margin $f [tian_loop_gain $v2 $i2 $v1 $i1]} result]
    lassign [analytic_margin 1000 {1e3 1e6 1e7}] expected_crossover expected_margin
    expr {$failed || abs([lindex $result 1] - $expected_margin) > 5}
} -result 1

# return the frequencies and loop gains of a case table
proc case_gains {name} {
    set table [read_table [file join $::cases $name.txt]]
    foreach name {v1 i1 v2 i2} prefix {ac1.vx1 ac1.ix1 vx2 ix2} {
        set $name {}
        foreach re [column $table ${prefix}r] im [column $table ${prefix}i] {
            lappend $name [list $re $im]
        }
    }
    return [list [column $table frequency] [tian_loop_gain $v1 $i1 $v2 $i2]]
}

test tian-known {the two runs give back the loop gain they were made from} -body {
    set loop [dict get $::salta::model::loops loop_last_low]
    set worst 0.0
    foreach f {10 1e5 9e6 25e6 3e8} {
        set gain [lindex [::salta::model::loop_gain $loop $f] 0]
        lassign [tian_loop_gain {*}[lmap run [::salta::model::tian_runs $gain] {list $run}]] found
        lassign $gain re im
        set error [expr {hypot([lindex $found 0] - $re, [lindex $found 1] - $im) / max(1, hypot($re, $im))}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
} -result 1

test tian-sign {a loop gain of the other sign is told apart} -body {
    lassign [tian_loop_gain {*}[lmap run [::salta::model::tian_runs {-3.0 0.0}] {list $run}]] found
    lassign [tian_loop_gain {*}[lmap run [::salta::model::tian_runs {3.0 0.0}] {list $run}]] other
    list [expr {abs([lindex $found 0] + 3) < 1e-9}] [expr {abs([lindex $other 0] - 3) < 1e-9}]
} -result {1 1}

test tian-lengths {probe runs of unequal length fail} -body {
    tian_loop_gain {{1 0} {1 0}} {{0 0} {0 0}} {{0 0} {0 0}} {{0 0}}
} -returnCodes error -match glob -result {*2, 2, 2 and 1 points*}

test margin-last-low {of three unity crossings the last one, with the least margin, counts} -body {
    lassign [case_gains loop_last_low] freqs gains
    lassign [phase_margin $freqs $gains] crossover margin
    lassign [lindex [::salta::model::loop_expected loop_last_low] end] expected_crossover expected_margin
    list [llength [::salta::model::loop_expected loop_last_low]] [expr {abs($margin - $expected_margin) < 0.5}] \
         [expr {abs($crossover / $expected_crossover - 1) < 0.005}]
} -result {2 1 1}

test margin-last-high {of three unity crossings the last one, with the most margin, counts} -body {
    lassign [case_gains loop_last_high] freqs gains
    lassign [phase_margin $freqs $gains] crossover margin
    lassign [lindex [::salta::model::loop_expected loop_last_high] end] expected_crossover expected_margin
    list [expr {abs($margin - $expected_margin) < 0.5}] [expr {abs($crossover / $expected_crossover - 1) < 0.005}]
} -result {1 1}

test margin-rises-again {a loop gain that ends above one fails} -body {
    lassign [case_gains loop_last_low] freqs gains
    set below 0
    set k 0
    foreach gain $gains {
        lassign $gain re im
        if {hypot($re, $im) < 1} {
            set below 1
        } elseif {$below} {
            break
        }
        incr k
    }
    phase_margin [lrange $freqs 0 $k] [lrange $gains 0 $k]
} -returnCodes error -match glob -result {*for good*}

test margin-garbled {a loop gain that is no {re im} pair fails} -body {
    set gains [three_poles $freqs 1000 {1e3 1e6 1e7}]
    list [catch {phase_margin $freqs [lreplace $gains 5 5 {0.5}]} one] [string match {*pair*} $one] \
         [catch {phase_margin $freqs [lrange $gains 1 end]} two] [string match {*frequencies*} $two] \
         [catch {phase_margin $freqs [lreplace $gains 5 5 {x 0.5}]}]
} -result {1 1 1 1 1}

cleanupTests
