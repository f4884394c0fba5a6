# Power-down current tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts powerdown.tcl]
puts "powerdown: figures of the two decks"

# figures in the logs
test log-known {a figure is read from its line among others} -body {
    ::salta::powerdown::log_figure "Note: some line
i_cold_analog_ua = 0.2374817
i_after_analog_ua = 0.2315611" i_after_analog_ua
} -result 0.2315611

test log-missing {a log without the figure fails} -body {
    ::salta::powerdown::log_figure "powerdown_seq: no figure, since the sequencer was not asleep with the clock running (asleep 0, clocked 1)" i_digital_ua
} -returnCodes error -result {powerdown: the log prints no i_digital_ua}

test log-twice {a figure printed twice fails} -body {
    ::salta::powerdown::log_figure "i_digital_ua = 0.5\ni_digital_ua = 0.6" i_digital_ua
} -returnCodes error -result {powerdown: the log prints i_digital_ua more than once}

test log-garbled {a figure that is not a number fails} -body {
    ::salta::powerdown::log_figure "i_digital_ua = nan" i_digital_ua
} -returnCodes error -result {powerdown: the log prints i_digital_ua as 'nan', not a number}

test log-empty {a figure with no value fails} -body {
    ::salta::powerdown::log_figure "i_digital_ua = " i_digital_ua
} -returnCodes error -result {powerdown: the log prints i_digital_ua as '', not a number}

# totals
test totals-known {each window adds the digital supply to its analog one} -body {
    set totals [::salta::powerdown::totals {cold 0.25 after 0.125} 0.5]
    list [dict get $totals cold] [dict get $totals after]
} -result {0.75 0.625}

test worst-orders {the worse window wins in either order} -body {
    list [::salta::powerdown::worst {cold 0.75 after 0.625}] \
         [::salta::powerdown::worst {after 0.625 cold 0.75}]
} -result {0.75 0.75}

test totals-negative {a negative supply current fails} -body {
    ::salta::powerdown::totals {cold 0.25 after -0.125} 0.5
} -returnCodes error -result {powerdown: '-0.125' is no supply current}

test totals-garbled-digital {a digital current that is not a number fails} -body {
    ::salta::powerdown::totals {cold 0.25 after 0.125} x
} -returnCodes error -result {powerdown: 'x' is no supply current}

test totals-no-window {no analog window fails} -body {
    ::salta::powerdown::totals {} 0.5
} -returnCodes error -result {powerdown: no analog window}

test worst-no-window {no window at all fails} -body {
    ::salta::powerdown::worst {}
} -returnCodes error -result {powerdown: no window}

cleanupTests
