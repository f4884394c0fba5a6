#!/usr/bin/env tclsh
# Routed sequencer as a SPICE subcircuit

source [file join [file dirname [file normalize [info script]]] flow_report.tcl]

namespace eval ::salta::seqnet {
    namespace export read_cdl read_spef spice_name write_subckt
}

# Turn an escaped Verilog or SPEF name into a SPICE node name. Brackets mark
# vectors on XSPICE lines, so bus bits become name_N_.
proc ::salta::seqnet::spice_name {name} {
    set plain [string map {\\ {}} $name]
    if {$plain eq "" || ![regexp {^[A-Za-z0-9_\[\].$]+$} $plain]} {
        error "seq_netlist: '$name' is no net name"
    }
    return [string map {[ _ ] _ . _ $ _} $plain]
}

# Read the one subcircuit of an OpenROAD CDL netlist. Return a dict with its
# name, its ports and its instances, each {name nets cell}, nets in pin order.
proc ::salta::seqnet::read_cdl {path} {
    set lines {}
    foreach line [split [::salta::flow::read_report $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "seq_netlist: $path begins with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name ""
    set ports {}
    set instances {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "seq_netlist: $path holds more than one subcircuit"
            }
            if {[llength $words] < 3} {
                error "seq_netlist: $path has a subcircuit without ports"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error "seq_netlist: $path ends a subcircuit it never began"
            }
            set ended 1
        } elseif {[string match x* $first]} {
            if {$name eq "" || $ended} {
                error "seq_netlist: $path has an instance outside its subcircuit"
            }
            if {[llength $words] < 3} {
                error "seq_netlist: $path has a short instance line: $line"
            }
            lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
        } elseif {$first eq ".busdelimiter"} {
            continue
        } else {
            error "seq_netlist: $path has a line it can't read: $line"
        }
    }
    if {$name eq "" || !$ended} {
        error "seq_netlist: $path holds no whole subcircuit"
    }
    if {![llength $instances]} {
        error "seq_netlist: $path has no instances"
    }
    return [dict create name $name ports $ports instances $instances]
}

# Read the total capacitance of every net of a SPEF file, in farads, as a
# dict keyed by the net's name.
proc ::salta::seqnet::read_spef {path} {
    set text [::salta::flow::read_report $path]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text -> scale unit]} {
        error "seq_netlist: $path has no capacitance unit"
    }
    set factors {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 F 1}
    if {![dict exists $factors [string toupper $unit]] || ![string is double -strict $scale]} {
        error "seq_netlist: $path has the unknown capacitance unit '$scale $unit'"
    }
    set factor [expr {$scale * [dict get $factors [string toupper $unit]]}]

    # names behind the map's indices
    set map {}
    set inmap 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "*NAME_MAP"} {
            set inmap 1
            continue
        }
        if {$inmap} {
            if {[regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
                dict set map $index $name
            } elseif {$line ne ""} {
                set inmap 0
            }
        }
    }

    set caps {}
    foreach {- net value} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {[dict exists $map $net]} {
            set net [dict get $map $net]
        } elseif {[string match {\*[0-9]*} $net]} {
            error "seq_netlist: $path names net $net, which its map lacks"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "seq_netlist: $path gives net $net the capacitance '$value'"
        }
        if {[dict exists $caps $net]} {
            error "seq_netlist: $path gives net $net twice"
        }
        dict set caps $net [expr {$value * $factor}]
    }
    if {![dict size $caps]} {
        error "seq_netlist: $path has no nets"
    }
    return $caps
}

# Write the subcircuit under a new name with its ports in the given order,
# each net loaded to the last port (the ground) by its SPEF capacitance.
# Every SPEF net must be a net of the CDL, and every CDL signal net on two
# pins or more must have a capacitance, to avoid a netlist whose loads belong
# to another run.
proc ::salta::seqnet::write_subckt {cdl caps name order path} {
    set cdlports [lmap port [dict get $cdl ports] {spice_name $port}]
    if {[lsort $cdlports] ne [lsort [lmap port $order {spice_name $port}]]} {
        error "seq_netlist: the ports [lsort $order] are not the netlist's [lsort [dict get $cdl ports]]"
    }
    set ground [spice_name [lindex $order end]]
    set supplies [lmap port [lrange $order end-1 end] {spice_name $port}]

    # gather the nets and their pins, and check that each name stays one net
    set nets {}
    set seen {}
    set pins {}
    foreach net [concat [dict get $cdl ports] {*}[lmap instance [dict get $cdl instances] {lindex $instance 1}]] {
        set node [spice_name $net]
        set plain [string map {\\ {}} $net]
        if {[dict exists $seen $node] && [dict get $seen $node] ne $plain} {
            error "seq_netlist: $plain and [dict get $seen $node] both become $node"
        }
        dict set seen $node $plain
        dict incr pins $node
        if {$node ni $nets} {
            lappend nets $node
        }
    }
    set loads {}
    dict for {net value} $caps {
        set node [spice_name $net]
        if {$node ni $nets} {
            error "seq_netlist: the SPEF net $net is not in the netlist"
        }
        dict set loads $node $value
    }
    # A net on one pin alone has no wire, so the SPEF leaves it out.
    foreach node $nets {
        if {$node ni $supplies && [dict get $pins $node] > 1 && ![dict exists $loads $node]} {
            error "seq_netlist: net [dict get $seen $node] has no SPEF capacitance"
        }
    }

    set f [open $path w]
    puts $f "* [dict get $cdl name], routed, with SPEF wire capacitance"
    puts $f "* Generated by scripts/seq_netlist.tcl from the flow's CDL and SPEF. Do not edit."
    puts $f ".subckt $name [join [lmap port $order {spice_name $port}]]"
    foreach instance [dict get $cdl instances] {
        lassign $instance instname instnets cell
        puts $f "[spice_name $instname] [join [lmap net $instnets {spice_name $net}]] $cell"
    }
    set index 0
    foreach node $nets {
        if {[dict exists $loads $node]} {
            puts $f "cw[incr index] $node $ground [format %.4g [dict get $loads $node]]"
        }
    }
    puts $f ".ends"
    close $f
    return [list [llength [dict get $cdl instances]] $index]
}

proc ::salta::seqnet::main {argv} {
    if {[llength $argv] != 5} {
        error "usage: tclsh scripts/seq_netlist.tcl CDL SPEF NAME {PORTS} OUT"
    }
    lassign $argv cdlpath spefpath name order out
    puts "seq_netlist: reading [file tail $cdlpath] and [file tail $spefpath]"
    set cdl [read_cdl $cdlpath]
    set caps [read_spef $spefpath]
    file mkdir [file dirname $out]
    lassign [write_subckt $cdl $caps $name $order $out] cells loads
    puts "seq_netlist: wrote $out with $cells cells and $loads net loads"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::salta::seqnet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
