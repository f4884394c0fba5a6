# SALTA flow report parsing

namespace eval ::salta::flow {
    namespace export read_report worst_slack route_violations
}

proc ::salta::flow::read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: no report $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Return the worst slack in ns over OpenSTA report_checks reports, one for
# each corner. A report without a slack line fails, because "No paths found"
# means that nothing was timed.
proc ::salta::flow::worst_slack {paths} {
    if {![llength $paths]} {
        error "flow: no timing report given"
    }
    set worst ""
    foreach path $paths {
        set found 0
        foreach line [split [read_report $path] \n] {
            if {![regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$} $line -> value]} {
                continue
            }
            if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "flow: $path has slack '$value', not a number"
            }
            incr found
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        if {!$found} {
            error "flow: $path has no slack line"
        }
    }
    return $worst
}

# Return the violation count of the detailed router's DRC report, checked
# against the last count in its log. An empty report is only clean when the
# log agrees, to avoid reading a truncated report as zero.
proc ::salta::flow::route_violations {report log} {
    set text [read_report $report]
    set count [regexp -all -line {^violation type:} $text]
    if {!$count && [string trim $text] ne ""} {
        error "flow: $report is not a detailed router DRC report"
    }

    # take the router's last count
    set counts [regexp -all -inline -line \
        {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} [read_report $log]]
    if {![llength $counts]} {
        error "flow: $log has no violation count from the detailed router"
    }
    set logged [lindex $counts end]
    if {![string is integer -strict $logged] || $logged < 0} {
        error "flow: $log gives '$logged' violations, not a count"
    }
    if {$logged != $count} {
        error "flow: $report lists $count violations, but $log counts $logged"
    }
    return $count
}
