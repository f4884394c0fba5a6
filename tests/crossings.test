# Crossing page tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set start [pwd]
source [file join $root scripts crossings.tcl]
namespace path ::salta::crossings
set cases [file join $root tests cases]
set crossings {ss_bcs sf}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_crossings_[pid]]
file mkdir $scratch
puts "crossings: case tables in $cases, corners $crossings"

# read the rows and corners of the case configuration
proc case_config {} {
    set rows [dict create]
    set corners [dict create]
    foreach entry [read_config [file join $::cases crossings_rows.toml]] {
        if {[dict get $entry kind] eq "spec"} {
            dict set rows [dict get $entry name] $entry
        } else {
            dict set corners [dict get $entry name] $entry
        }
    }
    return [list $rows $corners]
}

proc case_rows {} {
    lindex [case_config] 0
}

# read the run output, with the log placed in the cases folder
proc case_output {{drop {}}} {
    set f [open [file join $::cases crossings_output.txt]]
    set lines [split [string trim [string map [list @cases@ $::cases] [read $f]]] \n]
    close $f
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -glob $lines $drop]
    }
    return $lines
}

proc case_results {{values crossings_values.csv} {output {}}} {
    if {$output eq ""} {
        set output [case_output]
    }
    set found [read_output [results] $output {cmrr powerdown channel noise leak} $::crossings plain]
    read_values $found [file join $::cases $values] [case_rows] $::crossings
}

proc case_judged {{values crossings_values.csv}} {
    judge [case_rows] [case_results $values] $::crossings
}

proc row_line {judged name} {
    lsearch -inline -glob [dict get $judged lines] "| $name |*"
}

proc case_page {found} {
    lassign [case_config] rows corners
    set run [dict create commit abc1234 dirty_paths 0 tree_changed 0 config char/crossings.toml \
        crossings $::crossings corners $corners netlists {} minutes 24 out build/crossings \
        runs [list plain [list {cmrr powerdown channel noise leak} --samples 0]]]
    page $run [judge $rows $found $::crossings] [dict get $found failures]
}

# write the data lines of a values file in the other order
proc reversed_copy {name} {
    set f [open [file join $::cases $name]]
    set lines [split [string trim [read $f]] \n]
    close $f
    set path [file join $::scratch reversed_$name]
    set f [open $path w]
    puts $f [join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] \n]
    close $f
    return $path
}

# loading

test load-no-run {sourcing the script defines its steps and runs nothing} -body {
    list [pwd] [llength [info commands ::salta::crossings::main]] [dict keys $::salta::crossings::runs]
} -result [list $start 1 {plain cmrr}]

test load-config {the case configuration holds two corners and six rows} -body {
    lassign [case_config] rows corners
    list [dict keys $corners] [dict keys $rows] [dict get $rows cmrr_low_supply at] [dict get $rows noise_stretch corners]
} -result {{ss_bcs sf} {cmrr pd_current gain noise_stretch xp_vcm cmrr_low_supply} {{vdd = 1.08}} tt}

# worst figure

test worst-min-known {the min row keeps its lowest sample at each corner and over both} -body {
    set rows [case_rows]
    set found [case_results]
    set row [dict get $rows cmrr]
    set ss [dict get $found values cmrr,ss_bcs]
    set sf [dict get $found values cmrr,sf]
    list [worst $row $ss] [worst $row $sf] [worst $row [concat $sf $ss]]
} -result {76.4239 80.8463 76.4239}

test worst-max-known {the max row keeps its highest sample at each corner and over both} -body {
    set rows [case_rows]
    set found [case_results]
    set row [dict get $rows pd_current]
    set ss [dict get $found values pd_current,ss_bcs]
    set sf [dict get $found values pd_current,sf]
    list [worst $row $ss] [worst $row $sf] [worst $row [concat $ss $sf]]
} -result {0.089923 1.2503 1.2503}

test worst-two-sided {a row with both limits keeps the sample nearer either limit} -body {
    set row [dict get [case_rows] gain]
    list [worst $row {39.9865 40.0041}] [worst $row {39.5 40.6}] [worst $row {40.6 39.5}] [worst $row {38.2 41.5}]
} -result {39.9865 40.6 40.6 38.2}

test worst-tie {two values at the same margin give one worst in either order} -body {
    set row [dict get [case_rows] gain]
    list [worst $row {39.5 40.5}] [worst $row {40.5 39.5}] [worst $row {40.5 39.75 39.5}] [worst $row {39.5 39.5}]
} -result {39.5 39.5 39.5 39.5}

