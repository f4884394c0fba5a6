# SALTA waveform measurements

namespace eval ::salta::measure {
    namespace export read_table bench_table bench_vdd post_input column \
        value_at first_crossing crossings last_entry \
        wake_time release_step sine_amplitude \
        tian_loop_gain phase_margin \
        wake_figures startup_figures loop_figures gain_figures psrr_figures \
        rejection_figures finite solve step_response step_figures follower_figures
}

# True for a number that is neither nan nor infinite
proc ::salta::measure::finite {value} {
    return [expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < Inf}} small] && $small}]
}

# Solve the square system matrix(i,j) x(j) = right(i) of size by Gaussian
# elimination with partial pivoting. Both are dicts keyed "i,j" and i.
# Raises an error on a singular system.
proc ::salta::measure::solve {size matrix right} {
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([dict get $matrix $i,$k]) > abs([dict get $matrix $pivot,$k])} {
                set pivot $i
            }
        }
        if {abs([dict get $matrix $pivot,$k]) < 1e-300} {
            error "measure: the system is singular"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $size} {incr j} {
                set swap [dict get $matrix $k,$j]
                dict set matrix $k,$j [dict get $matrix $pivot,$j]
                dict set matrix $pivot,$j $swap
            }
            set swap [dict get $right $k]
            dict set right $k [dict get $right $pivot]
            dict set right $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[dict get $matrix $i,$k] / [dict get $matrix $k,$k]}]
            for {set j $k} {$j < $size} {incr j} {
                dict set matrix $i,$j [expr {[dict get $matrix $i,$j] - $factor * [dict get $matrix $k,$j]}]
            }
            dict set right $i [expr {[dict get $right $i] - $factor * [dict get $right $k]}]
        }
    }
    set x {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [dict get $right $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [dict get $matrix $i,$j] * [dict get $x $j]}]
        }
        dict set x $i [expr {$sum / [dict get $matrix $i,$i]}]
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [dict get $x $i]
    }
    return $result
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
# Every error is raised, because a figure from a damaged table is no figure.
proc ::salta::measure::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: no table $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} {
        error "measure: table $path has fewer than two rows"
    }

    # take the names from the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: table $path has no header"
    }
    set table {}
    foreach name $names {
        if {[dict exists $table $name]} {
            error "measure: table $path has two columns named $name"
        }
        dict set table $name {}
    }

    # read the rows
    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path row $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path row $row holds '$value', not a number"
            }
            if {![finite $value]} {
                error "measure: $path row $row holds '$value', not a finite number"
            }
            dict lappend table $name $value
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "measure: $path row $row goes back in time"
        }
        set previous $time
    }
    return $table
}

# Read a bench's table from the run folder that signoff names in SIGNOFF_DIR.
# A post run by hand must set it too, because the current folder may hold
# an older run's table.
proc ::salta::measure::bench_table {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "measure: SIGNOFF_DIR is not set, so there is no run folder"
    }
    if {$name eq ""} {
        error "measure: no table named"
    }
    return [read_table [file join $::env(SIGNOFF_DIR) $name]]
}

# Return the corner's supply, as signoff gives it in SIGNOFF_VDD
proc ::salta::measure::bench_vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "measure: SIGNOFF_VDD is not set, so the corner's supply is unknown"
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || [catch {expr {$vdd > 0 && $vdd < 10}} valid] || !$valid} {
        error "measure: SIGNOFF_VDD is '$vdd', not a supply in volts"
    }
    return $vdd
}

# Return the table and supply of a post called with one table name
proc ::salta::measure::post_input {arguments} {
    if {[llength $arguments] != 1} {
        error "measure: a post takes one table name, not '$arguments'"
    }
    set vdd [bench_vdd]
    return [list [bench_table [lindex $arguments 0]] $vdd]
}

# Return one named column of a table.
proc ::salta::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the table has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Raise an error unless a waveform has one value for each time
proc ::salta::measure::check_lengths {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: a waveform of [llength $values] values on [llength $times] times"
    }
}

