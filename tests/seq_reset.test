# Reset test log parser tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sequence.tcl]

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

cleanupTests
