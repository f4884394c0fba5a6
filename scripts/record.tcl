# SALTA long records on the channel model

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require math::fourier

namespace eval ::salta::record {
    namespace export least_squares harmonics thd worst noise_samples welch band_rms read_card \
        sine_edge check_swing track_input
}

# Solve the normal equations of a linear least-squares fit. Each row is the
# list of basis values at one point. Returns the coefficients.
proc ::salta::record::least_squares {rows values} {
    if {[llength $rows] != [llength $values] || [llength $rows] == 0} {
        error "record: [llength $rows] rows against [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "record: [llength $rows] points for $size coefficients"
    }

    # build the normal equations
    for {set i 0} {$i < $size} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "record: a row of [llength $row] basis values, not $size"
        }
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            set right($i) [expr {$right($i) + $a * $value}]
            for {set j $i} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $a * [lindex $row $j]}]
            }
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set matrix($i,$j) $matrix($j,$i)
        }
    }

    # solve them
    set system {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        dict set vector $i $right($i)
        for {set j 0} {$j < $size} {incr j} {
            dict set system $i,$j $matrix($i,$j)
        }
    }
    if {[catch {::salta::measure::solve $size $system $vector} result]} {
        error "record: the fit is singular"
    }
    return $result
}

# Amplitudes of the first count harmonics of freq over [start, stop]. The
# fit carries an offset, a slope and a curvature beside them, and with tau
# an exponential, because the input's offset decays through the lower
# corner during the record.
proc ::salta::record::harmonics {times values freq count start stop {tau {}}} {
    ::salta::measure::check_lengths $times $values
    if {$freq <= 0 || $count < 1 || $stop <= $start || ($tau ne {} && !($tau > 0))} {
        error "record: no harmonics of $freq Hz, $count of them, over $start to $stop s"
    }
    set middle [expr {0.5 * ($start + $stop)}]
    set span [expr {0.5 * ($stop - $start)}]
    set rows {}
    set points {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        set x [expr {($t - $middle) / $span}]
        set row [list 1.0 $x [expr {$x * $x}]]
        if {$tau ne {}} {
            lappend row [expr {exp(-($t - $start) / $tau)}]
        }
        for {set k 1} {$k <= $count} {incr k} {
            set phase [expr {2 * acos(-1) * $k * $freq * $t}]
            lappend row [expr {sin($phase)}] [expr {cos($phase)}]
        }
        lappend rows $row
        lappend points $v
    }
    set fit [least_squares $rows $points]
    set first [expr {$tau eq {} ? 3 : 4}]
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set s [lindex $fit [expr {$first + 2 * $k - 2}]]
        set c [lindex $fit [expr {$first + 2 * $k - 1}]]
        lappend amplitudes [expr {hypot($s, $c)}]
    }
    return $amplitudes
}

# Total harmonic distortion from the harmonic amplitudes, in percent
proc ::salta::record::thd {amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "record: THD needs the fundamental and at least one harmonic"
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "record: no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# Largest sine amplitude that keeps OUT inside its range, in input volts.
# The offset decays during the record, so each side is held against the
# offset where it comes closest: the upper limit against the larger of the
# offsets at the first and last sample, the lower limit against the smaller.
# Margin is kept free on both sides.
proc ::salta::record::sine_edge {upper lower first_offset last_offset margin} {
    set high [expr {max($first_offset, $last_offset)}]
    set low [expr {min($first_offset, $last_offset)}]
    set edge [expr {min($upper - $high, $lower + $low) - $margin}]
    if {$edge <= 0} {
        error "record: no sine fits between the offsets $first_offset and $last_offset V"
    }
    return $edge
}

# Fail when OUT comes within margin of either output limit over a window
proc ::salta::record::check_swing {times values start stop low high margin} {
    ::salta::measure::check_lengths $times $values
    set used 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        incr used
        if {$v < $low + $margin || $v > $high - $margin} {
            error "record: OUT reaches [format %.4f $v] V at [format %.4f $t] s, within [format %.3f $margin] V of its limits"
        }
    }
    if {$used == 0} {
        error "record: no samples between $start and $stop s"
    }
}

# OUT less the input's change since release times the gain, which leaves
# the channel's own settling and drift
proc ::salta::record::track_input {times out input release gain} {
    ::salta::measure::check_lengths $times $out
    ::salta::measure::check_lengths $times $input
    set held [::salta::measure::value_at $times $input $release]
    set result {}
    foreach v $out x $input {
        lappend result [expr {$v - $gain * ($x - $held)}]
    }
    return $result
}

