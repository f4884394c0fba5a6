#!/usr/bin/env tclsh
# Bias and reference schematics

set root [file dirname [file dirname [file normalize [info script]]]]

# write into cells/ or into the folder given, which the rebuilt check compares
set outdir [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root cells]}]
file mkdir $outdir
set header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# pin offsets of the kit symbols
set pins {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
}
set symbols {
    nmos sg13g2_pr/sg13_lv_nmos.sym
    pmos sg13g2_pr/sg13_lv_pmos.sym
    rppd sg13g2_pr/rppd.sym
    rhigh sg13g2_pr/rhigh.sym
    cmim sg13g2_pr/cap_cmim.sym
    wire capa.sym
}

proc reset_sheet {} {
    set ::lines {}
    set ::label 0
}

proc emit {text} {lappend ::lines $text}

proc label {x y net right} {
    incr ::label
    emit "C {lab_pin.sym} $x $y 0 $right {name=l$::label sig_type=std_logic lab=$net}"
}

# place one passive with its labels and its sizing note
proc passive {kind name x y nets attrs note} {
    set x [expr {2 * $x}]
    switch $kind {
        rppd - rhigh {
            emit "C {[dict get $::symbols $kind]} $x $y 0 0 {name=$name $attrs model=$kind body=vss spiceprefix=X b=0 m=1}"
            lassign $nets top bottom
            label $x [expr {$y - 30}] $top 0
            label $x [expr {$y + 30}] $bottom 0
        }
        cmim {
            emit "C {[dict get $::symbols $kind]} $x $y 0 0 {name=$name model=cap_cmim $attrs m=1 spiceprefix=X}"
            lassign $nets top bottom
            label $x [expr {$y - 30}] $top 0
            label $x [expr {$y + 30}] $bottom 0
        }
        wire {
            emit "C {[dict get $::symbols wire]} $x $y 0 0 {name=$name m=1 value=$attrs footprint=1206 device=\"wire load\"}"
            lassign $nets top bottom
            label $x [expr {$y - 30}] $top 0
            label $x [expr {$y + 30}] $bottom 0
        }
    }
    if {$note ne ""} {
        emit "T {$note} [expr {$x + 90}] [expr {$y - 20}] 0 0 0.2 0.2 {}"
    }
}

proc mos {kind name x y d g s w l ng note} {
    set x [expr {2 * $x}]
    if {$kind eq "pmos"} {set bulk vdd} else {set bulk vss}
    set nets [list D $d G $g S $s B $bulk]
    set model sg13_lv_$kind
    emit "C {[dict get $::symbols $kind]} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X}"
    set map [dict get $::pins $kind]
    foreach {pin net} $nets {
        lassign [dict get $map $pin] dx dy
        label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$pin ne "G"}]
    }
    if {$note ne ""} {
        emit "T {$note} [expr {$x + 90}] [expr {$y - 20}] 0 0 0.2 0.2 {}"
    }
}

proc title {text x y} {emit "T {$text} $x $y 0 0 0.4 0.4 {}"}
proc group {text x y} {emit "T {$text} [expr {2 * $x}] $y 0 0 0.3 0.3 {}"}

proc ports {list} {
    set i 0
    set y -400
    foreach {kind net} $list {
        incr i
        emit "C {$kind.sym} -400 $y 0 0 {name=pin$i lab=$net}"
        incr y 40
    }
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    puts "gen_cells: wrote $path"
}

