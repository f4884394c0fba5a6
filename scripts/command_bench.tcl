# Command benches: corner, start-up file and decks in signoff's run folder

namespace eval ::salta::command {}

# Check signoff's settings for a command bench, write the ngspice start-up
# file with the kit's models and any extra OSDI files, the corner include
# with the transistor netlists and the channel top with its co-simulated
# sequencer, and the same without the top for decks of the model. Return the
# run folder.
proc ::salta::command::prepare {tag root {osdi {}}} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$tag: $name is not set, so there is no corner to run"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach device {mosvar psp103 psp103_nqs r3_cmc} {
        puts $f "osdi $models/osdi/$device.osdi"
    }
    foreach extra $osdi {
        puts $f "osdi $extra"
    }
    close $f
    set f [open [file join $dir corner.inc] w]
    puts $f "* corner $::env(SIGNOFF_CORNER) and transistor netlists"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f ".include $root/netlist/salta_channel.spice"
    puts $f ".include $root/netlist/salta_seq_cosim.spice"
    close $f
    set f [open [file join $dir blocks.inc] w]
    puts $f "* corner $::env(SIGNOFF_CORNER) and transistor netlists, without the channel top"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    close $f
    return $dir
}

# Copy a deck into the run folder as name.sp with $ROOT filled in, run it and
# return its log. A failed run or an error in the log ends the bench.
proc ::salta::command::run_deck {tag root dir deck name} {
    set f [open $deck]
    set text [string map [list {$ROOT} $root] [read $f]]
    close $f
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f $text
    close $f
    puts "$tag: ngspice [file tail $deck] as $name"
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        puts stderr "$tag: $name failed ($message), see $log"
        exit 1
    }
    set f [open $log]
    set text [read $f]
    close $f
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses).*$} $text line]} {
        puts stderr "$tag: $name: $line"
        exit 1
    }
    return $text
}
