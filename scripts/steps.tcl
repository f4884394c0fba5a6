#!/usr/bin/env tclsh
# Gain and rise of the steps to the range's edges

source [file join [file dirname [info script]] measure.tcl]

lassign [::salta::measure::post_input $argv] table vdd
puts [join [::salta::measure::step_figures $table $vdd \
    {up 205e-6 1400e-6 back 1405e-6 2600e-6 down 2605e-6 3800e-6}] \n]
