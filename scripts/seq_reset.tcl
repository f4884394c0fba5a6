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

# compile and run the sequencer with its testbench
if {[catch {::salta::sequence::run_icarus seq_reset $root $dir seq_reset_tb} log]} {
    fail $log
}

# report the testbench's count
if {[catch {::salta::sequence::reset_count $log} unknowns]} {
    fail $unknowns
}
::salta::sequence::finish seq_reset unknown_outputs $unknowns
