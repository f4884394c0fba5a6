#!/usr/bin/env tclsh
# Phase margin from the two probe runs

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table
puts [join [::salta::measure::loop_figures $table] \n]
