#!/usr/bin/env tclsh
# Channel benches at the crossings

package require json

namespace eval ::salta::crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config char/crossings.toml
    variable out build/crossings
    variable doc doc/crossings.md

    # Leave the mismatch rows of wake and power out, because 20 wake samples
    # at six corners take hours. Only CMRR is run with its samples.
    variable runs {
        plain {benches {loop ac startup leak noise wake powerdown power channel} samples 0}
        cmrr {benches {cmrr} samples {}}
    }

    variable columns {Row Limit Worst Unit Where Least Greatest Status}
}

# Return the corners of a configuration's own [[corner]] tables, each a dict,
# read with Python's TOML reader
proc ::salta::crossings::corners {path} {
    if {![file isfile $path]} {
        error "crossings: no configuration $path"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    print(json.dumps(tomllib.load(f).get("corner", [])))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        error "crossings: $path cannot be read: $text"
    }
    set corners [json::json2dict $text]
    if {![llength $corners]} {
        error "crossings: $path lists no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "crossings: a corner of $path has no $key"
            }
        }
    }
    return $corners
}

# Read the status table that signoff sim writes, one dict for each row.
# A damaged table stops the script, because its rows would be reported on
# figures that are not there.
proc ::salta::crossings::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        error "crossings: no table $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[string trim [join $lines ""]] eq ""} {
        error "crossings: $path is empty"
    }

    # find the columns by name
    set header [cells [lindex $lines 0]]
    foreach column $columns {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "crossings: $path has no column $column"
        }
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [lindex $lines 1]]} {
        error "crossings: line 2 of $path is no header rule"
    }

    # check and keep each row
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [cells $line]
        if {[llength $fields] != [llength $header]} {
            error "crossings: line $number of $path has [llength $fields] cells, the header [llength $header]"
        }
        set row {}
        foreach column $columns {
            dict set row [string tolower $column] [lindex $fields $index($column)]
        }
        set about [dict get $row row]
        if {$about eq ""} {
            error "crossings: line $number of $path names no row"
        }
        if {[lsearch -exact -index 1 $rows $about] >= 0} {
            error "crossings: line $number of $path repeats the row \"$about\""
        }
        set status [dict get $row status]
        if {[regexp {^(met|missed)\M} $status]} {
            if {![finite [dict get $row worst]]} {
                error "crossings: line $number of $path has \"[dict get $row worst]\" as the worst of a judged row, not a finite number"
            }
        } elseif {$status eq ""} {
            error "crossings: line $number of $path has no status"
        }
        lappend rows [list row $about {*}[dict remove $row row]]
    }
    if {![llength $rows]} {
        error "crossings: $path has no rows"
    }
    return $rows
}

# Split a Markdown table line into its trimmed cells
proc ::salta::crossings::cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        return {}
    }
    lmap cell [split [string range $line 1 end-1] |] {string trim $cell}
}

proc ::salta::crossings::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Read every value of a run from values.csv, as a list of {row where value}.
# Every value must lie at the run's crossing.
proc ::salta::crossings::read_values {path crossing} {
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

    # check and keep each value
    set values {}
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
        if {![regexp {^\w+$} $name]} {
            error "crossings: line $number of $path has no row name"
        }
        if {[lindex $where 0] ne $crossing} {
            error "crossings: line $number of $path lies at \"[lindex $where 0]\", not at $crossing"
        }
        if {$value ne "none" && ![finite $value]} {
            error "crossings: line $number of $path has \"$value\" for row $name, not a finite number"
        }
        lappend values [list $name $where $value]
    }
    return $values
}

