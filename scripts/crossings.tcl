#!/usr/bin/env tclsh
# Channel benches at the crossings

namespace eval ::salta::crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config char/crossings.toml
    variable crossings {ff_low_supply ss_high_supply ss_bcs ff_wcs sf fs}
    variable plain_benches {loop ac startup leak noise wake powerdown power channel}
    variable out build/crossings
    variable doc doc/crossings.md

    # Leave the mismatch rows of wake and power out, because 20 wake samples at six
    # corners take hours. Only CMRR is run with its samples.
    variable runs [list \
        plain [list $plain_benches --samples 0] \
        cmrr [list {cmrr}]]
}

# Read the [[corner]] and [[spec]] entries of a configuration and its includes.
proc ::salta::crossings::read_config {path} {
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
proc ::salta::crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Pick the value with the least margin
# A row with both limits can hold two values at the same margin, one at each
# side. The lower is kept, so that the order of the lines does not change the page.
proc ::salta::crossings::worst {row values} {
    set worst ""
    foreach value $values {
        if {$worst eq ""} {
            set worst $value
            continue
        }
        set change [expr {[margin $row $value] - [margin $row $worst]}]
        if {$change < 0 || ($change == 0 && $value < $worst)} {
            set worst $value
        }
    }
    return $worst
}

# Read the commit and the working tree, tracked changes in full.
# This page is left out, so that an uncommitted copy does not mark the tree.
proc ::salta::crossings::tree_state {} {
    set paths [list . ":!doc/crossings.md"]
    return [list [exec git status --porcelain -- {*}$paths] [exec git rev-parse HEAD] [exec git diff HEAD -- {*}$paths]]
}

# Take the lines of a run log that say why it stopped.
proc ::salta::crossings::log_reasons {path} {
    if {![file readable $path]} {
        return {}
    }
    set f [open $path]
    set causes {}
    set errors {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {[regexp -nocase {trouble with|singular|no convergence|aborted} $line]} {
            lappend causes $line
        } elseif {[regexp {^Error} $line]} {
            lappend errors $line
        }
    }
    close $f
    set found {}
    foreach line [concat $causes $errors] {
        if {$line ni $found} {
            lappend found $line
        }
    }
    return [lrange $found 0 2]
}

# Start an empty set of results
proc ::salta::crossings::results {} {
    dict create verdicts {} printed {} broken {} failures {} values {} changed {}
}

# Tell whether a run left its table
proc ::salta::crossings::left_table {folder output} {
    expr {[file exists $folder/spec/values.csv] && [lsearch -glob $output "Not a sign-off.*"] >= 0}
}

# Fail every bench of a run that left no table
proc ::salta::crossings::fail_run {found benches crossings output code log} {
    set reason [string trim [lindex $output end]]
    if {$reason eq ""} {
        set reason "signoff sim exited with code $code and printed nothing"
    }
    foreach bench $benches {
        foreach corner $crossings {
            dict lappend found failures [list $bench $corner "" $reason $log {}]
        }
    }
    return $found
}

# Read the summary of each bench and corner, and each row's verdict
proc ::salta::crossings::read_output {found output benches crossings run} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    foreach line $output {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name verdict text]} {
            dict set found verdicts $name [list $verdict $text $run]
        } elseif {[regexp {^(\S+) (\S+)((?: [\w.]+=\S+)*)( mismatch)?: (.*)$} $line -> bench corner changes mismatch text]
                  && $bench in $benches && $corner in $crossings} {
            if {[regexp {^\w+=} $text]} {
                if {[string trim $changes] ne ""} {
                    continue
                }
                foreach {- figure low high} [regexp -all -inline "(\\w+)=($number|none)(?:\\.\\.($number))?" $text] {
                    dict set found printed $bench.$figure,$corner [concat $low $high]
                }
            } else {
                dict set found broken $bench,$corner 1
                set log_path ""
                regexp {; see (\S+)$} $text -> log_path
                dict lappend found failures [list $bench $corner [string trim "$changes$mismatch"] $text $log_path [log_reasons $log_path]]
            }
        }
    }
    return $found
}

# Read every figure of a run from values.csv
# A damaged file stops the script, because a row read from it would be judged on
# figures that are not there.
proc ::salta::crossings::read_values {found path rows crossings} {
    if {![file isfile $path]} {
        error "crossings: no table $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {[string trim [join $lines ""]] eq ""} {
        error "crossings: $path is empty"
    }

    # find the columns by name
    set header [split [lindex $lines 0] ,]
    foreach column {row where value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "crossings: $path has no column $column"
        }
    }

    # check and keep each figure
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "crossings: line $number of $path has [llength $fields] fields, the header [llength $header]"
        }
        set name [lindex $fields $index(row)]
        set where [lindex $fields $index(where)]
        set value [lindex $fields $index(value)]
        if {![dict exists $rows $name]} {
            error "crossings: line $number of $path has the unknown row \"$name\""
        }
        set corner [lindex $where 0]
        if {$corner ni $crossings} {
            error "crossings: line $number of $path has the unknown corner \"$corner\""
        }
        if {$value ne "none" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
            error "crossings: line $number of $path has \"$value\" for row $name, not a finite number"
        }
        set key $name,$corner
        set kept [expr {[dict exists $found values $key] ? [dict get $found values $key] : {}}]
        dict set found values $key [linsert $kept end $value]
        if {[regexp {\m(\w+)=(\S+)} $where -> parameter setting]} {
            dict set found changed $name "$parameter $setting"
        }
    }
    return $found
}