test worst-cells-known {each row shows its worst at each corner} -body {
    set judged [case_judged]
    join [dict get $judged lines] \n
} -result {| cmrr | min 50 dB | 20 samples | 76.42 | 80.85 |
| pd_current | max 1 uA |  | 0.08992 | **1.25 missed** |
| gain | min 39, max 41 dB |  | 39.99 | 40.6 |
| noise_stretch | max 4 uVrms | stretch | 4.611 | 3.507 |
| xp_vcm | max 20 mV |  | **failed** | 0.7204 |
| cmrr_low_supply | min 50 dB | 20 samples, at vdd 1.08 | 76.42 | 81.28 |}

test worst-either-order {every unequal sample list gives one worst in any order} -body {
    set rows [case_rows]
    set found [case_results]
    set differ {}
    dict for {key values} [dict get $found values] {
        set row [dict get $rows [lindex [split $key ,] 0]]
        set picks [lsort -unique [list [worst $row $values] [worst $row [lreverse $values]] \
            [worst $row [lsort -real $values]] [worst $row [lsort -real -decreasing $values]]]]
        if {[llength $picks] != 1} {
            lappend differ $key $picks
        }
    }
    set differ
} -result {}

test worst-file-order {the lines of values.csv in the other order give the same page} -setup {
    set path [reversed_copy crossings_values.csv]
} -body {
    set rows [case_rows]
    set forward [case_results]
    set backward [read_output [results] [case_output] {cmrr powerdown channel noise leak} $::crossings plain]
    set backward [read_values $backward $path $rows $::crossings]
    expr {[case_page $forward] eq [case_page $backward]}
} -cleanup {
    file delete $path
} -result 1

# misses

test miss-marked {a figure past its limit is marked and listed} -body {
    set judged [case_judged]
    set text [case_page [case_results]]
    list [dict get $judged misses] \
        [string match "*\n- pd_current at sf: 1.25 uA against max 1 uA\n*" $text] \
        [string match "*Every row that binds at the crossings was met.*" $text] \
        [passed $judged {}]
} -result {{{pd_current sf 1.2503 {{max 1}} uA}} 1 0 0}

test miss-met-unmarked {rows within their limits are not marked} -body {
    set judged [case_judged]
    lmap name {cmrr gain cmrr_low_supply} {string match *missed* [row_line $judged $name]}
} -result {0 0 0}

test miss-stretch-unmarked {a stretch row past its goal is shown and not marked} -body {
    set judged [case_judged]
    list [row_line $judged noise_stretch] [lsearch -index 0 [dict get $judged misses] noise_stretch]
} -result {{| noise_stretch | max 4 uVrms | stretch | 4.611 | 3.507 |} -1}

test miss-none {a run with every row met says so and passes} -body {
    set found [case_results crossings_values.csv [case_output {leak ss_bcs:*}]]
    dict set found values xp_vcm,ss_bcs 3.9788
    dict set found values pd_current,sf 0.080749
    set judged [judge [case_rows] $found $::crossings]
    set text [case_page $found]
    list [dict get $judged misses] [string match "*Every row that binds at the crossings was met.*" $text] \
        [string match "*Every run gave its figures.*" $text] [passed $judged [dict get $found failures]]
} -result {{} 1 1 1}

# failed runs

test failed-bench {a bench that failed at one corner is marked and listed with its log} -body {
    set found [case_results]
    set judged [judge [case_rows] $found $::crossings]
    set text [case_page $found]
    list [lrange [lindex [dict get $found failures] 0] 0 2] [dict get $judged gaps] \
        [string match "*\n- `leak` at ss_bcs: ngspice stopped before the operating point; see *\n  - log: `Warning: singular matrix:  check node x1.xp`\n  - log: `Error: no convergence in the operating point`\n  - log: `Error: gmin stepping failed`\n*" $text] \
        [string match "*Every run gave its figures.*" $text] [passed $judged [dict get $found failures]]
} -result {{leak ss_bcs {}} {} 1 0 0}

test failed-figures-unused {a failed bench's printed figures are not taken} -body {
    set rows [case_rows]
    set found [case_results]
    dict set found printed leak.xp_vcm_mv,ss_bcs 3.9788
    row_line [judge $rows $found $::crossings] xp_vcm
} -result {| xp_vcm | max 20 mV |  | **failed** | 0.7204 |}

test failed-run {a run that left no table fails every bench at every corner} -body {
    set found [fail_run [results] {cmrr powerdown} $::crossings {{signoff: cmrr.sp not found}} 2 build/crossings/plain.log]
    set judged [judge [case_rows] $found $::crossings]
    set text [case_page $found]
    list [lmap failure [dict get $found failures] {lrange $failure 0 1}] \
        [llength [regexp -all -inline {\n- `\w+` at \w+: signoff: cmrr.sp not found} $text]] \
        [string match "*Every run gave its figures.*" $text] [passed $judged [dict get $found failures]]
} -result {{{cmrr ss_bcs} {cmrr sf} {powerdown ss_bcs} {powerdown sf}} 4 0 0}

