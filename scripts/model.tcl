#!/usr/bin/env tclsh
# Channel model against the transistors at one corner

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
namespace import ::salta::model::* ::salta::measure::read_table ::salta::measure::column

source [file join [file dirname [file normalize [info script]]] command_bench.tcl]

set root [pwd]
set osdi [file join $root build model salta_channel.osdi]
foreach built [list $osdi [file join $root build cosim salta_seq_cosim.so]] {
    if {![file exists $built]} {
        puts stderr "model: $built is missing, run make all"
        exit 1
    }
}
if {[catch {::salta::command::prepare model $root [list $osdi]} dir]} {
    puts stderr $dir
    exit 1
}
set vdd [::salta::measure::bench_vdd]

# Run one deck of model/, or of another folder, in the run folder and return its log
proc run_deck {deck {folder {}}} {
    global root dir
    if {$folder eq {}} {
        set folder [file join $root model]
    }
    return [::salta::command::run_deck model $root $dir [file join $folder $deck] [file rootname $deck]]
}

proc table {name} {
    global dir
    return [read_table [file join $dir $name]]
}

cd $dir

# amplifier block: poles, limits, slew, start-up
set amp [log_figures [run_deck fit_amp.sp]]
set ac [table amp_ac.txt]
set poles [two_poles [column $ac frequency] [column $ac gain] [column $ac phase]]
run_deck fit_start.sp
set start [table amp_start.txt]
set times [column $start time]
set sweep [table amp_range.txt]
set range [output_range [lindex [dict values $sweep] 0] [column $sweep v(outg)]]
set sweep [table amp_range100.txt]
set inputs [lindex [dict values $sweep] 0]
set outputs [column $sweep v(outh)]
set range100 [output_range $inputs $outputs]
set slew [transition_slope $times [column $start v(outr)] 20e-6 30e-6]
set blocks [dict merge $poles [dict create \
    out_low [dict get $range low] out_high [dict get $range high] \
    ref_level [figure $amp ref_level] \
    slew [dict get $slew slope] slew_step [expr {abs([dict get $slew change])}] \
    tau_bias [rise_tau $times [column $start i(vsupply)] 1e-6] \
    tau_ref [rise_tau $times [column $start v(vcmc)] 0]]]

# channel block: passband and input noise
set front [log_figures [run_deck fit_front.sp]]
set ac [table front_ac.txt]
set band [passband [column $ac frequency] [column $ac gain]]
set noise [table front_noise.txt]
set densities {}
foreach value [column $noise inoise_spectrum] {
    lappend densities [expr {$value * $value}]
}
set fit [noise_fit [column $noise frequency] $densities]
set blocks [dict merge $blocks $band [dict create \
    noise_white [dict get $fit white] noise_flicker [dict get $fit flicker]]]

# reset and release block
run_deck fit_wake.sp
set wake [table front_wake.txt]
set times [column $wake time]
set release [::salta::measure::first_crossing $times [column $wake v(rst)] [expr {0.5 * $vdd}] fall]
set level [release_level $times [column $wake v(out)] $release]
set kick [release_kick $times [column $wake v(out)] $release]
set supply [column $wake i(vdd)]
dict set blocks release_step [dict get $level step]
dict set blocks kick_step [dict get $kick kick]
dict set blocks tau_kick [dict get $kick tau]
dict set blocks switch_integral [switch_integral $times [column $wake v(leadsw)] \
    [column $wake v(xpsw)] [column $wake v(vcmsw)] 2e-6]
dict set blocks idd_off [expr {-[::salta::measure::value_at $times $supply 0.9e-6]}]
dict set blocks idd_on [expr {-[lindex $supply end]}]

# write the model card
set parameters [parameters $blocks $vdd]
set f [open [file join $dir model.inc] w]
puts $f "* channel model fitted at $::env(SIGNOFF_CORNER)"
puts $f ".param vdd=$vdd"
puts $f [model_card salta_va $parameters]
close $f
foreach key [lsort [dict keys $parameters]] {
    puts [format "model: %-14s %.6g" $key [dict get $parameters $key]]
}

# model in normal operation
set check [log_figures [run_deck check_model.sp]]
set ac [table model_ac.txt]
set model_band [passband [column $ac frequency] [column $ac gain]]

# Measure the noiseless wake of a trace, from enable to OUT within 1 mV
proc wake_us {trace vdd} {
    set lines [::salta::measure::wake_figures $trace $vdd]
    puts "model: [lindex $lines 0]"
    return [figure [log_figures [join [lrange $lines 1 end] \n]] wake_us]
}

# Measure the settling of the differential step after the wake
proc step_us {direction trace vdd} {
    return [expr {1e6 * [step_settle $trace $direction]}]
}

# Write the frozen release noise of the corner, as a differential lead step
# of sign times 3 sigma over the gain, 0.2 us after the release at release_us
proc frozen_setup {sign} {
    global frozen_sigma_mv frozen_release_us band
    set gain [expr {pow(10, [dict get $band gain_db] / 20.0)}]
    set f [open frozen.inc w]
    puts $f [format ".param v_frozen = %.6e" [expr {$sign * 3 * $frozen_sigma_mv * 1e-3 / $gain}]]
    puts $f [format ".param t_frozen = %.6e" [expr {($frozen_release_us + 0.2) * 1e-6}]]
    close $f
}

