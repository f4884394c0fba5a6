#!/usr/bin/env tclsh
# Channel benches at the crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config char/crossings.toml
set crossings {ff_low_supply ss_high_supply ss_bcs ff_wcs sf fs}
set plain_benches {loop ac startup leak noise wake powerdown power channel}
set out build/crossings
set doc doc/crossings.md

# Leave the mismatch rows of wake and power out, because 20 wake samples at six
# corners take hours. Only CMRR is run with its samples.
set runs [list \
    plain [list $plain_benches --samples 0] \
    cmrr [list {cmrr}]]

# Read the [[corner]] and [[spec]] entries of a configuration and its includes.
proc read_config {path} {
    set entries {}
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set section ""
    set entry {}
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?} $line -> name]} {
            if {$section in {spec corner}} {
                lappend entries [dict set entry kind $section]
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            foreach included [regexp -all -inline {"[^"]*"} $value] {
                lappend entries {*}[read_config [string trim $included {"}]]
            }
        } elseif {$section in {spec corner}} {
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            } elseif {[string match {\[*} $value]} {
                set value [lmap word [regexp -all -inline {"[^"]*"} $value] {string trim $word {"}}]
            }
            dict set entry $key $value
        }
    }
    return $entries
}

# Give the margin of a value against a row's limits, negative when it misses.
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Read the state of the working tree, tracked changes in full.
proc tree_state {} {
    return [list [exec git status --porcelain] [exec git diff HEAD]]
}

# Take the lines of a run log that say why it stopped.
proc log_reasons {path} {
    if {![file readable $path]} {
        return {}
    }
    set f [open $path]
    set errors {}
    set others {}
    foreach line [split [read $f] \n] {
        if {[regexp -nocase {error} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp -nocase {fail|abort|singular|timestep too small|no convergence} $line]} {
            lappend others [string trim $line]
        }
    }
    close $f
    return [lrange [concat $errors $others] 0 2]
}

# Note the commit and the tree
set commit [exec git rev-parse --short HEAD]
set state_start [tree_state]
set dirty_paths [llength [split [lindex $state_start 0] \n]]
if {[lindex $state_start 0] eq ""} {
    set dirty_paths 0
}
puts "crossings: circuits of $commit, $dirty_paths paths changed in the working tree"

# Read the rows and corners
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "crossings: $config is not valid: $message"
    exit 1
}
set entries [read_config $config]
set rows [dict create]
set corners [dict create]
foreach entry $entries {
    if {[dict get $entry kind] eq "spec"} {
        dict set rows [dict get $entry name] $entry
    } else {
        dict set corners [dict get $entry name] $entry
    }
}
foreach corner $crossings {
    if {![dict exists $corners $corner]} {
        puts stderr "crossings: $config has no corner $corner"
        exit 1
    }
}

