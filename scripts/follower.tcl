#!/usr/bin/env tclsh
# Overshoot of the follower's steps

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table
puts [join [::salta::measure::follower_figures $table {up 5e-6 24e-6 down 25.01e-6 44e-6}] \n]
