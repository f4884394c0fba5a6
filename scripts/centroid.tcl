# Common centroid of the amplifier's matched devices

source [file join [file dirname [file normalize [info script]]] rules.tcl]

# gate net and diffusion nets of each matched device (cells/salta_amp.tcl)
set devices {
    M1  {inp {tail v1}}
    M2  {inn {tail n1d}}
    M3  {n1d {n1d vss}}
    M4  {n1d {v1 vss}}
    M11 {n2d {n2d vdd}}
    M12 {n2d {v2 vdd}}
}
set pairs {M1 M2 M3 M4 M11 M12}

# Allow 50 nm. The layout script rounds every unit position to the 5 nm
# grid, while the smallest slip that keeps the unit counts (two pair units
# of one row swapped) moves the pair's centroids 0.36 um apart.
set tolerance 0.05

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/centroid.tcl file.gds cell"
    exit 2
}
lassign $argv path top

# measure and judge
puts "centroid: checking [expr {[llength $pairs] / 2}] matched pairs in cell $top of $path"
::salta::rules::finish [list ::salta::rules::centroid_check $path $top $devices $pairs $tolerance]
