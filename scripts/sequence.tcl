# SALTA sequencer checks

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::salta::sequence {
    namespace export reference_reset reference_step check reset_count
    # The channel's minimum hold, kept apart from the RTL's HOLD_MIN so that
    # a lower value there fails the bench instead of passing with it
    variable hold_min 11
    # cycles from the release to the output filter
    variable settle_cycles 48
    variable outputs {bias_en amp_reset ready filter_on}
    variable columns {time v(clk) v(rst_n) v(enable)
        v(hold0) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(hold6)
        v(bias_en) v(amp_reset) v(ready) v(filter_on) v(out)}
}

# Return the state that rst_n forces
proc ::salta::sequence::reference_reset {} {
    return [dict create meta 0 sync 0 last 0 bias_en 0 amp_reset 1 ready 0 filter_on 0 count 0 settle 0]
}

# Advance the reference by one rising clock edge, with enable and hold
# sampled just before it. The count holds the cycles that bias_en has spent
# high since the last abort, so a one-cycle dip of enable, which leaves
# bias_en high, restarts the count at the edge that finds the synchronised
# enable low.
proc ::salta::sequence::reference_step {state enable hold} {
    variable hold_min
    variable settle_cycles
    set needed [expr {max($hold, $hold_min)}]
    set meta [dict get $state meta]
    set sync [dict get $state sync]
    set last [dict get $state last]
    set bias_en [dict get $state bias_en]
    set amp_reset [dict get $state amp_reset]
    set count [dict get $state count]

    # synchronise enable in two flops, keep the bias one cycle longer
    set next_meta [expr {$enable ? 1 : 0}]
    set next_sync $meta
    set next_last $sync
    set next_bias [expr {$sync || $last}]

    # abort, count or hold the release
    if {!$sync} {
        set next_count 0
        set next_reset 1
    } elseif {$amp_reset && $bias_en} {
        set next_count [expr {$count + 1}]
        set next_reset [expr {$next_count < $needed}]
    } else {
        set next_count $count
        set next_reset $amp_reset
    }

    # ready a cycle after the release, gone with the reset
    set next_ready [expr {$sync && !$amp_reset}]

    # output filter settle_cycles after the release, gone with the reset
    set filter_on [dict get $state filter_on]
    set settle [dict get $state settle]
    if {!$sync || $amp_reset} {
        set next_settle 0
        set next_filter 0
    } elseif {!$filter_on} {
        set next_settle [expr {$settle + 1}]
        set next_filter [expr {$next_settle >= $settle_cycles}]
    } else {
        set next_settle $settle
        set next_filter 1
    }

    return [dict create meta $next_meta sync $next_sync last $next_last bias_en $next_bias \
        amp_reset $next_reset ready $next_ready filter_on $next_filter count $next_count settle $next_settle]
}

# Return 0 or 1 for a voltage near a rail, or an empty string between
proc ::salta::sequence::logic_level {value vdd} {
    if {$value < 0.2 * $vdd} {
        return 0
    }
    if {$value > 0.8 * $vdd} {
        return 1
    }
    return {}
}

# Open a wrdata table and return its channel and column indices. Every
# defect is raised, because a check on a damaged table proves nothing.
proc ::salta::sequence::open_table {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        error "sequence: no table $path"
    }
    set channel [open $path]
    set header {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $header] == 0} {
        close $channel
        error "sequence: table $path is empty"
    }
    set index {}
    foreach name $columns {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            close $channel
            error "sequence: table $path has no column $name"
        }
        if {[lsearch -exact -start [expr {$position + 1}] $header $name] >= 0} {
            close $channel
            error "sequence: table $path has two columns named $name"
        }
        dict set index $name $position
    }
    return [list $channel [llength $header] $index]
}

