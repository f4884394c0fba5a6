#!/usr/bin/env tclsh
# Wake time and release step of each wake

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::wake_figures $table $vdd] \n]
