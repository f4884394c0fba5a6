# Frozen release noise tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts frozen.tcl]
puts "frozen: injected charge, log figures, shift check and worst wake"

# injected charge

test charge-known {10 mV at OUT is 0.99 fC on each island with Cf of 198 fF} -body {
    format %.4e [::salta::frozen::inject_charge 10]
} -result 9.9000e-16

test charge-sign {a negative shift takes charge of the other sign} -body {
    format %.4e [::salta::frozen::inject_charge -4]
} -result -3.9600e-16

test charge-garbled {a shift that is no number is an error} -body {
    ::salta::frozen::inject_charge 4mV
} -returnCodes error -result {frozen: '4mV' is not a voltage in mV}

# figures in a log

test log-last {the last printing of a figure counts} -body {
    ::salta::frozen::log_figure "frozen_mv = 1.5\nother = 2\nfrozen_mv = 4.25\n" frozen_mv
} -result 4.25

test log-missing {a log without the figure is an error} -body {
    ::salta::frozen::log_figure "frozen_3sigma_mv = 12\n" frozen_mv
} -returnCodes error -result {frozen: the log prints no frozen_mv}

test log-garbled {a figure that is no number is an error} -body {
    ::salta::frozen::log_figure "frozen_mv = nan\n" frozen_mv
} -returnCodes error -result {frozen: the log prints frozen_mv as 'nan', not a number}

test lines-known {figure lines become a dict} -body {
    ::salta::frozen::line_figures {{wake_us = 14.5} {release_mv = 0.31}}
} -result {wake_us 14.5 release_mv 0.31}

test lines-garbled {a line that is no figure is an error} -body {
    ::salta::frozen::line_figures {{wake_us = 14.5} {wake 1: enable 5 us}}
} -returnCodes error -result {frozen: 'wake 1: enable 5 us' is not a figure line}

# shift check

test shift-close {a shift within a fifth of what was asked passes} -body {
    ::salta::frozen::check_shift 14.1 16.4
} -result 14.1

test shift-half {half the asked shift is refused} -body {
    ::salta::frozen::check_shift 8.2 16.4
} -returnCodes error -result {frozen: OUT moved by +8.200 mV where +16.400 mV was injected}

test shift-sign {a shift of the wrong sign is refused} -body {
    ::salta::frozen::check_shift 16.4 -16.4
} -returnCodes error -result {frozen: OUT moved by +16.400 mV where -16.400 mV was injected}

test shift-garbled {a shift that is no number is an error} -body {
    ::salta::frozen::check_shift {} 3
} -returnCodes error -result {frozen: '' is not a shift in mV}

# worst of the two signs

test worst-first {the later wake first is the worst} -body {
    ::salta::frozen::worst {53.7 44.9}
} -result 53.7

test worst-last {the later wake last is the worst} -body {
    ::salta::frozen::worst {44.9 53.7}
} -result 53.7

test worst-one {one sign alone is an error} -body {
    ::salta::frozen::worst {44.9}
} -returnCodes error -result {frozen: both signs need a wake, got '44.9'}

test worst-garbled {a wake that is no number is an error} -body {
    ::salta::frozen::worst {44.9 -}
} -returnCodes error -result {frozen: '-' is not a wake time}

cleanupTests
