#!/usr/bin/env tclsh
# Midband gain from a 40 Hz record

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::gain_figures $table $vdd] \n]
