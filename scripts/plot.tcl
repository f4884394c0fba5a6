# Datasheet curves through gnuplot

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::salta::plot {
    namespace export write_data passband_rows noise_rows channel_rows \
        wake_record loop_record deck_vdd render
}

# Write rows of numbers as a gnuplot data file, under a comment line that
# names the columns. The file is written aside and renamed, so a failed
# write leaves no partial table behind.
proc ::salta::plot::write_data {path header rows} {
    if {[llength $rows] == 0} {
        error "plot: no rows for $path"
    }
    set width [llength $header]
    set lines [list "# [join $header]"]
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "plot: row $number for $path has [llength $row] values, not $width"
        }
        foreach value $row {
            if {![::salta::measure::finite $value]} {
                error "plot: row $number for $path holds '$value', not a finite number"
            }
        }
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }

    file mkdir [file dirname $path]
    set partial $path.part
    set f [open $partial w]
    puts $f [join $lines \n]
    close $f
    file rename -force $partial $path
    return $path
}

# Raise an error unless every value of a column is above zero, as a
# logarithmic axis needs
proc ::salta::plot::check_positive {values what} {
    foreach value $values {
        if {$value <= 0} {
            error "plot: $what $value is not positive, so it has no place on a log axis"
        }
    }
}

# Gain in dB against frequency from the ac bench's table
proc ::salta::plot::passband_rows {table} {
    set freqs [::salta::measure::column $table frequency]
    set gains [::salta::measure::column $table gain]
    check_positive $freqs frequency
    return [lmap f $freqs gain $gains {list $f $gain}]
}

# Input-referred noise density in nV/sqrt(Hz) from the noise bench's table
proc ::salta::plot::noise_rows {table} {
    set freqs [::salta::measure::column $table frequency]
    set densities [::salta::measure::column $table inoise_spectrum]
    check_positive $freqs frequency
    check_positive $densities "noise density"
    return [lmap f $freqs density $densities {list $f [expr {$density * 1e9}]}]
}

# OUT in volts against time in milliseconds from the channel bench's table
proc ::salta::plot::channel_rows {table} {
    set times [::salta::measure::column $table time]
    set out [::salta::measure::column $table v(out)]
    ::salta::measure::check_lengths $times $out
    return [lmap t $times v $out {list [expr {$t * 1e3}] $v}]
}

# First wake of a wake bench's table. Returns a dict with the release of
# the amplifier reset and the rise of ready, both in microseconds after the
# enable edge, and rows of time from that edge (us), OUT (V) and enable,
# amp_reset and ready as shares of the supply, from before ahead of the edge
# to after past it. Edges before the enable edge are passed over, because
# the sequencer's own reset pulses amp_reset at power-up.
proc ::salta::plot::wake_record {table vdd {before 5e-6} {after 25e-6}} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "plot: the supply '$vdd' is no voltage"
    }
    set threshold [expr {0.5 * $vdd}]
    set times [::salta::measure::column $table time]
    set out [::salta::measure::column $table v(out)]
    set enable [::salta::measure::column $table v(enable)]
    set reset [::salta::measure::column $table v(x1.rst)]
    set ready [::salta::measure::column $table v(ready)]

    # find the edges of the first wake
    set edge [::salta::measure::first_crossing $times $enable $threshold rise]
    set release [::salta::measure::first_crossing $times $reset $threshold fall $edge]
    set ready_time [::salta::measure::first_crossing $times $ready $threshold rise $edge]
    set start [expr {$edge - $before}]
    set stop [expr {$edge + $after}]
    foreach name {release ready} time [list $release $ready_time] {
        if {$time > $stop} {
            error [format "plot: %s comes %.3f us after enable, past the %.3f us shown" \
                $name [expr {($time - $edge) * 1e6}] [expr {$after * 1e6}]]
        }
    }

    # take the rows inside the window
    set rows {}
    foreach t $times v $out e $enable r $reset y $ready {
        if {$t < $start || $t > $stop} {
            continue
        }
        lappend rows [list [expr {($t - $edge) * 1e6}] $v \
            [expr {$e / $vdd}] [expr {$r / $vdd}] [expr {$y / $vdd}]]
    }
    return [dict create release [expr {($release - $edge) * 1e6}] \
        ready [expr {($ready_time - $edge) * 1e6}] rows $rows]
}

# Loop gain of the loop bench's table from Tian's two injections, with
# the crossover (Hz) and phase margin (degrees) of phase_margin. Rows hold
# frequency, magnitude in dB and phase in degrees, unwrapped from the
# lowest frequency in the same way, so the margin sits on the curve.
proc ::salta::plot::loop_record {table} {
    set freqs [::salta::measure::column $table frequency]
    check_positive $freqs frequency

    # pair the real and imaginary columns
    foreach name {v1 i1 v2 i2} prefix {ac1.vx1 ac1.ix1 vx2 ix2} {
        set $name {}
        foreach re [::salta::measure::column $table ${prefix}r] \
                im [::salta::measure::column $table ${prefix}i] {
            lappend $name [list $re $im]
        }
    }
    set gains [::salta::measure::tian_loop_gain $v1 $i1 $v2 $i2]
    lassign [::salta::measure::phase_margin $freqs $gains] crossover margin

    # unwrap the phase point by point
    set pi [expr {acos(-1)}]
    set rows {}
    set offset 0.0
    set previous {}
    foreach f $freqs gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180 / $pi + $offset}]
        if {$previous ne {}} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
                set offset [expr {$offset + 360}]
            }
        }
        lappend rows [list $f [expr {20 * log10(hypot($re, $im))}] $phase]
        set previous $phase
    }
    return [dict create crossover $crossover margin $margin rows $rows]
}

# Supply of a run, from the .param line that signoff writes into its deck
proc ::salta::plot::deck_vdd {path} {
    if {![file isfile $path]} {
        error "plot: no run deck $path"
    }
    set f [open $path]
    set deck [read $f]
    close $f
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)} $deck -> vdd]
            || ![string is double -strict $vdd] || $vdd <= 0} {
        error "plot: the run deck $path sets no supply vdd"
    }
    return $vdd
}

# Run a gnuplot script that writes the PNG named in its variable output.
# Variables is a dict of string variables set ahead of the script. The old
# picture is deleted first and the new one is drawn in the work folder and
# moved into place only when gnuplot succeeded without a word on stderr, so
# a failure never leaves a picture of an earlier run.
proc ::salta::plot::render {script path work variables} {
    file delete $path
    if {![file isfile $script]} {
        error "plot: no gnuplot script $script"
    }
    file mkdir $work
    set drawn [file join $work [file tail $path]]
    file delete $drawn
    dict set variables output $drawn

    # pass each variable as a quoted gnuplot string
    set settings {}
    dict for {name value} $variables {
        lappend settings "$name='[string map {' ''} $value]'"
    }
    # Run in a UTF-8 locale whatever the caller's, because the scripts hold
    # degree and root signs that gnuplot converts through iconv.
    if {[catch {exec env LC_ALL=C.UTF-8 gnuplot -e [join $settings "; "] $script} message]} {
        file delete $drawn
        error "plot: gnuplot $script failed: $message"
    }

    # check the picture before it replaces anything
    if {![file isfile $drawn] || [file size $drawn] == 0} {
        error "plot: gnuplot $script wrote no picture"
    }
    set f [open $drawn rb]
    set magic [read $f 8]
    close $f
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        file delete $drawn
        error "plot: gnuplot $script wrote no PNG"
    }
    file rename -force $drawn $path
    return $path
}
