#!/usr/bin/env tclsh
# Device and block characterisation runner

# parse arguments
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/char.tcl DECK CORNER ?RUN?"
    exit 2
}
lassign $argv deck corner run
set root [file normalize [file dirname [file dirname [info script]]]]
set deck [file normalize $deck]
if {![file exists $deck]} {
    puts stderr "char: no deck $deck"
    exit 2
}

# corner table, as the specification's limits file sets it
set corners {
    tt      {mos tt res typ cap typ hbt typ dio tt temp 27 vdd 1.2}
    ss_cold {mos ss res wcs cap wcs hbt wcs dio ss temp 0 vdd 1.08}
    ff_hot  {mos ff res bcs cap bcs hbt bcs dio ff temp 70 vdd 1.32}
}
if {![dict exists $corners $corner]} {
    puts stderr "char: unknown corner $corner (tt ss_cold ff_hot)"
    exit 2
}
set c [dict get $corners $corner]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "char: PDK_ROOT is not set"
    exit 2
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# make the run folder
if {$run eq ""} {set run [file rootname [file tail $deck]]}
set dir [file join $root build char $run $corner]
file mkdir $dir

# write the corner header
set f [open [file join $dir corner.inc] w]
puts $f "* corner $corner"
puts $f ".lib $models/models/cornerMOSlv.lib mos_[dict get $c mos]"
puts $f ".lib $models/models/cornerMOShv.lib mos_[dict get $c mos]"
puts $f ".lib $models/models/cornerRES.lib res_[dict get $c res]"
puts $f ".lib $models/models/cornerCAP.lib cap_[dict get $c cap]"
puts $f ".lib $models/models/cornerHBT.lib hbt_[dict get $c hbt]"
puts $f ".lib $models/models/cornerDIO.lib dio_[dict get $c dio]"
puts $f ".option seed=1"
puts $f ".temp [dict get $c temp]"
puts $f ".param vdd=[dict get $c vdd]"
foreach netlist [lsort [glob -nocomplain [file join $root build netlist *.spice]]] {
    puts $f ".include $netlist"
}
if {[file exists $root/netlist/salta_channel.spice]} {
    puts $f ".include $root/netlist/salta_channel.spice"
    puts $f ".include $root/netlist/salta_seq_cosim.spice"
}
close $f

# write the ngspice start-up file
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1"
puts $f "set ng_nomodcheck"
puts $f "set norefvalue"
puts $f "set numdgt=10"
puts $f "set sourcepath = ( . $root )"
foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
    puts $f "osdi $models/osdi/$osdi.osdi"
}
close $f

# run the deck in batch mode
file copy -force $deck [file join $dir deck.sp]
puts "char: $run at $corner in $dir"
cd $dir
if {[catch {exec ngspice -b deck.sp > run.log 2>@1} message]} {
    puts stderr "char: ngspice failed, see $dir/run.log"
    exit 1
}
set f [open run.log]
set log [read $f]
close $f
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
