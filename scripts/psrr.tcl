#!/usr/bin/env tclsh
# Supply rejection from a 50 Hz ripple record

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::psrr_figures $table $vdd] \n]
