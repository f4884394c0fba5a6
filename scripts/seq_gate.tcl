#!/usr/bin/env tclsh
# Sequencer clock gate test in Icarus

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

proc fail {message} {
    puts "seq_gate: $message"
    exit 1
}

# find the project and the run folder
set root [pwd]
if {[catch {::salta::sequence::run_folder seq_gate $root $argv} dir]} {
    fail $dir
}
puts "seq_gate: run folder $dir"

# compile and run the sequencer with its testbench
if {[catch {::salta::sequence::run_icarus seq_gate $root $dir seq_gate_tb} log]} {
    fail $log
}

# report the testbench's count
if {[catch {::salta::sequence::gate_faults $log} faults]} {
    fail $faults
}
::salta::sequence::finish seq_gate gate_faults $faults
