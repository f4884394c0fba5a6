# Antenna rules on a drawn cell

source [file join [file dirname [file normalize [info script]]] rules.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/antenna.tcl file.gds cell folder"
    exit 2
}
lassign $argv path top folder

# run the kit's antenna.drc and read its report
puts "antenna: running the kit's antenna.drc on cell $top of $path, one thread"
::salta::rules::finish [list ::salta::rules::antenna $path $top $folder]
