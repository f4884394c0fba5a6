#!/usr/bin/env tclsh
# Amplifier schematic writer

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root cells]}]
file mkdir $outdir
set out [file join $outdir salta_amp.sch]
set lines {}
set pin 0

proc emit {text} {
    lappend ::lines $text
}

proc label {x y net {flip 1}} {
    incr ::pin
    emit "C {lab_pin.sym} $x $y 0 $flip {name=p$::pin sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# place one MOS with its pins labelled, at twice the grid to leave room for its note
proc mos {kind name x y d g s b w l ng reason} {
    set x [expr {$x * 2}]
    emit "C {sg13g2_pr/sg13_$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_$kind spiceprefix=X}"
    if {[string match *nmos $kind]} {
        set top $d; set bottom $s
    } else {
        set top $s; set bottom $d
    }
    label [expr {$x - 20}] $y $g 0
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x + 20}] [expr {$y + 30}] $bottom
    label [expr {$x + 20}] $y $b
    note [expr {$x - 70}] [expr {$y + 45}] $reason
}

# place a two-pin kit passive
proc passive {kind name x y top bottom params reason} {
    set x [expr {$x * 2}]
    switch $kind {
        rppd {emit "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name $params model=rppd body=vss spiceprefix=X b=0 m=1}"}
        cmim {emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim $params m=1 spiceprefix=X}"}
    }
    label $x [expr {$y - 30}] $top 0
    label $x [expr {$y + 30}] $bottom 0
    note [expr {$x - 40}] [expr {$y + 45}] $reason
}

# header and ports, in subcircuit order
emit "v {xschem version=3.4.5 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"
set y -400
foreach {symbol port} {ipin inp ipin inn opin out ipin vbp ipin vbn ipin en iopin vdd iopin vss} {
    emit "C {$symbol.sym} -600 $y 0 0 {name=port_$port lab=$port}"
    incr y 40
}
note -640 -460 "vbn is not used inside, the port is kept for the bias bus"
note -640 -520 "Typed out by cells/salta_amp.tcl. Edit the script, not this file."

# input stage
mos lv_pmos Mtail 0 -400 tail vbp vdd vdd 4.4u 1u 2 "2.2 x the 2u/1u unit, tail 2.2 uA"
mos hv_pmos M1 0 -200 v1 inp tail tail 600u 1.4u 10 "840 um2, W/L 429, |VGS| 0.61 V at ss_cold"
mos hv_pmos M2 300 -200 n1d inn tail tail 600u 1.4u 10 "matches M1, gm 27 uS at 1.1 uA"
mos lv_nmos M3 300 0 n1d n1d vss vss 12u 30u 3 "360 um2 at W/L 0.4: n1d 0.26 to 0.30 V, M2 keeps 0.35 V at ff 1.08 V"
mos lv_nmos M4 0 0 v1 n1d vss vss 12u 30u 3 "matches M3"

# second stage, A2 and feedforward Aa
mos lv_nmos M10 600 0 n2d v1 vss vss 4u 2u 2 "W/L 2 sets v1 within 60 mV of n1d, M1 and M2 drains matched"
mos lv_pmos M11 600 -400 n2d n2d vdd vdd 8u 1u 2 "1:1 mirror, 4 uA"
mos lv_pmos M12 900 -400 v2 n2d vdd vdd 8u 1u 2 "matches M11"
mos lv_nmos M13 900 0 v2 n1d vss vss 43.2u 30u 12 "3.6 x M3, stage 2 4 uA per branch"

# output stage, A3 and feedforward Af
mos lv_pmos M14 1200 -400 out v2 vdd vdd 80u 0.5u 8 "gm 564 uS at 27 uA (char amp_ol, tt), 280 uS needed"
mos lv_nmos M15 1200 0 out v1 vss vss 32u 2u 16 "8 x M10, 26 uA, 46 mV over vdsat at ff 1.08 V"

# Miller networks with nulling resistors
passive rppd Rm1 1500 -400 v1 c1 "w=0.5e-6 l=57e-6" "29 kOhm, the zero moved with the smaller Cm1: reset-loop margin 74 to 78 deg"
passive cmim Cm1 1500 -250 c1 out "w=42.4e-6 l=42.4e-6" "2.7 pF, 27 uS / 2.7 pF = 1.6 MHz, so frozen release noise settles 2.2 times faster"
passive rppd Rm2 1750 -400 v2 c2 "w=0.5e-6 l=9.5e-6" "5.0 kOhm"
passive cmim Cm2 1750 -250 c2 out "w=36.5e-6 l=36.5e-6" "2.0 pF"

# enable inverter
mos lv_pmos Minvp 0 300 enb en vdd vdd 0.5u 0.13u 1 "minimum, drives clamp gates only"
mos lv_nmos Minvn 0 450 enb en vss vss 0.3u 0.13u 1 "minimum"

# power-down clamps
mos lv_pmos Mcbp 300 300 vbp en vdd vdd 0.5u 1u 1 "pulls the tail gate to vdd"
mos lv_nmos Mctail 600 300 tail enb vss vss 0.5u 1u 1 "long, leaks pA when open"
mos lv_nmos Mcn1d 900 300 n1d enb vss vss 0.5u 1u 1 "as Mctail"
mos lv_nmos Mcv1 1200 300 v1 enb vss vss 0.5u 1u 1 "as Mctail"
mos lv_pmos Mcn2d 300 550 n2d en vdd vdd 0.5u 1u 1 "as Mctail"
mos lv_pmos Mcv2 600 550 v2 en vdd vdd 0.5u 1u 1 "as Mctail"
mos lv_nmos Mcout 900 550 out enb vss vss 1u 0.5u 1 "small, holds OUT at vss"

set f [open $out w]
puts $f [join $lines \n]
close $f
puts "mksch: wrote $out"