# Compare a trace with the reference at every rising clock edge, and judge
# OUT against its level at the end of every wake, from settle after ready
# rises. A wake that ends too soon for its window, or never ends, is a check
# that could not run and counts as a failure.
proc ::salta::sequence::check {path args} {
    variable outputs
    set options [dict merge {-vdd 1.2 -settle 5e-6 -band 1e-3 -window 1e-6 -report 20} $args]
    dict for {name value} $options {
        if {$name ni {-vdd -settle -band -window -report}} {
            error "sequence: unknown option $name"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "sequence: option $name is '$value', not a positive number"
        }
    }
    set vdd [dict get $options -vdd]
    set half [expr {0.5 * $vdd}]
    set settle [dict get $options -settle]
    set band [dict get $options -band]
    set window [dict get $options -window]
    set report [dict get $options -report]

    lassign [open_table $path] channel width index
    set result [dict create edges 0 samples 0 checks 0 mismatches 0 \
        wakes {} dut_wakes 0 settled 0 unsettled 0 incomplete 0 \
        worst 0.0 worst_wake 0 worst_time {} messages {}]
    set state {}
    set previous {}
    set wake {}
    set row 1

    # walk the rows
    set status [catch {
        while {[gets $channel line] >= 0} {
            incr row
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                error "sequence: $path row $row has [llength $fields] fields, not $width"
            }
            foreach value $fields {
                if {![::salta::measure::finite $value]} {
                    error "sequence: $path row $row holds '$value', not a finite number"
                }
            }
            set values {}
            dict for {name position} $index {
                dict set values $name [lindex $fields $position]
            }
            set time [dict get $values time]
            if {$previous ne "" && $time < [dict get $previous time]} {
                error "sequence: $path row $row goes back in time"
            }

            # handle a rising clock edge with the row before it
            if {$previous ne "" && [dict get $previous v(clk)] < $half
                    && [dict get $values v(clk)] >= $half} {
                dict incr result edges
                set edge_time [dict get $previous time]

                # compare the outputs held through the cycle that ends here
                if {$state ne ""} {
                    dict incr result samples
                    foreach name $outputs {
                        dict incr result checks
                        set value [dict get $previous v($name)]
                        set level [logic_level $value $vdd]
                        set expected [dict get $state $name]
                        if {$level eq "" || $level != $expected} {
                            dict incr result mismatches
                            if {[llength [dict get $result messages]] < $report} {
                                dict lappend result messages [format \
                                    "%s is %.3g V before the edge at %.2f us, expected %d" \
                                    $name $value [expr {$edge_time * 1e6}] $expected]
                            }
                        }
                    }
                }

                # sample the inputs and advance the reference
                set levels {}
                foreach name {rst_n enable hold0 hold1 hold2 hold3 hold4 hold5 hold6} {
                    set level [logic_level [dict get $previous v($name)] $vdd]
                    if {$level eq ""} {
                        error [format "sequence: %s is no logic level at the edge at %.2f us" \
                            $name [expr {$edge_time * 1e6}]]
                    }
                    dict set levels $name $level
                }
                set hold 0
                for {set bit 6} {$bit >= 0} {incr bit -1} {
                    set hold [expr {2 * $hold + [dict get $levels hold$bit]}]
                }
                if {![dict get $levels rst_n]} {
                    set state [reference_reset]
                } elseif {$state ne ""} {
                    set was_ready [dict get $state ready]
                    set state [reference_step $state [dict get $levels enable] $hold]
                    if {!$was_ready && [dict get $state ready]} {
                        dict lappend result wakes $hold
                    }
                }
            }

            # reset the reference as soon as rst_n is low
            if {[dict get $values v(rst_n)] < $half} {
                set state [reference_reset]
            }

            # follow OUT through each wake of the sequencer's own ready
            set ready_high [expr {[dict get $values v(ready)] >= $half}]
            if {$wake eq "" && $ready_high} {
                dict incr result dut_wakes
                set wake [dict create number [dict get $result dut_wakes] \
                    start $time rows 0 low Inf high -Inf level {} last {}]
            } elseif {$wake ne "" && !$ready_high} {
                settle_wake result $wake $settle $band $window $report
                set wake {}
            } elseif {$wake ne "" && $time >= [dict get $wake start] + $settle} {
                set out [dict get $values v(out)]
                dict incr wake rows
                dict set wake low [expr {min([dict get $wake low], $out)}]
                dict set wake high [expr {max([dict get $wake high], $out)}]
                dict set wake level $out
                dict set wake last $time
            }

            set previous $values
        }
    } message options_of_error]
    close $channel
    if {$status} {
        return -options $options_of_error $message
    }

    # refuse a trace that proves nothing
    if {$previous eq ""} {
        error "sequence: table $path has no rows"
    }
    if {[dict get $result edges] == 0} {
        error "sequence: table $path holds no rising clock edge"
    }
    if {[dict get $result samples] == 0} {
        error "sequence: table $path never asserts rst_n, so no output is known"
    }

    # count a wake still open at the end
    if {$wake ne ""} {
        dict incr result incomplete
        dict lappend result messages [format "wake %d at %.2f us never ends" \
            [dict get $wake number] [expr {[dict get $wake start] * 1e6}]]
    }

    # count the expected wakes that never raised ready
    set missing [expr {[llength [dict get $result wakes]] - [dict get $result dut_wakes]}]
    if {$missing > 0} {
        dict incr result incomplete $missing
        dict lappend result messages "$missing expected wakes never raised ready"
    }

    dict set result failures [expr {[dict get $result mismatches]
        + [dict get $result unsettled] + [dict get $result incomplete]}]
    return $result
}

