# Common-mode rejection post tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::salta::measure::*
set cases [file join $root tests cases]
source [file join $cases cmrr_model.tcl]
puts "cmrr: common-mode record in $cases"

proc figures {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    expr {[llength $value] == 1 && abs($value - $expected) <= $tolerance}
}

proc record {} {
    return [read_table [file join $::cases cmrr_record.txt]]
}

# the figures of the cmrr post, as it calls the measurement
proc cmrr_figures {table} {
    rejection_figures $table 1.2 v(body) cmrr_tran_db common_gain_db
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

# Write a table into a scratch folder, as a run folder holds it
proc write_table {table name} {
    set path [file join $::scratch $name]
    set names [dict keys $table]
    set f [open $path w]
    puts $f [join $names " "]
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $f [join [lmap column $columns {lindex $column $row}] " "]
    }
    close $f
    return $path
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
        exec env -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$settings tclsh [file join $::root scripts cmrr.tcl] {*}$table
    } output]
    return [list $code [split $output \n]]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_cmrr_[pid]]
file mkdir $scratch

# known answers

test cmrr-model {the model reads -40 dB of common-mode gain, 39.82 dB of gain and 79.82 dB of rejection} -body {
    lmap value [::salta::cmrr_model::expected] {format %.2f $value}
} -result {-40.00 39.82 79.82}

test cmrr-script {the post prints each figure under its own name and sign} -body {
    lassign [run_post cmrr_record.txt] code lines
    lassign [::salta::cmrr_model::expected] common differential rejection
    list $code [near [figures $lines common_gain_db] $common 0.001] \
        [near [figures $lines differential_gain_db] $differential 0.001] \
        [near [figures $lines cmrr_tran_db] $rejection 0.001] \
        [llength [lsearch -all -regexp $lines {^\S+ = \S+$}]]
} -result {0 1 1 1 3}

test cmrr-source {the disturbance is read on body, 50 mV} -body {
    lassign [run_post cmrr_record.txt] code lines
    lindex [lsearch -inline -glob $lines {v(body) *}] 1
} -result 50.0000

test cmrr-last-periods {cut at 42 ms, the last two periods hold one of the tripled output, so 6 dB less} -body {
    set lines [cmrr_figures [truncate [record] 42e-3]]
    lassign [::salta::cmrr_model::expected] common differential rejection
    near [figures $lines cmrr_tran_db] [expr {$rejection - 20 * log10(2)}] 0.1
} -result 1

# refused records

test cmrr-not-awake {a channel that never becomes ready fails} -body {
    lassign [run_post [file tail [write_table [hold_from [record] v(ready) 0 0.0] cmrr_asleep.txt]] $scratch] code lines
    list $code [string match {*no rising crossing*} $lines]
} -result {1 1}

test cmrr-half-supply {ready at half the supply is no wake} -body {
    lassign [run_post cmrr_record.txt {} 2.6] code lines
    list $code [string match {*no rising crossing of 1.3 *} $lines]
} -result {1 1}

test cmrr-no-common-mode {a body without common mode fails} -body {
    cmrr_figures [hold_from [record] v(body) 0 0.0]
} -returnCodes error -match glob -result {*v(body) carries*so there is no ripple}

test cmrr-no-output {an OUT without common mode fails} -body {
    cmrr_figures [hold_from [record] v(out) 0 0.24]
} -returnCodes error -match glob -result {*does not reach it*}

test cmrr-short-run {a record shorter than two periods fails} -body {
    lassign [run_post [file tail [write_table [truncate [record] 30e-3] cmrr_short.txt]] $scratch] code lines
    list $code [string match {*shorter than two periods*} $lines]
} -result {1 1}

test cmrr-no-column {a table without body fails} -body {
    lassign [run_post [file tail [write_table [dict remove [record] v(body)] cmrr_no_body.txt]] $scratch] code lines
    list $code [string match {*no column v(body)*} $lines]
} -result {1 1}

test cmrr-garbled {a garbled table fails} -body {
    lassign [run_post garbled_table.txt] code lines
    list $code [string match {*not a number*} $lines]
} -result {1 1}

test cmrr-missing {a table that is not there fails} -body {
    lassign [run_post cmrr_absent.txt] code lines
    list $code [string match {*no table*cmrr_absent.txt*} $lines]
} -result {1 1}

test cmrr-no-folder {the post without SIGNOFF_DIR fails} -body {
    lassign [run_post cmrr_record.txt none] code lines
    list $code [string match {*SIGNOFF_DIR is not set*} $lines]
} -result {1 1}

test cmrr-no-table-name {the post without a table name fails} -body {
    lassign [run_post {}] code lines
    list $code [string match {*one table name*} $lines]
} -result {1 1}

file delete -force $scratch
cleanupTests
