# Channel model fit tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts model_fit.tcl]
namespace import ::salta::model::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# build a first-order band-pass curve in dB, gain 100 from low to high Hz
proc band_curve {low high} {
    set freqs {}
    set gains {}
    for {set decade -4.0} {$decade <= 5.0} {set decade [expr {$decade + 0.05}]} {
        set f [expr {10 ** $decade}]
        set highpass [expr {($f / $low) / sqrt(1 + ($f / $low) ** 2)}]
        set lowpass [expr {1 / sqrt(1 + ($f / $high) ** 2)}]
        lappend freqs $f
        lappend gains [expr {20 * log10(100 * $highpass * $lowpass)}]
    }
    return [list $freqs $gains]
}

# build a two-pole open-loop curve, gain in dB and phase in degrees
proc two_pole_curve {a0 p1 p2} {
    set freqs {}
    set gains {}
    set phases {}
    for {set decade -2.0} {$decade <= 8.0} {set decade [expr {$decade + 0.02}]} {
        set f [expr {10 ** $decade}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        lappend freqs $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases [expr {-180 / acos(-1) * (atan($f / $p1) + atan($f / $p2))}]
    }
    return [list $freqs $gains $phases]
}

# build a wake trace with a 4 mV differential step up at 100 us and down at
# 500 us, which OUT follows at a gain of 100 with its own time constant each way
proc step_trace {rise_tau fall_tau {gain 100}} {
    set table [dict create time {} v(out) {} v(bodyp) {} v(bodyn) {}]
    set up 100.25e-6
    set down 500.25e-6
    for {set n 0} {$n <= 1800} {incr n} {
        set t [expr {$n * 0.5e-6}]
        set input [expr {$t > 100e-6 && $t <= 500e-6 ? 4e-3 : 0.0}]
        set out 0.24
        if {$t > $up} {
            set out [expr {0.24 + $gain * 4e-3 * (1 - exp(-($t - $up) / $rise_tau))}]
        }
        if {$t > $down} {
            set top [expr {0.24 + $gain * 4e-3 * (1 - exp(-($down - $up) / $rise_tau))}]
            set out [expr {0.24 + ($top - 0.24) * exp(-($t - $down) / $fall_tau)}]
        }
        dict lappend table time $t
        dict lappend table v(out) $out
        dict lappend table v(bodyp) [expr {0.5 * $input}]
        dict lappend table v(bodyn) [expr {-0.5 * $input}]
    }
    return $table
}

test log-figures-known {figures are read from name = number lines} -body {
    log_figures "model: ngspice fit_amp.sp\nref_level = 0.2397\n  vn_uvrms = 3.5e0\nnoise\n"
} -result {ref_level 0.2397 vn_uvrms 3.5e0}

test log-figures-twice {a figure printed twice is an error} -body {
    log_figures "gain = 1\ngain = 2"
} -returnCodes error -match glob -result {*printed twice*}

test log-figures-garbled {a figure without a number is an error} -body {
    log_figures "gain = 40dB"
} -returnCodes error -match glob -result {*not a number*}

test figure-missing {a figure that the block run did not print is an error} -body {
    figure {gain 1} f_low
} -returnCodes error -match glob -result {*printed no f_low*}

test passband-known {corners of a 1 Hz to 1 kHz band-pass land within 1 %} -body {
    lassign [band_curve 1.0 1000.0] freqs gains
    set band [passband $freqs $gains]
    list [format %.1f [dict get $band gain_db]] \
        [expr {abs([dict get $band f_low] - 1.0) < 0.01}] \
        [expr {abs([dict get $band f_high] - 1000.0) < 10}]
} -result {40.0 1 1}

test passband-factor-two {a lower corner twice as high is seen as such} -body {
    lassign [band_curve 2.0 1000.0] freqs gains
    format %.1f [dict get [passband $freqs $gains] f_low]
} -result 2.0

test passband-last-fall {the upper corner is the last fall below -3 dB, past a dip in the band} -body {
    set table [::salta::measure::read_table [file join $cases model_passband_ripple.txt]]
    set band [passband [dict get $table frequency] [dict get $table gain]]
    list [format %.1f [dict get $band f_low]] [format %.0f [dict get $band f_high]]
} -result {1.0 5000}

test passband-no-high {a curve that never falls above the band is an error} -body {
    passband {1 10 40 100 1000} {0 37 40 40 40}
} -returnCodes error -match glob -result {*never falls*}

test two-poles-known {the fit returns the poles of a two-pole curve} -body {
    lassign [two_pole_curve 2e5 3.0 2.4e6] freqs gains phases
    set fit [two_poles $freqs $gains $phases]
    list [expr {abs([dict get $fit p1] / 3.0 - 1) < 0.01}] \
        [expr {abs([dict get $fit p2] / 2.4e6 - 1) < 0.02}] \
        [expr {abs([dict get $fit a0] / 2e5 - 1) < 0.001}]
} -result {1 1 1}

test two-poles-second-pole-half {a second pole at half the frequency is found there} -body {
    lassign [two_pole_curve 2e5 3.0 1.2e6] freqs gains phases
    expr {abs([dict get [two_poles $freqs $gains $phases] p2] / 1.2e6 - 1) < 0.02}
} -result 1

test two-poles-no-lag {a curve with too little phase lag fits no second pole} -body {
    lassign [two_pole_curve 2e5 3.0 2.4e6] freqs gains phases
    set flat {}
    foreach phase $phases {
        lappend flat [expr {$phase / 4}]
    }
    two_poles $freqs $gains $flat
} -returnCodes error -match glob -result {*fits no second pole*}

test noise-fit-known {white and flicker levels come back from an exact density} -body {
    set freqs {}
    set densities {}
    foreach f {0.5 1 2 5 10 20 50 100 200 500 1000} {
        lappend freqs $f
        lappend densities [expr {1.5e-15 + 1.4e-12 / $f}]
    }
    set fit [noise_fit $freqs $densities]
    list [format %.3g [dict get $fit white]] [format %.3g [dict get $fit flicker]]
} -result {1.5e-15 1.4e-12}

test noise-fit-zero {a zero density is an error} -body {
    noise_fit {1 10 100} {1e-15 0 1e-15}
} -returnCodes error -match glob -result {*noise density of 0*}

test rise-tau-known {a 2 us exponential gives 2 us} -body {
    set times {}
    set values {}
    for {set t 0.0} {$t <= 40e-6} {set t [expr {$t + 10e-9}]} {
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.0 : 1 - exp(-($t - 1e-6) / 2e-6)}]
    }
    format %.2f [expr {[rise_tau $times $values 1e-6] * 1e6}]
} -result 2.00

