#!/usr/bin/env tclsh
# Sequencer through the OpenROAD flow

source [file join [file dirname [info script]] flow_report.tcl]
namespace import ::salta::flow::*

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]

proc progress {message} {
    puts stderr "seq_flow: $message"
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Ask the flow's own Makefile for a variable, so that paths follow config.mk
proc flow_variable {run name} {
    set output [exec make -s -C $run -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$::config WORK_HOME=. print-$name 2>@1]
    foreach line [split $output \n] {
        if {[regexp "^$name: (.*)\$" $line -> value]} {
            return [string trim $value]
        }
    }
    error "the flow has no $name"
}

# Time the routed layout at one corner, in a session of its own. The SPEF is
# read again after the SDC, because OpenSTA times a load set after the SPEF
# wrongly until then.
proc time_corner {run corner liberty results sdc} {
    set script [file join $run sta_$corner.tcl]
    set f [open $script w]
    puts $f "foreach lib [list $liberty] { read_liberty \$lib }"
    puts $f "read_db [list [file join $results 6_final.odb]]"
    puts $f "read_spef [list [file join $results 6_final.spef]]"
    puts $f "set ::clock_tree_built 1"
    puts $f "read_sdc [list $sdc]"
    puts $f "set_timing_derate -early -cell_delay -net_delay 0.95"
    puts $f "set_timing_derate -late -cell_delay -net_delay 1.05"
    puts $f "read_spef [list [file join $results 6_final.spef]]"
    puts $f "report_checks -path_delay max -format full_clock_expanded -digits 4 > sta_${corner}_setup.rpt"
    puts $f "report_checks -path_delay min -format full_clock_expanded -digits 4 > sta_${corner}_hold.rpt"
    close $f
    progress "timing the $corner corner (log sta_$corner.log)"
    if {[catch {exec openroad -exit -no_init -threads 2 sta_$corner.tcl \
            >& [file join $run sta_$corner.log]}]} {
        error "OpenSTA failed at the $corner corner, see [file join $run sta_$corner.log]"
    }
    return [list [file join $run sta_${corner}_setup.rpt] [file join $run sta_${corner}_hold.rpt]]
}

proc main {argv} {
    need_env FLOW_HOME
    need_env PDK_ROOT

    # pick the run folder
    if {[llength $argv] > 1} {
        error "usage: tclsh scripts/seq_flow.tcl ?run_folder?"
    } elseif {[llength $argv] == 1} {
        set run [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run $::env(SIGNOFF_DIR)
    } else {
        set run [file join build flow]
    }
    file mkdir $run
    set run [file normalize $run]

    # Remove the flow's earlier output, or make would call it up to date
    foreach folder {results logs reports objects} {
        file delete -force [file join $run $folder]
    }
    foreach old [glob -nocomplain -directory $run sta_* flow.log cdl.log] {
        file delete -force $old
    }

    # Yosys's abc can hang with a long TMPDIR
    set ::env(TMPDIR) /tmp

    # run the stock flow
    set log [file join $run flow.log]
    progress "running the flow in $run (log flow.log)"
    set start [clock seconds]
    if {[catch {exec make -C $run -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$::config WORK_HOME=. >& $log}]} {
        error "the flow failed, see $log"
    }
    progress "flow done in [expr {[clock seconds] - $start}] s"

    # find the flow's folders
    set results_dir [flow_variable $run RESULTS_DIR]
    set results [file normalize [file join $run $results_dir]]
    set logs [file normalize [file join $run [flow_variable $run LOG_DIR]]]
    set reports [file normalize [file join $run [flow_variable $run REPORTS_DIR]]]
    set sdc [flow_variable $run SDC_FILE]

    # write the routed netlist as CDL through the flow's own target
    progress "writing the routed netlist as CDL (log cdl.log)"
    if {[catch {exec make -C $run -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$::config WORK_HOME=. [file join $results_dir 6_final.cdl] \
            >& [file join $run cdl.log]}]
            || ![file isfile [file join $results 6_final.cdl]]} {
        error "the flow wrote no CDL, see [file join $run cdl.log]"
    }

    # time each corner alone
    set setup {}
    set hold {}
    set here [pwd]
    cd $run
    try {
        foreach corner {slow fast} {
            set liberty [flow_variable $run [string toupper $corner]_LIB_FILES]
            lassign [time_corner $run $corner $liberty $results $sdc] setup_report hold_report
            lappend setup $setup_report
            lappend hold $hold_report
        }
    } finally {
        cd $here
    }

    # read the figures
    set setup_slack [worst_slack $setup]
    set hold_slack [worst_slack $hold]
    set violations [route_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    return [list $setup_slack $hold_slack $violations]
}

if {[catch {main $argv} figures]} {
    progress "error: $figures"
    exit 1
}
lassign $figures setup_slack hold_slack violations
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "route_violations = $violations"
