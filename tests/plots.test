# Datasheet curve tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts plot.tcl]
namespace import ::salta::measure::*
namespace import ::salta::plot::*
set cases [file join $root tests cases]
source [file join $cases models.tcl]

proc case {name} {
    read_table [file join $::cases $name]
}

proc contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Return whether two lists of numbers agree within tolerance
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $tolerance} {
            return 0
        }
    }
    return 1
}

# data files

test data-known {rows are written under a comment that names the columns} -setup {
    set path [file join [temporaryDirectory] data_known.dat]
} -body {
    write_data $path {frequency_hz gain_db} {{0.1 30} {1 39.5} {1e3 -2.25e-3}}
    contents $path
} -cleanup {
    file delete $path
} -result "# frequency_hz gain_db\n0.1 30\n1 39.5\n1000 -0.00225\n"

test data-garbled {a value that is no number fails and leaves no file} -setup {
    set path [file join [temporaryDirectory] data_garbled.dat]
    file delete $path
} -body {
    list [catch {write_data $path {x y} {{1 2} {2 0.2#1}}} message] \
         [string match {*row 2*not a finite number*} $message] [file exists $path] [file exists $path.part]
} -result {1 1 0 0}

test data-nan {a nan or an infinity fails} -body {
    set path [file join [temporaryDirectory] data_nan.dat]
    list [catch {write_data $path {x y} {{1 2} {2 NaN}}}] [catch {write_data $path {x y} {{1 Inf} {2 1}}}]
} -result {1 1}

test data-width {a row of another width fails} -body {
    write_data [file join [temporaryDirectory] data_width.dat] {x y} {{1 2} {2 3 4}}
} -returnCodes error -match glob -result {*row 2*3 values, not 2*}

test data-empty {no rows fail} -body {
    write_data [file join [temporaryDirectory] data_empty.dat] {x y} {}
} -returnCodes error -match glob -result {*no rows*}

# passband, noise and channel rows

test passband-known {gain against frequency as the bench wrote it} -body {
    passband_rows [case plot_passband.txt]
} -result {{1.0000000000e-01 3.0000000000e+01} {1.0000000000e+00 3.9000000000e+01} {1.0000000000e+01 4.0000000000e+01} {1.0000000000e+02 3.9500000000e+01}}

test passband-zero {a frequency of zero fails} -body {
    passband_rows [case plot_passband_zero.txt]
} -returnCodes error -match glob -result {*frequency 0.0000000000e+00 is not positive*}

test passband-wrong-table {a table without a gain column fails} -body {
    passband_rows [case plot_noise.txt]
} -returnCodes error -match glob -result {*no column gain*}

test noise-known {the density is given in nV per root hertz} -body {
    set rows [noise_rows [case plot_noise.txt]]
    list [near [lmap row $rows {lindex $row 0}] {0.5 5 50} 1e-12] \
         [near [lmap row $rows {lindex $row 1}] {2000 600 150} 1e-9]
} -result {1 1}

test noise-zero {a density of zero fails} -body {
    noise_rows [case plot_noise_zero.txt]
} -returnCodes error -match glob -result {*noise density 0.0000000000e+00 is not positive*}

test noise-garbled {a garbled density fails} -body {
    noise_rows [case plot_noise_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test channel-known {OUT against time in milliseconds} -body {
    set table [case channel_drift.txt]
    set rows [channel_rows $table]
    list [llength $rows] [near [lindex $rows 10] [list 1.0 [lindex [column $table v(out)] 10]] 1e-12]
} -result {1001 1}

test channel-wrong-table {a table without OUT fails} -body {
    channel_rows [case plot_passband.txt]
} -returnCodes error -match glob -result {*no column time*}

# wake

test wake-first {the first of two wakes is drawn} -body {
    set record [wake_record [case wake_two.txt] 1.2]
    set out [lmap row [dict get $record rows] {lindex $row 1}]
    set expected [::salta::model::wake_out [expr {16.5e-6 + 1e-9}]]
    list [near [list [dict get $record release] [dict get $record ready]] {11.5 12.5} 1e-6] \
         [near [list [tcl::mathfunc::max {*}$out]] [list $expected] 1e-6]
} -result {1 1}

test wake-early-reset {a reset edge ahead of enable is passed over} -body {
    set record [wake_record [case plot_wake_early_reset.txt] 1.2]
    set rows [dict get $record rows]
    list [near [list [dict get $record release] [dict get $record ready]] {12 13} 1e-9] \
         [llength $rows] [near [lindex $rows 0] {-4.5 0 0 0 0} 1e-9] \
         [near [lindex $rows end] {13.5 0.2405 1 0 1} 1e-9]
} -result {1 10 1 1}

test wake-ready-first {ready ahead of the release is taken as it comes} -body {
    set record [wake_record [case plot_wake_ready_first.txt] 1.2]
    near [list [dict get $record release] [dict get $record ready]] {12 11} 1e-9
} -result 1

test wake-supply {logic levels are shares of the supply} -body {
    set record [wake_record [case plot_wake_early_reset.txt] 1.0]
    near [lrange [lindex [dict get $record rows] end] 1 end] {0.2405 1.2 0 1.2} 1e-9
} -result 1

test wake-window {a ready past the window fails} -body {
    wake_record [case plot_wake_early_reset.txt] 1.2 5e-6 12e-6
} -returnCodes error -match glob -result {*ready comes 13.000 us after enable*}

test wake-no-enable {a record without an enable edge fails} -body {
    wake_record [case plot_wake_no_enable.txt] 1.2
} -returnCodes error -match glob -result {*no rising crossing*}

test wake-no-supply {a supply that is no voltage fails} -body {
    wake_record [case plot_wake_early_reset.txt] 0
} -returnCodes error -match glob -result {*no voltage*}

test wake-wrong-table {a table without the controls fails} -body {
    wake_record [case plot_passband.txt] 1.2
} -returnCodes error -match glob -result {*no column*}

# loop gain

test loop-known {magnitude and unwrapped phase follow the loop they were made from} -body {
    set record [loop_record [case loop_last_low.txt]]
    set loop [dict get $::salta::model::loops loop_last_low]
    set worst_db 0.0
    set worst_deg 0.0
    foreach row [dict get $record rows] {
        lassign $row f db deg
        lassign [::salta::model::loop_gain $loop $f] gain phase
        lassign $gain re im
        set worst_db [expr {max($worst_db, abs($db - 20 * log10(hypot($re, $im))))}]
        set worst_deg [expr {max($worst_deg, abs($deg - $phase))}]
    }
    list [llength [dict get $record rows]] [expr {$worst_db < 1e-4}] [expr {$worst_deg < 1e-4}]
} -result {801 1 1}

# Return the crossover and margin of a case from loop_record, from
# phase_margin and from its model, and the phase of the curve at crossover
proc loop_case {name} {
    set record [loop_record [case $name.txt]]
    lassign [lindex [::salta::model::loop_expected $name] end] crossover margin
    set rows [dict get $record rows]
    set freqs [lmap row $rows {expr {log([lindex $row 0])}}]
    set phases [lmap row $rows {lindex $row 2}]
    set at [value_at $freqs $phases [expr {log([dict get $record crossover])}]]
    return [list [dict get $record crossover] [dict get $record margin] $crossover $margin $at]
}

test loop-last-low {the last crossing counts where it has the least margin} -body {
    lassign [loop_case loop_last_low] crossover margin expected_crossover expected_margin at
    list [expr {abs($crossover / $expected_crossover - 1) < 0.005}] \
         [expr {abs($margin - $expected_margin) < 0.5}] [expr {abs($at + 180 - $margin) < 0.5}]
} -result {1 1 1}

test loop-last-high {the last crossing counts where it has the most margin} -body {
    lassign [loop_case loop_last_high] crossover margin expected_crossover expected_margin at
    list [expr {abs($crossover / $expected_crossover - 1) < 0.005}] \
         [expr {abs($margin - $expected_margin) < 0.5}] [expr {abs($at + 180 - $margin) < 0.5}]
} -result {1 1 1}

test loop-same-margin {the marked margin is the one the loop post prints} -body {
    set table [case loop_last_high.txt]
    set record [loop_record $table]
    set printed [loop_figures $table]
    list [expr {[lindex $printed 1] eq [format "crossover_khz = %.3f" [expr {[dict get $record crossover] / 1e3}]]}] \
         [expr {[lindex $printed 2] eq [format "pm_deg = %.3f" [dict get $record margin]]}]
} -result {1 1}

test loop-never-falls {a loop gain that stays above one fails} -body {
    set table [case loop_last_low.txt]
    dict for {name values} $table {
        dict set table $name [lrange $values 0 99]
    }
    loop_record $table
} -returnCodes error -match glob -result {*never falls*}

test loop-wrong-table {a table without the probe columns fails} -body {
    loop_record [case plot_passband.txt]
} -returnCodes error -match glob -result {*no column*}

# run decks

test deck-vdd-known {the supply is read from the run deck} -body {
    deck_vdd [file join $cases plot_run.sp]
} -result 1.2

test deck-vdd-none {a deck without vdd fails} -body {
    deck_vdd [file join $cases plot_run_no_vdd.sp]
} -returnCodes error -match glob -result {*sets no supply vdd*}

test deck-vdd-missing {a missing deck fails} -body {
    deck_vdd [file join $cases plot_no_such_run.sp]
} -returnCodes error -match glob -result {*no run deck*}

# gnuplot

# Render a case script in the project root, where the scripts load their style
proc render_case {script path data} {
    set here [pwd]
    cd $::root
    set code [catch {render [file join $::cases $script] $path $data [dict create data $data]} result]
    cd $here
    return -code $code $result
}

proc old_picture {} {
    set path [file join [temporaryDirectory] plot_old.png]
    set f [open $path w]
    puts $f "an older picture"
    close $f
    return $path
}

test render-known {gnuplot draws a PNG in place of the older one} -setup {
    set data [makeDirectory plot_render]
    write_data [file join $data line.dat] {x y} {{0 0} {1 1} {2 4}}
    set path [old_picture]
} -body {
    render_case plot_line.gp $path $data
    set f [open $path rb]
    set magic [read $f 8]
    close $f
    list [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $path] > 1000}] \
         [file exists [file join $data [file tail $path]]]
} -cleanup {
    file delete $path
    removeDirectory plot_render
} -result {1 1 0}

test render-error {a gnuplot error fails and leaves no picture} -setup {
    set data [makeDirectory plot_render]
    write_data [file join $data line.dat] {x y} {{0 0} {1 1} {2 4}}
    set path [old_picture]
} -body {
    list [catch {render_case plot_broken.gp $path $data} message] [string match {*gnuplot*failed*} $message] \
         [file exists $path] [file exists [file join $data [file tail $path]]]
} -cleanup {
    removeDirectory plot_render
} -result {1 1 0 0}

test render-no-data {a missing data file fails and leaves no picture} -setup {
    set data [makeDirectory plot_render]
    set path [old_picture]
} -body {
    list [catch {render_case plot_line.gp $path $data} message] [string match {*line.dat*} $message] \
         [file exists $path]
} -cleanup {
    removeDirectory plot_render
} -result {1 1 0}

test render-no-script {a missing script fails and leaves no picture} -setup {
    set path [old_picture]
} -body {
    list [catch {render_case plot_no_such.gp $path [temporaryDirectory]} message] \
         [string match {*no gnuplot script*} $message] [file exists $path]
} -result {1 1 0}

cleanupTests
