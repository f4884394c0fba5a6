#!/usr/bin/env tclsh
# Long records on the channel model

source [file join [file dirname [file normalize [info script]]] record.tcl]
source [file join [file dirname [file normalize [info script]]] plot.tcl]
namespace import ::salta::record::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corners {tt ss_cold ff_hot}
set fits build/records/fit
set work build/records
set seed 20261225
set noise_limit 10
set misses {}

# Read the card of the model bench's run at one corner
proc card {corner} {
    return [read_card [file join $::fits spec model $corner model.inc]]
}

# Write the start-up file, the card and the kit and block netlists of the
# model bench's run into a run folder. The model's top carries the
# transistor-level output filter, which needs the kit's devices.
proc prepare {folder corner} {
    file mkdir $folder
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach device {mosvar psp103 psp103_nqs r3_cmc} {
        puts $f "osdi $models/osdi/$device.osdi"
    }
    puts $f "osdi [file join $::root build model salta_channel.osdi]"
    close $f
    lassign [card $corner] text values
    set f [open [file join $folder model.inc] w]
    puts -nonewline $f $text
    close $f
    file copy -force [file join $::fits spec model $corner blocks.inc] [file join $folder blocks.inc]
    return $values
}

# Run a deck text in a folder and fail on any ngspice error
proc simulate {folder name text} {
    set f [open [file join $folder $name.sp] w]
    puts $f $text
    close $f
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set f [open [file join $folder $name.log]]
    set log [read $f]
    close $f
    if {$failed || [regexp -line {^.*(Error|Timestep too small).*$} $log line]} {
        error "ngspice $name in $folder failed: [expr {$failed ? $message : $line}]"
    }
}

# Channel around the model, with electrodes and the 10 pF load
proc channel_lines {} {
    return {
vdd vdd 0 {vdd}
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
cload out 0 10p}
}

# THD of a 10 Hz sine at each amplitude up to the range's edge, both offsets
proc linearity {corner} {
    set folder [file join $::work $corner linearity]
    set card [prepare $folder $corner]
    set gain [expr {[dict get $card cin] / [dict get $card cf]}]
    set level [expr {[dict get $card ref_ratio] * [dict get $card vdd]}]
    set upper [expr {([dict get $card out_high] - $level) / $gain}]
    set lower [expr {($level - [dict get $card out_low]) / $gain}]
    set tau [expr {1 / (2 * acos(-1) * [dict get $card f_low])}]

    # The offset steps in at 0.1 s and decays through the lower corner, so
    # the edge holds each output limit against the offset where it comes
    # closest between the sine's start at 0.2 s and the window's end at
    # 0.8 s. The model's rounded corner at each limit is kept free.
    set rounding 20e-3
    set rows {}
    foreach offset {1e-3 -1e-3} {
        set edge [sine_edge $upper $lower [expr {$offset * exp(-0.1 / $tau)}] \
            [expr {$offset * exp(-0.7 / $tau)}] [expr {$rounding / $gain}]]
        set amplitudes {}
        foreach amplitude {0.1e-3 0.2e-3 0.5e-3 1e-3 2e-3 3e-3 5e-3 7e-3} {
            if {$amplitude < 0.98 * $edge} {
                lappend amplitudes $amplitude
            }
        }
        lappend amplitudes $edge
        foreach amplitude $amplitudes {
            set name [format "sine_%+.1f_%.2f" [expr {$offset * 1e3}] [expr {$amplitude * 1e3}]]
            set half [expr {0.5 * $amplitude}]
            set step [expr {0.5 * $offset}]
            simulate $folder $name "Channel model, 10 Hz sine on an offset
.include model.inc
.option method=gear reltol=1e-4
[channel_lines]
vstepp bodyp sinep pwl(0 0 0.1 0 0.1001 $step)
vsinep sinep 0 sin(0 $half 10 0.2)
vstepn bodyn sinen pwl(0 0 0.1 0 0.1001 [expr {-$step}])
vsinen sinen 0 sin(0 [expr {-$half}] 10 0.2)
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
nchannel inp inn out en rst vdd 0 salta_va
.control
tran 20u 0.8 0 20u
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(out)
.endc
.end"
            set table [::salta::measure::read_table [file join $folder $name.txt]]
            check_swing [::salta::measure::column $table time] [::salta::measure::column $table v(out)] \
                0.2 0.8 [dict get $card out_low] [dict get $card out_high] [expr {0.5 * $rounding}]
            set harmonics [harmonics [::salta::measure::column $table time] \
                [::salta::measure::column $table v(out)] 10 5 0.3 0.8 $tau]
            set distortion [thd $harmonics]
            set measured [expr {[lindex $harmonics 0] / $gain / $amplitude}]
            puts [format "records: %s linearity, offset %+.1f mV, amplitude %.2f mV, THD %.4f %%" \
                $corner [expr {$offset * 1e3}] [expr {$amplitude * 1e3}] $distortion]
            lappend rows [list [expr {$offset * 1e3}] [expr {$amplitude * 1e3}] $distortion $measured]
        }
    }
    return [list $rows [expr {$upper * 1e3}] [expr {-$lower * 1e3}]]
}

