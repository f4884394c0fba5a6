#!/usr/bin/env tclsh
# Sequencer reset test in Icarus

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

proc fail {message} {
    puts "seq_reset: $message"
    exit 1
}

# find the project and the run folder
set root [pwd]
if {[catch {::salta::sequence::run_folder seq_reset $root $argv} dir]} {
    fail $dir
}
puts "seq_reset: run folder $dir"

# compile the sequencer and its testbench
set image [file join $dir seq_reset.vvp]
file delete -force $image
set sources [list [file join $root rtl salta_seq.sv] [file join $root tests seq_reset_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message] || ![file isfile $image]} {
    fail "iverilog failed: $message"
}
puts "seq_reset: compiled rtl/salta_seq.sv and tests/seq_reset_tb.sv"

# run it and keep its log
set logfile [file join $dir seq_reset.log]
set status [catch {exec vvp -n $image > $logfile 2>@1} message]
set f [open $logfile]
set log [read $f]
close $f
if {$status} {
    fail "vvp failed, see $logfile"
}
foreach line [split [string trim $log] \n] {
    if {[string match "seq_reset_tb: *" $line]} {
        puts "seq_reset: [string range $line 14 end]"
    }
}

# report the testbench's count
if {[catch {::salta::sequence::reset_count $log} unknowns]} {
    fail $unknowns
}
::salta::sequence::finish seq_reset unknown_outputs $unknowns
