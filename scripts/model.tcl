#!/usr/bin/env tclsh
# Channel model against the transistors at one corner

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
namespace import ::salta::model::* ::salta::measure::read_table ::salta::measure::column

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model: $name is not set, so there is no corner to fit"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd [::salta::measure::bench_vdd]
set osdi [file join $root build model salta_channel.osdi]
foreach built [list $osdi [file join $root build cosim salta_seq_cosim.so]] {
    if {![file exists $built]} {
        puts stderr "model: $built is missing, run make all"
        exit 1
    }
}

# write the start-up file and the corner and model includes
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach device {mosvar psp103 psp103_nqs r3_cmc} {
    puts $f "osdi $models/osdi/$device.osdi"
}
puts $f "osdi $osdi"
close $f
set f [open [file join $dir corner.inc] w]
puts $f "* corner $::env(SIGNOFF_CORNER) and transistor netlists"
puts $f ".include $::env(SIGNOFF_HEADER)"
puts $f ".include $::env(SIGNOFF_NETLIST)"
puts $f ".include $root/netlist/salta_channel.spice"
close $f

# Run one deck of model/ in the run folder and return its log
proc run_deck {deck} {
    global root dir
    set f [open [file join $root model $deck]]
    set text [string map [list {$ROOT} $root] [read $f]]
    close $f
    set f [open [file join $dir $deck] w]
    puts -nonewline $f $text
    close $f
    puts "model: ngspice $deck"
    set log [file join $dir [file rootname $deck].log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "model: $deck failed ($message), see $log"
        exit 1
    }
    set f [open $log]
    set text [read $f]
    close $f
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses).*$} $text line]} {
        puts stderr "model: $deck: $line"
        exit 1
    }
    return $text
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
set blocks [dict merge $poles [dict create \
    out_low [dict get $range low] out_high [dict get $range high] \
    ref_level [figure $amp ref_level] \
    slew [max_slope $times [column $start v(outr)] 20e-6 30e-6] \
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
set supply [column $wake i(vdd)]
dict set blocks release_step [dict get $level step]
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

# wakes of the transistors and of the model
set wakes {}
foreach deck {wake_transistors.sp wake_model.sp} {
    run_deck $deck
    file rename -force wake.txt [file rootname $deck].txt
    set trace [table [file rootname $deck].txt]
    set lines [::salta::measure::wake_figures $trace $vdd]
    puts "model: $deck: [lindex $lines 0]"
    set figures [log_figures [join [lrange $lines 1 end] \n]]
    dict set figures settle_us [expr {1e6 * [settle_time $trace $vdd]}]
    dict set wakes $deck $figures
}
set transistor_wake [figure [dict get $wakes wake_transistors.sp] wake_us]
set model_wake [figure [dict get $wakes wake_model.sp] wake_us]

# figures, the model beside the transistors
puts [format "wake_error_pct = %.3f" [error_pct $model_wake $transistor_wake]]
puts [format "wake_us = %.4f" $model_wake]
puts [format "transistor_wake_us = %.4f" $transistor_wake]
puts [format "settle_error_pct = %.3f" [error_pct \
    [figure [dict get $wakes wake_model.sp] settle_us] [figure [dict get $wakes wake_transistors.sp] settle_us]]]
puts [format "settle_us = %.4f" [figure [dict get $wakes wake_model.sp] settle_us]]
puts [format "transistor_settle_us = %.4f" [figure [dict get $wakes wake_transistors.sp] settle_us]]
puts [format "release_mv = %.4f" [figure [dict get $wakes wake_model.sp] release_mv]]
puts [format "transistor_release_mv = %.4f" [figure [dict get $wakes wake_transistors.sp] release_mv]]
puts [format "gain_db = %.3f" [dict get $model_band gain_db]]
puts [format "transistor_gain_db = %.3f" [dict get $band gain_db]]
puts [format "f_low_hz = %.5g" [dict get $model_band f_low]]
puts [format "transistor_f_low_hz = %.5g" [dict get $band f_low]]
puts [format "f_high_hz = %.5g" [dict get $model_band f_high]]
puts [format "transistor_f_high_hz = %.5g" [dict get $band f_high]]
puts [format "vn_uvrms = %.4f" [figure $check vn_uvrms]]
puts [format "transistor_vn_uvrms = %.4f" [figure $front vn_uvrms]]
puts [format "amp_a0_db = %.2f" [expr {20 * log10([dict get $poles a0])}]]
puts [format "amp_p1_hz = %.4g" [dict get $poles p1]]
puts [format "amp_p2_hz = %.4g" [dict get $poles p2]]
puts [format "amp_unity_hz = %.4g" [dict get $poles f_unity]]
puts [format "amp_margin_deg = %.2f" [dict get $poles margin_deg]]
