# Crossing page tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set start [pwd]
source [file join $root scripts crossings.tcl]
namespace path ::salta::crossings
set cases [file join $root tests cases]
set crossings {ss_bcs sf}
set benches {cmrr powerdown channel noise leak}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_crossings_[pid]]
file mkdir $scratch
puts "crossings: case tables in $cases, crossings $crossings"

proc case {name} {
    file join $::cases $name
}

# the output of a case run, with its log placed in the cases folder
proc case_output {crossing {drop {}}} {
    set f [open [case crossings_${crossing}_output.txt]]
    set lines [split [string trim [string map [list @cases@ $::cases] [read $f]]] \n]
    close $f
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -glob $lines $drop]
    }
    return $lines
}

# Lay out a run folder as signoff sim leaves it, from the case tables of a
# crossing or from the named ones. An empty name leaves the file out.
proc run_folder {crossing {table default} {values default}} {
    set folder [file join $::scratch $crossing plain]
    file delete -force $folder
    file mkdir $folder/spec
    if {$table eq "default"} {
        set table crossings_${crossing}_table.md
    }
    if {$values eq "default"} {
        set values crossings_${crossing}_values.csv
    }
    if {$table ne ""} {
        file copy [case $table] $folder/spec/table.md
    }
    if {$values ne ""} {
        file copy [case $values] $folder/spec/values.csv
    }
    return $folder
}

proc case_gathered {crossing} {
    gather [run_folder $crossing] [case_output $crossing] 0 $::benches $crossing
}

# gather the case runs at the crossings in the given order
proc case_found {{order {ss_bcs sf}}} {
    set found [results]
    foreach crossing $order {
        set found [add $found [case_gathered $crossing] plain $crossing]
    }
    return $found
}

proc case_page {found {crossings {}}} {
    if {$crossings eq ""} {
        set crossings $::crossings
    }
    set corners [lmap corner [corners [case crossings_corners.toml]] {
        if {[dict get $corner name] ni $crossings} continue
        set corner
    }]
    set run [dict create commit abc1234 dirty_paths 0 tree_changed 0 config char/crossings.toml \
        corners $corners netlists [dict get $found netlists] minutes 24 \
        out build/crossings runs {plain {benches {cmrr powerdown channel noise leak} samples 0}}]
    page $run [summary $found $crossings] [dict get $found failures]
}

proc row_line {summary text} {
    lsearch -inline -glob [dict get $summary lines] "| $text *"
}

# loading

test load-no-run {sourcing the script defines its steps and runs nothing} -body {
    list [pwd] [llength [info commands ::salta::crossings::main]] [dict keys $::salta::crossings::runs]
} -result [list $start 1 {plain cmrr}]

# corners

test corners-project {the project's crossings are the six corners of char/crossings.toml} -body {
    lmap corner [corners [file join $root char crossings.toml]] {dict get $corner name}
} -result {ff_low_supply ss_high_supply ss_bcs ff_wcs sf fs}