# Largest value of a list of name value pairs, returned as {name value}
proc ::salta::record::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "record: no name and value pairs in '$pairs'"
    }
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "record: $name is '$value', not a number"
        }
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Seeded input-referred noise with density white + flicker / f (V^2/Hz),
# sampled at rate. The flicker part is a sum of first-order processes, two
# to a decade from f_min to rate / 4, each of variance flicker * ln(ratio).
proc ::salta::record::noise_samples {seed rate count white flicker f_min} {
    if {$rate <= 0 || $count < 1 || $white < 0 || $flicker < 0 || $f_min <= 0} {
        error "record: no noise at rate $rate, count $count, white $white, flicker $flicker"
    }
    expr {srand($seed)}
    set ratio [expr {sqrt(10.0)}]
    set corners {}
    for {set corner $f_min} {$corner <= $rate / 4.0} {set corner [expr {$corner * $ratio}]} {
        lappend corners $corner
    }
    set sigma [expr {sqrt($flicker * log($ratio))}]
    set poles {}
    set gains {}
    set states {}
    foreach corner $corners {
        set pole [expr {exp(-2 * acos(-1) * $corner / $rate)}]
        lappend poles $pole
        lappend gains [expr {$sigma * sqrt(1 - $pole * $pole)}]
        lappend states [expr {$sigma * [gaussian]}]
    }
    set white_sigma [expr {sqrt($white * $rate / 2.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$white_sigma * [gaussian]}]
        set next {}
        foreach pole $poles gain $gains state $states {
            set state [expr {$pole * $state + $gain * [gaussian]}]
            lappend next $state
            set value [expr {$value + $state}]
        }
        set states $next
        lappend samples $value
    }
    return $samples
}

# One standard normal draw, from Tcl's seeded generator
proc ::salta::record::gaussian {} {
    set u [expr {rand()}]
    while {$u <= 0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2 * log($u)) * cos(2 * acos(-1) * rand())}]
}

# One-sided power spectral density by Welch's method: Hann-windowed
# segments of length segment (a power of 2), half overlapped.
proc ::salta::record::welch {values rate segment} {
    if {$segment < 8 || ($segment & ($segment - 1)) != 0} {
        error "record: a segment of $segment samples is not a power of 2"
    }
    if {[llength $values] < $segment} {
        error "record: [llength $values] samples for a segment of $segment"
    }
    set window {}
    set power 0.0
    for {set i 0} {$i < $segment} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2 * acos(-1) * $i / $segment)}]
        lappend window $w
        set power [expr {$power + $w * $w}]
    }
    set half [expr {$segment / 2}]
    for {set k 0} {$k <= $half} {incr k} {
        set sum($k) 0.0
    }
    set segments 0
    for {set first 0} {$first + $segment <= [llength $values]} {incr first $half} {
        set piece [lrange $values $first [expr {$first + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece] / double($segment)}]
        set data {}
        foreach v $piece w $window {
            lappend data [expr {($v - $mean) * $w}]
        }
        set spectrum [::math::fourier::dft $data]
        for {set k 0} {$k <= $half} {incr k} {
            lassign [lindex $spectrum $k] re im
            set sum($k) [expr {$sum($k) + $re * $re + $im * $im}]
        }
        incr segments
    }
    set freqs {}
    set densities {}
    for {set k 1} {$k <= $half} {incr k} {
        set scale [expr {$k == $half ? 1.0 : 2.0}]
        lappend freqs [expr {double($k) * $rate / $segment}]
        lappend densities [expr {$scale * $sum($k) / ($segments * $rate * $power)}]
    }
    return [list $freqs $densities]
}

# RMS over [low, high] of a one-sided density, by the trapezoid rule
proc ::salta::record::band_rms {freqs densities low high} {
    ::salta::measure::check_lengths $freqs $densities
    set sum 0.0
    set used 0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        if {$f0 < $low || $f1 > $high} {
            continue
        }
        set sum [expr {$sum + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
        incr used
    }
    if {$used == 0} {
        error "record: no spectrum between $low and $high Hz"
    }
    return [expr {sqrt($sum)}]
}

# Read a model card that the model bench wrote. Returns its text and a dict
# of its parameters, vdd among them, and fails when one that the records
# need is missing.
proc ::salta::record::read_card {path} {
    if {![file isfile $path]} {
        error "no model card at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set values {}
    foreach {match name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $text] {
        if {![::salta::measure::finite $value]} {
            error "the card at $path sets $name to '$value'"
        }
        dict set values $name $value
    }
    foreach name {vdd cin cf f_low out_low out_high ref_ratio noise_white noise_flicker} {
        if {![dict exists $values $name]} {
            error "the card at $path has no $name"
        }
    }
    return [list $text $values]
}