# Run each group of benches at every crossing
file mkdir $out
set started [clock seconds]
set row_lines [dict create]
set failures {}
set netlists [dict create]
foreach {run arguments} $runs {
    set benches [lindex $arguments 0]
    set folder $out/$run
    set command [list signoff sim $config {*}$benches --corner [join $crossings ,] \
        {*}[lrange $arguments 1 end] --out $folder -j 3]
    puts "crossings: [join $command]"
    set log [open $out/$run.log w]
    set pipe [open |[concat $command {2>@1}]]
    set output {}
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
        lappend output $line
    }
    set status [catch {close $pipe} message options]
    close $log
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    puts "crossings: $run finished with exit code $code"

    # Fail every bench of a run that left no table
    if {![file exists $folder/spec/values.csv] || [lsearch -glob $output "Not a sign-off.*"] < 0} {
        set reason [string trim [lindex $output end]]
        if {$reason eq ""} {
            set reason "signoff sim exited with code $code and printed nothing"
        }
        foreach bench $benches {
            foreach corner $crossings {
                lappend failures [list $bench $corner "" $reason $out/$run.log {}]
            }
        }
        continue
    }

    # Read the summary of each bench and corner, and each row's verdict
    foreach line $output {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name verdict text]} {
            dict set row_lines $name [list $verdict $text $run]
        } elseif {[regexp {^(\S+) (\S+)((?: [\w.]+=\S+)*)( mismatch)?: (.*)$} $line -> bench corner changes mismatch text]
                  && $bench in $benches && $corner in $crossings} {
            if {[regexp {^\w+=} $text]} {
                if {[string trim $changes] ne ""} {
                    continue
                }
                foreach {- figure low high} [regexp -all -inline {(\w+)=([-+0-9.eE]+|none)(?:\.\.([-+0-9.eE]+))?} $text] {
                    set printed($bench.$figure,$corner) [concat $low $high]
                }
            } else {
                set broken($bench,$corner) 1
                set log_path ""
                regexp {; see (\S+)$} $text -> log_path
                lappend failures [list $bench $corner [string trim "$changes$mismatch"] $text $log_path [log_reasons $log_path]]
            }
        }
    }

    # Find which benches ran the extracted amplifier
    foreach bench $benches {
        set decks [glob -nocomplain $folder/spec/$bench/*/cells.spice $folder/spec/$bench/*/*/cells.spice]
        set extracted 0
        foreach deck $decks {
            set f [open $deck]
            if {[string match "*extracted by Magic*" [read $f]]} {
                incr extracted
            }
            close $f
        }
        if {![llength $decks]} {
            dict set netlists $bench "not simulated"
        } elseif {$extracted == [llength $decks]} {
            dict set netlists $bench "amplifier after extraction, other cells on the schematic"
        } elseif {$extracted == 0} {
            dict set netlists $bench "schematic"
        } else {
            dict set netlists $bench "amplifier after extraction in $extracted of [llength $decks] runs"
        }
        dict set netlists $bench [list [dict get $netlists $bench] $folder/spec/$bench]
    }

    # Read every figure of the run
    set f [open $folder/spec/values.csv]
    gets $f
    while {[gets $f line] >= 0} {
        lassign [split $line ,] name where value
        lappend values($name,[lindex $where 0]) $value
        if {[regexp {\m(\w+)=(\S+)} $where -> key setting]} {
            set changed($name) "$key $setting"
        }
    }
    close $f

    # Check the table against the figures
    set f [open $folder/spec/table.md]
    set table [read $f]
    close $f
    foreach {name row} $rows {
        if {[dict exists $row_lines $name] && [lindex [dict get $row_lines $name] 2] eq $run
            && [string first "| [dict get $row about] |" $table] < 0} {
            puts stderr "crossings: row $name is missing from $folder/spec/table.md"
            exit 1
        }
    }
}
set minutes [expr {([clock seconds] - $started + 59) / 60}]
set state_end [tree_state]

# Judge each row at each crossing
set table_lines {}
set misses {}
set unmeasured {}
foreach {name row} $rows {
    if {![dict exists $row_lines $name]} {
        continue
    }
    lassign [dict get $row_lines $name] verdict text
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set judged 1
    set limits {}
    if {[dict exists $row min]} {
        lappend limits "min [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend limits "max [dict get $row max]"
    }
    set note {}
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        set judged 0
        lappend note "stretch"
    } elseif {[dict exists $row corners] && [dict get $row corners] eq "tt"} {
        set judged 0
        lappend note "typical only"
    }
    if {[dict exists $row samples]} {
        lappend note "[dict get $row samples] samples"
    }
    if {[info exists changed($name)]} {
        lappend note "at $changed($name)"
    }
    set cells {}
    foreach corner $crossings {
        set found {}
        if {[info exists values($name,$corner)]} {
            set found $values($name,$corner)
        } elseif {![dict exists $row at] && [info exists printed([dict get $row figure],$corner)]
                  && ![info exists broken([lindex [split [dict get $row figure] .] 0],$corner)]} {
            set found $printed([dict get $row figure],$corner)
        }
        if {"none" in $found} {
            lappend cells "**no value**"
            continue
        }
        if {![llength $found]} {
            lappend cells "**failed**"
            continue
        }
        set worst ""
        foreach value $found {
            if {$worst eq "" || [margin $row $value] < [margin $row $worst]} {
                set worst $value
            }
        }
        set shown [format %.4g $worst]
        if {$judged && [margin $row $worst] < 0} {
            set shown "**$shown missed**"
            lappend misses [list $name $corner $worst $limits $unit]
        }
        lappend cells $shown
    }
    if {$verdict eq "not measured"} {
        lappend unmeasured [list $name $text]
    }
    lappend table_lines "| $name | [join $limits {, }] $unit | [join $note {, }] | [join $cells { | }] |"
}