# Interpolate a waveform linearly at time t.
proc ::salta::measure::value_at {times values t} {
    check_lengths $times $values
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "measure: time $t lies outside the run ($first to $last)"
    }
    set index [lsearch -real -sorted -bisect $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# Find the first time after start at which a waveform crosses level in the
# given direction (rise or fall). Raise an error if it never does.
proc ::salta::measure::first_crossing {times values level direction {start -Inf}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    check_lengths $times $values
    set previous_t {}
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$previous_t ne {}} {
            set crossed [expr {$direction eq "rise"
                ? ($previous_v < $level && $v >= $level)
                : ($previous_v > $level && $v <= $level)}]
            if {$crossed} {
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t)
                    / double($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    error "measure: no [expr {$direction eq {rise} ? {rising} : {falling}}] crossing of $level after $start"
}

# Return every time at which a waveform crosses level in the given
# direction, in order, or an empty list.
proc ::salta::measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    check_lengths $times $values
    set found {}
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            set crossed [expr {$direction eq "rise"
                ? ($previous_v < $level && $v >= $level)
                : ($previous_v > $level && $v <= $level)}]
            if {$crossed} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t)
                    / double($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Find the last time in [start, stop] at which a waveform enters the band
# final +- band and stays there up to stop. Return start if it never leaves.
proc ::salta::measure::last_entry {times values final band start stop} {
    check_lengths $times $values
    if {$band <= 0 || $stop <= $start} {
        error "measure: no band $band or window $start to $stop"
    }
    set entry $start
    set previous_t {}
    foreach t $times v $values {
        if {$t < $start} {
            set previous_t $t
            set previous_v $v
            continue
        }
        if {$t > $stop} {
            break
        }
        set outside [expr {abs($v - $final) > $band}]
        if {$outside} {
            set entry {}
        } elseif {$entry eq {}} {
            # interpolate the crossing of the band edge
            set edge [expr {$previous_v > $final ? $final + $band : $final - $band}]
            if {$v == $previous_v} {
                set entry $t
            } else {
                set entry [expr {$previous_t + ($edge - $previous_v) * ($t - $previous_t)
                    / double($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {$entry eq {}} {
        error "measure: the waveform is outside the band at $stop"
    }
    return $entry
}

# Wake time of one wake: the later of ready rising and OUT's last entry
# into +-band of its value one window after enable rises.
proc ::salta::measure::wake_time {times out ready enable_time threshold {band 1e-3} {window 1e-3}} {
    set stop [expr {$enable_time + $window}]
    set final [value_at $times $out $stop]
    set ready_time [first_crossing $times $ready $threshold rise $enable_time]
    if {$ready_time > $stop} {
        error "measure: ready rose only after the window"
    }
    set settled [last_entry $times $out $final $band $enable_time $stop]
    return [expr {max($ready_time, $settled) - $enable_time}]
}

# Release step: OUT one window after enable less OUT just before release.
proc ::salta::measure::release_step {times out release_time enable_time {window 1e-3} {before 0.5e-6}} {
    set held [value_at $times $out [expr {$release_time - $before}]]
    set final [value_at $times $out [expr {$enable_time + $window}]]
    return [expr {$final - $held}]
}

# Amplitude of the component at freq over [start, stop]. The fit takes an
# offset and a linear drift out with the sine, because OUT still creeps
# after a wake.
proc ::salta::measure::sine_amplitude {times values freq start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    check_lengths $times $values
    set pi [expr {acos(-1)}]
    set middle [expr {0.5 * ($start + $stop)}]

    # gather the normal equations of v = a + b t + c cos + d sin
    for {set i 0} {$i < 4} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < 4} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    set count 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        incr count
        set phase [expr {2 * $pi * $freq * $t}]
        set basis [list 1.0 [expr {$t - $middle}] [expr {cos($phase)}] [expr {sin($phase)}]]
        for {set i 0} {$i < 4} {incr i} {
            set right($i) [expr {$right($i) + [lindex $basis $i] * $v}]
            for {set j 0} {$j < 4} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    if {$count < 8} {
        error "measure: only $count samples between $start and $stop"
    }

    # solve the normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < 4} {incr i} {
        dict set vector $i $right($i)
        for {set j 0} {$j < 4} {incr j} {
            dict set matrix $i,$j $normal($i,$j)
        }
    }
    if {[catch {solve 4 $matrix $vector} x]} {
        error "measure: the samples cannot fix a sine at $freq Hz"
    }
    return [expr {hypot([lindex $x 2], [lindex $x 3])}]
}

# Complex helpers on {re im} pairs
proc ::salta::measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::salta::measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0} {
        error "measure: division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Loop gain from Tian's two injections: run 1 drives the series voltage
# probe, run 2 the shunt current probe. Each argument is a list of
# {re im} pairs: the node voltage at the driving side and the probe current.
proc ::salta::measure::tian_loop_gain {v1 i1 v2 i2} {
    set count [llength $v1]
    if {$count == 0 || [llength $i1] != $count || [llength $v2] != $count || [llength $i2] != $count} {
        error "measure: the probe runs hold [llength $v1], [llength $i1], [llength $v2] and [llength $i2] points"
    }
    set gains {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        # T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))
        lassign [cmul $b $c] p0 p1
        lassign [cmul $a $d] q0 q1
        set sum [list [expr {2 * ($p0 - $q0) + [lindex $a 0] + [lindex $d 0]}] \
                      [expr {2 * ($p1 - $q1) + [lindex $a 1] + [lindex $d 1]}]]
        lassign [cdiv {1.0 0.0} $sum] r0 r1
        lassign [cdiv {-1.0 0.0} [list [expr {1 - $r0}] [expr {-$r1}]]] t0 t1
        lappend gains [list $t0 $t1]
    }
    return $gains
}

# Crossover frequency and phase margin of a loop gain where it falls through
# one for the last time, with the phase unwrapped from the lowest frequency.
# The gain must start above one and end below it. An earlier crossing is
# passed over, because the loop gain rises above one again after it.
proc ::salta::measure::phase_margin {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "measure: [llength $gains] loop gains on [llength $freqs] frequencies"
    }
    set pi [expr {acos(-1)}]
    set previous {}
    set offset 0.0
    set found {}
    foreach f $freqs g $gains {
        if {[llength $g] != 2} {
            error "measure: the loop gain at $f Hz is '$g', not a pair {re im}"
        }
        lassign $g re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi + $offset}]
        if {$previous ne {}} {
            lassign $previous pf pm pp
            while {$phase - $pp > 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$phase - $pp < -180} {
                set phase [expr {$phase + 360}]
                set offset [expr {$offset + 360}]
            }
            if {$pm >= 1 && $magnitude < 1} {
                set share [expr {log($pm) / (log($pm) - log($magnitude))}]
                set crossover [expr {exp(log($pf) + $share * (log($f) - log($pf)))}]
                set crossing_phase [expr {$pp + $share * ($phase - $pp)}]
                set found [list $crossover [expr {180 + $crossing_phase}]]
            }
        } elseif {$magnitude < 1} {
            error "measure: the loop gain is below one at $f Hz"
        }
        set previous [list $f $magnitude $phase]
    }
    if {$found eq {}} {
        error "measure: the loop gain never falls through one"
    }
    if {$magnitude >= 1} {
        error "measure: the loop gain is above one again at $f Hz, so it never falls through one for good"
    }
    return $found
}

# Wake time and release step of each wake of the wake bench, as the lines
# that its post prints. Every wake is timed from its own enable edge, and
# its release is the falling edge of the amplifier reset.
proc ::salta::measure::wake_figures {table vdd} {
    set threshold [expr {0.5 * $vdd}]
    set times [column $table time]
    set out [column $table v(out)]
    set ready [column $table v(ready)]
    set enable [column $table v(enable)]
    set reset [column $table v(x1.rst)]

    # find each wake by its enable edge
    set wakes [crossings $times $enable $threshold rise]
    if {[llength $wakes] == 0} {
        error "wake: enable never rises"
    }
    set downs [crossings $times $enable $threshold fall]

    # measure each wake within its 1 ms window
    set lines {}
    set number 0
    foreach edge $wakes {
        incr number
        set stop [expr {$edge + 1e-3}]
        foreach down $downs {
            if {$down > $edge && $down < $stop} {
                error "wake: enable falls [expr {($down - $edge) * 1e6}] us into wake $number, inside its window"
            }
        }
        set release [first_crossing $times $reset $threshold fall $edge]
        if {$release > $stop} {
            error "wake: the reset of wake $number is released only after its window"
        }
        set wake [wake_time $times $out $ready $edge $threshold]
        set step [release_step $times $out $release $edge]
        lappend lines [format "wake %d: enable %.3f us, release %.3f us, wake %.2f us, step %+.3f mV" \
            $number [expr {$edge * 1e6}] [expr {$release * 1e6}] [expr {$wake * 1e6}] [expr {$step * 1e3}]]
        lappend lines [format "wake_us = %.4f" [expr {$wake * 1e6}]]
        lappend lines [format "release_mv = %.4f" [expr {abs($step) * 1e3}]]
    }
    return $lines
}

# Bias start-up of the startup bench, as the lines that its post prints.
# The unit copies start at the enable edge and the ramp copies as the supply
# passes 1 % of its final value. Each is timed to its last entry into 1 % of
# its final current.
proc ::salta::measure::startup_figures {table vdd} {
    set times [column $table time]
    set stop [lindex $times end]
    set enable_edge [first_crossing $times [column $table v(enable)] [expr {0.5 * $vdd}] rise]
    set ramp_edge [first_crossing $times [column $table v(vddr)] [expr {0.01 * $vdd}] rise]

    # time every case from its own edge
    set lines {}
    foreach group {enable ramp} edge [list $enable_edge $ramp_edge] names {{unit_p unit_n} {ramp_p ramp_n}} {
        set worst($group) {}
        foreach name $names {
            set current [column $table $name]
            set final [lindex $current end]
            if {abs($final) < 0.1e-6} {
                error "startup: $name settles at [expr {$final * 1e6}] uA, so the bias did not start"
            }
            set band [expr {0.01 * abs($final)}]
            if {abs([value_at $times $current $edge] - $final) <= $band} {
                error "startup: $name is within 1 % of its final current at its edge, so the edge did not start it"
            }
            set start [expr {[last_entry $times $current $final $band $edge $stop] - $edge}]
            lappend lines [format "%s: final %.4f uA, within 1 %% at %.4f us" $name \
                [expr {abs($final) * 1e6}] [expr {$start * 1e6}]]
            if {$worst($group) eq {} || $start > $worst($group)} {
                set worst($group) $start
            }
        }
    }

    # print each edge's worst and the worse of the two
    lappend lines [format "start_enable_us = %.4f" [expr {$worst(enable) * 1e6}]]
    lappend lines [format "start_ramp_us = %.4f" [expr {$worst(ramp) * 1e6}]]
    lappend lines [format "start_us = %.4f" [expr {max($worst(enable), $worst(ramp)) * 1e6}]]
    return $lines
}

# Crossover and phase margin of the loop bench, as the lines that its post
# prints, from the two probe runs of Tian's method.
proc ::salta::measure::loop_figures {table} {
    set freqs [column $table frequency]

    # pair the real and imaginary columns
    foreach name {v1 i1 v2 i2} prefix {ac1.vx1 ac1.ix1 vx2 ix2} {
        set $name {}
        foreach re [column $table ${prefix}r] im [column $table ${prefix}i] {
            lappend $name [list $re $im]
        }
    }

    # find the margin at the last unity crossing
    set gains [tian_loop_gain $v1 $i1 $v2 $i2]
    lassign [lindex $gains 0] re im
    set lines [list [format "loop gain at %.0f Hz: %.1f dB" [lindex $freqs 0] \
        [expr {20 * log10(hypot($re, $im))}]]]
    lassign [phase_margin $freqs $gains] crossover margin
    lappend lines [format "crossover_khz = %.3f" [expr {$crossover / 1e3}]]
    lappend lines [format "pm_deg = %.3f" $margin]
    return $lines
}

# Midband gain of the channel bench at 40 Hz, as the lines that its post
# prints, from a fit over the last two periods of the record.
proc ::salta::measure::gain_figures {table vdd} {
    set times [column $table time]
    set out [column $table v(out)]

    # check that the channel woke
    first_crossing $times [column $table v(ready)] [expr {0.5 * $vdd}] rise

    # fit input and output over the last two periods
    set input {}
    foreach p [column $table v(bodyp)] n [column $table v(bodyn)] {
        lappend input [expr {$p - $n}]
    }
    set stop [lindex $times end]
    set start [expr {$stop - 2 / 40.0}]
    set amplitude_in [sine_amplitude $times $input 40 $start $stop]
    set amplitude_out [sine_amplitude $times $out 40 $start $stop]
    if {$amplitude_in <= 0 || $amplitude_out <= 0} {
        error "gain: no 40 Hz signal at the input or the output"
    }
    return [list \
        [format "input %.4f mV, output %.4f mV" [expr {$amplitude_in * 1e3}] [expr {$amplitude_out * 1e3}]] \
        [format "gain_db = %.4f" [expr {20 * log10($amplitude_out / $amplitude_in)}]]]
}

# Supply rejection of the supply ripple bench, as the lines that its post
# prints, from fits over the last two periods of the record. OUT carries the
# ripple alone. The gain copy adds a differential input at the same frequency,
# and its OUT less OUT gives the gain that refers the ripple to the input.
proc ::salta::measure::psrr_figures {table vdd {freq 50}} {
    return [rejection_figures $table $vdd v(vdd) psrr_tran_db supply_gain_db $freq]
}

# Rejection of a 50 Hz disturbance on SOURCE (a column of the table), referred
# to the input with the gain of the channel's copy, which carries a 50 Hz
# differential signal of its own. The record is a bench of the psrr_tran kind.
proc ::salta::measure::rejection_figures {table vdd source name source_name {freq 50}} {
    set times [column $table time]

    # check that the channel woke
    first_crossing $times [column $table v(ready)] [expr {0.5 * $vdd}] rise

    # fit the last two periods
    set stop [lindex $times end]
    set start [expr {$stop - 2.0 / $freq}]
    if {$start < [lindex $times 0]} {
        error "rejection: the record is shorter than two periods at $freq Hz"
    }
    set input {}
    foreach p [column $table v(bodyp_gain)] n [column $table v(bodyn_gain)] {
        lappend input [expr {$p - $n}]
    }
    set out [column $table v(out)]
    set difference {}
    foreach a [column $table v(out_gain)] b $out {
        lappend difference [expr {$a - $b}]
    }
    set ripple [sine_amplitude $times [column $table $source] $freq $start $stop]
    set ripple_out [sine_amplitude $times $out $freq $start $stop]
    set amplitude_in [sine_amplitude $times $input $freq $start $stop]
    set amplitude_gain [sine_amplitude $times $difference $freq $start $stop]

    # Refuse a record without disturbance or signal. A channel with none at
    # all at OUT is a broken deck, not an infinite rejection.
    if {$ripple < 1e-4} {
        error [format "rejection: %s carries %.3g V at %g Hz, so there is no ripple" $source $ripple $freq]
    }
    if {$ripple_out < 1e-9} {
        error [format "rejection: OUT carries %.3g V at %g Hz, so the disturbance does not reach it" $ripple_out $freq]
    }
    if {$amplitude_in < 1e-6 || $amplitude_gain < 1e-6} {
        error "rejection: no $freq Hz signal at the input or the output of the gain copy"
    }

    # refer the disturbance at OUT to the input
    set gain [expr {$amplitude_gain / $amplitude_in}]
    set referred [expr {$ripple_out / $gain}]
    return [list \
        [format "%s %.4f mV, OUT %.4f uV, gain %.3f, input-referred %.4f uV" \
            $source [expr {$ripple * 1e3}] [expr {$ripple_out * 1e6}] $gain [expr {$referred * 1e6}]] \
        [format "%s = %.4f" $source_name [expr {20 * log10($ripple_out / $ripple)}]] \
        [format "differential_gain_db = %.4f" [expr {20 * log10($gain)}]] \
        [format "%s = %.4f" $name [expr {20 * log10($ripple / $referred)}]]]
}

# Response to a step at step_time, up to stop: the level just before it
# (mean of before), the level at stop, the step's gain against the input
# step, the 10 to 90 % rise time and the overshoot past the final level
# in percent of the step.
proc ::salta::measure::step_response {times values step_time stop input_step {before 20e-6}} {
    check_lengths $times $values
    if {$input_step == 0} {
        error "measure: an input step of zero"
    }
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $step_time - $before && $t < $step_time} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "measure: no samples before the step at $step_time s"
    }
    set initial [expr {$sum / $count}]
    set final [value_at $times $values $stop]
    set change [expr {$final - $initial}]
    if {$change == 0 || ($change > 0) != ($input_step > 0)} {
        error "measure: the output moved [expr {$change * 1e3}] mV for an input step of [expr {$input_step * 1e3}] mV"
    }
    set direction [expr {$change > 0 ? "rise" : "fall"}]
    set t10 [first_crossing $times $values [expr {$initial + 0.1 * $change}] $direction $step_time]
    set t90 [first_crossing $times $values [expr {$initial + 0.9 * $change}] $direction $step_time]
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $step_time && $t <= $stop} {
            set past [expr {($v - $final) / $change}]
            if {$past > $peak} {
                set peak $past
            }
        }
    }
    return [dict create initial $initial final $final gain [expr {$change / $input_step}] \
        rise [expr {$t90 - $t10}] overshoot_pct [expr {100 * $peak}]]
}

