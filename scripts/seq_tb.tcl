#!/usr/bin/env tclsh
# Sequencer self-checking bench around the channel model

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

proc fail {message} {
    puts "seq_tb: $message"
    exit 1
}

# find the project and the run folder
set root [pwd]
if {[catch {::salta::sequence::run_folder seq_tb $root $argv} dir]} {
    fail $dir
}
puts "seq_tb: run folder $dir"

# refuse a co-simulation library older than the RTL
set cosim [file join $root build cosim salta_seq_cosim.so]
if {![file isfile $cosim]} {
    fail "no $cosim, run make cosim"
}
foreach source {rtl/salta_seq.sv rtl/salta_seq_cosim.v rtl/sg13g2_lgcp_1.sv} {
    if {[file mtime [file join $root $source]] > [file mtime $cosim]} {
        fail "$cosim is older than $source, run make cosim"
    }
}

# compare the RTL's minimum hold with the channel's, a failure if they differ
if {[catch {::salta::sequence::rtl_hold_min [file join $root rtl salta_seq.sv]} rtl_hold_min]} {
    fail $rtl_hold_min
}
set hold_min $::salta::sequence::hold_min
set constant_failures [expr {$rtl_hold_min != $hold_min}]
if {$constant_failures} {
    puts "seq_tb: the RTL sets HOLD_MIN to $rtl_hold_min, and the channel needs $hold_min"
} else {
    puts "seq_tb: the RTL sets HOLD_MIN to $hold_min, as the channel needs"
}

# compile the channel model with its current defaults
set osdi [file join $dir salta_channel.osdi]
file delete -force $osdi
if {[catch {exec openvaf [file join $root model salta_channel.va] -o $osdi 2>@1} message]
        || ![file isfile $osdi]} {
    fail "openvaf failed: $message"
}
puts "seq_tb: compiled model/salta_channel.va"

# stimulus plan in clock cycles of 1 us
# Rising edges come 0.55 us into each cycle and every input moves at
# 0.15 us, so an input change in cycle c is taken by the edge of cycle c.
set vdd 1.2
set cycle 4
set changes [dict create enable {} rst_n {} hold {}]
set planned {}

proc change {signal value} {
    global changes cycle
    dict lappend changes $signal [list $cycle $value]
}

proc wait_cycles {count} {
    global cycle
    incr cycle $count
}

proc reset_pulse {} {
    change rst_n 0
}

proc expect_wake {hold} {
    global planned
    lappend planned $hold
}

proc needed {hold} {
    return [expr {max($hold, $::salta::sequence::hold_min)}]
}

# cycles from enable to 19 cycles past ready
proc awake {hold} {
    return [expr {[needed $hold] + 21 + $::salta::sequence::settle_cycles}]
}

# one wake: ready follows 2 + hold + settle cycles after enable, and the
# burst lasts 19 more cycles after ready before a power-down of 12
proc burst {hold} {
    change hold $hold
    wait_cycles 6
    change enable 1
    wait_cycles [awake $hold]
    change enable 0
    expect_wake $hold
    wait_cycles 6
}

# sweep every hold
for {set hold 0} {$hold <= 127} {incr hold} {
    burst $hold
}

# drop enable in the middle of the hold, then wake in full
change hold 40
wait_cycles 6
change enable 1
wait_cycles 22
change enable 0
wait_cycles 12
burst 40

# enable high for a single cycle
change enable 1
wait_cycles 1
change enable 0
wait_cycles 12

# power down for three cycles, then for one, between full wakes
foreach gap {3 1} {
    change hold 12
    wait_cycles 6
    change enable 1
    wait_cycles [awake 12]
    change enable 0
    expect_wake 12
    wait_cycles $gap
    change enable 1
    wait_cycles [awake 12]
    change enable 0
    expect_wake 12
    wait_cycles 12
}

# pulse rst_n in the hold and again after ready, with enable kept high
change hold 30
wait_cycles 6
change enable 1
wait_cycles 16
reset_pulse
wait_cycles [expr {[awake 30] - 10}]
expect_wake 30
reset_pulse
wait_cycles [awake 30]
expect_wake 30
change enable 0
wait_cycles 12
set stop [expr {$cycle + 0.3}]

# turn planned changes into PWL points with 1 ns ramps
proc ramp_points {steps initial} {
    set points [list 0 $initial]
    set level $initial
    foreach step $steps {
        lassign $step at value
        if {$value == $level} {
            continue
        }
        set start [expr {$at + 0.15}]
        lappend points [format %.3fu $start] $level [format %.3fu [expr {$start + 0.001}]] $value
        set level $value
    }
    return $points
}

# write a PWL source, a few points to a line
proc pwl {name node points} {
    set text "$name $node 0 pwl("
    set width 0
    foreach {time value} $points {
        if {$width == 8} {
            append text "\n+"
            set width 0
        }
        append text " $time $value"
        incr width
    }
    return "$text )"
}

set enable_points [ramp_points [lmap step [dict get $changes enable] {
    lassign $step at value
    list $at [expr {$value ? $vdd : 0}]
}] 0]

# Pull rst_n low after the start rather than from time zero, because the
# co-simulated flops take the reset on its falling edge only.
set rst_points [list 0 $vdd 0.100u $vdd 0.101u 0 0.400u 0 0.401u $vdd]
foreach step [dict get $changes rst_n] {
    set at [lindex $step 0]
    lappend rst_points [format %.3fu [expr {$at + 0.15}]] $vdd \
        [format %.3fu [expr {$at + 0.151}]] 0 \
        [format %.3fu [expr {$at + 0.45}]] 0 \
        [format %.3fu [expr {$at + 0.451}]] $vdd
}