# A 100 s record of the model's input-referred noise through the channel
proc noise {corner} {
    set folder [file join $::work $corner noise]
    set card [prepare $folder $corner]
    set rate 8000
    set length 100.0
    set settle 1.0
    set count [expr {int(($length + $settle) * $rate) + 1}]
    puts "records: $corner noise, drawing $count samples with seed $::seed"
    set samples [noise_samples $::seed $rate $count \
        [dict get $card noise_white] [dict get $card noise_flicker] 0.01]
    set f [open [file join $folder noise_source.txt] w]
    set n 0
    foreach value $samples {
        puts $f [format "%.9g %.6g" [expr {double($n) / $rate}] $value]
        incr n
    }
    close $f

    # the card's own noise sources are silent in a transient, so the record
    # enters as a source in the positive lead, where the model refers it
    set step [expr {1.0 / $rate}]
    simulate $folder record "Channel model, 100 s noise record
.include model.inc
.option method=gear reltol=1e-4
[channel_lines]
anoise %vd(\[bodyp 0\]) noise_source
.model noise_source filesource (file=\"noise_source.txt\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)
vbodyn bodyn 0 0
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
nchannel inp inn out en rst vdd 0 salta_va
.control
tran $step [expr {$length + $settle}] 0 $step
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(out)
.endc
.end"
    set table [::salta::measure::read_table [file join $folder record.txt]]
    set gain [expr {[dict get $card cin] / [dict get $card cf]}]
    set values {}
    foreach t [::salta::measure::column $table time] v [::salta::measure::column $table v(out)] {
        if {$t >= $settle} {
            lappend values [expr {$v / $gain}]
        }
    }
    set record_rate [expr {([llength [::salta::measure::column $table time]] - 1) / ($length + $settle)}]
    lassign [welch $values $record_rate 65536] freqs densities
    set rms [band_rms $freqs $densities 0.5 1000]
    lassign [welch $samples $rate 65536] source_freqs source_densities
    set source_rms [band_rms $source_freqs $source_densities 0.5 1000]
    puts [format "records: %s noise, %.3f uVrms from 0.5 Hz to 1 kHz at the input, %.3f uVrms in the source" \
        $corner [expr {$rms * 1e6}] [expr {$source_rms * 1e6}]]
    set rows {}
    foreach f $freqs s $densities {
        if {$f >= 0.2 && $f <= 2000} {
            set fit [expr {[dict get $card noise_white] + [dict get $card noise_flicker] / $f}]
            lappend rows [list $f [expr {sqrt($s) * 1e9}] [expr {sqrt($fit) * 1e9}]]
        }
    }
    ::salta::plot::write_data [file join $::work noise_$corner.dat] \
        {frequency_hz record_nv_rthz fit_nv_rthz} $rows
    return [list [expr {$rms * 1e6}] [expr {$source_rms * 1e6}] [llength $values] $record_rate]
}

# A wake every 4 ms for 1 s through the sequencer
proc bursts {corner} {
    set folder [file join $::work $corner bursts]
    set card [prepare $folder $corner]
    set period 4e-3
    set on 1.2e-3
    set count 250

    # Clock only around each wake and each power-down, in windows of
    # counted pulses, to keep the transient free of edges in between.
    set clock {}
    set node clk_src
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {5e-6 + $k * $period}]
        foreach {first pulses} [list [expr {$start - 2.5e-6}] 45 [expr {$start + $on - 2.5e-6}] 10] {
            incr ::clock_node
            set next [expr {$k == $count - 1 && $pulses == 10 ? "0" : "clk_$::clock_node"}]
            lappend clock [format "vclk%d %s %s pulse(0 {vdd} %.9g 1n 1n 0.499u 1u %d)" \
                $::clock_node $node $next [expr {$first + 0.5e-6 - fmod($first, 1e-6)}] $pulses]
            set node $next
        }
    }
    # a 10 Hz sine of 0.2 mV differential at the electrodes throughout
    simulate $folder bursts "Channel model, a wake every 4 ms
