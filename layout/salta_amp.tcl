# Amplifier layout

# device sizes in um, total width and length as in cells/salta_amp.tcl
array set size {
    Mtail {4.4 1}
    M1    {600 1.4}
    M2    {600 1.4}
    M3    {12 30}
    M4    {12 30}
    M13   {43.2 30}
    M10   {4 2}
    M15   {32 2}
    M11   {8 1}
    M12   {8 1}
    M14   {80 0.5}
    Minvp {0.5 0.13}
    Minvn {0.3 0.13}
    Mcbp  {0.5 1}
    Mctail {0.5 1}
    Mcn1d {0.5 1}
    Mcv1  {0.5 1}
    Mcn2d {0.5 1}
    Mcv2  {0.5 1}
    Mcout {1 0.5}
    Rm1   {0.5 57}
    Rm2   {0.5 9.5}
    Cm1   {42.4 42.4}
    Cm2   {36.5 36.5}
}

# unit patterns, with D for a dummy and tap for a substrate tie strip
set pair_rows {ABBAABBAAB BAABBAABBA ABBAABBAAB BAABBAABBA}
set load_stack {D M13 M3 tap M13 M4 M13 tap M13 M4 M13 tap M3 M13 D}
set sink_stack {D M15 M15 M15 M15 M10 M15 M15 M15 M15 D}
set mirror_stack {D M11 M12 M12 M11 D}

# compensation capacitors from the bottom up, each with the net of its top plate
set capacitors {Cm1 c1 Cm2 c2}

set output [file join build gds salta_amp.gds]

# terminal nets: drain gate source
array set nets {
    Mtail {tail vbp vdd}
    M1 {v1 inp tail}
    M2 {n1d inn tail}
    M3 {n1d n1d vss}
    M4 {v1 n1d vss}
    M13 {v2 n1d vss}
    M10 {n2d v1 vss}
    M15 {out v1 vss}
    M11 {n2d n2d vdd}
    M12 {v2 n2d vdd}
    M14 {out v2 vdd}
    Minvp {enb en vdd}
    Minvn {enb en vss}
    Mcbp {vbp en vdd}
    Mctail {tail enb vss}
    Mcn1d {n1d enb vss}
    Mcv1 {v1 enb vss}
    Mcn2d {n2d en vdd}
    Mcv2 {v2 en vdd}
    Mcout {out enb vss}
}

# channel trunks, west to east, c1 and c2 last to reach the capacitors' top plates
set trunks {vss vdd tail inp inn v1 n1d n2d v2 out vbp en enb c1 c2}
set ports {inp inn out vbp vbn en vdd vss}

# geometry of the kit's MOS generator
set contact_gap 0.38
set column_metal 0.15
set pad_low 0.14
set pad_high 0.30
set poly_end 0.37
set item_gap 0.8
set stack_x 0

# n-well edge to the centre of the pair's guard ring, which puts 2.1 um
# between the pair's well and the vdd well (NW.b1 asks 1.8 um)
set guard_gap 1.05

# Ant.b, largest ratio of metal to gate area
set antenna_ratio 200