proc symbol {pins} {
    set n [expr {[llength $pins] / 2}]
    set top [expr {-10 * ($n + 1)}]
    set bottom [expr {10 * ($n + 1)}]
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "L 4 -60 $top 60 $top {}\nL 4 -60 $bottom 60 $bottom {}\n"
    append text "L 4 -60 $top -60 $bottom {}\nL 4 60 $top 60 $bottom {}\n"
    set y [expr {$top + 20}]
    foreach {name dir} $pins {
        append text "L 4 -80 $y -60 $y {}\n"
        append text "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$name dir=$dir}\n"
        append text "T {$name} -55 [expr {$y - 6}] 0 0 0.15 0.15 {}\n"
        incr y 20
    }
    append text "T {@symname} -40 [expr {$top - 25}] 0 0 0.2 0.2 {}\n"
    append text "T {@name} -40 [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    append text "T {Typed out by cells/bias_ref.tcl. Edit the script, not this file.} -60 [expr {$bottom + 30}] 0 0 0.1 0.1 {}\n"
    return $text
}

# salta_bias
reset_sheet
title "Constant-gm bias" -400 -560
emit "T {Typed out by cells/bias_ref.tcl. Edit the script, not this file.} -400 -600 0 0 0.2 0.2 {}"
ports {ipin en opin vbp opin vbn iopin vdd iopin vss}

group "Enable inverter" -400 -160
mos nmos MINVN -300 0 enb en vss 0.5u 0.13u 1 "0.13 um: shortest lv nmos leaks least, 0.4 nA/um at ff_hot"
mos pmos MINVP -300 -100 enb en vdd 1u 0.5u 1 "0.5 um: pmos leakage 0.17 nA/um at ff_hot"

group "Beta-multiplier core" 300 -360
mos pmos MP1 300 -200 vbn vpc vdd 2u 1u 1 "unit pmos 2/1 um, mirror of MP2"
mos pmos MP2 700 -200 vpc vpc vdd 2u 1u 1 "unit pmos 2/1 um, the vbp device"
mos nmos MN1 300 100 vbn vbn vss 1u 1u 1 "unit nmos 1/1 um, its gate is vbn, which no block loads"
mos nmos MN2 700 100 vpc vbn ns 8u 1u 8 "K = 8 units, 92 mV across RCORE at tt"
passive rppd RCORE 720 300 {ns nr} {w=0.5e-6 l=184e-6} "184 um x 0.5 um, 95 kOhm, 1.0 uA at tt"
mos nmos MSW1 700 500 nr en vss 4u 0.13u 1 "Ron 220 Ohm, 0.2 % of RCORE, stacks off MN2 leakage of 50 nA at ff_hot"

group "Output replica" 1200 -360
mos pmos MP4 1600 -200 vbp vbp vdd 2u 1u 1 "vbp diode, same as MP2"
mos nmos MN4 1600 100 vbp vbn ns4 8u 1u 8 "copy of MN2, drain near vpc"
passive rppd RREP 1620 300 {ns4 nr4} {w=0.5e-6 l=184e-6} "same as RCORE"
mos nmos MSW2 1600 500 nr4 en vss 4u 0.13u 1 "same as MSW1"

group "Power-down clamps" 2100 -360
mos pmos MCL1 2100 -200 vpc en vdd 0.5u 0.5u 1 "0.5 um to keep off-leakage out of vpc"
mos pmos MCL2 2100 -50 vbp en vdd 0.5u 0.5u 1 "same as MCL1"
mos nmos MCL3 2100 100 vbn enb vss 0.5u 0.13u 1 "0.13 um, least leakage into vbn"

group "Start-up" 2700 -360
mos pmos MSU1 2700 -200 sx vpc vdd 0.5u 1u 1 "senses the core current, lifts sx within 0.25 us of enable at ss_cold"
mos nmos MSU2 2700 100 sx enb vss 0.5u 0.13u 1 "empties CSU in power-down"
mos pmos MSU3 3100 -200 kick enb vdd 0.5u 1u 1 "gates the kick off in power-down"
mos pmos MSU4 3100 100 vbn sx kick 0.5u 1u 1 "kick into vbn, off once sx is at vdd, 58 pA off-leakage at ff_hot"
passive cmim CSU 2720 300 {sx vss} {w=7.0e-6 l=7.0e-6} "7 x 7 um, 74 fF, holds sx low at enable and at a supply ramp"