# Each comparison names its decks (model/NAME_transistors.sp and
# model/NAME_model.sp, each writing NAME.txt), the measurement that both
# traces get and a step that prepares the decks. The bench's wake error is
# the worst of them.
set comparisons {
    quiet_wake wake wake_us {}
    step_rise wake {step_us rise} {}
    step_fall wake {step_us fall} {}
    frozen_up frozen wake_us {frozen_setup 1}
    frozen_down frozen wake_us {frozen_setup -1}
}

# estimate the frozen release noise at this corner
set frozen_log [run_deck frozen_noise.sp [file join $root benches]]
if {![regexp -line {^frozen_mv = (\S+)$} $frozen_log -> frozen_sigma_mv]
        || ![string is double -strict $frozen_sigma_mv]} {
    puts stderr "model: frozen_noise.sp printed no frozen_mv"
    exit 1
}
puts [format "model: frozen release noise %.3f mV rms at OUT" $frozen_sigma_mv]

# run each pair of decks once for each setup
set traces {}
foreach {comparison decks measure setup} $comparisons {
    set key [list $decks $setup]
    if {[dict exists $traces $key]} {
        continue
    }
    if {$setup ne {}} {
        {*}$setup
    }
    foreach side {transistors model} {
        set deck ${decks}_$side.sp
        run_deck $deck
        file rename -force $decks.txt [file rootname $deck].txt
        dict set traces $key $side [table [file rootname $deck].txt]
    }

    # take the release of the first noiseless wake for the frozen setups
    if {$decks eq "wake" && ![info exists frozen_release_us]} {
        set trace [dict get $traces $key transistors]
        set times [column $trace time]
        set enable [::salta::measure::first_crossing $times [column $trace v(enable)] [expr {0.5 * $vdd}] rise]
        set frozen_release_us [expr {1e6 * [::salta::measure::first_crossing $times [column $trace v(x1.rst)] \
            [expr {0.5 * $vdd}] fall $enable]}]
    }
}

# measure each comparison on both sides
set errors {}
foreach {comparison decks measure setup} $comparisons {
    foreach side {transistors model} {
        set measured($side) [{*}$measure [dict get $traces [list $decks $setup] $side] $vdd]
    }
    set error [error_pct $measured(model) $measured(transistors)]
    puts [format "model: %s, model %.3f us, transistors %.3f us, error %.2f %%" \
        $comparison $measured(model) $measured(transistors) $error]
    puts [format "%s_us = %.4f" $comparison $measured(model)]
    puts [format "transistor_%s_us = %.4f" $comparison $measured(transistors)]
    puts [format "%s_error_pct = %.3f" $comparison $error]
    lappend errors $comparison $error
}
lassign [worst_error $errors] worst error
puts "model: the worst comparison is $worst"
puts [format "wake_error_pct = %.3f" $error]

# release step and follower settling of the first wake
foreach side {transistors model} {
    set trace [dict get $traces [list wake {}] $side]
    set times [column $trace time]
    set enable [::salta::measure::first_crossing $times [column $trace v(enable)] [expr {0.5 * $vdd}] rise]
    set release [::salta::measure::first_crossing $times [column $trace v(x1.rst)] [expr {0.5 * $vdd}] fall $enable]
    set step($side) [expr {1e3 * [::salta::measure::release_step $times [column $trace v(out)] $release $enable]}]
    set settle($side) [expr {1e6 * [settle_time $trace $vdd]}]
}
puts [format "settle_error_pct = %.3f" [error_pct $settle(model) $settle(transistors)]]
puts [format "settle_us = %.4f" $settle(model)]
puts [format "transistor_settle_us = %.4f" $settle(transistors)]
puts [format "release_mv = %.4f" $step(model)]
puts [format "transistor_release_mv = %.4f" $step(transistors)]
puts [format "release_diff_mv = %.4f" [expr {abs($step(model) - $step(transistors))}]]

# figures, the model beside the transistors
puts [format "gain_db = %.3f" [dict get $model_band gain_db]]
puts [format "transistor_gain_db = %.3f" [dict get $band gain_db]]
puts [format "f_low_hz = %.5g" [dict get $model_band f_low]]
puts [format "transistor_f_low_hz = %.5g" [dict get $band f_low]]
puts [format "f_high_hz = %.5g" [dict get $model_band f_high]]
puts [format "transistor_f_high_hz = %.5g" [dict get $band f_high]]
puts [format "f_high_error_pct = %.3f" [error_pct [dict get $model_band f_high] [dict get $band f_high]]]
puts [format "vn_uvrms = %.4f" [figure $check vn_uvrms]]
puts [format "transistor_vn_uvrms = %.4f" [figure $front vn_uvrms]]
# Input range about the level at release, where OUT rests at VCM, from the
# edges of 10 % gain loss at the channel's loop gain of 100
set rest [figure $amp ref_level]
puts [format "range_low_mv = %.3f" [expr {1e3 * ([dict get $range100 low] - $rest) / 100.0}]]
puts [format "range_high_mv = %.3f" [expr {1e3 * ([dict get $range100 high] - $rest) / 100.0}]]
puts [format "amp_a0_db = %.2f" [expr {20 * log10([dict get $poles a0])}]]
puts [format "amp_p1_hz = %.4g" [dict get $poles p1]]
puts [format "amp_p2_hz = %.4g" [dict get $poles p2]]
puts [format "amp_unity_hz = %.4g" [dict get $poles f_unity]]
puts [format "amp_margin_deg = %.2f" [dict get $poles margin_deg]]