namespace path ::tcl::mathfunc

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# square via with its landing metals
proc via {cut x y {below {}} {above {}} {half 0.1} {landing 0.2}} {
    if {$below ne {}} {
        rect $below [expr {$x - $landing}] [expr {$y - $landing}] [expr {$x + $landing}] [expr {$y + $landing}]
    }
    if {$above ne {}} {
        rect $above [expr {$x - $landing}] [expr {$y - $landing}] [expr {$x + $landing}] [expr {$y + $landing}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generated device, centred on x y
proc device {kind name x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return $name
}

# metal3 from x to the trunk of net at height y, or metal5 when lifted
proc stub {net x y {half 0.15} {lift 0}} {
    set trunk [dict get $::trunk_x $net]
    if {$lift} {
        set hop [expr {$x + 0.75}]
        rect metal3 $x [expr {$y - $half}] [expr {$hop + 0.2}] [expr {$y + $half}]
        via via3 $hop $y metal3 metal4 0.1 0.2
        via via4 $hop $y {} metal5 0.1 0.2
        rect metal5 $hop [expr {$y - 0.15}] $trunk [expr {$y + 0.15}]
        via via4 $trunk $y metal4 metal5 0.1 0.2
        lappend ::lifted $y
    } else {
        rect metal3 $x [expr {$y - $half}] $trunk [expr {$y + $half}]
        via via3 $trunk $y metal3 metal4 0.1 0.2
    }
    dict lappend ::taps $net $y
}

# substrate or well tie strip, with its contacts left out where a metal1 line crosses
proc tie {kind x1 x2 y {gaps {}}} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $kind]
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set start [expr {$x1 + 0.07}]
    foreach gap [concat $gaps [list [list [expr {$x2 - 0.07}] $x2]]] {
        lassign $gap from to
        if {$from - $start > 0.4} {
            rect $cont $start [expr {$y - 0.08}] $from [expr {$y + 0.08}]
            rect metal1 $start [expr {$y - 0.15}] $from [expr {$y + 0.15}]
        }
        set start $to
    }
}

# vertical tie strip
proc tie_column {kind x y1 y2} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $kind]
    rect $diff [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect $cont [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# diffusion columns and gates of one MOS centred on x
proc columns {x l nf} {
    set pitch [expr {$l + $::contact_gap}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc gates {x l nf} {
    set pitch [expr {$l + $::contact_gap}]
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend result [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $result
}

# stack of MOS units centred on x from height y; returns the top
# Each unit is one generated device of nf fingers. Sources are the even
# columns (the right one for a single finger); dummies are shorted in metal1.
proc stack {kind x y units nf tie_kind x1 x2} {
    set params [list guard 0 viagate 0 full_metal 1 topc 1 botc 1]

    # finger widths: each name shares its total width among its units
    set count [dict create]
    foreach unit $units {
        dict incr count $unit
    }
    set widths {}
    set length 0
    foreach unit $units {
        if {[info exists ::size($unit)]} {
            lassign $::size($unit) w l
            set length $l
            lappend widths [grid [expr {double($w) / [dict get $count $unit] / $nf}]]
        } else {
            lappend widths {}
        }
    }
    for {set i 0} {$i < [llength $units]} {incr i} {
        if {[lindex $units $i] eq "D"} {
            set j [expr {$i == 0 ? 1 : $i - 1}]
            lset widths $i [lindex $widths $j]
        }
    }

    # place units bottom up
    set placed {}
    set top $y
    set index 0
    foreach unit $units w $widths {
        incr index
        if {$unit eq "tap"} {
            set yc [expr {$top + $::item_gap + 0.15}]
            lappend placed [list tap $yc]
            set top [expr {$yc + 0.15}]
            continue
        }
        set yc [expr {$top + $::item_gap + $w / 2.0 + $::poly_end}]
        set name [string tolower "x${kind}_${unit}_[incr ::serial]"]
        device $kind $name $x $yc [concat [list w $w l $length nf $nf] $params]
        lappend placed [list $unit $yc $w]
        set top [expr {$yc + $w / 2.0 + 0.52}]
    }

    set cols [columns $x $length $nf]
    set gate_x [gates $x $length $nf]
    if {$nf == 1} {
        set source_cols [list [lindex $cols 1]]
        set drain_cols [list [lindex $cols 0]]
    } else {
        set source_cols {}
        set drain_cols {}
        foreach c $cols {
            if {[llength $source_cols] == [llength $drain_cols]} {
                lappend source_cols $c
            } else {
                lappend drain_cols $c
            }
        }
    }
    set left [expr {[lindex $cols 0] - $::column_metal}]
    set right [expr {[lindex $cols end] + $::column_metal}]

    # drains, gate bars and dummies
    set real {}
    set highest_any $y
    foreach item $placed {
        lassign $item unit yc w
        if {$unit eq "tap"} {
            continue
        }
        set highest_any $yc
        set pad [expr {$yc + $w / 2.0}]
        if {$unit eq "D"} {
            rect metal1 $left [expr {$yc - $w / 2.0 - $::pad_high}] $right [expr {$pad + $::pad_high}]
            continue
        }
        lappend real $item
        lassign $::nets($unit) drain gate source
        foreach side {1 -1} {
            rect metal1 [expr {$left - 0.15}] [expr {$yc + $side * ($w / 2.0 + $::pad_low)}] \
                [expr {$right + 0.15}] [expr {$yc + $side * ($w / 2.0 + $::pad_high)}]
        }
        foreach c $drain_cols {
            rect metal2 [expr {$c - 0.15}] [expr {$yc - 0.45}] [expr {$c + 0.15}] [expr {$yc + 0.15}]
            via via2 $c $yc {} metal3 0.1 0.15
        }

        # widen the contacts of a narrow unit, which fall under the minimum metal1 area
        if {$w < 0.45} {
            rect metal1 [expr {[lindex $cols 0] - 0.35}] [expr {$yc - 0.105}] [lindex $cols 0] [expr {$yc + 0.105}]
            rect metal1 [lindex $cols end] [expr {$yc - 0.105}] [expr {[lindex $cols end] + 0.35}] [expr {$yc + 0.105}]
        }
        stub $drain [expr {[lindex $drain_cols 0] - 0.15}] $yc
    }

    # gate line joining the units, riser to the gate stub above the stack
    set first [lindex $real 0]
    set last [lindex $real end]
    set gx [lindex $gate_x 0]
    if {[llength $real] > 1} {
        rect metal1 [expr {$gx - 0.1}] [expr {[lindex $first 1] + [lindex $first 2] / 2.0 + $::pad_low}] \
            [expr {$gx + 0.1}] [expr {[lindex $last 1] + [lindex $last 2] / 2.0 + $::pad_high}]
    }
    set via_y [expr {[lindex $last 1] + [lindex $last 2] / 2.0 + 0.37}]
    via via1 $gx $via_y metal1 metal2 0.1 0.15
    set stub_y [expr {$top + $::item_gap + 0.15}]
    rect metal2 [expr {$gx - 0.1}] $via_y [expr {$gx + 0.1}] [expr {$stub_y + 0.15}]
    via via2 $gx $stub_y metal2 metal3 0.1 0.15

    # Lift the gate stub to metal5 when its metal3 run would exceed half of
    # Ant.b's ratio on this stack's gates, because metal3 joins the gates to
    # their trunk before any other gate shares the charge.
    set gate_net [lindex $::nets([lindex $last 0]) 1]
    set gate_area 0.0
    foreach item $real {
        set gate_area [expr {$gate_area + [lindex $item 2] * $nf * $length}]
    }
    set run [expr {([dict get $::trunk_x $gate_net] - $gx + 0.15) * 0.3}]
    stub $gate_net [expr {$gx - 0.15}] $stub_y 0.15 [expr {$run > $gate_area * $::antenna_ratio / 2.0}]
    set top [expr {$stub_y + 0.15}]

    # sources down to the tie below, and onto any tie strip inside
    foreach c $source_cols {
        rect metal2 [expr {$c - 0.1}] [expr {$y - 0.15}] [expr {$c + 0.1}] $highest_any
        via via1 $c $y {} {} 0.1 0.15
        foreach item $placed {
            if {[lindex $item 0] eq "tap"} {
                via via1 $c [lindex $item 1] {} {} 0.1 0.15
            }
        }
    }

    # tie strips inside the stack, open where the gate line crosses
    foreach item $placed {
        if {[lindex $item 0] eq "tap"} {
            tie $tie_kind $x1 $x2 [lindex $item 1] \
                [list [list [expr {$gx - 0.5}] [expr {$gx + 0.5}]]]
        }
    }
    return $top
}

# region of stacks between tie strips, boxed by a tie ring
proc region {kind tie_kind x y items {well {}}} {
    set bottom $y
    set y [expr {$y + 0.15}]
    set half 0
    foreach item $items {
        lassign $item units nf
        foreach unit $units {
            if {[info exists ::size($unit)]} {
                set half [max $half [expr {$nf * ([lindex $::size($unit) 1] + $::contact_gap) / 2.0}]]
            }
        }
    }
    set x1 [expr {$::stack_x - $half - 1.35}]
    set x2 [expr {$::stack_x + $half + 1.35}]
    set rails [list $y]
    foreach item $items {
        lassign $item units nf
        set top [stack $kind $::stack_x $y $units $nf $tie_kind $x1 $x2]
        set y [expr {$top + $::item_gap + 0.6}]
        lappend rails $y
    }
    foreach rail $rails {
        tie $tie_kind $x1 $x2 $rail
    }
    tie_column $tie_kind $x1 [expr {[lindex $rails 0] - 0.15}] [expr {[lindex $rails end] + 0.15}]
    tie_column $tie_kind $x2 [expr {[lindex $rails 0] - 0.15}] [expr {[lindex $rails end] + 0.15}]
    if {$well ne {}} {
        rect nwell [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$y + 0.75}]
    }
    return [list [expr {$y + 0.15}] $x2 [lindex $rails 0]]
}

# input pair: rows of two-finger units that share their tail columns
proc pair {x y rows} {
    if {$::size(M1) ne $::size(M2)} {
        error "salta_amp: the pair layout needs M1 and M2 of one size"
    }
    set count 0
    foreach row $rows {
        incr count [regexp -all A $row]
    }
    lassign $::size(M1) w l
    set w [grid [expr {double($w) / $count / 2}]]
    set pitch [expr {2 * ($l + $::contact_gap)}]
    set half [expr {$l + $::contact_gap}]
    set params [list w $w l $l nf 2 guard 0 full_metal 1 topc 1 botc 1]
    set units [expr {[string length [lindex $rows 0]] + 2}]
    set first [expr {$x - ($units - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($units - 1) / 2.0 * $pitch}]
    set left [expr {$first - $half - 1.5}]
    set right [expr {$last + $half + 1.5}]
    set row_pitch [expr {$w + 2.6}]
    set pad [expr {$w / 2.0 + 0.22}]

    set yc [expr {$y + 1.5 + $w / 2.0 + 0.4}]
    set bottom [expr {$yc - $w / 2.0 - 1.5 - 0.4}]
    set tail_ys {}
    foreach row $rows {
        set letters D${row}D

        # units
        for {set k 0} {$k < $units} {incr k} {
            set ux [expr {$first + $k * $pitch}]
            device sg13_hv_pmos "xpair_[incr ::serial]" $ux $yc $params
        }

        # straps over the diffusion: tail, then the drains of M1 and M2
        set strap_y [list [expr {$yc - $w / 4.0}] $yc [expr {$yc + $w / 4.0}]]
        foreach sy $strap_y net {tail v1 n1d} {
            rect metal3 [expr {$first - $half - 0.15}] [expr {$sy - 0.3}] $right [expr {$sy + 0.3}]
            stub $net $right $sy 0.3
        }
        lappend tail_ys [lindex $strap_y 0]
        for {set k 0} {$k < $units} {incr k} {
            set ux [expr {$first + $k * $pitch}]
            set letter [string index $letters $k]
            foreach cx [list [expr {$ux - $half}] [expr {$ux + $half}]] {
                via via2 $cx [lindex $strap_y 0] {} {} 0.1 0.25
            }
            switch $letter {
                A {via via2 $ux [lindex $strap_y 1] {} {} 0.1 0.25}
                B {via via2 $ux [lindex $strap_y 2] {} {} 0.1 0.25}
            }
        }

        # gate buses: M1 along the top pads, M2 along the bottom pads
        foreach side {1 -1} net {inp inn} target {A B} {
            set by [expr {$yc + $side * $pad}]
            rect metal3 [expr {$first - $half}] [expr {$by - 0.145}] $right [expr {$by + 0.145}]
            stub $net $right $by 0.145
            for {set k 0} {$k < $units} {incr k} {
                if {[string index $letters $k] eq $target} {
                    set ux [expr {$first + $k * $pitch}]
                    foreach gx [list [expr {$ux - $half / 2.0}] [expr {$ux + $half / 2.0}]] {
                        via via2 $gx $by {} {} 0.1 0.1
                    }
                }
            }
        }

        # dummies: gate, drain and source shorted to the tail
        foreach k [list 0 [expr {$units - 1}]] direction {1 -1} {
            set ux [expr {$first + $k * $pitch}]
            set outer [expr {$ux - $direction * $half}]
            set shared [expr {$ux + $direction * $half}]
            set inner_gate [expr {$ux + $direction * $half / 2.0}]
            rect metal1 [expr {$outer - $direction * 0.15}] [expr {$yc - $w / 2.0 + 0.07}] \
                [expr {$shared + $direction * 0.15}] [expr {$yc + $w / 2.0 - 0.07}]
            rect metal1 [expr {$outer - $direction * 0.15}] [expr {$yc - $w / 2.0 - 0.325}] \
                $inner_gate [expr {$yc + $w / 2.0 + 0.325}]
        }
        set yc [expr {$yc + $row_pitch}]
    }
    set top [expr {$yc - $row_pitch + $w / 2.0 + 1.5 + 0.4}]


    # well ring tied to the tail
    tie n $left $right $bottom
    tie n $left $right $top
    for {set k 1} {$k < [llength $rows]} {incr k} {
        tie n $left $right [expr {$bottom + $w / 2.0 + 1.9 + ($k - 0.5) * $row_pitch}]
    }
    tie_column n $left [expr {$bottom - 0.15}] [expr {$top + 0.15}]
    tie_column n $right [expr {$bottom - 0.15}] [expr {$top + 0.15}]
    foreach ty $tail_ys {
        via via1 $right $ty metal1 metal2
        via via2 $right $ty {} metal3
    }
    rect nwell [expr {$left - 0.8}] [expr {$bottom - 0.8}] [expr {$right + 0.8}] [expr {$top + 0.8}]

    # contacted guard ring to vss around the well
    set ring_left [expr {$left - 0.8 - $::guard_gap}]
    set ring_right [expr {$right + 0.8 + $::guard_gap}]
    set ring_bottom [expr {$bottom - 0.8 - $::guard_gap}]
    set ring_top [expr {$top + 0.8 + $::guard_gap}]
    tie p $ring_left $ring_right $ring_bottom
    tie p $ring_left $ring_right $ring_top
    tie_column p $ring_left [expr {$ring_bottom - 0.15}] [expr {$ring_top + 0.15}]
    tie_column p $ring_right [expr {$ring_bottom - 0.15}] [expr {$ring_top + 0.15}]
    ring_tap vss $ring_right $ring_bottom
    return [list [expr {$ring_top + 0.15}] $ring_right]
}

# nulling resistor, its bar-less guard ring tied to vss
proc resistor {name x y} {
    lassign $::size($name) w l
    set yc [expr {$y + $l / 2.0 + 1.5}]
    device rppd [string tolower x$name] $x $yc [list w $w l $l bar 0 guard 1]
    lassign [dict get {Rm1 {v1 c1} Rm2 {v2 c2}} $name] upper lower
    foreach side {1 -1} net [list $upper $lower] {
        set py [expr {$yc + $side * ($l / 2.0 + 0.24)}]
        rect metal2 [expr {$x - 0.18}] [expr {$yc + $side * ($l / 2.0 + 0.055)}] \
            [expr {$x + 0.18}] [expr {$yc + $side * ($l / 2.0 + 0.5)}]
        via via2 $x $py {} {} 0.1 0.1
        stub $net [expr {$x - 0.15}] $py
    }
    set ring_x [expr {$x + $w / 2.0 + 0.56}]
    via via1 $ring_x $yc metal1 metal2
    via via2 $ring_x $yc {} metal3
    stub vss $ring_x $yc
    return [expr {$yc + $l / 2.0 + 1.5}]
}

# tie a region's ring to its supply trunk
proc ring_tap {net x y} {
    via via1 $x $y metal1 metal2
    via via2 $x $y {} metal3
    stub $net $x $y
}

# start
load salta_amp -silent
set serial 0
set taps [dict create]
set lifted {}

# channel position from the widest block
set pair_units [expr {[string length [lindex $pair_rows 0]] + 2}]
set pair_half [expr {$pair_units / 2.0 * 2 * ([lindex $size(M1) 1] + $contact_gap) + 2.5 + $guard_gap + 0.95}]
set stack_half [expr {[lindex $size(M3) 1] / 2.0 + 3}]
set channel_x [grid [expr {[max $pair_half $stack_half] + 2.0}]]
set trunk_x [dict create]
set index 0
foreach net $trunks {
    dict set trunk_x $net [expr {$channel_x + $index * 1.0}]
    incr index
}

# resistors at the bottom
set y 0
set y [resistor Rm1 0 $y]
set y [resistor Rm2 0 $y]

# NMOS: load mirror, second-stage sink, clamps, output clamp, inverter
set nmos [list \
    [list $load_stack 1] \
    [list $sink_stack 2] \
    [list {Mctail Mcn1d Mcv1} 1] \
    [list {Mcout} 1] \
    [list {Minvn} 1]]
lassign [region sg13_lv_nmos p 0 [expr {$y + 2}] $nmos] y ring_x ring_y
ring_tap vss $ring_x $ring_y

# PMOS in one vdd well: clamps, inverter, output, tail, mirror
set pmos [list \
    [list {Mcbp Mcn2d Mcv2} 1] \
    [list {Minvp} 1] \
    [list {M14} 8] \
    [list {Mtail} 2] \
    [list $mirror_stack 2]]
lassign [region sg13_lv_pmos n 0 [expr {$y + 3}] $pmos well] y ring_x ring_y
ring_tap vdd $ring_x $ring_y

# input pair on top, in its own well inside a guard ring
# The vdd well ends 0.6 um above the PMOS region's top, and the pair's well
# starts 0.8 um below its own bottom.
lassign [pair 0 [expr {$y + 0.6 + 2 * $guard_gap + 0.8}] $pair_rows] y

# Compensation capacitors over the resistors and NMOS stacks, their east
# edge just west of the first top-plate trunk. The bottom plates (Metal5,
# out) cover the other trunks, and out reaches them through a via4 from its
# trunk.
set cap_east [expr {[min {*}[lmap {name net} $capacitors {dict get $trunk_x $net}]] - 1.2}]
set cap_y 0
foreach {name top_net} $capacitors {
    lassign $size($name) w l
    set cx [expr {$cap_east - $w / 2.0 - 0.6}]
    set cy [expr {$cap_y + $l / 2.0 + 0.6}]
    device cap_cmim [string tolower x$name] $cx $cy [list w $w l $l wmax 75 lmax 75]
    if {[dict get $trunk_x out] < $cx - $w / 2.0 + 1} {
        error "salta_amp: the out trunk misses the bottom plate of $name"
    }
    foreach y $lifted {
        if {$y > $cap_y - 1 && $y < $cap_y + $l + 2.2} {
            error "salta_amp: a metal5 gate stub at y = $y runs under $name"
        }
    }

    # bottom plate to out
    set oy [expr {$cy - $l / 4.0}]
    via via4 [dict get $trunk_x out] $oy metal4 metal5 0.1 0.2
    dict lappend taps out $oy

    # top plate to the resistor
    set ty [expr {$cy + $l / 4.0}]
    set tx [dict get $trunk_x $top_net]
    via via4 $tx $ty metal4 metal5 0.1 0.2
    rect metal5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 1.5}] [expr {$ty + 0.5}]
    via via5 [expr {$tx + 0.9}] $ty {} {} 0.31
    rect metal6 $cx [expr {$ty - 1.0}] [expr {$tx + 1.9}] [expr {$ty + 1.0}]
    dict lappend taps $top_net $ty
    set cap_y [expr {$cap_y + $l + 4}]
}

# trunks, each labelled at its top end, the ports made pins
# Inner nets are labelled too, so that scripts/centroid.tcl can find the
# matched devices by their nets.
foreach net $trunks {
    set x [dict get $trunk_x $net]
    set ys [dict get $taps $net]
    set y1 [expr {[min {*}$ys] - 0.2}]
    set y2 [expr {[max {*}$ys] + 0.2}]
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    box [um [expr {$x - 0.2}]] [um [expr {$y2 - 0.4}]] [um [expr {$x + 0.2}]] [um $y2]
    label $net c metal4
    if {$net in $ports} {
        port make
    }
}

# vbn: kept for the bias bus, unused inside
set x [expr {[dict get $trunk_x [lindex $trunks end]] + 1.0}]
rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2
box [um [expr {$x - 0.2}]] [um 1.6] [um [expr {$x + 0.2}]] [um 2]
label vbn c metal4
port make

# ports in subcircuit order
set order 0
foreach net $ports {
    port $net index [incr order]
}

# write
select top cell
file mkdir [file dirname $output]
gds write $output
puts "salta_amp: wrote $output"

# add the EXTBlock marker that Magic leaves off the rppd resistors
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
puts [exec $python [file join [file dirname [info script]] extblock.py] $output]
quit -noprompt