.include blocks.inc
.include model.inc
.include [file join $::root model salta_channel_model.spice]
.model salta_seq_model d_cosim simulation=\"[file join $::root build cosim salta_seq_cosim.so]\"
.option method=gear reltol=1e-4
[channel_lines]
vbodyp bodyp 0 sin(0 0.1m 10)
vbodyn bodyn 0 sin(0 -0.1m 10)
[join $clock \n]
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pulse(0 {vdd} 5u 1n 1n $on $period)
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel_model
vddd vddd 0 {vdd}
.control
save v(out) v(ready) v(enable) v(x1.rst) v(bodyp) v(bodyn) i(vdd)
tran 1u [expr {$count * $period}] 0 10u
set wr_singlescale
set wr_vecnames
wrdata bursts.txt v(out) v(ready) v(enable) v(x1.rst) v(bodyp) v(bodyn)
meas tran supply avg i(vdd) from=0 to=[expr {$count * $period}]
.endc
.end"
    set table [::salta::measure::read_table [file join $folder bursts.txt]]
    set times [::salta::measure::column $table time]
    set out [::salta::measure::column $table v(out)]
    set ready [::salta::measure::column $table v(ready)]
    set enable [::salta::measure::column $table v(enable)]
    set vdd [dict get $card vdd]
    set edges [::salta::measure::crossings $times $enable [expr {0.5 * $vdd}] rise]
    if {[llength $edges] != $count} {
        error "[llength $edges] wakes in the burst train, not $count"
    }
    set reset [::salta::measure::column $table v(x1.rst)]
    set input {}
    foreach p [::salta::measure::column $table v(bodyp)] n [::salta::measure::column $table v(bodyn)] {
        lappend input [expr {$p - $n}]
    }
    set gain [expr {[dict get $card cin] / [dict get $card cf]}]

    # Measure each wake on OUT less the input's change since its release,
    # over its own window only, to keep the lists short.
    set wakes {}
    set levels {}
    foreach edge $edges {
        set first [lsearch -real -sorted -bisect $times [expr {$edge - 2e-6}]]
        set last [expr {[lsearch -real -sorted -bisect $times [expr {$edge + 1.01e-3}]] + 1}]
        set span [lrange $times $first $last]
        set release [::salta::measure::first_crossing $span [lrange $reset $first $last] \
            [expr {0.5 * $vdd}] fall $edge]
        set tracked [track_input $span [lrange $out $first $last] [lrange $input $first $last] $release $gain]
        lappend wakes [expr {1e6 * [::salta::measure::wake_time $span $tracked \
            [lrange $ready $first $last] $edge [expr {0.5 * $vdd}]]}]
        lappend levels [::salta::measure::value_at $span $tracked [expr {$edge + 1e-3}]]
    }
    set f [open [file join $folder bursts.log]]
    set log [read $f]
    close $f
    if {![regexp -line {^supply\s*=\s*(\S+)} $log -> supply]} {
        error "the burst train printed no supply current"
    }
    set spread [expr {1e3 * ([tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels])}]
    puts [format "records: %s bursts, worst wake %.2f us, OUT spread %.3f mV, supply %.2f uA" \
        $corner [tcl::mathfunc::max {*}$wakes] $spread [expr {-$supply * 1e6}]]
    return [list [tcl::mathfunc::max {*}$wakes] [tcl::mathfunc::min {*}$wakes] $spread \
        [expr {1e3 * ([lindex $levels end] - [lindex $levels 0])}] [expr {-$supply * 1e6 * $vdd}]]
}