# write the deck
set deck [file join $dir seq_tb.sp]
set f [open $deck w]
puts $f "SALTA sequencer bench around the channel model"
puts $f ""
puts $f ".model salta_seq_model d_cosim simulation=\"$cosim\""
puts $f ".model salta_to_logic adc_bridge in_low=0.36 in_high=0.84 rise_delay=1e-10 fall_delay=1e-10"
puts $f ".model salta_to_pin dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=2e-10 t_fall=2e-10"
puts $f ".model salta_channel salta_channel_model"
puts $f ""
puts $f "* supply"
puts $f "vdd vdd 0 $vdd"
puts $f ""
puts $f "* electrodes"
puts $f "rep bodyp inp 51k"
puts $f "cep bodyp inp 47n"
puts $f "ren bodyn inn 51k"
puts $f "cen bodyn inn 47n"
puts $f "vbodyp bodyp 0 0"
puts $f "vbodyn bodyn 0 0"
puts $f ""
puts $f "* clock, 1 MHz through 1 kohm"
puts $f "vclk clk_source 0 pulse(0 $vdd 0.55u 1n 1n 0.499u 1u)"
puts $f "rclk clk_source clk 1k"
puts $f ""
puts $f "* controls"
puts $f [pwl vrstn rst_source $rst_points]
puts $f "rrstn rst_source rst_n 1k"
puts $f [pwl venable enable_source $enable_points]
puts $f "renable enable_source enable 1k"
for {set bit 0} {$bit < 7} {incr bit} {
    set steps [lmap step [dict get $changes hold] {
        lassign $step at value
        list $at [expr {($value >> $bit) & 1 ? $vdd : 0}]
    }]
    puts $f [pwl vhold$bit hold$bit [ramp_points $steps 0]]
}
puts $f ""
puts $f "* sequencer"
puts $f "asense \[clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0\]"
puts $f "+ \[d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0\] salta_to_logic"
puts $f "aseq \[d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0\]"
puts $f "+ \[d_bias_en d_amp_reset d_ready d_filter_on\] salta_seq_model"
puts $f "adrive \[d_bias_en d_amp_reset d_ready d_filter_on\] \[bias_en amp_reset ready filter_on\] salta_to_pin"
puts $f ""
puts $f "* channel model and its sampling load"
puts $f "nchannel inp inn out bias_en amp_reset vdd 0 salta_channel"
puts $f "cload out 0 10p"
puts $f ""
puts $f ".control"
puts $f "set num_threads=1"
puts $f "pre_osdi salta_channel.osdi"
puts $f "save v(clk) v(rst_n) v(enable) v(hold0) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(hold6) v(bias_en) v(amp_reset) v(ready) v(filter_on) v(out)"
puts $f "tran 0.1u [format %.3fu $stop] 0 1u"

# Write the table on the 0.1 us grid, a third of the raw points. Clock edges
# and input changes lie at least 50 ns from the grid, so no sample lands on
# a ramp.
puts $f "linearize"
puts $f "set wr_singlescale"
puts $f "set wr_vecnames"
puts $f "wrdata seq_tb.txt v(clk) v(rst_n) v(enable) v(hold0) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(hold6) v(bias_en) v(amp_reset) v(ready) v(filter_on) v(out)"
puts $f ".endc"
puts $f ""
puts $f ".end"
close $f

# write the start-up file
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1"
close $f

# simulate
set table [file join $dir seq_tb.txt]
file delete -force $table
puts [format "seq_tb: simulating %.3f ms, %d planned wakes" [expr {$stop / 1e3}] [llength $planned]]
set began [clock milliseconds]
cd $dir
set status [catch {exec ngspice -b seq_tb.sp > seq_tb.log 2>@1} message]
cd $root
set f [open [file join $dir seq_tb.log]]
set log [read $f]
close $f
if {$status || [regexp -line -nocase {^\s*error} $log]} {
    fail "ngspice failed, see $dir/seq_tb.log"
}
if {![file isfile $table]} {
    fail "ngspice wrote no table, see $dir/seq_tb.log"
}
puts [format "seq_tb: ngspice done in %.1f s" [expr {([clock milliseconds] - $began) / 1e3}]]

# check the trace
set settle 5e-6
set band 1e-3
if {[catch {::salta::sequence::check $table -vdd $vdd -settle $settle -band $band} result]} {
    fail $result
}
foreach message [dict get $result messages] {
    puts "seq_tb: $message"
}
puts "seq_tb: [dict get $result edges] clock edges, [dict get $result checks] output checks,\
    [dict get $result mismatches] mismatches"
puts [format "seq_tb: OUT within %.0f mV of its end level from %.0f us after ready:\
    %d of %d wakes, worst %.1f uV (wake %d)" [expr {$band * 1e3}] [expr {$settle * 1e6}] \
    [dict get $result settled] [dict get $result dut_wakes] \
    [expr {[dict get $result worst] * 1e6}] [dict get $result worst_wake]]

# refuse a trace that did not follow the plan
set wakes [dict get $result wakes]
if {[llength $wakes] != [llength $planned]} {
    fail "the trace holds [llength $wakes] wakes, not the [llength $planned] planned"
}
foreach hold $wakes expected $planned {
    if {$hold != $expected} {
        fail "a wake ran with hold $hold where the plan has $expected"
    }
}
puts "seq_tb: [llength $planned] wakes as planned, holds 0 to 127 and the special cases"

# report every failure, checks that could not run among them
set incomplete [dict get $result incomplete]
if {$incomplete > 0} {
    puts "seq_tb: $incomplete checks could not run"
}
::salta::sequence::finish seq_tb failures [expr {[dict get $result failures] + $constant_failures}]