test rise-tau-flat {a waveform that does not move is an error} -body {
    rise_tau {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 1 1 1 1 1 1 1} 1
} -returnCodes error -match glob -result {*does not move*}

# build a follower's 200 mV step down at 20 us: a 10 mV jump in 10 ns, then
# a ramp at rate down to 40 mV
proc slew_trace {rate} {
    set times {}
    set values {}
    for {set n 0} {$n <= 30000} {incr n} {
        set t [expr {$n * 1e-9}]
        if {$t <= 20e-6} {
            set v 0.24
        } elseif {$t <= 20.01e-6} {
            set v [expr {0.24 - 10e-3 * ($t - 20e-6) / 10e-9}]
        } else {
            set v [expr {max(0.04, 0.23 - $rate * ($t - 20.01e-6))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test transition-slope-ramp {a 0.2 V/us ramp behind a fast jump gives 0.2 V/us} -body {
    lassign [slew_trace 0.2e6] times values
    set slew [transition_slope $times $values 19e-6 30e-6]
    list [format %.3g [dict get $slew slope]] [format %.3f [dict get $slew change]]
} -result {2e+05 -0.200}

test transition-slope-half {a ramp at half the rate is seen as such} -body {
    lassign [slew_trace 0.1e6] times values
    format %.3g [dict get [transition_slope $times $values 19e-6 30e-6] slope]
} -result 1e+05

test transition-slope-exponential {a rise with tau 1 us gives 0.4 / (tau ln(7/3))} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 10000} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.0 : 0.1 * (1 - exp(-($t - 1e-6) / 1e-6))}]
    }
    set expected [expr {0.04 / (1e-6 * log(7.0 / 3))}]
    expr {abs([dict get [transition_slope $times $values 0 10e-6] slope] / $expected - 1) < 0.01}
} -result 1

test transition-slope-flat {a waveform that does not move is an error} -body {
    transition_slope {0 1 2 3} {0.2 0.2 0.2 0.2} 0 3
} -returnCodes error -match glob -result {*does not move*}

