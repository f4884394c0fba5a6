# Long-record measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts record.tcl]
namespace import ::salta::record::*

# build a 10 Hz sine with harmonics on an offset with drift and curvature
proc distorted_sine {second third} {
    set times {}
    set values {}
    for {set n 0} {$n < 5000} {incr n} {
        set t [expr {$n * 1e-4}]
        set phase [expr {2 * acos(-1) * 10 * $t}]
        lappend times $t
        lappend values [expr {0.3 - 0.2 * $t + 0.05 * $t * $t + sin($phase)
            + $second * sin(2 * $phase + 0.3) + $third * cos(3 * $phase)}]
    }
    return [list $times $values]
}

test least-squares-line {a line through three points comes back exactly} -body {
    set fit [least_squares {{1 0} {1 1} {1 2}} {1 3 5}]
    list [format %.6f [lindex $fit 0]] [format %.6f [lindex $fit 1]]
} -result {1.000000 2.000000}

test least-squares-singular {two equal basis columns are an error} -body {
    least_squares {{1 1} {1 1} {2 2}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test least-squares-short {fewer points than coefficients is an error} -body {
    least_squares {{1 0 0}} {1}
} -returnCodes error -match glob -result {*points for*}

test harmonics-known {1 % second and 0.5 % third harmonic give 1.118 % THD} -body {
    lassign [distorted_sine 0.01 0.005] times values
    set amplitudes [harmonics $times $values 10 5 0 0.4999]
    list [format %.4f [lindex $amplitudes 0]] [format %.4f [lindex $amplitudes 1]] \
        [format %.3f [thd $amplitudes]]
} -result {1.0000 0.0100 1.118}

test harmonics-double {twice the distortion gives twice the THD} -body {
    lassign [distorted_sine 0.02 0.01] times values
    format %.3f [thd [harmonics $times $values 10 5 0 0.4999]]
} -result 2.236

test harmonics-decay {an offset decaying with tau 0.9 s is fitted out with tau given} -body {
    set times {}
    set values {}
    for {set n 0} {$n < 5000} {incr n} {
        set t [expr {0.3 + $n * 1e-4}]
        lappend times $t
        lappend values [expr {0.1 * exp(-($t - 0.3) / 0.9) + 0.01 * sin(2 * acos(-1) * 10 * $t)}]
    }
    format %.5f [thd [harmonics $times $values 10 5 0.3 0.7999 0.9]]
} -result 0.00000

test harmonics-bad-tau {a negative time constant is an error} -body {
    lassign [distorted_sine 0.01 0.005] times values
    harmonics $times $values 10 5 0 0.4 -1
} -returnCodes error -match glob -result {*no harmonics*}

test harmonics-no-window {a window without samples is an error} -body {
    lassign [distorted_sine 0.01 0.005] times values
    harmonics $times $values 10 5 2 3
} -returnCodes error -match glob -result {*rows against*}

test thd-no-harmonic {THD of a fundamental alone is an error} -body {
    thd {1.0}
} -returnCodes error -match glob -result {*at least one harmonic*}

test worst-first {the largest value is found when it comes first} -body {
    worst {a 3.5 b 1.0 c 2.0}
} -result {a 3.5}

test worst-last {the largest value is found when it comes last} -body {
    worst {a 1.0 b 2.0 c 3.5}
} -result {c 3.5}

test worst-garbled {a value that is not a number is an error} -body {
    worst {a 1.0 b two}
} -returnCodes error -match glob -result {*not a number*}

test noise-repeats {the same seed draws the same record} -body {
    expr {[noise_samples 3 1000 200 1e-15 1e-12 0.1] eq [noise_samples 3 1000 200 1e-15 1e-12 0.1]}
} -result 1

test noise-seed-differs {another seed draws another record} -body {
    expr {[noise_samples 3 1000 200 1e-15 1e-12 0.1] ne [noise_samples 4 1000 200 1e-15 1e-12 0.1]}
} -result 1

test noise-white-density {white noise of 1e-14 V^2/Hz reads back within 10 %} -body {
    set samples [noise_samples 11 1000 32768 1e-14 0 0.1]
    lassign [welch $samples 1000 1024] freqs densities
    set mean [expr {[tcl::mathop::+ {*}[lrange $densities 10 400]] / 391.0}]
    expr {abs($mean / 1e-14 - 1) < 0.1}
} -result 1

test noise-flicker-slope {flicker noise falls tenfold over a decade within 25 %} -body {
    set samples [noise_samples 5 1000 65536 0 1e-12 0.05]
    lassign [welch $samples 1000 4096] freqs densities
    # average the bins around 5 Hz and around 50 Hz
    set low 0.0
    set high 0.0
    foreach f $freqs s $densities {
        if {$f > 4 && $f < 6} {set low [expr {$low + $s * $f}]; incr lows}
        if {$f > 40 && $f < 60} {set high [expr {$high + $s * $f}]; incr highs}
    }
    expr {abs(($low / $lows) / ($high / $highs) - 1) < 0.25}
} -result 1

test noise-bad-rate {a zero rate is an error} -body {
    noise_samples 1 0 10 1e-15 1e-12 0.1
} -returnCodes error -match glob -result {*no noise*}

test welch-segment {a segment that is not a power of 2 is an error} -body {
    welch [lrepeat 2000 0.0] 1000 1000
} -returnCodes error -match glob -result {*power of 2*}

test welch-short {a record shorter than one segment is an error} -body {
    welch [lrepeat 100 0.0] 1000 1024
} -returnCodes error -match glob -result {*for a segment*}

test band-rms-flat {a flat 1e-14 V^2/Hz over 100 Hz is 1 uVrms} -body {
    format %.4f [expr {1e6 * [band_rms {0 50 100 150} {1e-14 1e-14 1e-14 1e-14} 0 100]}]
} -result 1.0000

test band-rms-empty {a band outside the spectrum is an error} -body {
    band_rms {0 50 100} {1 1 1} 500 600
} -returnCodes error -match glob -result {*no spectrum*}

test read-card-known {the typical card gives its supply and Cin} -body {
    lassign [read_card [file join [file dirname [file normalize [info script]]] cases record_card.inc]] text values
    list [dict get $values vdd] [dict get $values cin]
} -result {1.2 1.99929e-11}

test read-card-missing-parameter {a card without noise_white is an error} -body {
    read_card [file join [file dirname [file normalize [info script]]] cases record_card_short.inc]
} -returnCodes error -match glob -result {*has no noise_white*}

test read-card-missing {a missing card is an error} -body {
    read_card /nonexistent/model.inc
} -returnCodes error -match glob -result {no model card*}

test sine-edge-positive {a +1 mV offset decaying to 0.5 mV leaves 2.8 mV below and 8.5 mV above} -body {
    format %.4f [expr {1e3 * [sine_edge 9.5e-3 2.35e-3 1e-3 0.5e-3 0.05e-3]}]
} -result 2.8000

test sine-edge-order {the offsets give the same edge in either order} -body {
    list [format %.4f [expr {1e3 * [sine_edge 9.5e-3 2.35e-3 0.5e-3 1e-3 0.05e-3]}]] \
        [format %.4f [expr {1e3 * [sine_edge 9.5e-3 2.35e-3 1e-3 0.5e-3 0.05e-3]}]]
} -result {2.8000 2.8000}

test sine-edge-negative {a -1 mV offset is held against the lower limit at its full size} -body {
    format %.4f [expr {1e3 * [sine_edge 9.5e-3 2.35e-3 -1e-3 -0.5e-3 0.05e-3]}]
} -result 1.3000

test sine-edge-upper {a large offset is held against the upper limit} -body {
    format %.4f [expr {1e3 * [sine_edge 3e-3 2.35e-3 2e-3 1.9e-3 0.05e-3]}]
} -result 0.9500

test sine-edge-none {an offset beyond the range leaves no sine} -body {
    sine_edge 9.5e-3 2.35e-3 -3e-3 -2.5e-3 0.05e-3
} -returnCodes error -match glob -result {*no sine fits*}

test check-swing-inside {OUT inside its range passes} -body {
    check_swing {0.1 0.2 0.5 0.8 0.9} {0.24 0.3 0.1 0.5 1.2} 0.2 0.8 0.005 1.19 0.01
} -result {}

test check-swing-low {OUT at the lower limit is refused} -body {
    check_swing {0.1 0.2 0.5 0.8} {0.24 0.3 0.01 0.5} 0.2 0.8 0.005 1.19 0.01
} -returnCodes error -match glob -result {*reaches 0.0100 V at 0.5000 s*}

test check-swing-high {OUT at the upper limit is refused} -body {
    check_swing {0.1 0.2 0.5 0.8} {0.24 1.185 0.3 0.5} 0.2 0.8 0.005 1.19 0.01
} -returnCodes error -match glob -result {*reaches 1.1850 V at 0.2000 s*}

test check-swing-empty {a window without samples is an error} -body {
    check_swing {0.1 0.2} {0.24 0.24} 0.5 0.8 0.005 1.19 0.01
} -returnCodes error -match glob -result {*no samples*}

test track-input-known {OUT that follows the input at a gain of 100 tracks flat} -body {
    set times {0 1 2 3 4}
    set input {0.5e-3 1e-3 1.5e-3 1e-3 0.0}
    set out {}
    foreach x $input {
        lappend out [expr {0.24 + 100 * ($x - 1e-3)}]
    }
    set tracked {}
    foreach v [track_input $times $out $input 1 100] {
        lappend tracked [format %.4f $v]
    }
    set tracked
} -result {0.2400 0.2400 0.2400 0.2400 0.2400}

test track-input-sign {an inverted OUT is left with twice the input's change} -body {
    set tracked [track_input {0 1 2} {0.24 0.19 0.14} {0 0.5e-3 1e-3} 0 100]
    format %.4f [lindex $tracked end]
} -result 0.0400

test track-input-short {an input shorter than OUT is an error} -body {
    track_input {0 1 2} {0.24 0.24 0.24} {0 0} 0 100
} -returnCodes error -match glob -result {*2 values on 3 times*}

cleanupTests
