# Routed sequencer netlist tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_netlist.tcl]
namespace import ::salta::seqnet::*

set scratch [file join [temporaryDirectory] seq_netlist_test]
file delete -force $scratch
file mkdir $scratch

# write the SPEF cases into the scratch folder
source [file join $root tests cases seqnet_spef.tcl]
::seqnet_cases::write_spef $scratch

# Return a case's path: SPEF cases in the scratch folder, the rest in tests/cases
proc case {name} {
    if {[file extension $name] eq ".spef"} {
        return [file join $::scratch $name]
    }
    return [file join $::root tests cases $name]
}

# Convert a case pair and return the written lines.
proc convert {cdl spef order} {
    set out [file join $::scratch out.spice]
    file delete -force $out
    write_subckt [read_cdl [case $cdl]] [read_spef [case $spef]] gate_routed $order $out
    set f [open $out]
    set lines [split [string trim [read $f]] \n]
    close $f
    return [lrange $lines 2 end]
}

# names
test name-bus {a bus bit leaves its brackets and escapes behind} -body {
    list [spice_name {count\[3\]}] [spice_name {hold[0]}] [spice_name net7]
} -result {count_3_ hold_0_ net7}

test name-garbled {a name with a space or a quote fails} -body {
    spice_name {a"b}
} -returnCodes error -match glob -result {*is no net name*}

# known answer
test convert-known {the small case converts to its known subcircuit} -body {
    convert seqnet_small.cdl seqnet_small.spef {a b[0] y VDD VSS}
} -result [list \
    {.subckt gate_routed a b_0_ y VDD VSS} \
    {X_1_ n_0_ a b_0_ VDD VSS sg13g2_nand2_1} \
    {Xout y n_0_ VDD VSS sg13g2_inv_1} \
    {Xtie spare VDD VSS sg13g2_tielo} \
    {cw1 a VSS 2.5e-16} \
    {cw2 b_0_ VSS 2e-15} \
    {cw3 y VSS 5e-16} \
    {cw4 n_0_ VSS 1.5e-15} \
    {.ends}]

test convert-order {the ports follow the given order, not the netlist's} -body {
    lindex [convert seqnet_small.cdl seqnet_small.spef {y b[0] a VDD VSS}] 0
} -result {.subckt gate_routed y b_0_ a VDD VSS}

test read-spef-units {femtofarads and the name map give the capacitances in farads} -body {
    set caps [read_spef [case seqnet_small.spef]]
    lmap net [list {n\[0\]} a {b[0]}] {format %.4g [dict get $caps $net]}
} -result {1.5e-15 2.5e-16 2e-15}

test read-cdl-continuation {continued lines join their instance} -body {
    set cdl [read_cdl [case seqnet_small.cdl]]
    list [dict get $cdl name] [dict get $cdl ports] [lindex [dict get $cdl instances] 1]
} -result {gate {a {b[0]} y VDD VSS} {Xout {y {n\[0\]} VDD VSS} sg13g2_inv_1}}

# refusals
test ports-differ {ports that are not the netlist's fail} -body {
    convert seqnet_small.cdl seqnet_small.spef {a y VDD VSS}
} -returnCodes error -match glob -result {*are not the netlist's*}

test spef-missing-net {a wired net without a capacitance fails} -body {
    convert seqnet_small.cdl seqnet_missing_net.spef {a b[0] y VDD VSS}
} -returnCodes error -match glob -result {*n\[0\] has no SPEF capacitance*}

test spef-stray-net {a SPEF net that the netlist lacks fails} -body {
    convert seqnet_small.cdl seqnet_stray_net.spef {a b[0] y VDD VSS}
} -returnCodes error -match glob -result {*SPEF net z is not in the netlist*}

test spef-garbled-cap {a capacitance that is not a number fails} -body {
    read_spef [case seqnet_garbled_cap.spef]
} -returnCodes error -match glob -result {*gives net y the capacitance 'oops'*}

test spef-no-unit {a SPEF without its capacitance unit fails} -body {
    read_spef [case seqnet_no_unit.spef]
} -returnCodes error -match glob -result {*no capacitance unit*}

test spef-no-map {an index that the name map lacks fails} -body {
    read_spef [case seqnet_no_map.spef]
} -returnCodes error -match glob -result {*names net \*2, which its map lacks*}

test spef-missing-file {a missing SPEF fails} -body {
    read_spef [case seqnet_none.spef]
} -returnCodes error -match glob -result {*no report*}

test cdl-collide {two nets that become one SPICE name fail} -body {
    convert seqnet_collide.cdl seqnet_small.spef {a b[0] y VDD VSS}
} -returnCodes error -match glob -result {*both become n_0_*}

test cdl-cut {a netlist cut before its end fails} -body {
    read_cdl [case seqnet_cut.cdl]
} -returnCodes error -match glob -result {*no whole subcircuit*}

test cdl-garbled {a line that is no instance fails} -body {
    read_cdl [case seqnet_garbled.cdl]
} -returnCodes error -match glob -result {*can't read: R1*}

file delete -force $scratch
cleanupTests