# Check that the worst of each judged row is a value of values.csv at the
# same place, so that the two tables come from one run
proc ::salta::crossings::check_values {rows values path} {
    foreach row $rows {
        if {![regexp {^(met|missed)\M} [dict get $row status]]} {
            continue
        }
        set worst [dict get $row worst]
        set where [dict get $row where]
        set found 0
        foreach entry $values {
            lassign $entry name place value
            if {$place eq $where && $value ne "none" && abs($value - $worst) <= 1e-4 * abs($value) + 1e-12} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "crossings: row \"[dict get $row row]\" of $path has the worst $worst at \"$where\", which values.csv does not hold"
        }
    }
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

# Read what signoff sim printed about each bench: the benches that gave
# figures, the failures with their reasons, and the netlists
proc ::salta::crossings::read_output {output benches crossing} {
    set found [dict create ran {} failures {} netlists {}]
    foreach line $output {
        if {[regexp {^Not a sign-off\. (.*); runs in \S+$} $line -> netlists]} {
            regsub {^Schematic of } $netlists {} netlists
            dict set found netlists $netlists
        } elseif {[regexp {^(\S+) (\S+)((?: [\w.]+=\S+)*)( mismatch)?: (.*)$} $line -> bench corner changes mismatch text]
                  && $bench in $benches && $corner eq $crossing} {
            if {[regexp {^\w+=} $text]} {
                if {$bench ni [dict get $found ran]} {
                    dict lappend found ran $bench
                }
            } else {
                set log_path ""
                regexp {; see (\S+)$} $text -> log_path
                dict lappend found failures [list $bench $crossing [string trim "$changes$mismatch"] \
                    $text $log_path [log_reasons $log_path]]
            }
        }
    }

    # a bench that printed neither figures nor a reason failed silently
    foreach bench $benches {
        if {$bench ni [dict get $found ran] && [lsearch -exact -index 0 [dict get $found failures] $bench] < 0} {
            dict lappend found failures [list $bench $crossing "" "signoff sim printed nothing for it" "" {}]
        }
    }
    return $found
}

# Tell whether a run left its tables and its closing line
proc ::salta::crossings::left_tables {folder output} {
    expr {[file exists $folder/spec/values.csv] && [file exists $folder/spec/table.md]
          && [lsearch -glob $output "Not a sign-off.*"] >= 0}
}

# Gather one run at one crossing: its named rows and its failures. A run
# that left no tables fails every bench that it held.
proc ::salta::crossings::gather {folder output code benches crossing} {
    if {![left_tables $folder $output]} {
        set reason [string trim [lindex $output end]]
        if {$reason eq ""} {
            set reason "signoff sim exited with code $code and printed nothing"
        }
        set failures [lmap bench $benches {list $bench $crossing "" $reason "" {}}]
        return [dict create rows {} failures $failures netlists ""]
    }
    set printed [read_output $output $benches $crossing]
    set rows [read_table $folder/spec/table.md]
    check_values $rows [read_values $folder/spec/values.csv $crossing] $folder/spec/table.md
    return [dict create rows $rows failures [dict get $printed failures] \
        netlists [dict get $printed netlists]]
}

# Start an empty set of results
proc ::salta::crossings::results {} {
    dict create rows {} cells {} failures {} netlists {}
}

# Fold one gathered run into the results. Rows are kept by their text in
# the status table, in the order in which they first appear.
proc ::salta::crossings::add {found gathered run crossing} {
    foreach row [dict get $gathered rows] {
        set about [dict get $row row]
        if {![dict exists $found rows $about]} {
            dict set found rows $about [dict create limit [dict get $row limit] unit [dict get $row unit]]
        }
        if {[dict exists $found cells $about,$crossing]} {
            error "crossings: row \"$about\" comes from two runs at $crossing"
        }
        dict set found cells $about,$crossing $row
    }
    foreach failure [dict get $gathered failures] {
        dict lappend found failures $failure
    }
    dict set found netlists $run,$crossing [dict get $gathered netlists]
    return $found
}

# Sort each row at each crossing by what signoff said of it. A row without
# a figure where no run failed is a gap, so that it fails the script
# instead of passing as a blank.
proc ::salta::crossings::summary {found crossings} {
    set lines {}
    set misses {}
    set gaps {}
    dict for {about row} [dict get $found rows] {
        set cells {}
        foreach crossing $crossings {
            if {![dict exists $found cells $about,$crossing]} {
                lappend cells "**absent**"
                lappend gaps [list $about $crossing "no run reported it"]
                continue
            }
            set cell [dict get $found cells $about,$crossing]
            set status [dict get $cell status]
            set worst [dict get $cell worst]
            if {[string match met* $status]} {
                lappend cells $worst
            } elseif {[string match missed* $status] && [string match "*(stretch)*" $status]} {
                lappend cells "$worst (stretch goal missed)"
            } elseif {[string match missed* $status]} {
                lappend cells "**$worst missed**"
                lappend misses [list $about $crossing $worst [dict get $row limit] [dict get $row unit]]
            } else {
                lappend cells "**$status**"
                lappend gaps [list $about $crossing $status]
            }
        }
        lappend lines "| $about | [dict get $row limit] [dict get $row unit] | [join $cells { | }] |"
    }
    return [dict create lines $lines misses $misses gaps $gaps]
}

# Tell whether a run has nothing to report
proc ::salta::crossings::passed {summary failures} {
    expr {![llength [dict get $summary misses]] && ![llength [dict get $summary gaps]] && ![llength $failures]}
}

# Write the text of the page
proc ::salta::crossings::page {run summary failures} {
    dict with run {}
    dict with summary {}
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
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        lappend text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
    }
    lappend text ""
    lappend text "## Results"
    lappend text ""
    lappend text "Each crossing is a run of `signoff sim` of its own, and each cell holds the worst figure and the status that it wrote for a row into `table.md`."
    lappend text "Every row is held to its limit at every crossing, those that the specification sets at the typical corner alone among them."
    lappend text "A figure outside its limit is marked **missed**, and a row without a figure is marked with the reason."
    lappend text "The release and power_mismatch rows draw 20 wake or power samples each, and are left out to keep the run short."
    lappend text ""
    set names [lmap corner $corners {dict get $corner name}]
    lappend text "| Row | Limit | [join $names { | }] |"
    lappend text "|---|---|[string repeat ---| [llength $names]]"
    lappend text [join $lines \n]
    lappend text ""
    lappend text "## Misses"
    lappend text ""
    if {[llength $misses]} {
        lappend text "These rows must be mended at the crossing and kept as a row, or listed as open:"
        lappend text ""
        foreach miss $misses {
            lassign $miss about corner worst limit unit
            lappend text "- $about at $corner: $worst $unit against $limit $unit"
        }
    } else {
        lappend text "Every row that binds at the crossings was met."
    }
    lappend text ""
    lappend text "## Failed runs"
    lappend text ""
    if {[llength $failures] || [llength $gaps]} {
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
            lassign $gap about corner reason
            lappend text "- $about has no figure at $corner: $reason"
        }
    } else {
        lappend text "Every run gave its figures."
    }
    lappend text ""
    lappend text "## Netlists"
    lappend text ""
    lappend text "| Run | Crossing | Cells on the schematic | Folder |"
    lappend text "|---|---|---|---|"
    foreach {name settings} $runs {
        foreach corner $names {
            set netlist [expr {[dict exists $netlists $name,$corner] ? [dict get $netlists $name,$corner] : ""}]
            if {$netlist eq ""} {
                set netlist "not simulated"
            }
            lappend text "| $name | $corner | $netlist | `$out/$corner/$name` |"
        }
    }
    lappend text ""
    lappend text "## Running again"
    lappend text ""
    lappend text "You run `make crossings` again after a circuit changes, before the corners are closed."
    lappend text "It builds the netlists and the amplifier layout, and runs the benches on 3 cores in about $minutes min."
    lappend text "The output of each `signoff sim` is kept beside its folder, as `$out/CROSSING/RUN.log`."
    return "[join $text \n]\n"
}

