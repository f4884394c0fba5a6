#!/usr/bin/env tclsh
# Sequencer test traces

namespace eval ::salta::seq_traces {
    variable vdd 1.2
    variable columns {time v(clk) v(rst_n) v(enable)
        v(hold0) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(hold6)
        v(bias_en) v(amp_reset) v(ready) v(filter_on) v(out)}

    # Output edges of each wake, in us, written out by hand for a minimum
    # hold of 11 and 48 cycles to the filter. Enable is taken at the edge
    # 0.5 us after it moves, bias_en rises two edges later, amp_reset falls
    # 11 edges after bias_en, ready one edge after that and filter_on 48
    # edges after it. When enable falls, amp_reset rises and ready and filter_on
    # falls two edges after the edge that takes it, and bias_en one more.
    variable one_wake {
        {hold 3 enable 2.0 bias 4.5 release 15.5 ready 16.5 filter 63.5
         disable 73.0 reset 75.5 off 76.5 blip {}}
    }
    variable two_wakes {
        {hold 3 enable 2.0 bias 4.5 release 15.5 ready 16.5 filter 63.5
         disable 73.0 reset 75.5 off 76.5 blip {71.0 0.7e-3}}
        {hold 2 enable 80.0 bias 82.5 release 93.5 ready 94.5 filter 141.5
         disable 151.0 reset 153.5 off 154.5 blip {149.0 0.3e-3}}
    }
}

# OUT of the model channel: 0 without bias, VCM in reset, then an
# exponential release step of 0.6 mV with a 2 us time constant
proc ::salta::seq_traces::out {wakes t} {
    foreach wake $wakes {
        dict with wake {}
        if {$t < $bias - 1e-9 || $t >= $off - 1e-9} {
            continue
        }
        if {$t < $release - 1e-9 || $t >= $reset - 1e-9} {
            return 0.24
        }
        set level [expr {0.24 + 0.6e-3 * exp(-($t - $release) / 2.0)}]
        if {[llength $blip] && abs($t - [lindex $blip 0]) < 1e-9} {
            set level [expr {$level + [lindex $blip 1]}]
        }
        return $level
    }
    return 0.0
}

# Level of a signal that is high from start to stop, in us
proc ::salta::seq_traces::high {t start stop} {
    variable vdd
    expr {$t >= $start - 1e-9 && $t < $stop - 1e-9 ? $vdd : 0}
}

# Rows every 0.5 us up to stop, the clock high on odd rows
proc ::salta::seq_traces::rows {wakes stop} {
    variable vdd
    set rows {}
    for {set n 0} {$n * 0.5 <= $stop + 1e-9} {incr n} {
        set t [expr {$n * 0.5}]
        set clk [expr {$n % 2 ? $vdd : 0}]
        set rst_n [expr {$t >= 1.0 ? $vdd : 0}]

        # take the hold of the wake that has started last
        set hold [dict get [lindex $wakes 0] hold]
        foreach wake $wakes {
            if {$t >= [dict get $wake enable] - 1e-9} {
                set hold [dict get $wake hold]
            }
        }
        set bits {}
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend bits [expr {($hold >> $bit) & 1 ? $vdd : 0}]
        }

        # outputs from the hand-written edges
        set levels [dict create enable 0 bias_en 0 ready 0 filter_on 0 amp_reset $vdd]
        foreach wake $wakes {
            foreach {name from to} {enable enable disable bias_en bias off ready ready reset filter_on filter reset} {
                if {[high $t [dict get $wake $from] [dict get $wake $to]] > 0} {
                    dict set levels $name $vdd
                }
            }
            if {[high $t [dict get $wake release] [dict get $wake reset]] > 0} {
                dict set levels amp_reset 0
            }
        }
        dict with levels {}
        lappend rows [list [format %g [expr {$t * 1e-6}]] $clk $rst_n $enable {*}$bits \
            $bias_en $amp_reset $ready $filter_on [format %.7f [out $wakes $t]]]
    }
    return $rows
}

proc ::salta::seq_traces::write {path header rows} {
    set f [open $path w]
    puts $f [join $header " "]
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

# Set one field of one row, counted as in the file with the header as row 1
proc ::salta::seq_traces::edit {rows row column value} {
    variable columns
    set index [lsearch -exact $columns $column]
    lset rows [expr {$row - 2}] $index $value
    return $rows
}

proc ::salta::seq_traces::write_all {folder} {
    variable columns
    variable one_wake
    variable two_wakes
    variable vdd
    set clean [rows $one_wake 77.5]
    write [file join $folder seq_trace.txt] $columns $clean

    # one wrong amp_reset sample in the hold, at 8 us
    write [file join $folder seq_wrong_sample.txt] $columns [edit $clean 18 v(amp_reset) 0]

    # ready held low
    set index [lsearch -exact $columns v(ready)]
    write [file join $folder seq_no_ready.txt] $columns [lmap row $clean {lset row $index 0}]

    # damaged tables
    write [file join $folder seq_cut.txt] $columns [lrange $clean 0 135]
    write [file join $folder seq_garbled.txt] $columns [edit $clean 32 v(out) 0.2#4]
    write [file join $folder seq_short_row.txt] $columns [lset clean 25 [lrange [lindex $clean 25] 0 end-1]]
    set out [lsearch -exact $columns v(out)]
    write [file join $folder seq_no_out.txt] [lreplace $columns $out $out] \
        [lmap row $clean {lreplace $row $out $out}]

    # two wakes with the larger blip in the first, then in the second
    write [file join $folder seq_worst_first.txt] $columns [rows $two_wakes 155.5]
    set swapped $two_wakes
    lset swapped 0 [dict replace [lindex $two_wakes 0] blip {71.0 0.3e-3}]
    lset swapped 1 [dict replace [lindex $two_wakes 1] blip {149.0 0.7e-3}]
    write [file join $folder seq_worst_last.txt] $columns [rows $swapped 155.5]
}

# write the tables when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    puts "seq_traces: writing the sequencer traces into $folder"
    ::salta::seq_traces::write_all $folder
}
