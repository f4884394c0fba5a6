# Clock gate test: log parser and test exits

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequence.tcl]
puts "seq_gate: log parser and test exits"

test gate-faults-clean {the count follows the summary line} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: 300 wakes, 602 idle checks, 0 faults
seq_gate_tb.sv:120: \$finish called at 25944700000 (1ps)"
} -result 0

test gate-faults-found {a non-zero count is returned as printed} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: 3 gated clock edges after a wake, before 4000
seq_gate_tb: 300 wakes, 602 idle checks, 17 faults"
} -result 17

test gate-faults-missing {a log without the count is an error} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: not idle after reset at 4000"
} -returnCodes error -result {sequence: the clock gate test printed no count}

test gate-faults-twice {two counts are an error} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: 1 wakes, 4 idle checks, 0 faults
seq_gate_tb: 1 wakes, 4 idle checks, 2 faults"
} -returnCodes error -result {sequence: the clock gate test printed its count more than once}

test gate-faults-no-checks {a count over no idle check is an error} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: 0 wakes, 0 idle checks, 0 faults"
} -returnCodes error -result {sequence: the clock gate test made no idle check}

test gate-faults-garbled {a count that is not a number is an error} -body {
    ::salta::sequence::gate_faults "seq_gate_tb: 300 wakes, 602 idle checks, x faults"
} -returnCodes error -result {sequence: the clock gate test printed no count}

# test exits

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_seq_gate_[pid]]
file mkdir $scratch

# Copy the RTL, the testbench and the scripts into a scratch root, with a
# planted bug applied where one is named
proc gate_copy {name {patch {}}} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy/tests
    foreach path {rtl scripts} {
        file copy [file join $::root $path] [file join $copy $path]
    }
    file copy [file join $::root tests seq_gate_tb.sv] [file join $copy tests]
    if {$patch ne ""} {
        exec patch -d $copy -p1 -i $patch
    }
    return $copy
}

# Run the clock gate test in a root, outside signoff. Return its exit code
# and the lines that it printed.
proc run_gate {copy} {
    set here [pwd]
    cd $copy
    set status [catch {
        exec env -u SIGNOFF_DIR tclsh scripts/seq_gate.tcl [file join $copy build run] 2>@1
    } output options]
    cd $here
    set code 0
    if {$status} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [split $output \n]]
}

test exit-clean {the RTL as it is passes with no fault} -body {
    lassign [run_gate [gate_copy clean]] code lines
    list $code [lsearch -all -inline -glob $lines {gate_faults = *}]
} -result {0 {{gate_faults = 0}}}

test exit-early {a gate that closes before bias_en falls is counted, and the test exits 1} -body {
    lassign [run_gate [gate_copy early [file join $root tests cases seq_gate_early.patch]]] code lines
    set found [lsearch -all -inline -glob $lines {gate_faults = *}]
    list $code [llength $found] [expr {[lindex $found 0 2] > 0}] \
        [expr {[lsearch -glob $lines {seq_gate: not idle after a wake at *}] >= 0}]
} -result {1 1 1 1}

test exit-open {a gate that never closes is counted, and the test exits 1} -body {
    lassign [run_gate [gate_copy open [file join $root tests cases seq_gate_open.patch]]] code lines
    set found [lsearch -all -inline -glob $lines {gate_faults = *}]
    list $code [llength $found] [expr {[lindex $found 0 2] > 0}] \
        [expr {[lsearch -glob $lines {seq_gate: * gated clock edges after reset, *}] >= 0}]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
