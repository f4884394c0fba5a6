# Reset test log parser tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequence.tcl]
puts "seq_reset: log parser and test exits"

test reset-count-clean {the count follows the progress lines} -body {
    ::salta::sequence::reset_count "seq_reset_tb: 120 systematic rounds done, 0 unknown so far
seq_reset_tb: 85200 samples, 0 unknown outputs
seq_reset_tb.sv:162: \$finish called at 466810000 (1ps)"
} -result 0

test reset-count-unknowns {a non-zero count is returned as printed} -body {
    ::salta::sequence::reset_count "seq_reset_tb: ready is x in reset at 40000
seq_reset_tb: 85200 samples, 26 unknown outputs"
} -result 26

test reset-count-missing {a log without the count is an error} -body {
    ::salta::sequence::reset_count "seq_reset_tb: 120 systematic rounds done, 0 unknown so far"
} -returnCodes error -result {sequence: the reset test printed no count}

test reset-count-twice {two counts are an error} -body {
    ::salta::sequence::reset_count "seq_reset_tb: 10 samples, 0 unknown outputs
seq_reset_tb: 10 samples, 3 unknown outputs"
} -returnCodes error -result {sequence: the reset test printed its count more than once}

test reset-count-no-samples {a count over no samples is an error} -body {
    ::salta::sequence::reset_count "seq_reset_tb: 0 samples, 0 unknown outputs"
} -returnCodes error -result {sequence: the reset test took no sample}

# test exits

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_seq_reset_[pid]]
file mkdir $scratch

# Copy the RTL, the testbench and the scripts into a scratch root, with a
# planted bug applied where one is named
proc reset_copy {name {patch {}}} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy/tests
    foreach path {rtl scripts} {
        file copy [file join $::root $path] [file join $copy $path]
    }
    file copy [file join $::root tests seq_reset_tb.sv] [file join $copy tests]
    if {$patch ne ""} {
        exec patch -d $copy -p1 -i $patch
    }
    return $copy
}

# Run the reset test in a root, outside signoff. Return its exit code and
# the lines that it printed.
proc run_reset {copy} {
    set here [pwd]
    cd $copy
    set status [catch {
        exec env -u SIGNOFF_DIR tclsh scripts/seq_reset.tcl [file join $copy build run] 2>@1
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

test exit-clean {the RTL as it is passes with no unknown output} -body {
    lassign [run_reset [reset_copy clean]] code lines
    list $code [lsearch -all -inline -glob $lines {unknown_outputs = *}]
} -result {0 {{unknown_outputs = 0}}}

test exit-unknowns {a ready left out of the reset is counted, and the test exits 1} -body {
    lassign [run_reset [reset_copy unreset [file join $root tests cases seq_ready_unreset.patch]]] code lines
    set found [lsearch -all -inline -glob $lines {unknown_outputs = *}]
    list $code [llength $found] [expr {[lindex $found 0 2] > 0}] \
        [expr {[lsearch -glob $lines {seq_reset: ready is x in reset at *}] >= 0}]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
