# Frozen release noise: injected charge and figure checks

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::salta::frozen {
    # Cf of the release estimate, which takes its charge ratios from the nominal capacitor
    variable cf 198e-15
}

# Return the charge that enters X+ and leaves X- to move OUT by out_mv,
# since OUT settles by the difference of the two islands' charges over Cf
proc ::salta::frozen::inject_charge {out_mv} {
    variable cf
    if {![string is double -strict $out_mv] || ![::salta::measure::finite $out_mv]} {
        error "frozen: '$out_mv' is not a voltage in mV"
    }
    return [expr {$cf * $out_mv * 1e-3 / 2.0}]
}

# Return the last value printed as "name = number" in an ngspice log
proc ::salta::frozen::log_figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
    if {[llength $values] == 0} {
        error "frozen: the log prints no $name"
    }
    set value [lindex $values end]
    if {![string is double -strict $value] || ![::salta::measure::finite $value]} {
        error "frozen: the log prints $name as '$value', not a number"
    }
    return $value
}

# Return the "name = number" lines of a post as a dict, refusing any other line
proc ::salta::frozen::line_figures {lines} {
    set figures {}
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || ![::salta::measure::finite $value]} {
            error "frozen: '$line' is not a figure line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Refuse an injection whose settled shift of OUT is off by more than a fifth
# of what was asked, or 0.1 mV, since then the wake did not carry that noise
proc ::salta::frozen::check_shift {moved_mv asked_mv} {
    foreach value [list $moved_mv $asked_mv] {
        if {![string is double -strict $value] || ![::salta::measure::finite $value]} {
            error "frozen: '$value' is not a shift in mV"
        }
    }
    if {abs($moved_mv - $asked_mv) > 0.2 * abs($asked_mv) + 0.1} {
        error [format "frozen: OUT moved by %+.3f mV where %+.3f mV was injected" $moved_mv $asked_mv]
    }
    return $moved_mv
}

# Return the later of the wakes at the two signs, refusing a missing one
proc ::salta::frozen::worst {wakes} {
    if {[llength $wakes] < 2} {
        error "frozen: both signs need a wake, got '$wakes'"
    }
    set worst {}
    foreach wake $wakes {
        if {![string is double -strict $wake] || ![::salta::measure::finite $wake] || $wake <= 0} {
            error "frozen: '$wake' is not a wake time"
        }
        if {$worst eq {} || $wake > $worst} {
            set worst $wake
        }
    }
    return $worst
}
