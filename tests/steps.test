# Step and follower post tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::salta::measure::*
set cases [file join $root tests cases]
source [file join $cases steps_model.tcl]
puts "steps: step tables in $cases"

proc figures {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    return $values
}

# every figure name that a post printed, in order
proc figure_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp {^(\S+) = \S+$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc near {value expected tolerance} {
    expr {[llength $value] == 1 && abs($value - $expected) <= $tolerance}
}

proc case_table {name} {
    return [read_table [file join $::cases $name]]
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

# Run a post script as signoff does. An empty folder or supply is left out
# of the environment. Return the exit code and the output lines.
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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_steps_[pid]]
file mkdir $scratch

# channel steps

test steps-model {the model's steps read 40.00, 39.91 and 39.82 dB with corners of 6394, 5355 and 4760 Hz} -body {
    lmap name {up back down} {
        lassign [::salta::steps_model::step_expected $name] gain corner
        list [format %.2f $gain] [format %.0f $corner]
    }
} -result {{40.00 6394} {39.91 5355} {39.82 4760}}

test steps-script {the post prints each step's gain and corner under its own name} -body {
    lassign [run_post steps.tcl steps_record.txt] code lines
    set result [list $code [figure_names $lines]]
    foreach name {up back down} {
        lassign [::salta::steps_model::step_expected $name] gain corner
        lappend result [near [figures $lines gain_${name}_db] $gain 0.0001] \
            [near [figures $lines f_high_${name}_hz] $corner 0.06]
    }
    set result
} -result {0 {gain_up_db f_high_up_hz gain_back_db f_high_back_hz gain_down_db f_high_down_hz} 1 1 1 1 1 1}

test steps-window {each step is read at the end of its own window, after OUT has crept in} -body {
    set lines [step_figures [case_table steps_record.txt] 1.2 {up 205e-6 300e-6}]
    expr {[figures $lines gain_up_db] < 39.9}
} -result 1

test steps-input-sign {the down step is 1.8 mV down, and its gain is positive} -body {
    lassign [run_post steps.tcl steps_record.txt] code lines
    list [lsearch -inline -glob $lines {step down: *}] [expr {[figures $lines gain_down_db] > 0}]
} -result {{step down: -1.800 mV in, -176.40 mV out, rise 73.47 us, overshoot 0.00 %} 1}

test steps-not-awake {a channel that never becomes ready fails} -body {
    lassign [run_post steps.tcl [file tail [write_table \
        [hold_from [case_table steps_record.txt] v(ready) 0 0.0] steps_asleep.txt]] $scratch] code lines
    list $code [string match {*no rising crossing*} $lines]
} -result {1 1}

test steps-short-run {a run that ends before the last window fails} -body {
    lassign [run_post steps.tcl [file tail [write_table \
        [truncate [case_table steps_record.txt] 3000e-6] steps_short.txt]] $scratch] code lines
    list $code [string match {*outside the run*} $lines]
} -result {1 1}

test steps-wrong-way {an OUT that moves against its step fails} -body {
    step_figures [hold_from [case_table steps_record.txt] v(out) 2700e-6 0.3] 1.2 \
        {up 205e-6 1400e-6 back 1405e-6 2600e-6 down 2605e-6 3800e-6}
} -returnCodes error -match glob -result {*output moved 5[12].* mV for an input step of -1.8 mV}

test steps-no-column {a table without bodyn fails} -body {
    lassign [run_post steps.tcl [file tail [write_table \
        [dict remove [case_table steps_record.txt] v(bodyn)] steps_no_bodyn.txt]] $scratch] code lines
    list $code [string match {*no column v(bodyn)*} $lines]
} -result {1 1}

test steps-garbled {a garbled table fails} -body {
    lassign [run_post steps.tcl garbled_table.txt] code lines
    list $code [string match {*not a number*} $lines]
} -result {1 1}

test steps-missing {a table that is not there fails} -body {
    lassign [run_post steps.tcl steps_absent.txt] code lines
    list $code [string match {*no table*steps_absent.txt*} $lines]
} -result {1 1}

test steps-half-supply {ready at half the supply is no wake} -body {
    lassign [run_post steps.tcl steps_record.txt {} 2.6] code lines
    list $code [string match {*no rising crossing of 1.3 *} $lines]
} -result {1 1}

test steps-no-supply {the post without SIGNOFF_VDD fails} -body {
    lassign [run_post steps.tcl steps_record.txt {} none] code lines
    list $code [string match {*SIGNOFF_VDD is not set*} $lines]
} -result {1 1}

# follower steps

test follower-model {the larger bumps are 6 % up and 2.5 % down in both tables} -body {
    lmap table {follower_first follower_last} {
        lmap name {up down} {::salta::steps_model::follower_expected $table $name}
    }
} -result {{6.0 2.5} {6.0 2.5}}

foreach table {follower_first follower_last} {
    test follower-script-$table "the post prints the larger bump of each step of $table" -body {
        lassign [run_post follower.tcl $table.txt] code lines
        list $code [figure_names $lines] \
            [near [figures $lines overshoot_up_pct] [::salta::steps_model::follower_expected $table up] 0.001] \
            [near [figures $lines overshoot_down_pct] [::salta::steps_model::follower_expected $table down] 0.001]
    } -result {0 {overshoot_up_pct overshoot_down_pct} 1 1}
}

test follower-window {the down step is read at 44 us, after OUT has crept in} -body {
    set lines [follower_figures [case_table follower_first.txt] {down 25.01e-6 30e-6}]
    expr {[figures $lines overshoot_down_pct] > 2.6}
} -result 1

test follower-input {each step is 100 mV, up and then down} -body {
    lassign [run_post follower.tcl follower_first.txt] code lines
    lmap line [lsearch -all -inline -glob $lines {step *}] {lrange $line 0 2}
} -result {{step up: +100.0} {step down: -100.0}}

test follower-no-step {an input that never steps fails} -body {
    follower_figures [hold_from [case_table follower_first.txt] v(in) 0 0.24] {up 5e-6 24e-6 down 25.01e-6 44e-6}
} -returnCodes error -match glob -result {*input step of zero*}

test follower-short-run {a run that ends before the down window fails} -body {
    lassign [run_post follower.tcl [file tail [write_table \
        [truncate [case_table follower_first.txt] 40e-6] follower_short.txt]] $scratch] code lines
    list $code [string match {*outside the run*} $lines]
} -result {1 1}

test follower-no-column {a table without the input fails} -body {
    lassign [run_post follower.tcl [file tail [write_table \
        [dict remove [case_table follower_first.txt] v(in)] follower_no_in.txt]] $scratch] code lines
    list $code [string match {*no column v(in)*} $lines]
} -result {1 1}

test follower-garbled {a garbled table fails} -body {
    lassign [run_post follower.tcl garbled_table.txt] code lines
    list $code [string match {*not a number*} $lines]
} -result {1 1}

test follower-no-folder {the post without SIGNOFF_DIR fails} -body {
    lassign [run_post follower.tcl follower_first.txt none] code lines
    list $code [string match {*SIGNOFF_DIR is not set*} $lines]
} -result {1 1}

file delete -force $scratch
cleanupTests