# Judge OUT over one finished wake and fold it into the result
proc ::salta::sequence::settle_wake {result_name wake settle band window report} {
    upvar 1 $result_name result
    set number [dict get $wake number]
    set start [dict get $wake start]
    if {[dict get $wake rows] == 0
            || [dict get $wake last] - ($start + $settle) < $window} {
        dict incr result incomplete
        if {[llength [dict get $result messages]] < $report} {
            dict lappend result messages [format "wake %d at %.2f us ends before OUT can be judged" \
                $number [expr {$start * 1e6}]]
        }
        return
    }
    set level [dict get $wake level]
    set deviation [expr {max([dict get $wake high] - $level, $level - [dict get $wake low])}]
    if {$deviation > [dict get $result worst] || [dict get $result worst_wake] == 0} {
        dict set result worst $deviation
        dict set result worst_wake $number
        dict set result worst_time $start
    }
    if {$deviation > $band} {
        dict incr result unsettled
        if {[llength [dict get $result messages]] < $report} {
            dict lappend result messages [format \
                "OUT moves %.3g mV from its end level after wake %d at %.2f us" \
                [expr {$deviation * 1e3}] $number [expr {$start * 1e6}]]
        }
    } else {
        dict incr result settled
    }
}

# Return the unknown-output count of the Icarus reset test's log. The count
# must be printed once, over a non-zero number of samples.
proc ::salta::sequence::reset_count {log} {
    set found [regexp -all -inline -line \
        {^seq_reset_tb: (\d+) samples, (\d+) unknown outputs$} $log]
    if {[llength $found] == 0} {
        error "sequence: the reset test printed no count"
    }
    if {[llength $found] != 3} {
        error "sequence: the reset test printed its count more than once"
    }
    lassign $found -> samples unknowns
    if {$samples == 0} {
        error "sequence: the reset test took no sample"
    }
    return $unknowns
}

# Return the fault count that the clock gate test prints, refusing a log
# with no count, with two, or with no idle check
proc ::salta::sequence::gate_faults {log} {
    set found [regexp -all -inline -line \
        {^seq_gate_tb: (\d+) wakes, (\d+) idle checks, (\d+) faults$} $log]
    if {[llength $found] == 0} {
        error "sequence: the clock gate test printed no count"
    }
    if {[llength $found] != 4} {
        error "sequence: the clock gate test printed its count more than once"
    }
    lassign $found -> wakes checks faults
    if {$checks == 0} {
        error "sequence: the clock gate test made no idle check"
    }
    return $faults
}

# Compile the RTL with a testbench of tests/ in Icarus, run it in the run
# folder and return its log. Print the testbench's own lines under the job's
# name as they are.
proc ::salta::sequence::run_icarus {job root dir testbench} {
    set image [file join $dir $job.vvp]
    file delete -force $image
    set names [list rtl/salta_seq.sv rtl/sg13g2_lgcp_1.sv tests/$testbench.sv]
    set sources [lmap name $names {file join $root $name}]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message] || ![file isfile $image]} {
        error "iverilog failed: $message"
    }
    puts "$job: compiled [join [lrange $names 0 end-1] {, }] and [lindex $names end]"

    set logfile [file join $dir $job.log]
    set status [catch {exec vvp -n $image > $logfile 2>@1} message]
    set f [open $logfile]
    set log [read $f]
    close $f
    if {$status} {
        error "vvp failed, see $logfile"
    }
    foreach line [split [string trim $log] \n] {
        if {[string match "$testbench: *" $line]} {
            puts "$job: [string range $line [string length "$testbench: "] end]"
        }
    }
    return $log
}

# Run folder of a logic bench: signoff's SIGNOFF_DIR, else the one argument,
# else build/JOB under the project's root, which must hold the RTL
proc ::salta::sequence::run_folder {job root arguments} {
    if {![file isfile [file join $root rtl salta_seq.sv]]} {
        error "start in the project's root, not $root"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set dir [lindex $arguments 0]
    } elseif {[llength $arguments] == 0} {
        set dir [file join $root build $job]
    } else {
        error "usage: tclsh scripts/$job.tcl ?RUN_FOLDER?"
    }
    set dir [file normalize $dir]
    file mkdir $dir
    return $dir
}

# Minimum hold of the RTL, read from its HOLD_MIN parameter
proc ::salta::sequence::rtl_hold_min {path} {
    if {![file isfile $path]} {
        error "no RTL at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set found [regexp -all -inline {localparam\s+logic\s*\[6:0\]\s*HOLD_MIN\s*=\s*7'd(\d+)\s*;} $text]
    if {[llength $found] != 2} {
        error "the RTL at $path sets HOLD_MIN [expr {[llength $found] / 2}] times, not once"
    }
    return [scan [lindex $found 1] %d]
}

# Print a bench's figure and leave with 1 when it counts any failure, so
# that make stops on it
proc ::salta::sequence::finish {job figure count} {
    if {![string is entier -strict $count] || $count < 0} {
        puts "$job: '$count' is no count of failures"
        exit 1
    }
    puts "$figure = $count"
    if {$count > 0} {
        puts "$job: $count failures"
        exit 1
    }
    exit 0
}
