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

test max-slope-steep-first {the steeper of two ramps is found when it comes first} -body {
    format %.1f [max_slope {0 1 2 3 4} {0 2 2.5 3 3.5} 0 4]
} -result 2.0

test max-slope-steep-last {the steeper of two ramps is found when it comes last} -body {
    format %.1f [max_slope {0 1 2 3 4} {0 0.5 1 1.5 -0.5} 0 4]
} -result 2.0

test max-slope-empty {a window with no samples is an error} -body {
    max_slope {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*no samples*}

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

test parameters-known {Cin gives the gain and the X capacitance the upper corner} -body {
    set blocks [dict create gain_db 40 a0 1e5 p1 7 p2 2e6 f_high 6000 f_low 0.0035 slew 0.5e6 \
        out_low 0.005 out_high 1.19 noise_white 1e-15 noise_flicker 1e-12 ref_level 0.24 \
        tau_ref 1e-7 tau_bias 2e-6 release_step 1e-4 idd_on 5e-5 idd_off 1e-7]
    set parameters [parameters $blocks 1.2]
    list [format %.3g [dict get $parameters cin]] [format %.3g [dict get $parameters c_x]] \
        [format %.3g [dict get $parameters ref_ratio]]
} -result {2e-11 3.13e-12 0.2}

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

cleanupTests
