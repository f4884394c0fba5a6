# Supply rejection post tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::salta::measure::*
set cases [file join $root tests cases]
source [file join $cases psrr_model.tcl]

proc figures {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc ripple_table {} {
    return [read_table [file join $::cases psrr_ripple.txt]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# set a column to value from time start on
proc hold_from {table name start value} {
    set column {}
    foreach t [dict get $table time] v [dict get $table $name] {
        lappend column [expr {$t >= $start ? $value : $v}]
    }
    dict set table $name $column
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

# Run the post as signoff does. An empty folder or supply is left out of the
# environment.
proc run_post {table {dir {}} {vdd 1.2}} {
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
        exec env -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$settings tclsh [file join $::root scripts psrr.tcl] {*}$table
    } output]
    return [list $code [split $output \n]]
}

# known answers

test psrr-model {the model ripple reads -33.98 dB at OUT, 40 dB of gain and 73.98 dB of rejection} -body {
    lassign [::salta::psrr_model::expected] supply differential rejection
    lmap value [list $supply $differential $rejection] {format %.2f $value}
} -result {-33.98 40.00 73.98}

test psrr-known {each figure matches the model} -body {
    set lines [psrr_figures [ripple_table] 1.2]
    lassign [::salta::psrr_model::expected] supply differential rejection
    list [near [figures $lines supply_gain_db] $supply 0.01] \
         [near [figures $lines differential_gain_db] $differential 0.01] \
         [near [figures $lines psrr_tran_db] $rejection 0.01] \
         [llength [figures $lines psrr_tran_db]]
} -result {1 1 1 1}

test psrr-last-periods {cut at 42 ms, the last two periods hold one of the tripled ripple, so 6 dB less} -body {
    set lines [psrr_figures [truncate [ripple_table] 42e-3] 1.2]
    lassign [::salta::psrr_model::expected] supply differential rejection
    near [figures $lines psrr_tran_db] [expr {$rejection - 20 * log10(2)}] 0.1
} -result 1

test psrr-script {the post prints all three figures} -body {
    lassign [run_post psrr_ripple.txt] code lines
    list $code [format %.2f [figures $lines supply_gain_db]] \
        [format %.2f [figures $lines differential_gain_db]] [format %.2f [figures $lines psrr_tran_db]]
} -result {0 -33.98 40.00 73.98}

# refused records

test psrr-not-awake {a channel that never becomes ready fails} -body {
    psrr_figures [hold_from [ripple_table] v(ready) 0 0.0] 1.2
} -returnCodes error -match glob -result {*no rising crossing*}

test psrr-no-ripple {a quiet supply fails} -body {
    psrr_figures [hold_from [ripple_table] v(vdd) 0 1.2] 1.2
} -returnCodes error -match glob -result {*no ripple*}

test psrr-no-output {an OUT without ripple fails} -body {
    psrr_figures [hold_from [ripple_table] v(out) 0 0.24] 1.2
} -returnCodes error -match glob -result {*does not reach it*}

test psrr-no-signal {a gain copy without input fails} -body {
    set table [hold_from [ripple_table] v(bodyp_gain) 0 0.0]
    psrr_figures [hold_from $table v(bodyn_gain) 0 0.0] 1.2
} -returnCodes error -match glob -result {*no 50 Hz signal*}

test psrr-short-run {a record shorter than two periods fails} -body {
    psrr_figures [truncate [ripple_table] 30e-3] 1.2
} -returnCodes error -match glob -result {*shorter than two periods*}

test psrr-no-column {a table without the gain copy fails} -body {
    psrr_figures [dict remove [ripple_table] v(out_gain)] 1.2
} -returnCodes error -match glob -result {*no column v(out_gain)*}

test psrr-script-garbled {the post on a garbled table fails} -body {
    lassign [run_post garbled_table.txt] code lines
    list $code [string match {*not a number*} $lines]
} -result {1 1}

test psrr-script-no-folder {the post without SIGNOFF_DIR fails} -body {
    lassign [run_post psrr_ripple.txt none] code lines
    list $code [string match {*SIGNOFF_DIR is not set*} $lines]
} -result {1 1}

test psrr-script-no-supply {the post without SIGNOFF_VDD fails} -body {
    lassign [run_post psrr_ripple.txt {} none] code lines
    list $code [string match {*SIGNOFF_VDD is not set*} $lines]
} -result {1 1}

test psrr-script-no-table {the post without a table name fails} -body {
    lassign [run_post {}] code lines
    list $code [string match {*one table name*} $lines]
} -result {1 1}

# the same measurement on another disturbance column, as the cmrr_tran post uses it

proc renamed {table from to} {
    set values [dict get $table $from]
    dict set table $to $values
    return [dict remove $table $from]
}

test rejection-common-mode {a common-mode column gives the same answer under its own names} -body {
    set lines [rejection_figures [renamed [ripple_table] v(vdd) v(body)] 1.2 v(body) cmrr_tran_db common_gain_db]
    lassign [::salta::psrr_model::expected] supply differential rejection
    list [near [figures $lines common_gain_db] $supply 0.01] \
         [near [figures $lines cmrr_tran_db] $rejection 0.01] \
         [llength [figures $lines psrr_tran_db]]
} -result {1 1 0}

test rejection-no-source {a record without the named disturbance column fails} -body {
    rejection_figures [ripple_table] 1.2 v(body) cmrr_tran_db common_gain_db
} -returnCodes error -match glob -result {*no column v(body)*}

cleanupTests
