# Sequencer check tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequence.tcl]
set cases [file join $root tests cases]
puts "sequence: reference, traces and bench exits"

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

set rtl [file join $root rtl salta_seq.sv]

# minimum hold

test hold-min-bench {the bench requires a minimum hold of 11} -body {
    set ::salta::sequence::hold_min
} -result 11

test hold-min-rtl {the RTL sets the minimum hold that the bench requires} -body {
    ::salta::sequence::rtl_hold_min $rtl
} -result $::salta::sequence::hold_min

test rtl-hold-min-known {a parameter of 11 reads as 11} -body {
    ::salta::sequence::rtl_hold_min [case seq_hold_min.sv]
} -result 11

test rtl-hold-min-missing {an RTL file without the parameter is an error} -body {
    ::salta::sequence::rtl_hold_min [case seq_trace.txt]
} -returnCodes error -match glob -result {*HOLD_MIN 0 times*}

# reference model

test reference-reset {rst_n holds the bias off and the channel in reset} -body {
    ::salta::sequence::reference_reset
} -result {meta 0 sync 0 last 0 bias_en 0 amp_reset 1 ready 0 filter_on 0 count 0 settle 0}

test reference-short-hold {a hold of 3 releases after 11 cycles of bias_en} -body {
    set state [::salta::sequence::reference_reset]
    set trace {}
    for {set edge 0} {$edge < 16} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 3]
        lappend trace [dict get $state bias_en][dict get $state amp_reset][dict get $state ready]
    }
    set trace
} -result {010 010 110 110 110 110 110 110 110 110 110 110 110 100 101 101}

test reference-filter {filter_on rises 48 edges after the release and stays} -body {
    set state [::salta::sequence::reference_reset]
    set trace {}
    for {set edge 0} {$edge < 64} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 3]
        lappend trace [dict get $state amp_reset][dict get $state ready][dict get $state filter_on]
    }
    list [lsearch $trace 000] [lsearch $trace 010] [lsearch $trace 011] [lindex $trace end]
} -result {13 14 61 011}

test reference-filter-fall {filter_on falls with ready when enable falls} -body {
    set state [::salta::sequence::reference_reset]
    for {set edge 0} {$edge < 64} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 3]
    }
    set trace {}
    for {set edge 0} {$edge < 3} {incr edge} {
        set state [::salta::sequence::reference_step $state 0 3]
        lappend trace [dict get $state ready][dict get $state filter_on]
    }
    set trace
} -result {11 11 00}

test reference-long-hold {a hold of 20 releases after 20 cycles of bias_en} -body {
    set state [::salta::sequence::reference_reset]
    set trace {}
    for {set edge 0} {$edge < 72} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 20]
        lappend trace [dict get $state amp_reset][dict get $state ready]
    }
    list [lsearch $trace 00] [lsearch $trace 01]
} -result {22 23}

test reference-fall {enable falling raises amp_reset two edges later and drops the bias one edge after} -body {
    set state [::salta::sequence::reference_reset]
    for {set edge 0} {$edge < 64} {incr edge} {
        set state [::salta::sequence::reference_step $state 1 3]
    }
    set trace {}
    for {set edge 0} {$edge < 5} {incr edge} {
        set state [::salta::sequence::reference_step $state 0 3]
        lappend trace [dict get $state bias_en][dict get $state amp_reset][dict get $state ready]
    }
    set trace
} -result {101 101 110 010 010}

test reference-abort {enable falling in the hold restarts the count} -body {
    set state [::salta::sequence::reference_reset]
    foreach enable {1 1 1 1 1 1 1 0 1 1} {
        set state [::salta::sequence::reference_step $state $enable 20]
    }
    summary $state {sync bias_en amp_reset count}
} -result {sync 1 bias_en 1 amp_reset 1 count 0}

test reference-abort-late {the count runs on until the synchronised enable falls} -body {
    set state [::salta::sequence::reference_reset]
    foreach enable {1 1 1 1 1 1 1 0 1} {
        set state [::salta::sequence::reference_step $state $enable 20]
    }
    summary $state {sync bias_en amp_reset count}
} -result {sync 0 bias_en 1 amp_reset 1 count 6}

# traces with a known answer

test trace-clean {a wake with hold 3 on the pins passes every check} -body {
    summary [::salta::sequence::check [case seq_trace.txt]] \
        {edges checks mismatches wakes dut_wakes settled failures}
} -result {edges 78 checks 312 mismatches 0 wakes 3 dut_wakes 1 settled 1 failures 0}