test failed-run-silent {a run that printed nothing is given its exit code} -body {
    set found [fail_run [results] {cmrr} {ss_bcs} {} 139 build/crossings/cmrr.log]
    lindex [dict get $found failures] 0 3
} -result {signoff sim exited with code 139 and printed nothing}

test failed-no-table {a run is taken as failed without values.csv or its closing line} -setup {
    set folder [file join $::scratch run]
    file mkdir $folder/spec
} -body {
    set closing {{Not a sign-off. Schematic of salta_input; runs in x}}
    set before [left_table $folder $closing]
    set f [open $folder/spec/values.csv w]
    puts $f "row,where,value,unit,netlist"
    close $f
    list $before [left_table $folder {}] [left_table $folder $closing]
} -cleanup {
    file delete -force $folder
} -result {0 0 1}

test failed-gap {a row without a figure where no run failed is listed and fails} -body {
    set found [case_results crossings_values.csv [case_output {leak ss_bcs:*}]]
    set judged [judge [case_rows] $found $::crossings]
    set text [case_page $found]
    list [dict get $judged gaps] [row_line $judged xp_vcm] \
        [string match "*\n- row xp_vcm has no figure at ss_bcs, and no run failed there\n*" $text] \
        [string match "*Every run gave its figures.*" $text] [passed $judged [dict get $found failures]]
} -result {{{xp_vcm ss_bcs}} {| xp_vcm | max 20 mV |  | **failed** | 0.7204 |} 1 0 0}

test failed-no-value {a figure signoff printed as none is marked and fails} -body {
    set found [case_results]
    dict set found values gain,sf none
    set judged [judge [case_rows] $found $::crossings]
    list [row_line $judged gain] [dict get $judged gaps] [passed $judged {}]
} -result {{| gain | min 39, max 41 dB |  | 39.99 | **no value** |} {{gain sf}} 0}

test failed-unmeasured {a row signoff did not measure is listed and fails} -body {
    set output [lmap line [case_output] {
        string map {{row gain, met on the schematic: 40.6 dB (at least 39, at most 41) at sf; 4 values from 39.5 to 40.6}
            {row gain, not measured: no figure channel.gain_db}} $line
    }]
    set found [case_results crossings_values.csv $output]
    set judged [judge [case_rows] $found $::crossings]
    list [dict get $judged unmeasured] [string match "*\n- row gain has no verdict: no figure channel.gain_db\n*" [case_page $found]] \
        [passed $judged {}]
} -result {{{gain {no figure channel.gain_db}}} 1 0}

# damaged inputs

foreach {name file message} {
    absent crossings_absent.csv {*no table*crossings_absent.csv}
    empty crossings_empty.csv {*crossings_empty.csv is empty}
    no-value-column crossings_no_value.csv {*has no column value}
    not-number crossings_not_number.csv {*line 12 *"1.25O3" for row pd_current, not a finite number}
    nan crossings_nan.csv {*line 7 *"nan" for row cmrr, not a finite number}
    blank-value crossings_blank_value.csv {*line 16 *"" for row gain, not a finite number}
    unknown-row crossings_unknown_row.csv {*line 19 *unknown row "xn_out"}
    unknown-corner crossings_unknown_corner.csv {*line 15 *unknown corner "tt"}
    short-line crossings_short_line.csv {*line 10 *has 3 fields, the header 5}
} {
    test values-$name "values.csv: $name stops the script" -body {
        case_results $file
    } -returnCodes error -match glob -result $message
}

test values-all-kept {every line of the case values.csv is kept} -body {
    set count 0
    dict for {key values} [dict get [case_results] values] {
        incr count [llength $values]
    }
    set count
} -result 22

foreach {name file message} {
    absent crossings_absent.md {*no table*crossings_absent.md}
    empty crossings_empty.md {*crossings_empty.md is empty}
    missing-row crossings_table_no_row.md {*row xp_vcm is missing from*crossings_table_no_row.md}
} {
    test table-$name "table.md: $name stops the script" -body {
        check_table [file join $::cases $file] [case_rows] [dict get [case_results] verdicts] plain
    } -returnCodes error -match glob -result $message
}

test table-whole {the case table.md holds every judged row} -body {
    check_table [file join $::cases crossings_table.md] [case_rows] [dict get [case_results] verdicts] plain
} -result {}

test output-unknown-row {a verdict on a row the configuration lacks stops the script} -body {
    set output [linsert [case_output] end {row xn_out, met on the schematic: 9.4468 mV (at most 20) at sf; 1 values}]
    judge [case_rows] [case_results crossings_values.csv $output] $::crossings
} -returnCodes error -match glob -result {*judged the row xn_out*}

file delete -force $scratch
cleanupTests
