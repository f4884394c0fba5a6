#!/usr/bin/env tclsh
# Wake with the release noise frozen on X

source [file join [file dirname [file normalize [info script]]] frozen.tcl]

source [file join [file dirname [file normalize [info script]]] command_bench.tcl]

set root [pwd]
if {[catch {::salta::command::prepare frozen_wake $root} dir]} {
    puts stderr $dir
    exit 1
}
set vdd [::salta::measure::bench_vdd]
set cosim [file join $root build cosim salta_seq_cosim.so]
if {![file exists $cosim]} {
    puts stderr "frozen_wake: $cosim is missing, run make cosim"
    exit 1
}
cd $dir

# Run a deck of benches/ in the run folder under a name of its own and return its log
proc run_deck {deck name} {
    global root dir
    return [::salta::command::run_deck frozen_wake $root $dir [file join $root benches $deck] $name]
}

# Run the wake with a charge on X and return its wake figures and trace
proc run_wake {name out_mv {release_us 0}} {
    global vdd
    set f [open inject.inc w]
    puts $f [format ".param q_inject = %.6e" [::salta::frozen::inject_charge $out_mv]]
    puts $f [format ".param t_inject = %.6e" [expr {($release_us + 0.2) * 1e-6}]]
    close $f
    run_deck frozen_wake.sp $name
    file rename -force wake.txt $name.txt
    set trace [::salta::measure::read_table $name.txt]
    set lines [::salta::measure::wake_figures $trace $vdd]
    puts "frozen_wake: $name, [lindex $lines 0]"
    return [list [::salta::frozen::line_figures [lrange $lines 1 end]] $trace]
}

# estimate the frozen noise at this corner
set log [run_deck frozen_noise.sp noise]
set sigma_mv [::salta::frozen::log_figure $log frozen_mv]
puts [format "frozen_mv = %.4f" $sigma_mv]

# time the noiseless wake and find its release
lassign [run_wake noiseless 0] plain trace
set times [::salta::measure::column $trace time]
set release [::salta::measure::first_crossing $times [::salta::measure::column $trace v(x1.rst)] \
    [expr {0.5 * $vdd}] fall]
set release_us [expr {$release * 1e6}]
set final [::salta::measure::value_at $times [::salta::measure::column $trace v(out)] [expr {$release + 900e-6}]]

# wake at both signs of 3 sigma, and at the median where no mismatch seed is set
set cases [list up [expr {3 * $sigma_mv}] down [expr {-3 * $sigma_mv}]]
if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
    lappend cases median_up [expr {0.6745 * $sigma_mv}] median_down [expr {-0.6745 * $sigma_mv}]
}
foreach {name out_mv} $cases {
    lassign [run_wake $name $out_mv $release_us] figures trace
    set times [::salta::measure::column $trace time]
    set moved [expr {1e3 * ([::salta::measure::value_at $times [::salta::measure::column $trace v(out)] \
        [expr {$release + 900e-6}]] - $final)}]
    puts [format "frozen_wake: %s moves OUT by %+.3f mV against %+.3f mV asked" $name $moved $out_mv]
    ::salta::frozen::check_shift $moved $out_mv
    set wake($name) [dict get $figures wake_us]
}

# figures
puts [format "wake_noiseless_us = %.4f" [dict get $plain wake_us]]
puts [format "release_mv = %.4f" [dict get $plain release_mv]]
puts [format "frozen_3sigma_mv = %.4f" [expr {3 * $sigma_mv}]]
puts [format "wake_up_us = %.4f" $wake(up)]
puts [format "wake_down_us = %.4f" $wake(down)]
puts [format "wake_3sigma_us = %.4f" [::salta::frozen::worst [list $wake(up) $wake(down)]]]
if {[info exists wake(median_up)]} {
    puts [format "wake_median_us = %.4f" [::salta::frozen::worst [list $wake(median_up) $wake(median_down)]]]
}
