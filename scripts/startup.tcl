#!/usr/bin/env tclsh
# Bias start-up time, enable edge and supply ramp

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::startup_figures $table $vdd] \n]