# Check that every row judged in a run is in its table.md
proc ::salta::crossings::check_table {path rows verdicts run} {
    if {![file isfile $path]} {
        error "crossings: no table $path"
    }
    set f [open $path]
    set table [read $f]
    close $f
    if {[string trim $table] eq ""} {
        error "crossings: $path is empty"
    }
    foreach {name row} $rows {
        if {[dict exists $verdicts $name] && [lindex [dict get $verdicts $name] 2] eq $run
            && [string first "| [dict get $row about] |" $table] < 0} {
            error "crossings: row $name is missing from $path"
        }
    }
}

# Collect a row's figures at one corner, the printed ones where values.csv has none
proc ::salta::crossings::figures {found name row corner} {
    if {[dict exists $found values $name,$corner]} {
        return [dict get $found values $name,$corner]
    }
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    if {![dict exists $row at] && [dict exists $found printed $figure,$corner]
        && ![dict exists $found broken $bench,$corner]} {
        return [dict get $found printed $figure,$corner]
    }
    return {}
}

# Judge each row at each crossing
# A cell without a figure must be accounted for by a failed run or by a row
# that signoff did not measure. Any other is kept as a gap, so that it fails
# the script instead of passing as a blank.
proc ::salta::crossings::judge {rows found crossings} {
    set lines {}
    set misses {}
    set unmeasured {}
    set gaps {}
    foreach name [dict keys [dict get $found verdicts]] {
        if {![dict exists $rows $name]} {
            error "crossings: signoff judged the row $name, which the configuration does not have"
        }
    }
    foreach {name row} $rows {
        if {![dict exists $found verdicts $name]} {
            continue
        }
        lassign [dict get $found verdicts $name] verdict text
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
        if {[dict exists $found changed $name]} {
            lappend note "at [dict get $found changed $name]"
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        set cells {}
        foreach corner $crossings {
            set values [figures $found $name $row $corner]
            if {"none" in $values || ![llength $values]} {
                lappend cells [expr {[llength $values] ? "**no value**" : "**failed**"}]
                set covered [expr {$verdict eq "not measured"}]
                foreach failure [dict get $found failures] {
                    if {[lrange $failure 0 1] eq [list $bench $corner]} {
                        set covered 1
                    }
                }
                if {!$covered} {
                    lappend gaps [list $name $corner]
                }
                continue
            }
            set worst [worst $row $values]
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
        lappend lines "| $name | [join $limits {, }] $unit | [join $note {, }] | [join $cells { | }] |"
    }
    return [dict create lines $lines misses $misses unmeasured $unmeasured gaps $gaps]
}

# Write the text of the page
proc ::salta::crossings::page {run judged failures} {
    dict with run {}
    dict with judged {}
    set text {}
    set dirty [expr {$dirty_paths ? "with uncommitted changes in $dirty_paths paths" : "with a clean working tree"}]
    lappend text "<!-- Generated by make crossings (scripts/crossings.tcl). Edits are overwritten. -->"
    lappend text "# SALTA at the crossings of its ranges"
    lappend text ""
    lappend text "`make crossings` wrote this page from the circuits of commit $commit, $dirty."
    if {$tree_changed} {
        lappend text "The working tree changed while the benches ran, so some figures may come from other circuits than those of the start."
    }
    lappend text ""
    lappend text "The channel is signed off at tt, ss_cold and ff_hot, where devices, supply, temperature and passives move together."
    lappend text "The ranges also allow them to move apart, so the shortest bench of each block and of the channel is run once at each crossing below."
    lappend text "This run is outside CI, because its corners are in `$config` and not in `signoff/`."
    lappend text ""
    lappend text "| Corner | Devices | Supply (V) | Temperature (C) | Passives |"
    lappend text "|---|---|---|---|---|"
    foreach corner $crossings {
        set entry [dict get $corners $corner]
        set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
        lappend text "| $corner | [dict get $entry process] | [dict get $entry vdd] | [dict get $entry temp] | $passives |"
    }
    lappend text ""
    lappend text "## Results"
    lappend text ""
    lappend text "Each cell holds the worst figure of a row at one crossing, over its samples where the row has them."
    lappend text "A figure outside its limit is marked **missed**, and a bench that did not run is marked **failed**."
    lappend text "Rows that the specification sets at the typical corner alone, and stretch goals, are shown for reference and never marked."
    lappend text "The release and power_mismatch rows draw 20 wake or power samples each, and are left out to keep the run short."
    lappend text ""
    lappend text "| Row | Limit | Note | [join $crossings { | }] |"
    lappend text "|---|---|---|[string repeat ---| [llength $crossings]]"
    lappend text [join $lines \n]
    lappend text ""
    lappend text "## Misses"
    lappend text ""
    if {[llength $misses]} {
        lappend text "These rows must be mended at the crossing and kept as a row, or listed as open:"
        lappend text ""
        foreach miss $misses {
            lassign $miss name corner worst limits unit
            lappend text "- $name at $corner: [format %.4g $worst] $unit against [join $limits {, }] $unit"
        }
    } else {
        lappend text "Every row that binds at the crossings was met."
    }
    lappend text ""
    lappend text "## Failed runs"
    lappend text ""
    if {[llength $failures] || [llength $unmeasured] || [llength $gaps]} {
        lappend text "Each failed run is listed with the reason that signoff gave and the first error lines of its log."
        lappend text ""
        foreach failure $failures {
            lassign $failure bench corner changes reason log_path reasons
            lappend text "- `$bench` at $corner[expr {$changes eq "" ? "" : " ($changes)"}]: $reason"
            foreach line $reasons {
                lappend text "  - log: `$line`"
            }
        }
        foreach gap $gaps {
            lassign $gap name corner
            lappend text "- row $name has no figure at $corner, and no run failed there"
        }
        set after_failure {}
        foreach item $unmeasured {
            lassign $item name reason
            if {[regexp {; see (\S+)$} $reason -> log_path] && [lsearch -index 4 $failures $log_path] >= 0} {
                lappend after_failure $name
            } else {
                lappend text "- row $name has no verdict: $reason"
            }
        }
        if {[llength $after_failure]} {
            lappend text ""
            lappend text "These rows have no verdict from signoff because a run above failed: [join $after_failure {, }]."
            lappend text "Their figures in the results are taken from the runs that passed."
        }
    } else {
        lappend text "Every run gave its figures."
    }
    lappend text ""
    lappend text "## Netlists"
    lappend text ""
    lappend text "| Bench | Netlist | Runs |"
    lappend text "|---|---|---|"
    foreach {name arguments} $runs {
        foreach bench [lindex $arguments 0] {
            if {[dict exists $netlists $bench]} {
                lassign [dict get $netlists $bench] netlist folder
            } else {
                lassign [list "not simulated" $out/$name.log] netlist folder
            }
            lappend text "| $bench | $netlist | `$folder` |"
        }
    }
    lappend text ""
    lappend text "## Running again"
    lappend text ""
    lappend text "You run `make crossings` again after a circuit changes, before the corners are closed."
    lappend text "It builds the netlists and the amplifier layout, and runs the benches on 3 cores in about $minutes min."
    lappend text "The output of each `signoff sim` is kept in [join [lmap {name arguments} $runs {string cat `$out/$name.log`}] { and }]."
    return "[join $text \n]\n"
}

# Tell whether a run has nothing to report
proc ::salta::crossings::passed {judged failures} {
    expr {![llength [dict get $judged misses]] && ![llength $failures]
          && ![llength [dict get $judged unmeasured]] && ![llength [dict get $judged gaps]]}
}

# Name the netlist that each bench of a run simulated
proc ::salta::crossings::netlist {folder bench} {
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
        set netlist "not simulated"
    } elseif {$extracted == [llength $decks]} {
        set netlist "amplifier after extraction, other cells on the schematic"
    } elseif {$extracted == 0} {
        set netlist "schematic"
    } else {
        set netlist "amplifier after extraction in $extracted of [llength $decks] runs"
    }
    return [list $netlist $folder/spec/$bench]
}

proc ::salta::crossings::main {} {
    variable root
    variable config
    variable crossings
    variable out
    variable doc
    variable runs
    cd $root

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
    set rows [dict create]
    set corners [dict create]
    foreach entry [read_config $config] {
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
    set found [results]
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

        if {![left_table $folder $output]} {
            set found [fail_run $found $benches $crossings $output $code $out/$run.log]
            continue
        }
        set found [read_output $found $output $benches $crossings $run]
        foreach bench $benches {
            dict set netlists $bench [netlist $folder $bench]
        }
        set found [read_values $found $folder/spec/values.csv $rows $crossings]
        check_table $folder/spec/table.md $rows [dict get $found verdicts] $run
    }
    set minutes [expr {([clock seconds] - $started + 59) / 60}]
    set state_end [tree_state]

    # Write the document
    set judged [judge $rows $found $crossings]
    set failures [dict get $found failures]
    set run [dict create commit $commit dirty_paths $dirty_paths tree_changed [expr {$state_start ne $state_end}] \
        config $config crossings $crossings corners $corners netlists $netlists runs $runs out $out minutes $minutes]
    set f [open $doc w]
    puts -nonewline $f [page $run $judged $failures]
    close $f
    puts "crossings: wrote $doc"

    # Fail on any miss, failed run or cell without a figure
    set misses [dict get $judged misses]
    set unmeasured [dict get $judged unmeasured]
    set gaps [dict get $judged gaps]
    puts "crossings: [llength $misses] misses, [llength $failures] failed runs, [llength $unmeasured] rows not measured, [llength $gaps] cells without a figure"
    if {![passed $judged $failures]} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::salta::crossings::main} message]} {
        puts stderr $message
        exit 1
    }
}