test trace-wrong-sample {one wrong amp_reset sample is one failure} -body {
    set result [::salta::sequence::check [case seq_wrong_sample.txt]]
    list [dict get $result failures] [dict get $result messages]
} -result {1 {{amp_reset is 0 V before the edge at 8.00 us, expected 1}}}

test trace-no-ready {a wake that never raises ready fails its cycles and its settling} -body {
    summary [::salta::sequence::check [case seq_no_ready.txt]] \
        {mismatches dut_wakes incomplete failures}
} -result {mismatches 59 dut_wakes 0 incomplete 1 failures 60}

test trace-cut {a table that stops inside a wake leaves a check that cannot run} -body {
    summary [::salta::sequence::check [case seq_cut.txt]] {incomplete failures}
} -result {incomplete 1 failures 1}

# worst settling, in both orders

test worst-first {the larger blip in the first wake is the worst} -body {
    set result [::salta::sequence::check [case seq_worst_first.txt]]
    list [dict get $result worst_wake] [format %.2f [expr {[dict get $result worst] * 1e3}]] \
        [dict get $result failures]
} -result {1 0.70 0}

test worst-last {the larger blip in the second wake is the worst} -body {
    set result [::salta::sequence::check [case seq_worst_last.txt]]
    list [dict get $result worst_wake] [format %.2f [expr {[dict get $result worst] * 1e3}]] \
        [dict get $result failures]
} -result {2 0.70 0}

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
} -returnCodes error -match glob -result {*row 27 has 15 fields, not 16}

test table-no-out {a table without OUT is an error} -body {
    ::salta::sequence::check [case seq_no_out.txt]
} -returnCodes error -match glob -result {*has no column v(out)}

test table-bad-option {an unknown option is an error} -body {
    ::salta::sequence::check [case seq_trace.txt] -bandwidth 1
} -returnCodes error -result {sequence: unknown option -bandwidth}

# bench exits

# Copy what the sequencer bench needs into a scratch root, apply a planted
# bug and build its co-simulation library there
proc faulty_copy {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy/tests
    foreach path {Makefile rtl scripts model} {
        file copy [file join $::root $path] [file join $copy $path]
    }
    file copy [file join $::root tests seq_reset_tb.sv] [file join $copy tests]
    exec patch -d $copy -p1 -i $patch
    puts "sequence: building the co-simulation library of [file tail $patch]"
    exec make -C $copy cosim 2>@1
    return $copy
}

# Return the exit code and output lines of a finished exec
proc child_result {status output options} {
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

# Run a logic bench in a root, outside signoff. Return its exit code and
# the lines that it printed.
proc run_bench {copy script} {
    set here [pwd]
    cd $copy
    set status [catch {
        exec env -u SIGNOFF_DIR tclsh [file join scripts $script] [file join $copy build run] 2>@1
    } output options]
    cd $here
    child_result $status $output $options
}

# the figure that a run printed, or an empty list
proc printed {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_sequence_[pid]]
file mkdir $scratch

# Run finish in a child, as a bench ends
proc finish_in_child {count} {
    set status [catch {
        exec tclsh << "source [file join $::root scripts sequence.tcl]
            ::salta::sequence::finish seq_tb failures {$count}"
    } output options]
    child_result $status $output $options
}

test finish-pass {no failures print the figure and exit 0} -body {
    finish_in_child 0
} -result {0 {{failures = 0}}}

test finish-fail {failures print the figure and exit 1} -body {
    finish_in_child 3
} -result {1 {{failures = 3} {seq_tb: 3 failures}}}

test finish-garbled {a count that is no number exits 1 without a figure} -body {
    finish_in_child 2x
} -result {1 {{seq_tb: '2x' is no count of failures}}}

test bench-hold-short {the planted short hold fails the bench, which exits 1} -body {
    set copy [faulty_copy [file join $root tests faults seq_hold_short.patch]]
    lassign [run_bench $copy seq_tb.tcl] code lines
    set failures [printed $lines failures]
    list $code [llength $failures] [expr {$failures > 0}]
} -result {1 1 1}

test bench-rtl-hold-min {an RTL minimum of 5 fails the bench, which exits 1} -body {
    set copy [faulty_copy [case seq_hold_min_5.patch]]
    lassign [run_bench $copy seq_tb.tcl] code lines
    set failures [printed $lines failures]
    list $code [llength $failures] [expr {$failures > 1}] \
        [llength [lsearch -all $lines {seq_tb: the RTL sets HOLD_MIN to 5, and the channel needs 11}]]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