# build OUT across a release at 10 us: a kick reached in 2 ns that decays
# with tau, on top of a slow release step of 0.1 mV
proc kick_trace {kick tau} {
    set times {}
    set values {}
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 0.5e-9 + 9e-6}]
        set v 0.24
        if {$t > 10e-6} {
            set v [expr {$v - 0.1e-3 * (1 - exp(-($t - 10e-6) / 25e-6))}]
        }
        if {$t > 10e-6 && $t <= 10.002e-6} {
            set v [expr {$v + $kick * ($t - 10e-6) / 2e-9}]
        } elseif {$t > 10.002e-6} {
            set v [expr {$v + $kick * exp(-($t - 10.002e-6) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test release-kick-down {a 1 mV kick down with tau 10 ns} -body {
    lassign [kick_trace -1e-3 10e-9] times values
    set kick [release_kick $times $values 10e-6]
    list [format %.2f [expr {1e3 * [dict get $kick kick]}]] [format %.0f [expr {1e9 * [dict get $kick tau]}]]
} -result {-1.00 10}

test release-kick-up {a 0.5 mV kick up with tau 20 ns} -body {
    lassign [kick_trace 0.5e-3 20e-9] times values
    set kick [release_kick $times $values 10e-6]
    list [format %.2f [expr {1e3 * [dict get $kick kick]}]] [format %.0f [expr {1e9 * [dict get $kick tau]}]]
} -result {0.50 20}

test release-kick-still {OUT that does not move after the release is an error} -body {
    release_kick {9e-6 10e-6 10.2e-6 10.5e-6 11e-6} {0.24 0.24 0.24 0.24 0.24} 10e-6
} -returnCodes error -match glob -result {*does not move*}

test release-kick-short {a run that ends inside the span is an error} -body {
    lassign [kick_trace -1e-3 10e-9] times values
    release_kick $times $values 10.5e-6 1e-6
} -returnCodes error -match glob -result {*ends less than*}

# build X across a 10 mV step on its lead at 3 us, relaxing to VCM with tau
proc switch_trace {peak tau} {
    set table [dict create time {} lead {} x {} vcm {}]
    for {set n 0} {$n <= 20000} {incr n} {
        set t [expr {$n * 1e-9}]
        dict lappend table time $t
        dict lappend table lead [expr {$t < 3e-6 ? 0.0 : 10e-3}]
        dict lappend table x [expr {0.24 + ($t < 3e-6 ? 0.0 : $peak * exp(-($t - 3e-6) / $tau))}]
        dict lappend table vcm 0.24
    }
    return $table
}

test switch-integral-known {0.87 mV decaying with 0.44 us per 10 mV gives 38 ns} -body {
    set table [switch_trace 0.87e-3 0.44e-6]
    format %.3g [switch_integral [dict get $table time] [dict get $table lead] \
        [dict get $table x] [dict get $table vcm] 2e-6]
} -result 3.83e-08

test switch-integral-against {X moving against its lead's step is an error} -body {
    set table [switch_trace -0.87e-3 0.44e-6]
    switch_integral [dict get $table time] [dict get $table lead] [dict get $table x] [dict get $table vcm] 2e-6
} -returnCodes error -match glob -result {*against the step*}

test switch-integral-no-step {a lead that does not step is an error} -body {
    set table [switch_trace 0.87e-3 0.44e-6]
    switch_integral [dict get $table time] [dict get $table vcm] [dict get $table x] [dict get $table vcm] 2e-6
} -returnCodes error -match glob -result {*does not step*}

test output-range-known {a gain of 10 clipped at 0.01 and 1.19 V} -body {
    set inputs {}
    set outputs {}
    for {set x -0.05} {$x <= 0.1} {set x [expr {$x + 0.001}]} {
        lappend inputs $x
        lappend outputs [expr {min(1.19, max(0.01, 0.24 + 10 * $x))}]
    }
    set range [output_range $inputs $outputs]
    list [format %.2f [dict get $range low]] [format %.2f [dict get $range high]] \
        [format %.1f [dict get $range gain]]
} -result {0.01 1.19 10.0}

test output-range-unclipped {a sweep that never reaches a limit is an error} -body {
    output_range {0 1 2 3} {0 10 20 30}
} -returnCodes error -match glob -result {*does not reach*}

test error-pct-both-orders {the error is the same whichever side the model lies} -body {
    list [error_pct 11 10] [error_pct 9 10]
} -result {10.0 10.0}

test error-pct-zero {a zero transistor figure is an error} -body {
    error_pct 1 0
} -returnCodes error -match glob -result {*zero*}

# block figures of a channel with Cin 20 pF, GBW 0.7 MHz and a 2 kohm switch
proc known_blocks {} {
    return [dict create gain_db 40 a0 1e5 p1 7 p2 2e6 f_high 6000 f_low 0.0035 \
        slew 0.5e6 slew_step 0.4 out_low 0.005 out_high 1.19 noise_white 1e-15 \
        noise_flicker 1e-12 ref_level 0.24 tau_ref 1e-7 tau_bias 2e-6 release_step 1e-4 \
        kick_step -1e-3 tau_kick 1e-8 switch_integral 4e-8 idd_on 5e-5 idd_off 1e-7]
}

test parameters-known {Cin gives the gain and the X capacitance the upper corner} -body {
    set blocks [known_blocks]
    set parameters [parameters $blocks 1.2]
    list [format %.3g [dict get $parameters cin]] [format %.3g [dict get $parameters c_x]] \
        [format %.3g [dict get $parameters ref_ratio]] [format %.3g [dict get $parameters r_switch]]
} -result {2e-11 3.13e-12 0.2 2e+03}

test parameters-v-pair {the pair's voltage is the slew over 2 pi GBW} -body {
    set blocks [known_blocks]
    format %.3g [dict get [parameters $blocks 1.2] v_pair]
} -result 0.114

test parameters-linear-slew {a slew step that leaves the pair linear is an error} -body {
    set blocks [known_blocks]
    dict set blocks slew_step 0.3
    parameters $blocks 1.2
} -returnCodes error -match glob -result {*has not saturated*}

test parameters-corner-too-high {an upper corner above GBW times Cf/(Cin+Cf) is an error} -body {
    set blocks [dict create gain_db 40 a0 1e5 p1 7 f_high 8000]
    parameters $blocks 1.2
} -returnCodes error -match glob -result {*lies above*}

test settle-time-known {a follower with tau 0.5 us enters 1 mV after tau ln 240} -body {
    set table [dict create time {} v(out) {} v(enable) {}]
    for {set step 0} {$step <= 12000} {incr step} {
        set t [expr {$step * 0.1e-6}]
        dict lappend table time $t
        dict lappend table v(enable) [expr {$step < 50 ? 0.0 : 1.2}]
        dict lappend table v(out) [expr {$step < 50 ? 0.0 : 0.24 - 0.24 * exp(-($t - 5e-6) / 0.5e-6)}]
    }
    # enable crosses half the supply at 4.95 us, between its two samples
    set expected [expr {0.05 + 0.5 * log(240)}]
    expr {abs([settle_time $table 1.2] * 1e6 - $expected) < 0.01}
} -result 1

test settle-time-no-enable {a record without an enable edge is an error} -body {
    settle_time [dict create time {0 1 2} v(out) {0 0 0} v(enable) {0 0 0}] 1.2
} -returnCodes error -match glob -result {*no rising crossing*}

test release-level-known {OUT falling 0.1 mV across a release gives a negative step} -body {
    set table [::salta::measure::read_table [file join $cases model_release.txt]]
    set level [release_level [dict get $table time] [dict get $table v(out)] 10e-6]
    list [format %.4f [dict get $level held]] [format %.5f [dict get $level final]] \
        [format %+.3f [expr {1e3 * [dict get $level step]}]]
} -result {0.2400 0.23990 -0.100}

test release-level-outside {a release outside the run is an error} -body {
    set table [::salta::measure::read_table [file join $cases model_release.txt]]
    release_level [dict get $table time] [dict get $table v(out)] 200e-6
} -returnCodes error -match glob -result {*outside the run*}

test release-level-garbled {a garbled trace is an error} -body {
    ::salta::measure::read_table [file join $cases model_release_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test step-settle-known {each step settles to 1 % after its own tau ln 100} -body {
    set table [step_trace 20e-6 30e-6]
    list [format %.0f [expr {1e6 * [step_settle $table rise]}]] \
        [format %.0f [expr {1e6 * [step_settle $table fall]}]]
} -result {92 138}

test step-settle-swapped {the slower step is found whichever way it goes} -body {
    set table [step_trace 30e-6 20e-6]
    list [format %.0f [expr {1e6 * [step_settle $table rise]}]] \
        [format %.0f [expr {1e6 * [step_settle $table fall]}]]
} -result {138 92}

test step-settle-inverted {OUT moving against the input is an error} -body {
    step_settle [step_trace 20e-6 20e-6 -100] rise
} -returnCodes error -match glob -result {*moves -0.4000 V on an input step that rises*}

test step-settle-small {a step that OUT barely follows is an error} -body {
    step_settle [step_trace 20e-6 20e-6 5] rise
} -returnCodes error -match glob -result {*moves only*}

test step-settle-no-input {a trace without the input is an error} -body {
    set table [step_trace 20e-6 20e-6]
    dict unset table v(bodyn)
    step_settle $table rise
} -returnCodes error -match glob -result {*no column v(bodyn)*}

test step-settle-flat {an input that never steps is an error} -body {
    set table [step_trace 20e-6 20e-6]
    set flat [lrepeat [llength [dict get $table time]] 0.0]
    dict set table v(bodyp) $flat
    dict set table v(bodyn) $flat
    step_settle $table fall
} -returnCodes error -match glob -result {*never steps*}

test worst-error-both-orders {the larger error is picked in either order} -body {
    list [worst_error {wake 0.01 step_rise 2.5}] [worst_error {step_rise 2.5 wake 0.01}]
} -result {{step_rise 2.5} {step_rise 2.5}}

test worst-error-garbled {an error that is not a number is an error} -body {
    worst_error {wake 0.01 step_rise nan%}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