# Run one corner's records and keep the results for the report
proc corner_records {corner {records {linearity noise bursts}}} {
    set results {}
    foreach record $records {
        dict set results $record [$record $corner]
    }
    set f [open [file join $::work $corner results.tcl] w]
    puts $f [list set results $results]
    close $f
}

# Read the transistors' input noise that the model bench printed at a corner
proc transistor_noise {corner} {
    set path [file join $::fits spec model $corner command.log]
    if {![file isfile $path]} {
        error "no model bench log at $path"
    }
    set f [open $path]
    set log [read $f]
    close $f
    if {![regexp -line {^transistor_vn_uvrms\s*=\s*(\S+)\s*$} $log -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "the model bench at $corner printed no transistor noise"
    }
    return $value
}

# Write doc/records.md and its two plots from every corner's results
proc report {} {
    set lines {}
    lappend lines "# Long records on the channel model" ""
    lappend lines "This page is written by `make records` (`scripts/records.tcl`) and is not edited by hand."
    lappend lines "Every record is a run of the Verilog-A model, with the card that the model bench fitted at that corner"
    lappend lines "(`signoff sim signoff/salta.toml model`, run folders under `build/records/fit`)."
    lappend lines "The transistors' figures that the noise is held against come from the same model bench runs." ""
    set thd_rows {}
    set noise_rows {}
    set burst_rows {}
    foreach corner $::corners {
        set path [file join $::work $corner results.tcl]
        if {![file isfile $path]} {
            error "no results of the $corner records"
        }
        source $path
        lassign [dict get $results linearity] rows upper lower
        foreach row $rows {
            lassign $row offset amplitude distortion measured
            lappend thd_rows [format "| %s | %+.1f | %.2f | %.3f | %.4f |" $corner $offset $amplitude $measured $distortion]
        }
        foreach sign {up down} {
            set data {}
            foreach row $rows {
                lassign $row offset amplitude distortion
                if {($offset > 0) == ($sign eq "up")} {
                    lappend data [list $amplitude [expr {max($distortion, 1e-5)}]]
                }
            }
            ::salta::plot::write_data [file join $::work thd_${corner}_$sign.dat] {amplitude_mv thd_pct} $data
        }
        lappend range_rows [format "| %s | %+.2f | %+.2f |" $corner $lower $upper]
        lassign [dict get $results noise] rms source samples rate
        set transistors [transistor_noise $corner]
        set difference [expr {100.0 * ($rms - $transistors) / $transistors}]
        set verdict [expr {abs($difference) <= $::noise_limit ? "met" : "missed"}]
        if {$verdict eq "missed"} {
            lappend ::misses "$corner noise record [format %+.1f $difference] % against the transistors"
        }
        lappend noise_rows [format "| %s | %.3f | %.3f | %.3f | %+.1f | %s | %d | %.0f |" \
            $corner $rms $transistors $source $difference $verdict $samples $rate]
        lassign [dict get $results bursts] worst best spread drift power
        lappend burst_rows [format "| %s | %.2f | %.2f | %.3f | %+.3f | %.2f |" $corner $best $worst $spread $drift $power]
    }

    lappend lines "## Linearity" ""
    lappend lines "A 10 Hz sine is applied differentially through the electrode model, 0.2 s after an offset step of +1 mV or -1 mV"
    lappend lines "that follows the release at 1 ms. THD takes the second to fifth harmonics of OUT from 0.3 s to 0.8 s, with"
    lappend lines "the offset's decay fitted out. The largest amplitude of each offset is the edge of the input range: the"
    lappend lines "sine's peak stops 20 mV at OUT short of the model's output limit, with the offset taken where it comes"
    lappend lines "closest to that limit between the sine's start at 0.2 s and the window's end at 0.8 s, because the offset"
    lappend lines "decays through the lower corner. A case whose OUT comes within 10 mV of either limit is refused. The"
    lappend lines "model's output limits are the levels at which the extracted amplifier's gain-of-11 sweep loses 10 % of"
    lappend lines "its gain (model bench), with 20 mV corners. The model does not carry the transistors' gradual loss of"
    lappend lines "gain inside those limits, so its THD near the edge is a lower bound." ""
    lappend lines "| Corner | Input range below the level at release, mV | above, mV |" "|---|---|---|" {*}$range_rows ""
    lappend lines "| Corner | Offset, mV | Amplitude, mV | Gain against Cin/Cf | THD, % |" "|---|---|---|---|---|" {*}$thd_rows ""
    lappend lines "The plot draws THD below 0.00001 % at that floor." ""
    lappend lines {![THD against amplitude](record_thd.png)} ""
    lappend lines "## Noise" ""
    lappend lines "A 100 s record of seeded noise (seed $::seed), drawn at 8 kHz with the density that the model bench"
    lappend lines "fitted (white plus flicker), enters in the positive lead, because the model's own noise sources are"
    lappend lines "silent in a transient. OUT, divided by Cin/Cf, gives the input-referred spectrum (Welch, 65536-point"
    lappend lines "Hann segments). The first second after release is left out." ""
    lappend lines "The record is held against the transistors' input noise from \`.noise\` in the model bench"
    lappend lines "(\`model/fit_front.sp\`, extracted amplifier), and must lie within $::noise_limit % of it." ""
    lappend lines "| Corner | Input-referred noise of OUT, 0.5 Hz to 1 kHz, µVrms | Transistors, µVrms | Noise of the source alone, µVrms | Record against transistors, % | Within $::noise_limit % | Samples | Rate, Hz |" \
        "|---|---|---|---|---|---|---|---|" {*}$noise_rows ""
    lappend lines {![Spectrum of the noise record](record_noise.png)} ""
    lappend lines "## Burst train" ""
    lappend lines "The sequencer (Verilator, `d_cosim`) wakes the model every 4 ms for 1 s, with `enable` high for 1.2 ms and"
    lappend lines "hold = 10 on the pins, which the sequencer raises to its minimum of 11 cycles. The clock runs only around each"
    lappend lines "wake and each power-down, at 1 MHz. A 10 Hz sine of 0.2 mV amplitude, differential, is applied at the"
    lappend lines "electrodes throughout. Each wake and level is measured on OUT less Cin/Cf times the input's change since"
    lappend lines "that wake's release. The OUT spread is the range of that level 1 ms after each of the 250 enable edges."
    lappend lines "The power is the supply's average over the whole second." ""
    lappend lines "| Corner | Fastest wake, µs | Slowest wake, µs | OUT spread, mV | Last less first, mV | Average power, µW |" \
        "|---|---|---|---|---|---|" {*}$burst_rows ""

    ::salta::plot::render scripts/plots/record_thd.gp doc/record_thd.png $::work \
        [dict create data $::work corners $::corners]
    ::salta::plot::render scripts/plots/record_noise.gp doc/record_noise.png $::work \
        [dict create data $::work corners $::corners]
    set f [open doc/records.md w]
    puts $f [join $lines \n]
    close $f
    puts "records: wrote doc/records.md"
    if {[llength $::misses]} {
        error "missed: [join $::misses {, }]"
    }
}

# fit the model at every corner, run each corner's records, then report
proc main {arguments} {
    set ::clock_node 0
    if {[lindex $arguments 0] eq "--corner"} {
        corner_records {*}[lrange $arguments 1 2]
        return
    }
    if {[lindex $arguments 0] eq "--report"} {
        report
        return
    }
    file delete -force $::work
    file mkdir $::work
    set command [list signoff sim signoff/salta.toml model --corner [join $::corners ,] \
        --samples 0 -j 3 --out $::fits]
    puts "records: [join $command]"
    if {[catch {exec {*}$command 2>@1} log]} {
        puts $log
        error "the model bench failed"
    }
    puts $log
    set children {}
    foreach corner $::corners {
        lappend children [open "|tclsh [info script] --corner $corner 2>@1"]
    }
    set failed 0
    foreach child $children corner $::corners {
        puts -nonewline [read $child]
        if {[catch {close $child} message]} {
            puts stderr "records: $corner failed: $message"
            set failed 1
        }
    }
    if {$failed} {
        error "a corner's records failed"
    }
    report
}

if {[catch {main $argv} message]} {
    puts stderr "records: $message"
    exit 1
}