group "Wire loads" 300 800
set x 300
foreach {net value} {vpc 5f vbn 10f vbp 10f ns 3f nr 2f ns4 3f nr4 2f enb 5f sx 3f kick 2f} {
    passive wire C[string toupper $net] $x 900 [list $net vss] $value ""
    incr x 150
}
write_file $outdir/salta_bias.sch "$header\n[join $::lines \n]\n"
write_file $outdir/salta_bias.sym [symbol {en in vbp out vbn out vdd inout vss inout}]

# salta_ref
reset_sheet
title "Gated reference divider" -400 -560
emit "T {Typed out by cells/bias_ref.tcl. Edit the script, not this file.} -400 -600 0 0 0.2 0.2 {}"
ports {ipin en opin vcm iopin vdd iopin vss}

group "Enable inverters" -400 -160
mos pmos MINV1P -300 -100 enb en vdd 1u 0.5u 1 "0.5 um: pmos leakage 0.17 nA/um at ff_hot"
mos nmos MINV1N -300 0 enb en vss 0.5u 0.13u 1 "0.13 um: lv nmos leaks least"
mos pmos MINV2P -300 200 enn enb vdd 1u 0.5u 1 "same as MINV1P"
mos nmos MINV2N -300 300 enn enb vss 0.5u 0.13u 1 "same as MINV1N"

group "Gated divider" 300 -360
mos pmos MTOP 300 -250 top enb vdd 10u 0.5u 1 "Ron 750 Ohm at ss_cold (1 % of the top leg), 1.7 nA off at ff_hot"
set y -100
set chain {top t1 t2 t3 vcm}
for {set i 0} {$i < 4} {incr i} {
    set note [expr {$i == 0 ? "rhigh unit 6 x 0.5 um, 19.6 kOhm, 4 on top for the 0.20 ratio" : ""}]
    passive rhigh RTOP[expr {$i + 1}] 320 $y [lrange $chain $i [expr {$i + 1}]] {w=0.5e-6 l=6e-6} $note
    incr y 100
}
passive rhigh RBOT 320 $y {vcm bot} {w=0.5e-6 l=6e-6} "one unit below, 12 uA through 5 units at tt"
mos nmos MBOT 300 [expr {$y + 150}] bot enn vss 4u 0.13u 1 "Ron 220 Ohm at ss_cold (1 % of the bottom leg), 1.6 nA off at ff_hot"

group "Keep-alive divider" 1100 -360
set y -250
set chain {vdd k1 k2 k3 k4 k5 k6 k7 vcm k8 vss}
for {set i 0} {$i < 10} {incr i} {
    set note ""
    if {$i == 0} {set note "rhigh unit 500 x 0.5 um, 1.48 MOhm, 8 on top and 2 below"}
    if {$i == 9} {set note "14.8 MOhm in all, 0.08 uA at tt, 0.13 uA at ff_hot"}
    passive rhigh RKEEP[expr {$i + 1}] 1120 $y [lrange $chain $i [expr {$i + 1}]] {w=0.5e-6 l=500e-6} $note
    incr y 100
}

group "Filter capacitor" 1900 -360
passive cmim CF1 1920 -200 {vcm vss} {w=57.5e-6 l=57.5e-6} "2 x 5 pF for kick-back, tau 0.78 us at ss_cold with the X+ load"
passive cmim CF2 1920 0 {vcm vss} {w=57.5e-6 l=57.5e-6} ""

group "Wire loads" 300 900
set x 300
foreach {net value} {enb 5f enn 5f top 3f t1 1f t2 1f t3 1f bot 3f k1 2f k2 2f k3 2f k4 2f k5 2f k6 2f k7 2f k8 2f} {
    passive wire C[string toupper $net] $x 1000 [list $net vss] $value ""
    incr x 150
}
write_file $outdir/salta_ref.sch "$header\n[join $::lines \n]\n"
write_file $outdir/salta_ref.sym [symbol {en in vcm out vdd inout vss inout}]