# Read the commit and the working tree, tracked changes in full.
# This page is left out, so that an uncommitted copy does not mark the tree.
proc ::salta::crossings::tree_state {} {
    variable doc
    set paths [list . ":!$doc"]
    return [list [exec git status --porcelain -- {*}$paths] [exec git rev-parse HEAD] [exec git diff HEAD -- {*}$paths]]
}

# Run one group of benches at one crossing, and return its output and
# exit code
proc ::salta::crossings::simulate {benches samples crossing folder log_path} {
    variable config
    set command [list signoff sim $config {*}$benches --corner $crossing --out $folder -j 3]
    if {$samples ne ""} {
        lappend command --samples $samples
    }
    puts "crossings: [join $command]"
    file mkdir [file dirname $log_path]
    set log [open $log_path w]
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
    return [list $output $code]
}

# Options: -benches and -crossings narrow the run, -out and -doc move its
# folder and its page
proc ::salta::crossings::main {arguments} {
    variable root
    variable config
    variable out
    variable doc
    variable runs
    cd $root

    # take the options
    if {[llength $arguments] % 2} {
        error "crossings: option [lindex $arguments end] has no value"
    }
    set only_benches {}
    set only_crossings {}
    foreach {option value} $arguments {
        switch -- $option {
            -benches {set only_benches $value}
            -crossings {set only_crossings $value}
            -out {set out $value}
            -doc {set doc $value}
            default {error "crossings: unknown option $option"}
        }
    }

    # Note the commit and the tree
    set commit [exec git rev-parse --short HEAD]
    set state_start [tree_state]
    set dirty_paths [llength [split [lindex $state_start 0] \n]]
    if {[lindex $state_start 0] eq ""} {
        set dirty_paths 0
    }
    puts "crossings: circuits of $commit, $dirty_paths paths changed in the working tree"

    # take the crossings from the configuration
    if {[catch {exec signoff validate $config 2>@1} message]} {
        error "crossings: $config is not valid: $message"
    }
    set corners [corners $config]
    if {[llength $only_crossings]} {
        set names [lmap corner $corners {dict get $corner name}]
        foreach crossing $only_crossings {
            if {$crossing ni $names} {
                error "crossings: $config has no corner $crossing"
            }
        }
        set corners [lmap corner $corners {
            if {[dict get $corner name] ni $only_crossings} continue
            set corner
        }]
    }
    if {[llength $only_benches]} {
        set runs [dict map {name settings} $runs {
            dict set settings benches [lmap bench [dict get $settings benches] {
                if {$bench ni $only_benches} continue
                set bench
            }]
        }]
        set runs [dict filter $runs script {name settings} {expr {[llength [dict get $settings benches]] > 0}}]
        if {![dict size $runs]} {
            error "crossings: none of $only_benches is a bench of the crossings"
        }
    }

    # run each group of benches at each crossing
    set started [clock seconds]
    set found [results]
    foreach corner $corners {
        set crossing [dict get $corner name]
        dict for {run settings} $runs {
            set benches [dict get $settings benches]
            set folder $out/$crossing/$run
            lassign [simulate $benches [dict get $settings samples] $crossing $folder $out/$crossing/$run.log] output code
            puts "crossings: $run at $crossing finished with exit code $code"
            set found [add $found [gather $folder $output $code $benches $crossing] $run $crossing]
        }
    }
    set minutes [expr {([clock seconds] - $started + 59) / 60}]
    set state_end [tree_state]

    # write the page
    set crossings [lmap corner $corners {dict get $corner name}]
    set summary [summary $found $crossings]
    set failures [dict get $found failures]
    set run [dict create commit $commit dirty_paths $dirty_paths tree_changed [expr {$state_start ne $state_end}] \
        config $config corners $corners netlists [dict get $found netlists] runs $runs out $out minutes $minutes]
    file mkdir [file dirname $doc]
    set f [open $doc w]
    puts -nonewline $f [page $run $summary $failures]
    close $f
    puts "crossings: wrote $doc"

    # fail on any miss, failed run or cell without a figure
    puts "crossings: [llength [dict get $summary misses]] misses, [llength $failures] failed benches,\
        [llength [dict get $summary gaps]] cells without a figure"
    if {![passed $summary $failures]} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::salta::crossings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
