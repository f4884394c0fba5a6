#!/usr/bin/env tclsh
# Wake and 40 Hz test signal at typical

source [file join [file dirname [file normalize [info script]]] bench.tcl]

set plot doc/channel_out.png
set work build/plots/channel

# delete the old picture before the run
file delete $plot

# run the channel bench at typical
set log [::salta::run_bench channel channel tt]
if {![regexp {gain_db=([-+0-9.eE]+)} $log -> gain]} {
    puts stderr "channel: the bench printed no gain"
    exit 1
}
puts "channel: gain $gain dB at tt"

# plot OUT against time
set failed [catch {
    set table [::salta::measure::read_table build/signoff/salta.sim.channel/spec/channel/tt/channel.txt]
    ::salta::plot::write_data [file join $work channel_out.dat] {time_ms out_v} \
        [::salta::plot::channel_rows $table]
    ::salta::plot::render scripts/plots/channel_out.gp $plot $work [dict create data $work]
} message]
if {$failed} {
    puts stderr "channel: $message"
    exit 1
}
puts "channel: wrote $plot ([file size $plot] bytes)"
