#!/usr/bin/env tclsh
# Common-mode rejection from a 50 Hz record

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::rejection_figures $table $vdd v(body) cmrr_tran_db common_gain_db] \n]