test corners-known {each case corner keeps its settings} -body {
    lmap corner [corners [case crossings_corners.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    }
} -result {{ss_bcs ss 1.08 0 bcs} {sf sf 1.2 27 typ}}

foreach {name file message} {
    none crossings_no_corner.toml {*lists no corner}
    garbled crossings_garbled.toml {*cannot be read*}
    absent crossings_absent.toml {*no configuration*crossings_absent.toml}
} {
    test corners-$name "a configuration: $name stops the script" -body {
        corners [case $file]
    } -returnCodes error -match glob -result $message
}

# status tables

test table-known {the case table holds six rows with their worst and status} -body {
    lmap row [read_table [case crossings_sf_table.md]] {
        list [dict get $row worst] [dict get $row status]
    }
} -result {{80.846 {met on the schematic}} {1.2503 {missed on the schematic}} {40.6 {met on the schematic}} {3.5071 {met on the schematic}} {0.72042 {met on the schematic}} {81.283 {met on the schematic}}}

test table-not-measured {a row without a figure keeps its status and no worst} -body {
    set row [lindex [read_table [case crossings_ss_bcs_table.md]] 4]
    list [dict get $row worst] [dict get $row status] [dict get $row limit]
} -result {{} {not measured} {at most 20}}

foreach {name file message} {
    absent crossings_absent.md {*no table*crossings_absent.md}
    empty crossings_empty.md {*crossings_empty.md is empty}
    no-status crossings_table_no_status.md {*has no column Status}
    no-rule crossings_table_no_rule.md {*line 2 *is no header rule}
    short-line crossings_table_short_line.md {*line 5 *has 7 cells, the header 8}
    bad-worst crossings_table_bad_worst.md {*line 4 *"1.25O3" as the worst of a judged row, not a finite number}
    repeat crossings_table_repeat.md {*line 9 *repeats the row "CMRR at 50 Hz, worst of a fixed-seed*}
} {
    test table-$name "table.md: $name stops the script" -body {
        read_table [case $file]
    } -returnCodes error -match glob -result $message
}

# values

test values-known {every value of the case values.csv is kept in order} -body {
    set values [read_values [case crossings_sf_values.csv] sf]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {11 {cmrr {sf sample 1} 81.2834} {cmrr_low_supply {sf vdd=1.08 sample 2} 89.671}}

foreach {name file message} {
    absent crossings_absent.csv {*no table*crossings_absent.csv}
    empty crossings_empty.csv {*crossings_empty.csv is empty}
    no-value-column crossings_no_value.csv {*has no column value}
    not-number crossings_not_number.csv {*line 6 *"1.25O3" for row pd_current, not a finite number}
    nan crossings_nan.csv {*line 3 *"nan" for row cmrr, not a finite number}
    blank-value crossings_blank_value.csv {*line 8 *"" for row gain, not a finite number}
    other-corner crossings_unknown_corner.csv {*line 10 *lies at "tt", not at sf}
    short-line crossings_short_line.csv {*line 4 *has 3 fields, the header 5}
} {
    test values-$name "values.csv: $name stops the script" -body {
        read_values [case $file] sf
    } -returnCodes error -match glob -result $message
}

test values-wrong-run {the values of another crossing stop the script} -body {
    read_values [case crossings_sf_values.csv] ss_bcs
} -returnCodes error -match glob -result {*line 2 *lies at "sf", not at ss_bcs}

test values-stale-table {a worst that values.csv does not hold stops the script} -body {
    check_values [read_table [case crossings_table_stale.md]] [read_values [case crossings_sf_values.csv] sf] table.md
} -returnCodes error -match glob -result {*row "Midband gain after a sequenced wake, every corner" of table.md has the worst 40.7 at "sf"*}

test values-both-tables {each worst of both case tables is a value at its place} -body {
    foreach crossing $crossings {
        check_values [read_table [case crossings_${crossing}_table.md]] \
            [read_values [case crossings_${crossing}_values.csv] $crossing] table.md
    }
} -result {}

# gathered runs

test gather-known {a run gives its rows, its failed bench and its netlists} -body {
    set gathered [case_gathered ss_bcs]
    list [llength [dict get $gathered rows]] [lmap failure [dict get $gathered failures] {lrange $failure 0 2}] \
        [dict get $gathered netlists]
} -result {6 {{leak ss_bcs {}}} {sg13g2_buf_1, salta_input, salta_bias, salta_ref}}

test gather-log {a failed bench keeps the first reasons of its log} -body {
    lindex [dict get [case_gathered ss_bcs] failures] 0 5
} -result {{Warning: singular matrix:  check node x1.xp} {Error: no convergence in the operating point} {Error: gmin stepping failed}}

test gather-no-values {a run without values.csv fails every bench with signoff's last line} -body {
    set gathered [gather [run_folder sf default ""] {{signoff: cmrr.sp not found}} 2 {cmrr powerdown} sf]
    list [dict get $gathered rows] [lmap failure [dict get $gathered failures] {lrange $failure 0 3}]
} -result {{} {{cmrr sf {} {signoff: cmrr.sp not found}} {powerdown sf {} {signoff: cmrr.sp not found}}}}

test gather-no-closing {a run without its closing line fails though its tables are there} -body {
    set gathered [gather [run_folder sf] [case_output sf {Not a sign-off*}] 1 {cmrr} sf]
    list [dict get $gathered rows] [llength [dict get $gathered failures]]
} -result {{} 1}

test gather-silent {a run that printed nothing is given its exit code} -body {
    set gathered [gather [run_folder sf "" ""] {} 139 {cmrr} sf]
    lindex [dict get $gathered failures] 0 3
} -result {signoff sim exited with code 139 and printed nothing}

test gather-silent-bench {a bench that printed neither figures nor a reason fails} -body {
    set gathered [gather [run_folder sf] [case_output sf {noise sf:*}] 0 $benches sf]
    lmap failure [dict get $gathered failures] {lrange $failure 0 3}
} -result {{noise sf {} {signoff sim printed nothing for it}}}

test gather-damaged {a run with a damaged table stops the script} -body {
    gather [run_folder sf crossings_table_short_line.md] [case_output sf] 0 $benches sf
} -returnCodes error -match glob -result {*line 5 *has 7 cells*}

# page

test cells-known {each row shows signoff's worst and status at each crossing} -body {
    join [dict get [summary [case_found] $crossings] lines] \n
} -result {| CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic | at least 50 dB | 76.424 | 80.846 |
| Power-down supply current | at most 1 uA | 0.089923 | **1.2503 missed** |
| Midband gain after a sequenced wake, every corner | at least 39, at most 41 dB | 39.987 | 40.6 |
| Input-referred noise at typical, stretch goal | at most 4 uVrms | 4.6113 (stretch goal missed) | 3.5071 |
| X+ less VCM at the operating point, the pseudo-resistor's DC drop | at most 20 mV | **not measured** | 0.72042 |
| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 dB | 76.424 | 81.283 |}

test cells-run-order {gathering the crossings in the other order gives the same page} -body {
    expr {[case_page [case_found {ss_bcs sf}]] eq [case_page [case_found {sf ss_bcs}]]}
} -result 1

test cells-unequal {each crossing keeps its own figure in either order} -body {
    set forward [row_line [summary [case_found {ss_bcs sf}] $crossings] Power-down]
    set backward [row_line [summary [case_found {sf ss_bcs}] $crossings] Power-down]
    list $forward [expr {$forward eq $backward}]
} -result {{| Power-down supply current | at most 1 uA | 0.089923 | **1.2503 missed** |} 1}

test cells-absent {a row that one crossing did not report is marked and is a gap} -body {
    set found [results]
    set found [add $found [gather [run_folder ss_bcs] [case_output ss_bcs] 0 $benches ss_bcs] plain ss_bcs]
    set gathered [case_gathered sf]
    dict set gathered rows [lrange [dict get $gathered rows] 0 end-1]
    set found [add $found $gathered plain sf]
    set summary [summary $found $crossings]
    list [row_line $summary "CMRR at 50 Hz at ff*"] [lindex [dict get $summary gaps] end]
} -result {{| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 dB | 76.424 | **absent** |} {{CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run} sf {no run reported it}}}

test cells-twice {a row reported by two runs at one crossing stops the script} -body {
    set found [add [results] [case_gathered sf] plain sf]
    add $found [case_gathered sf] cmrr sf
} -returnCodes error -match glob -result {*comes from two runs at sf}

test miss-listed {a row that signoff missed is listed, and the run fails} -body {
    set found [case_found]
    set summary [summary $found $crossings]
    set text [case_page $found]
    list [dict get $summary misses] \
        [string match "*\n- Power-down supply current at sf: 1.2503 uA against at most 1 uA\n*" $text] \
        [string match "*Every row that binds at the crossings was met.*" $text] [passed $summary {}]
} -result {{{{Power-down supply current} sf 1.2503 {at most 1} uA}} 1 0 0}

test miss-stretch {a stretch goal that signoff missed is shown and not listed} -body {
    set summary [summary [case_found] $crossings]
    lsearch -index 0 [dict get $summary misses] "Input-referred noise at typical, stretch goal"
} -result -1

test miss-none {a run in which signoff met every row says so and passes} -body {
    set found [results]
    set gathered [case_gathered sf]
    set rows [dict get $gathered rows]
    set row [lindex $rows 1]
    dict set row status "met on the schematic"
    lset rows 1 $row
    dict set gathered rows $rows
    set found [add $found $gathered plain sf]
    set summary [summary $found {sf}]
    set text [case_page $found {sf}]
    list [dict get $summary misses] [dict get $summary gaps] \
        [string match "*Every row that binds at the crossings was met.*" $text] \
        [string match "*Every run gave its figures.*" $text] [passed $summary [dict get $found failures]]
} -result {{} {} 1 1 1}

test failed-listed {a failed bench is listed with its log, and its row as a gap} -body {
    set found [case_found]
    set summary [summary $found $crossings]
    set text [case_page $found]
    list [dict get $summary gaps] \
        [string match "*\n- `leak` at ss_bcs: ngspice stopped before the operating point; see *\n  - log: `Warning: singular matrix:  check node x1.xp`\n  - log: `Error: no convergence in the operating point`\n  - log: `Error: gmin stepping failed`\n*" $text] \
        [string match "*Every run gave its figures.*" $text] [passed $summary [dict get $found failures]]
} -result {{{{X+ less VCM at the operating point, the pseudo-resistor's DC drop} ss_bcs {not measured}}} 1 0 0}

test failed-run {a run that left no tables fails, and its rows are gaps} -body {
    set found [add [results] [case_gathered ss_bcs] plain ss_bcs]
    set found [add $found [gather [run_folder sf "" ""] {{signoff: cmrr.sp not found}} 2 $benches sf] plain sf]
    set summary [summary $found $crossings]
    list [llength [dict get $found failures]] [llength [dict get $summary gaps]] [passed $summary [dict get $found failures]]
} -result {6 7 0}

test page-netlists {the page names the cells on the schematic of each run} -body {
    set text [case_page [case_found]]
    string match "*\n| plain | ss_bcs | sg13g2_buf_1, salta_input, salta_bias, salta_ref | `build/crossings/ss_bcs/plain` |\n*" $text
} -result 1

# options

test options-unknown {an unknown option stops the script} -body {
    main {-corner sf}
} -cleanup {
    cd $start
} -returnCodes error -result {crossings: unknown option -corner}

test options-no-value {an option without a value stops the script} -body {
    main {-benches}
} -cleanup {
    cd $start
} -returnCodes error -result {crossings: option -benches has no value}

test options-no-crossing {a crossing that the configuration lacks stops the script before any run} -body {
    main {-crossings nokit -out build/crossings_test -doc build/crossings_test.md}
} -cleanup {
    cd $start
} -returnCodes error -result {crossings: char/crossings.toml has no corner nokit}

file delete -force $scratch
cleanupTests
