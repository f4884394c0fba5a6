# SALTA channel model fit

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::salta::model {
    namespace export log_figures figure passband two_poles noise_fit rise_tau \
        transition_slope output_range release_level release_kick switch_integral \
        settle_time step_settle parameters model_card error_pct worst_error
}

# Collect the "name = number" lines of a log. A name printed twice, or a
# line that names a figure without a number, is an error.
proc ::salta::model::log_figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "model: $name is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            error "model: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return a figure of a block run, or fail if the run did not print it
proc ::salta::model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model: the block run printed no $name"
    }
    return [dict get $figures $name]
}

# Midband gain at 40 Hz and the -3 dB corners of a gain curve in dB
proc ::salta::model::passband {freqs gains} {
    ::salta::measure::check_lengths $freqs $gains
    set midband [::salta::measure::value_at $freqs $gains 40]
    set edge [expr {$midband - 3}]
    set low [::salta::measure::first_crossing $freqs $gains $edge rise]
    set highs [::salta::measure::crossings $freqs $gains $edge fall]
    if {[llength $highs] == 0} {
        error "model: the gain never falls 3 dB above the midband"
    }
    set high [lindex $highs end]
    if {$low >= 40 || $high <= 40} {
        error "model: the corners $low and $high Hz do not enclose 40 Hz"
    }
    return [dict create gain_db $midband f_low $low f_high $high]
}

# Two-pole fit of an open-loop curve: the DC gain, the first pole at the
# -3 dB point, and the second pole that gives the phase at unity gain.
proc ::salta::model::two_poles {freqs gains phases} {
    ::salta::measure::check_lengths $freqs $gains
    ::salta::measure::check_lengths $freqs $phases
    set a0_db [lindex $gains 0]
    if {$a0_db < 20} {
        error "model: an open-loop gain of $a0_db dB is no amplifier"
    }
    set p1 [::salta::measure::first_crossing $freqs $gains [expr {$a0_db - 3}] fall]
    set unity [::salta::measure::first_crossing $freqs $gains 0 fall]
    set phase [::salta::measure::value_at $freqs $phases $unity]
    set phase0 [lindex $phases 0]

    # phase lag at unity gain that the second pole must supply
    set lag [expr {($phase0 - $phase) * acos(-1) / 180}]
    set second [expr {$lag - atan($unity / $p1)}]
    if {$second <= 0 || $second >= acos(-1) / 2} {
        error "model: a lag of [expr {$lag * 180 / acos(-1)}] degrees at $unity Hz fits no second pole"
    }
    set p2 [expr {$unity / tan($second)}]
    return [dict create a0 [expr {10 ** ($a0_db / 20.0)}] p1 $p1 p2 $p2 \
        f_unity $unity margin_deg [expr {180 - ($phase0 - $phase)}]]
}

