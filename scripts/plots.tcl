#!/usr/bin/env tclsh
# Datasheet curves at every corner

source [file join [file dirname [file normalize [info script]]] bench.tcl]

set corners {tt ss_cold ff_hot}
set jobs 3
set runs build/plots/runs
set work build/plots/data
set figures {
    passband doc/passband.png
    noise doc/noise_density.png
    wake doc/wake.png
    loop doc/loop_gain.png
}

# Return the table and run deck of one bench at one corner
proc run_files {bench corner table} {
    set folder [file join $::runs spec $bench $corner]
    puts "plots: $bench at $corner from $folder"
    return [list [::salta::measure::read_table [file join $folder $table]] \
        [file join $folder run.sp]]
}

# Write each corner's gain curve
proc prepare_passband {} {
    foreach corner $::corners {
        lassign [run_files ac $corner ac.txt] table
        ::salta::plot::write_data [file join $::work passband_$corner.dat] \
            {frequency_hz gain_db} [::salta::plot::passband_rows $table]
    }
}

# Write each corner's noise density
proc prepare_noise {} {
    foreach corner $::corners {
        lassign [run_files noise $corner noise.txt] table
        ::salta::plot::write_data [file join $::work noise_$corner.dat] \
            {frequency_hz density_nv_rthz} [::salta::plot::noise_rows $table]
    }
}

# Write each corner's first wake and its edges
proc prepare_wake {} {
    foreach corner $::corners {
        lassign [run_files wake $corner wake.txt] table deck
        set record [::salta::plot::wake_record $table [::salta::plot::deck_vdd $deck]]
        ::salta::plot::write_data [file join $::work wake_$corner.dat] \
            {time_us out_v enable reset ready} [dict get $record rows]
        ::salta::plot::write_data [file join $::work wake_events_$corner.dat] \
            {release_us ready_us} [list [list [dict get $record release] [dict get $record ready]]]
        puts [format "plots: wake at %s, release %.3f us and ready %.3f us after enable" \
            $corner [dict get $record release] [dict get $record ready]]
    }
}

# Write each corner's loop gain and margin
proc prepare_loop {} {
    foreach corner $::corners {
        lassign [run_files loop $corner loop.txt] table
        set record [::salta::plot::loop_record $table]
        ::salta::plot::write_data [file join $::work loop_$corner.dat] \
            {frequency_hz magnitude_db phase_deg} [dict get $record rows]
        ::salta::plot::write_data [file join $::work loop_margin_$corner.dat] \
            {crossover_hz margin_deg} [list [list [dict get $record crossover] [dict get $record margin]]]
        puts [format "plots: loop at %s, crossover %.3f kHz, margin %.3f deg" \
            $corner [expr {[dict get $record crossover] / 1e3}] [dict get $record margin]]
    }
}

# Run the benches, then draw every picture
proc main {} {
    # delete the old pictures and tables first
    foreach {name path} $::figures {
        file delete $path
    }
    file delete -force $::runs $::work
    file mkdir $::work

    # run every bench at every corner in one signoff call
    set command [list signoff sim signoff/salta.toml ac noise wake loop \
        --corner [join $::corners ,] --samples 0 -j $::jobs --out $::runs]
    puts "plots: [join $command]"
    if {[catch {exec {*}$command 2>@1} log]} {
        puts $log
        error "a bench failed"
    }
    puts $log

    # turn the tables into data files and draw each picture
    foreach {name path} $::figures {
        prepare_$name
        ::salta::plot::render scripts/plots/$name.gp $path $::work \
            [dict create data $::work corners $::corners]
        puts "plots: wrote $path ([file size $path] bytes)"
    }
}

if {[catch main message]} {
    puts stderr "plots: $message"
    exit 1
}