# Write the document
set f [open $doc w]
set dirty [expr {$dirty_paths ? "with uncommitted changes in $dirty_paths paths" : "with a clean working tree"}]
puts $f "<!-- Generated by make crossings (scripts/crossings.tcl). Edits are overwritten. -->"
puts $f "# SALTA at the crossings of its ranges"
puts $f ""
puts $f "`make crossings` wrote this page from the circuits of commit $commit, $dirty."
if {$state_start ne $state_end} {
    puts $f "The working tree changed while the benches ran, so some figures may come from other circuits than those of the start."
}
puts $f ""
puts $f "The channel is signed off at tt, ss_cold and ff_hot, where devices, supply, temperature and passives move together."
puts $f "The ranges also allow them to move apart, so the shortest bench of each block and of the channel is run once at each crossing below."
puts $f "This run is outside CI, because its corners are in `$config` and not in `signoff/`."
puts $f ""
puts $f "| Corner | Devices | Supply (V) | Temperature (C) | Passives |"
puts $f "|---|---|---|---|---|"
foreach corner $crossings {
    set entry [dict get $corners $corner]
    set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
    puts $f "| $corner | [dict get $entry process] | [dict get $entry vdd] | [dict get $entry temp] | $passives |"
}
puts $f ""
puts $f "## Results"
puts $f ""
puts $f "Each cell holds the worst figure of a row at one crossing, over its samples where the row has them."
puts $f "A figure outside its limit is marked **missed**, and a bench that did not run is marked **failed**."
puts $f "Rows that the specification sets at the typical corner alone, and stretch goals, are shown for reference and never marked."
puts $f "The release and power_mismatch rows draw 20 wake or power samples each, and are left out to keep the run short."
puts $f ""
puts $f "| Row | Limit | Note | [join $crossings { | }] |"
puts $f "|---|---|---|[string repeat ---| [llength $crossings]]"
puts $f [join $table_lines \n]
puts $f ""
puts $f "## Misses"
puts $f ""
if {[llength $misses]} {
    puts $f "These rows must be mended at the crossing and kept as a row, or listed as open:"
    puts $f ""
    foreach miss $misses {
        lassign $miss name corner worst limits unit
        puts $f "- $name at $corner: [format %.4g $worst] $unit against [join $limits {, }] $unit"
    }
} else {
    puts $f "Every row that binds at the crossings was met."
}
puts $f ""
puts $f "## Failed runs"
puts $f ""
if {[llength $failures] || [llength $unmeasured]} {
    puts $f "Each failed run is listed with the reason that signoff gave and the first error lines of its log."
    puts $f ""
    foreach failure $failures {
        lassign $failure bench corner changes reason log_path reasons
        puts $f "- `$bench` at $corner[expr {$changes eq "" ? "" : " ($changes)"}]: $reason"
        foreach line $reasons {
            puts $f "  - log: `$line`"
        }
    }
    set after_failure {}
    foreach item $unmeasured {
        lassign $item name reason
        if {[regexp {; see (\S+)$} $reason -> log_path] && [lsearch -index 4 $failures $log_path] >= 0} {
            lappend after_failure $name
        } else {
            puts $f "- row $name has no verdict: $reason"
        }
    }
    if {[llength $after_failure]} {
        puts $f ""
        puts $f "These rows have no verdict from signoff because a run above failed: [join $after_failure {, }]."
        puts $f "Their figures in the results are taken from the runs that passed."
    }
} else {
    puts $f "Every run gave its figures."
}
puts $f ""
puts $f "## Netlists"
puts $f ""
puts $f "| Bench | Netlist | Runs |"
puts $f "|---|---|---|"
foreach {run arguments} $runs {
    foreach bench [lindex $arguments 0] {
        if {[dict exists $netlists $bench]} {
            lassign [dict get $netlists $bench] netlist folder
        } else {
            lassign [list "not simulated" $out/$run.log] netlist folder
        }
        puts $f "| $bench | $netlist | `$folder` |"
    }
}
puts $f ""
puts $f "## Running again"
puts $f ""
puts $f "You run `make crossings` again after a circuit changes, before the corners are closed."
puts $f "It builds the netlists and the amplifier layout, runs the benches on 3 cores, and took $minutes minutes this time."
puts $f "The output of each `signoff sim` is kept in `$out/plain.log` and `$out/cmrr.log`."
close $f
puts "crossings: wrote $doc"

# Fail on any miss or failed run
puts "crossings: [llength $misses] misses, [llength $failures] failed runs, [llength $unmeasured] rows not measured"
if {[llength $misses] || [llength $failures] || [llength $unmeasured]} {
    exit 1
}