# Fit S(f) = white + flicker / f to a noise density in V^2/Hz, weighted so
# that each point counts by its relative error.
proc ::salta::model::noise_fit {freqs densities} {
    ::salta::measure::check_lengths $freqs $densities
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    foreach f $freqs s $densities {
        if {$f <= 0 || $s <= 0} {
            error "model: a noise density of $s at $f Hz"
        }
        set a [expr {1.0 / $s}]
        set b [expr {1.0 / ($f * $s)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) < 1e-12 * $saa * $sbb} {
        error "model: the noise points do not separate white from flicker"
    }
    set white [expr {($sa * $sbb - $sb * $sab) / $determinant}]
    set flicker [expr {($sb * $saa - $sa * $sab) / $determinant}]
    if {$white < 0 || $flicker < 0} {
        error "model: the noise fit gives white $white and flicker $flicker"
    }
    return [dict create white $white flicker $flicker]
}

# Time constant of a first-order rise after edge: the time to 63.2 % of the
# way from the level at edge to the mean of the last tenth of the run.
proc ::salta::model::rise_tau {times values edge} {
    ::salta::measure::check_lengths $times $values
    set start [::salta::measure::value_at $times $values $edge]
    set count [llength $times]
    set tail [lrange $values [expr {$count - $count / 10 - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    if {abs($final - $start) <= 0} {
        error "model: the waveform does not move after $edge s"
    }
    set level [expr {$start + 0.632 * ($final - $start)}]
    set direction [expr {$final > $start ? "rise" : "fall"}]
    set crossing [::salta::measure::first_crossing $times $values $level $direction $edge]
    return [expr {$crossing - $edge}]
}

# Slope of a large step between 30 % and 70 % of the way from the level at
# start to the level at stop. A fast feedforward jump at the edge and the
# slow tail near the end both lie outside that span.
proc ::salta::model::transition_slope {times values start stop {low 0.3} {high 0.7}} {
    ::salta::measure::check_lengths $times $values
    set first [::salta::measure::value_at $times $values $start]
    set last [::salta::measure::value_at $times $values $stop]
    set change [expr {$last - $first}]
    if {$change == 0} {
        error "model: the waveform does not move between $start and $stop s"
    }
    set direction [expr {$change > 0 ? "rise" : "fall"}]
    set early [::salta::measure::first_crossing $times $values [expr {$first + $low * $change}] $direction $start]
    set late [::salta::measure::first_crossing $times $values [expr {$first + $high * $change}] $direction $start]
    if {$late > $stop} {
        error "model: the waveform reaches [expr {100 * $high}] % of its change only after $stop s"
    }
    return [dict create slope [expr {($high - $low) * abs($change) / ($late - $early)}] change $change]
}

# Output range of a closed-loop sweep: the lowest and highest output at
# which the incremental gain is still within 10 % of its median
proc ::salta::model::output_range {inputs outputs} {
    ::salta::measure::check_lengths $inputs $outputs
    set slopes {}
    foreach x0 [lrange $inputs 0 end-1] x1 [lrange $inputs 1 end] \
            y0 [lrange $outputs 0 end-1] y1 [lrange $outputs 1 end] {
        if {$x1 == $x0} {
            error "model: the sweep repeats the input $x0"
        }
        lappend slopes [expr {($y1 - $y0) / ($x1 - $x0)}]
    }
    set sorted [lsort -real $slopes]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    if {$median <= 0} {
        error "model: the sweep has no gain"
    }
    set low {}
    set high {}
    foreach slope $slopes y0 [lrange $outputs 0 end-1] y1 [lrange $outputs 1 end] {
        if {$slope >= 0.9 * $median} {
            set level [expr {min($y0, $y1)}]
            set top [expr {max($y0, $y1)}]
            if {$low eq {} || $level < $low} {
                set low $level
            }
            if {$high eq {} || $top > $high} {
                set high $top
            }
        }
    }
    if {[lindex $slopes 0] >= 0.9 * $median || [lindex $slopes end] >= 0.9 * $median} {
        error "model: the sweep does not reach the output's limits"
    }
    return [dict create low $low high $high gain $median]
}

# Level of OUT just before release and at the end of the run
proc ::salta::model::release_level {times out release {before 0.5e-6}} {
    set held [::salta::measure::value_at $times $out [expr {$release - $before}]]
    set final [lindex $out end]
    return [dict create held $held final $final step [expr {$final - $held}]]
}

# Switch kick at a release: OUT's largest excursion from its held level
# within span after the release, and the time from that peak back to 1/e
proc ::salta::model::release_kick {times out release {span 0.5e-6} {before 0.5e-6}} {
    ::salta::measure::check_lengths $times $out
    set held [::salta::measure::value_at $times $out [expr {$release - $before}]]
    set stop [expr {$release + $span}]
    if {$stop > [lindex $times end]} {
        error "model: the run ends less than $span s after the release"
    }
    set kick 0.0
    set peak {}
    foreach t $times v $out {
        if {$t >= $release && $t <= $stop && abs($v - $held) > abs($kick)} {
            set kick [expr {$v - $held}]
            set peak $t
        }
    }
    if {$peak eq {}} {
        error "model: OUT does not move after the release at $release s"
    }
    set direction [expr {$kick > 0 ? "fall" : "rise"}]
    set back [::salta::measure::first_crossing $times $out [expr {$held + $kick / exp(1)}] $direction $peak]
    if {$back > $stop} {
        error "model: the kick at $release s does not decay within $span s"
    }
    return [dict create kick $kick tau [expr {$back - $peak}]]
}

# Integral of X less VCM after a step on the input in reset, per volt of
# step. The charge Cin times the step passes the switch, so this is the
# switch's resistance times Cin.
proc ::salta::model::switch_integral {times lead x vcm edge} {
    ::salta::measure::check_lengths $times $lead
    ::salta::measure::check_lengths $times $x
    ::salta::measure::check_lengths $times $vcm
    set step [expr {[lindex $lead end] - [::salta::measure::value_at $times $lead $edge]}]
    if {$step == 0} {
        error "model: the input lead does not step after $edge s"
    }
    set integral 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $x 0 end-1] x1 [lrange $x 1 end] \
            c0 [lrange $vcm 0 end-1] c1 [lrange $vcm 1 end] {
        if {$t0 < $edge} {
            continue
        }
        set integral [expr {$integral + 0.5 * ($x0 - $c0 + $x1 - $c1) * ($t1 - $t0)}]
    }
    if {$integral / $step <= 0} {
        error "model: X moves against the step on its lead"
    }
    return [expr {$integral / $step}]
}

# Follower settling of the first wake: from enable rising to OUT's last
# entry into +-band of its value one window later, with ready left out
proc ::salta::model::settle_time {table vdd {band 1e-3} {window 1e-3}} {
    set times [::salta::measure::column $table time]
    set out [::salta::measure::column $table v(out)]
    set enable [::salta::measure::column $table v(enable)]
    set edge [::salta::measure::first_crossing $times $enable [expr {0.5 * $vdd}] rise]
    set stop [expr {$edge + $window}]
    set final [::salta::measure::value_at $times $out $stop]
    return [expr {[::salta::measure::last_entry $times $out $final $band $edge $stop] - $edge}]
}

# Settling of a differential input step: from the step's edge to OUT's last
# entry into a band of share times OUT's change, where the change and the
# final level are taken window after the edge. The input is the difference
# of v(bodyp) and v(bodyn), and direction picks its rising or falling step.
proc ::salta::model::step_settle {table direction {share 0.01} {window 390e-6} {minimum 50e-3}} {
    set times [::salta::measure::column $table time]
    set out [::salta::measure::column $table v(out)]
    set input {}
    foreach p [::salta::measure::column $table v(bodyp)] n [::salta::measure::column $table v(bodyn)] {
        lappend input [expr {$p - $n}]
    }
    ::salta::measure::check_lengths $times $out
    ::salta::measure::check_lengths $times $input

    # find the one input step of this direction
    set low [tcl::mathfunc::min {*}$input]
    set high [tcl::mathfunc::max {*}$input]
    if {$high - $low <= 0} {
        error "model: the input never steps"
    }
    set edges [::salta::measure::crossings $times $input [expr {0.5 * ($low + $high)}] $direction]
    if {[llength $edges] != 1} {
        error "model: [llength $edges] input steps that $direction, not one"
    }
    set edge [lindex $edges 0]
    set stop [expr {$edge + $window}]

    # change of OUT, which must follow the input's sign
    set held [::salta::measure::value_at $times $out [expr {$edge - 1e-6}]]
    set final [::salta::measure::value_at $times $out $stop]
    set change [expr {$final - $held}]
    if {($change > 0) != ($direction eq "rise")} {
        error "model: OUT moves [format %+.4f $change] V on an input step that ${direction}s"
    }
    if {abs($change) < $minimum} {
        error "model: OUT moves only [format %.4f [expr {abs($change)}]] V on the input step"
    }
    set band [expr {$share * abs($change)}]
    return [expr {[::salta::measure::last_entry $times $out $final $band $edge $stop] - $edge}]
}

# Model parameters from the block figures. Cf is the drawn value, Cin then
# gives the gain, and the X-node capacitance gives the upper corner.
proc ::salta::model::parameters {blocks vdd {cf 200e-15}} {
    set gain [expr {10 ** ([dict get $blocks gain_db] / 20.0)}]
    set cin [expr {$gain * $cf}]
    set gbw [expr {[dict get $blocks a0] * [dict get $blocks p1]}]
    set cx [expr {$cf * $gbw / [dict get $blocks f_high] - $cin - $cf}]
    if {$cx < 0} {
        error "model: the upper corner [dict get $blocks f_high] Hz lies above GBW times Cf/(Cin+Cf)"
    }
    set slew [dict get $blocks slew]
    set v_pair [expr {$slew / (2 * acos(-1) * $gbw)}]
    if {$v_pair > [dict get $blocks slew_step] / 3.0} {
        error "model: the pair's $v_pair V is more than a third of the slew step, which then has not saturated it"
    }
    set parameters [dict create \
        cin $cin cf $cf c_x $cx f_low [dict get $blocks f_low] \
        a0 [dict get $blocks a0] p1 [dict get $blocks p1] p2 [dict get $blocks p2] \
        v_pair $v_pair \
        out_low [dict get $blocks out_low] out_high [dict get $blocks out_high] \
        noise_white [dict get $blocks noise_white] noise_flicker [dict get $blocks noise_flicker] \
        ref_ratio [expr {[dict get $blocks ref_level] / $vdd}] \
        tau_ref [dict get $blocks tau_ref] tau_bias [dict get $blocks tau_bias] \
        release_step [dict get $blocks release_step] r_switch [expr {[dict get $blocks switch_integral] / $cin}] \
        kick_step [dict get $blocks kick_step] tau_kick [dict get $blocks tau_kick] \
        idd_on [dict get $blocks idd_on] idd_off [dict get $blocks idd_off]]
    return $parameters
}

# Model card for ngspice, one parameter a line
proc ::salta::model::model_card {name parameters} {
    set lines [list ".model $name salta_channel_model"]
    foreach key [lsort [dict keys $parameters]] {
        lappend lines [format "+ %s=%.6g" $key [dict get $parameters $key]]
    }
    return [join $lines \n]
}

# Absolute error of a model figure against the transistors, in percent
proc ::salta::model::error_pct {model transistors} {
    if {$transistors == 0} {
        error "model: the transistor figure is zero"
    }
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

# Largest of a list of name and error pairs, returned as {name error}
proc ::salta::model::worst_error {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "model: no comparisons in '$pairs'"
    }
    set worst {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "model: the $name error is '$value', not a number"
        }
        if {$worst eq {} || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}
