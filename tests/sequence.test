# Sequencer check tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sequence.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [file join $::cases $name]
}

# keep the figures that a test compares
proc summary {result keys} {
    set found {}
    foreach key $keys {
        lappend found $key [dict get $result $key]
    }
    return $found
}

# The hand-made traces were written for a minimum hold of 10, so the
# reference runs with that minimum here, whatever the RTL sets now.
set rtl_hold_min $::salta::sequence::hold_min
set ::salta::sequence::hold_min 10

test rtl-hold-min {the minimum hold is read from the RTL} -body {
    ::salta::sequence::rtl_hold_min [file join [file dirname [file dirname [file normalize [info script]]]] rtl salta_seq.sv]
} -result $rtl_hold_min

test rtl-hold-min-known {a parameter of 11 reads as 11} -body {
    ::salta::sequence::rtl_hold_min [case seq_hold_min.sv]
} -result 11

test rtl-hold-min-missing {an RTL file without the parameter is an error} -body {
    ::salta::sequence::rtl_hold_min [case seq_trace.txt]
} -returnCodes error -match glob -result {*HOLD_MIN 0 times*}

# reference model

test reference-reset {rst_n holds the bias off and the channel in reset} -body {
    ::salta::sequence::reference_reset
} -result {meta 0 sync 0 bias_en 0 amp_reset 1 ready 0 count 0}

test reference-short-hold {a hold of 3 releases after 10 cycles of bias_en} -body {
    set state [::salta::sequence::reference_reset]
    set trace {}
    for {set edge 0} {$edge < 16} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 3]
        lappend trace [dict get $state bias_en][dict get $state amp_reset][dict get $state ready]
    }
    set trace
} -result {010 110 110 110 110 110 110 110 110 110 110 100 101 101 101 101}

test reference-abort {enable falling in the hold restarts the count} -body {
    set state [::salta::sequence::reference_reset]
    foreach enable {1 1 1 1 1 0 1} {
        set state [::salta::sequence::reference_step $state $enable 20]
    }
    summary $state {sync bias_en amp_reset count}
} -result {sync 0 bias_en 1 amp_reset 1 count 0}

# traces with a known answer

test trace-clean {a wake with hold 3 on the pins passes every check} -body {
    summary [::salta::sequence::check [case seq_trace.txt]] \
        {edges checks mismatches wakes dut_wakes settled failures}
} -result {edges 31 checks 93 mismatches 0 wakes 3 dut_wakes 1 settled 1 failures 0}

test trace-wrong-sample {one wrong amp_reset sample is one failure} -body {
    set result [::salta::sequence::check [case seq_wrong_sample.txt]]
    list [dict get $result failures] [dict get $result messages]
} -result {1 {{amp_reset is 0 V before the edge at 8.00 us, expected 1}}}

test trace-no-ready {a wake that never raises ready fails its cycles and its settling} -body {
    summary [::salta::sequence::check [case seq_no_ready.txt]] \
        {mismatches dut_wakes incomplete failures}
} -result {mismatches 13 dut_wakes 0 incomplete 1 failures 14}

test trace-cut {a table that stops inside a wake leaves a check that cannot run} -body {
    summary [::salta::sequence::check [case seq_cut.txt]] {incomplete failures}
} -result {incomplete 1 failures 1}

# worst settling, in both orders

test worst-first {the larger blip in the first wake is the worst} -body {
    set result [::salta::sequence::check [case seq_worst_first.txt]]
    list [dict get $result worst_wake] [format %.2f [expr {[dict get $result worst] * 1e3}]] \
        [dict get $result failures]
} -result {1 0.71 0}

test worst-last {the larger blip in the second wake is the worst} -body {
    set result [::salta::sequence::check [case seq_worst_last.txt]]
    list [dict get $result worst_wake] [format %.2f [expr {[dict get $result worst] * 1e3}]] \
        [dict get $result failures]
} -result {2 0.71 0}

test worst-first-band {with a 0.5 mV band only the first wake fails} -body {
    summary [::salta::sequence::check [case seq_worst_first.txt] -band 0.5e-3] \
        {settled unsettled failures}
} -result {settled 1 unsettled 1 failures 1}

test worst-last-band {with a 0.5 mV band only the second wake fails} -body {
    summary [::salta::sequence::check [case seq_worst_last.txt] -band 0.5e-3] \
        {settled unsettled failures}
} -result {settled 1 unsettled 1 failures 1}

# tables that prove nothing

test table-missing {a missing table is an error} -body {
    ::salta::sequence::check [case seq_absent.txt]
} -returnCodes error -match glob -result {sequence: no table *seq_absent.txt}

test table-garbled {a field that is no number is an error} -body {
    ::salta::sequence::check [case seq_garbled.txt]
} -returnCodes error -match glob -result {*row 32 holds '0.2#4', not a finite number}

test table-short-row {a row with a field missing is an error} -body {
    ::salta::sequence::check [case seq_short_row.txt]
} -returnCodes error -match glob -result {*row 27 has 14 fields, not 15}

test table-no-out {a table without OUT is an error} -body {
    ::salta::sequence::check [case seq_no_out.txt]
} -returnCodes error -match glob -result {*has no column v(out)}

test table-bad-option {an unknown option is an error} -body {
    ::salta::sequence::check [case seq_trace.txt] -bandwidth 1
} -returnCodes error -result {sequence: unknown option -bandwidth}

cleanupTests