# Gain and equivalent upper corner of each differential step after a wake.
# Steps is a list of {name time stop} and the input is v(bodyp) - v(bodyn).
proc ::salta::measure::step_figures {table vdd steps} {
    set times [column $table time]
    set out [column $table v(out)]
    first_crossing $times [column $table v(ready)] [expr {0.5 * $vdd}] rise
    set input {}
    foreach p [column $table v(bodyp)] n [column $table v(bodyn)] {
        lappend input [expr {$p - $n}]
    }
    set lines {}
    foreach {name time stop} $steps {
        set step [expr {[value_at $times $input $stop] - [value_at $times $input [expr {$time - 1e-6}]]}]
        set response [step_response $times $out $time $stop $step]
        set gain [dict get $response gain]
        if {$gain <= 0} {
            error "step: the $name step has a gain of $gain"
        }
        lappend lines [format "step %s: %+.3f mV in, %+.2f mV out, rise %.2f us, overshoot %.2f %%" \
            $name [expr {$step * 1e3}] [expr {($gain * $step) * 1e3}] \
            [expr {[dict get $response rise] * 1e6}] [dict get $response overshoot_pct]]
        lappend lines [format "gain_%s_db = %.4f" $name [expr {20 * log10($gain)}]]
        lappend lines [format "f_high_%s_hz = %.1f" $name [expr {log(9) / (2 * acos(-1) * [dict get $response rise])}]]
    }
    return $lines
}

# Overshoot of a follower's rising and falling steps on in, in percent
proc ::salta::measure::follower_figures {table steps} {
    set times [column $table time]
    set out [column $table v(out)]
    set input [column $table v(in)]
    set lines {}
    foreach {name time stop} $steps {
        set step [expr {[value_at $times $input $stop] - [value_at $times $input [expr {$time - 1e-9}]]}]
        set response [step_response $times $out $time $stop $step 0.5e-6]
        lappend lines [format "step %s: %+.1f mV, gain %.4f, rise %.3f us, overshoot %.2f %%" \
            $name [expr {$step * 1e3}] [dict get $response gain] \
            [expr {[dict get $response rise] * 1e6}] [dict get $response overshoot_pct]]
        lappend lines [format "overshoot_%s_pct = %.3f" $name [dict get $response overshoot_pct]]
    }
    return $lines
}
