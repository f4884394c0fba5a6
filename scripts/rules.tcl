# Layout rule measurements

namespace eval ::salta::rules {
    namespace export read_gds flatten combine band_rects areas edges wide_rects \
        wide_space lub check

    # GDS layer/datatype of the kit's drawing layers (layers_def.drc, sg13g2.map)
    variable layers {
        Activ 1/0 pSD 14/0 nSD_block 7/21 NWell 31/0 PWell_block 46/21 IND 27/0
        Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal2 134/0
    }

    # wide-metal spacing in um: rule, layer, width over, run over, space (sg13g2_tech_default.json)
    variable wide_rules {
        M1.e Metal1 0.3 1.0 0.22    M1.f Metal1 10.0 10.0 0.6
        M2.e Metal2 0.39 1.0 0.24   M2.f Metal2 10.0 10.0 0.6
        M3.e Metal3 0.39 1.0 0.24   M3.f Metal3 10.0 10.0 0.6
        M4.e Metal4 0.39 1.0 0.24   M4.f Metal4 10.0 10.0 0.6
        M5.e Metal5 0.39 1.0 0.24   M5.f Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }

    # LU.b reach in um, and the accuracy of the distance it reports
    variable lub_limit 20.0
    variable lub_accuracy 0.005
}

# GDS reading

# Decode an 8-byte GDS real (excess-64 base-16 exponent).
proc ::salta::rules::gds_real {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63 ? -1.0 : 1.0}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    return [expr {$sign * $mantissa / 2.0**56 * 16.0**$exponent}]
}

# Read a GDS stream into {dbu_um cells}, cells holding their element lists.
# Every damaged or unknown record is an error, so a figure never comes from half a file.
proc ::salta::rules::read_gds {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rules: cannot read $path"
    }
    set f [open $path rb]
    set data [read $f]
    close $f

    set size [string length $data]
    set position 0
    set cells [dict create]
    set cell {}
    set element {}
    set dbu {}
    set ended 0
    while {$position < $size && !$ended} {
        if {$position + 4 > $size || ![binary scan $data @${position}Sucucu length type kind]} {
            error "rules: $path is truncated at byte $position"
        }
        if {$position == 0 && ($type != 0 || $length != 6)} {
            error "rules: $path is not a GDS stream"
        }
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "rules: $path has a bad record (length $length) at byte $position"
        }
        set body [string range $data $position+4 [expr {$position + $length - 1}]]
        set where "$path byte $position"
        incr position $length

        # structure records
        switch -- $type {
            0 - 1 - 2 - 5 {}
            3 {
                set dbu [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
            }
            6 {
                set cell [string trimright $body \0]
                dict set cells $cell {}
            }
            7 {
                set cell {}
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                if {$cell eq {}} {
                    error "rules: $where: element outside a cell"
                }
                set element [dict create kind [dict get {
                    8 boundary 9 path 10 sref 11 aref 12 text 21 node 45 box
                } $type] mirror 0 angle 0.0 magnification 1.0]
            }
            13 - 14 - 16 - 18 - 19 - 22 - 26 - 27 - 28 - 46 {
                if {$element eq {}} {
                    error "rules: $where: record $type outside an element"
                }
                switch -- $type {
                    13 {binary scan $body S value; dict set element layer $value}
                    14 - 22 - 46 {binary scan $body S value; dict set element datatype $value}
                    16 {binary scan $body I* value; dict set element xy $value}
                    18 {dict set element name [string trimright $body \0]}
                    19 {binary scan $body SS columns rows; dict set element colrow [list $columns $rows]}
                    26 {binary scan $body Su value; dict set element mirror [expr {($value >> 15) & 1}]}
                    27 {dict set element magnification [gds_real $body]}
                    28 {dict set element angle [gds_real $body]}
                }
            }
            17 {
                if {$element eq {} || ![dict exists $element xy]} {
                    error "rules: $where: element without coordinates"
                }
                dict lappend cells $cell $element
                set element {}
            }
            default {
                if {$type > 0x3b} {
                    error "rules: $where: unknown record type $type"
                }
            }
        }
    }
    if {!$ended} {
        error "rules: $path ends before ENDLIB"
    }
    if {$dbu eq {} || $dbu <= 0} {
        error "rules: $path has no database unit"
    }
    return [list $dbu $cells]
}

# Split a Manhattan polygon {x y x y ...} into rectangles {x0 y0 x1 y1}.
proc ::salta::rules::polygon_rects {points} {
    if {[llength $points] < 6 || [llength $points] % 2} {
        error "rules: polygon {$points} has too few points"
    }
    set edges {}
    set ys {}
    foreach {xa ya} $points {xb yb} [concat [lrange $points 2 end] [lrange $points 0 1]] {
        if {$xa != $xb && $ya != $yb} {
            error "rules: polygon edge ($xa $ya)-($xb $yb) is not Manhattan"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set xs {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $y0 && $high >= $y1} {
                lappend xs $x
            }
        }
        foreach {x0 x1} [lsort -integer $xs] {
            if {$x1 > $x0} {
                lappend rects [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $rects
}

# Move a rectangle by a placement: mirror about x, rotate, then shift.
proc ::salta::rules::place_rect {rect mirror angle dx dy} {
    lassign $rect x0 y0 x1 y1
    set corners {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        if {$mirror} {
            set y [expr {-$y}]
        }
        switch -- $angle {
            0 {lappend corners $x $y}
            90 {lappend corners [expr {-$y}] $x}
            180 {lappend corners [expr {-$x}] [expr {-$y}]}
            270 {lappend corners $y [expr {-$x}]}
        }
    }
    lassign $corners xa ya xb yb
    return [list [expr {min($xa, $xb) + $dx}] [expr {min($ya, $yb) + $dy}] \
        [expr {max($xa, $xb) + $dx}] [expr {max($ya, $yb) + $dy}]]
}

# Flatten one cell into a dict of layer name -> rectangles, in database units.
proc ::salta::rules::flatten {cells top} {
    variable layers
    variable flat [dict create]
    if {![dict exists $cells $top]} {
        error "rules: the layout has no cell $top (it has [lsort [dict keys $cells]])"
    }
    set wanted [dict create]
    dict for {name key} $layers {
        dict set wanted $key $name
    }
    set shapes [flatten_cell $cells $top $wanted {}]
    dict for {name key} $layers {
        if {![dict exists $shapes $name]} {
            dict set shapes $name {}
        }
    }
    return $shapes
}

proc ::salta::rules::flatten_cell {cells cell wanted above} {
    variable flat
    if {[dict exists $flat $cell]} {
        return [dict get $flat $cell]
    }
    if {$cell in $above} {
        error "rules: cell $cell contains itself"
    }
    set shapes [dict create]
    foreach element [dict get $cells $cell] {
        set kind [dict get $element kind]
        set xy [dict get $element xy]

        # collect shapes on wanted layers
        if {$kind in {boundary path}} {
            set key [dict get $element layer]/[dict get $element datatype]
            if {![dict exists $wanted $key]} {
                continue
            }
            if {$kind eq "path"} {
                error "rules: cell $cell has a path on layer $key, which is not handled"
            }
            if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} {
                error "rules: cell $cell has an open polygon on layer $key"
            }
            dict lappend shapes [dict get $wanted $key] {*}[polygon_rects [lrange $xy 0 end-2]]
            continue
        }
        if {$kind ni {sref aref}} {
            continue
        }

        # place other cells
        set name [dict get $element name]
        if {![dict exists $cells $name]} {
            error "rules: cell $cell places $name, which the layout does not hold"
        }
        set angle [dict get $element angle]
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-9 || [dict get $element magnification] != 1.0} {
            error "rules: cell $cell places $name at angle $angle, magnification\
                [dict get $element magnification], which is not handled"
        }
        set angle [expr {(90 * $quarter) % 360}]
        set mirror [dict get $element mirror]
        set origins [lrange $xy 0 1]
        if {$kind eq "aref"} {
            lassign [dict get $element colrow] columns rows
            lassign $xy x y xc yc xr yr
            set origins {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend origins \
                        [expr {$x + $column * ($xc - $x) / $columns + $row * ($xr - $x) / $rows}] \
                        [expr {$y + $column * ($yc - $y) / $columns + $row * ($yr - $y) / $rows}]
                }
            }
        }
        set child [flatten_cell $cells $name $wanted [concat $above $cell]]
        foreach {dx dy} $origins {
            dict for {layer rects} $child {
                foreach rect $rects {
                    dict lappend shapes $layer [place_rect $rect $mirror $angle $dx $dy]
                }
            }
        }
    }
    dict set flat $cell $shapes
    return $shapes
}

# Region arithmetic

# Combine named rectangle sets by a formula over in(name), the count of
# rectangles of each set covering a point. Return the region as bands
# {y0 y1 {x0 x1 ...}}, lowest first, with equal neighbours merged.
proc ::salta::rules::combine {sets formula} {
    set formula "($formula) ? 1 : 0"
    set all {}
    set ys {}
    dict for {name rects} $sets {
        set in($name) 0
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x1 > $x0 && $y1 > $y0} {
                lappend all [list $x0 $y0 $x1 $y1 $name]
                lappend ys $y0 $y1
            }
        }
    }
    set all [lsort -integer -index 1 $all]
    set ys [lsort -integer -unique $ys]
    set count [llength $all]
    set next 0
    set active {}
    set bands {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        # update the rectangles crossing this band
        set kept {}
        foreach rect $active {
            if {[lindex $rect 3] > $y0} {
                lappend kept $rect
            }
        }
        set active $kept
        while {$next < $count && [lindex $all $next 1] <= $y0} {
            lappend active [lindex $all $next]
            incr next
        }

        # sweep across the band
        set events {}
        foreach rect $active {
            lassign $rect x0 - x1 - name
            lappend events [list $x0 $name 1] [list $x1 $name -1]
        }
        set intervals {}
        set inside 0
        set events [lsort -integer -index 0 $events]
        set total [llength $events]
        for {set i 0} {$i < $total} {} {
            set x [lindex $events $i 0]
            while {$i < $total && [lindex $events $i 0] == $x} {
                lassign [lindex $events $i] - name step
                incr in($name) $step
                incr i
            }
            set now [expr $formula]
            if {$now && !$inside} {
                set start $x
            } elseif {!$now && $inside} {
                lappend intervals $start $x
            }
            set inside $now
        }

        # append, or stretch the band below when equal
        if {![llength $intervals]} {
            continue
        }
        set last [lindex $bands end]
        if {[lindex $last 1] == $y0 && [lindex $last 2] eq $intervals} {
            lset bands end 1 $y1
        } else {
            lappend bands [list $y0 $y1 $intervals]
        }
    }
    return $bands
}

proc ::salta::rules::band_rects {bands} {
    set rects {}
    foreach band $bands {
        lassign $band y0 y1 intervals
        foreach {x0 x1} $intervals {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

# Return the intervals of a that b does not cover (flat sorted lists).
proc ::salta::rules::subtract {a b} {
    set result {}
    foreach {low high} $a {
        foreach {cut_low cut_high} $b {
            if {$cut_high <= $low || $cut_low >= $high} {
                continue
            }
            if {$cut_low > $low} {
                lappend result $low $cut_low
            }
            set low [expr {max($low, $cut_high)}]
        }
        if {$high > $low} {
            lappend result $low $high
        }
    }
    return $result
}

# Group a region into connected areas, each a list of rectangles.
proc ::salta::rules::areas {bands} {
    set rects {}
    set previous {}
    set parent {}
    set index 0
    foreach band $bands {
        lassign $band y0 y1 intervals
        set current {}
        foreach {x0 x1} $intervals {
            lappend rects [list $x0 $y0 $x1 $y1]
            lappend parent $index
            foreach other $previous {
                lassign [lindex $rects $other] ox0 - ox1 oy1
                if {$oy1 == $y0 && $ox1 > $x0 && $ox0 < $x1} {
                    lset parent [root $parent $other] [root $parent $index]
                }
            }
            lappend current $index
            incr index
        }
        set previous $current
    }
    set groups [dict create]
    for {set i 0} {$i < $index} {incr i} {
        dict lappend groups [root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc ::salta::rules::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Boundary edges of a region as a dict side -> {coordinate low high} runs,
# where side (left right bottom top) is the side on which the region ends.
proc ::salta::rules::edges {bands} {
    set result [dict create left {} right {} bottom {} top {}]
    set count [llength $bands]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $bands $k] y0 y1 intervals
        foreach {x0 x1} $intervals {
            dict lappend result left [list $x0 $y0 $y1]
            dict lappend result right [list $x1 $y0 $y1]
        }
        set below {}
        set above {}
        if {$k > 0 && [lindex $bands $k-1 1] == $y0} {
            set below [lindex $bands $k-1 2]
        }
        if {$k < $count - 1 && [lindex $bands $k+1 0] == $y1} {
            set above [lindex $bands $k+1 2]
        }
        foreach {x0 x1} [subtract $intervals $below] {
            dict lappend result bottom [list $y0 $x0 $x1]
        }
        foreach {x0 x1} [subtract $intervals $above] {
            dict lappend result top [list $y1 $x0 $x1]
        }
    }

    # join vertical runs split by bands
    foreach side {left right} {
        set joined {}
        foreach run [lsort -integer -index 0 [lsort -integer -index 1 [dict get $result $side]]] {
            lassign [lindex $joined end] c low high
            if {[llength $joined] && $c == [lindex $run 0] && $high == [lindex $run 1]} {
                lset joined end 2 [lindex $run 2]
            } else {
                lappend joined $run
            }
        }
        dict set result $side $joined
    }
    return $result
}

# Return rectangles whose union is the part of a region that a square wider
# than width fits in, the same opening the kit's deck makes by sizing down
# and up by width/2.
proc ::salta::rules::wide_rects {bands width} {
    set rects {}
    set count [llength $bands]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $bands $k] bottom top intervals
        set below {}
        if {$k > 0 && [lindex $bands $k-1 1] == $bottom} {
            set below [lindex $bands $k-1 2]
        }

        # start from wide intervals the band below does not continue
        set current {}
        foreach {x0 x1} $intervals {
            if {$x1 - $x0 > $width && [llength [subtract [list $x0 $x1] $below]]} {
                lappend current $x0 $x1
            }
        }

        # grow upwards, keeping each interval at the height where it narrows
        set j $k
        while {[llength $current]} {
            set top [lindex $bands $j 1]
            set next {}
            if {$j < $count - 1 && [lindex $bands $j+1 0] == $top} {
                set band [lindex $bands $j+1 2]
                foreach {x0 x1} $current {
                    foreach {low high} $band {
                        set low [expr {max($low, $x0)}]
                        set high [expr {min($high, $x1)}]
                        if {$high - $low > $width} {
                            lappend next $low $high
                        }
                    }
                }
            }
            if {$top - $bottom > $width} {
                set kept [dict create]
                foreach {x0 x1} $next {
                    dict set kept $x0,$x1 1
                }
                foreach {x0 x1} $current {
                    if {![dict exists $kept $x0,$x1]} {
                        lappend rects [list $x0 $bottom $x1 $top]
                    }
                }
            }
            set current $next
            incr j
        }
    }
    return $rects
}

# Wide-metal spacing

# Check one spacing rule on one layer. Return violations as
# {rule space_dbu run_dbu {x0 y0 x1 y1}} with the gap as the box.
# Nothing in the gap is looked at (no shielding): between two clean
# min-width, min-space lines no third shape fits inside 0.6 um.
proc ::salta::rules::wide_space {bands rule width run space {wide_bands {}}} {
    if {$wide_bands eq {}} {
        set wide_bands $bands
    }
    set metal [edges $bands]

    # file the sides of the wide part by side and coordinate
    set sides [dict create]
    foreach rect [wide_rects $wide_bands $width] {
        lassign $rect x0 y0 x1 y1
        dict lappend sides left,$x0 $y0 $y1
        dict lappend sides right,$x1 $y0 $y1
        dict lappend sides bottom,$y0 $x0 $x1
        dict lappend sides top,$y1 $x0 $x1
    }

    # pair each wide boundary run with the facing runs of any metal
    set found [dict create]
    foreach {side facing direction} {right left 1 left right -1 top bottom 1 bottom top -1} {
        set others [lsort -integer -index 0 [dict get $metal $facing]]
        set coordinates {}
        foreach other $others {
            lappend coordinates [lindex $other 0]
        }
        foreach edge [dict get $metal $side] {
            lassign $edge c low high
            if {![dict exists $sides $side,$c]} {
                continue
            }
            set spans [lsort -integer -stride 2 -index 0 [dict get $sides $side,$c]]
            set first [expr {$direction > 0 ? $c : $c - $space}]
            set i [expr {[lsearch -bisect -integer $coordinates $first] + 1}]
            for {} {$i < [llength $others]} {incr i} {
                lassign [lindex $others $i] oc olow ohigh
                set gap [expr {($oc - $c) * $direction}]
                if {$gap >= $space || $gap <= 0} {
                    break
                }
                foreach {wlow whigh} $spans {
                    set a [expr {max($low, $olow, $wlow)}]
                    set b [expr {min($high, $ohigh, $whigh)}]
                    if {$b - $a <= $run} {
                        continue
                    }
                    set near [expr {min($c, $oc)}]
                    set far [expr {max($c, $oc)}]
                    set box [expr {$side in {left right}
                        ? [list $near $a $far $b] : [list $a $near $b $far]}]
                    dict set found $box [list $rule $gap [expr {$b - $a}] $box]
                }
            }
        }
    }
    return [dict values $found]
}

# LU.b

proc ::salta::rules::bucket {value size} {
    return [expr {int(floor($value / $size))}]
}

# Distance from a point to a rectangle, and the largest distance from any
# point of box to a rectangle.
proc ::salta::rules::point_distance {x y rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {hypot(max($x0 - $x, 0, $x - $x1), max($y0 - $y, 0, $y - $y1))}]
}

proc ::salta::rules::farthest_distance {box rect} {
    lassign $box bx0 by0 bx1 by1
    lassign $rect x0 y0 x1 y1
    set dx [expr {max(max($x0 - $bx0, 0, $bx0 - $x1), max($x0 - $bx1, 0, $bx1 - $x1))}]
    set dy [expr {max(max($y0 - $by0, 0, $by0 - $y1), max($y0 - $by1, 0, $by1 - $y1))}]
    return [expr {hypot($dx, $dy)}]
}

# Return the largest distance from any point of boxes to the nearest tie,
# to within accuracy. Branch and bound over boxes: the centre and corners
# give a lower bound, the nearest tie's farthest corner an upper bound.
# Boxes straddling limit are split down to one unit, so the verdict against
# limit is exact.
proc ::salta::rules::farthest {boxes ties limit accuracy} {
    if {![llength $ties]} {
        return Inf
    }
    set best -1.0
    while {[llength $boxes]} {
        set box [lindex $boxes end]
        set boxes [lrange $boxes 0 end-1]
        lassign $box x0 y0 x1 y1

        set upper Inf
        foreach tie $ties {
            set upper [expr {min($upper, [farthest_distance $box $tie])}]
        }
        set size [expr {max($x1 - $x0, $y1 - $y0)}]
        set open [expr {$best <= $limit && $upper > $limit && $size > 1}]
        if {$upper <= $best + $accuracy && !$open} {
            continue
        }

        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        foreach {px py} [list $x $y $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set value Inf
            foreach tie $ties {
                set value [expr {min($value, [point_distance $px $py $tie])}]
            }
            set best [expr {max($best, $value)}]
        }
        if {$size <= 1} {
            continue
        }

        if {$x1 - $x0 >= $y1 - $y0} {
            lappend boxes [list $x0 $y0 $x $y1] [list $x $y0 $x1 $y1]
        } else {
            lappend boxes [list $x0 $y0 $x1 $y] [list $x0 $y $x1 $y1]
        }
    }
    return $best
}

# Return the ties that can be nearest to some point of bbox, and a bound
# on the distance of every point of bbox to a tie.
proc ::salta::rules::near_ties {bbox ties} {
    set bound Inf
    foreach tie $ties {
        set bound [expr {min($bound, [farthest_distance $bbox $tie])}]
    }
    set near {}
    lassign $bbox x0 y0 x1 y1
    foreach tie $ties {
        lassign $tie tx0 ty0 tx1 ty1
        if {hypot(max($tx0 - $x1, $x0 - $tx1, 0), max($ty0 - $y1, $y0 - $ty1, 0)) <= $bound} {
            lappend near $tie
        }
    }
    return [list $bound $near]
}

# Check LU.b. Return {areas worst_dbu violations}, each violation
# {distance_dbu bbox}. N+ and ties follow the kit's deck: N+ is Activ
# without pSD or nSD_block, a tie is Activ with pSD, both in p-well (neither
# NWell nor PWell_block).
proc ::salta::rules::lub {shapes dbu} {
    variable lub_limit
    variable lub_accuracy
    set sets [dict create]
    foreach name {Activ pSD nSD_block NWell PWell_block} {
        dict set sets $name [dict get $shapes $name]
    }
    set nplus [combine $sets {$in(Activ) && !$in(pSD) && !$in(nSD_block) && !$in(NWell) && !$in(PWell_block)}]
    set ties [band_rects [combine $sets {$in(Activ) && $in(pSD) && !$in(NWell) && !$in(PWell_block)}]]

    set limit [expr {$lub_limit / $dbu}]
    set accuracy [expr {$lub_accuracy / $dbu}]
    set areas [areas $nplus]

    # file the ties in squares as wide as the limit
    set buckets [dict create]
    foreach tie $ties {
        lassign $tie x0 y0 x1 y1
        for {set i [bucket $x0 $limit]} {$i <= [bucket $x1 $limit]} {incr i} {
            for {set j [bucket $y0 $limit]} {$j <= [bucket $y1 $limit]} {incr j} {
                dict lappend buckets $i,$j $tie
            }
        }
    }

    set worst 0.0
    set violations {}
    foreach area $areas {
        set bbox [lindex $area 0]
        foreach rect $area {
            foreach i {0 1} j {2 3} {
                lset bbox $i [expr {min([lindex $bbox $i], [lindex $rect $i])}]
                lset bbox $j [expr {max([lindex $bbox $j], [lindex $rect $j])}]
            }
        }

        # look in the squares around the area first, in all ties when none is in reach
        lassign $bbox x0 y0 x1 y1
        set candidates {}
        for {set i [expr {[bucket $x0 $limit] - 1}]} {$i <= [bucket $x1 $limit] + 1} {incr i} {
            for {set j [expr {[bucket $y0 $limit] - 1}]} {$j <= [bucket $y1 $limit] + 1} {incr j} {
                if {[dict exists $buckets $i,$j]} {
                    lappend candidates {*}[dict get $buckets $i,$j]
                }
            }
        }
        lassign [near_ties $bbox [lsort -unique $candidates]] bound near
        if {$bound > $limit} {
            lassign [near_ties $bbox $ties] bound near
        }

        set distance [farthest $area $near $limit $accuracy]
        set worst [expr {max($worst, $distance)}]
        if {$distance > $limit} {
            lappend violations [list $distance $bbox]
        }
    }
    return [list [llength $areas] $worst [lsort -real -decreasing -index 0 [lsort -index 1 $violations]]]
}

# Whole check

proc ::salta::rules::um {value dbu} {
    return [format %.3f [expr {$value * $dbu}]]
}

proc ::salta::rules::box_um {box dbu} {
    return [join [lmap value $box {um $value $dbu}] " "]
}

# Check one cell of a GDS file. Return {lines figures failed}.
proc ::salta::rules::check {path top} {
    variable wide_rules
    variable lub_limit
    lassign [read_gds $path] dbu cells

    set shapes [flatten $cells $top]
    foreach name {Activ Metal1} {
        if {![llength [dict get $shapes $name]]} {
            error "rules: cell $top has no $name, so it is not a block these rules can check"
        }
    }
    set lines {}
    dict for {name rects} $shapes {
        lappend lines "rules: $top $name [llength $rects] rectangles"
    }

    # LU.b
    lassign [lub $shapes $dbu] count worst violations
    foreach violation $violations {
        lassign $violation distance bbox
        if {$distance == Inf} {
            lappend lines "LU.b: N+ area at [box_um $bbox $dbu] um has no substrate tie"
        } else {
            lappend lines "LU.b: N+ area at [box_um $bbox $dbu] um reaches\
                [um $distance $dbu] um from a substrate tie (limit $lub_limit)"
        }
    }
    set figures [list lub_areas $count lub_violations [llength $violations] \
        lub_worst_um [um $worst $dbu]]

    # wide-metal spacing
    set found {}
    set merged [dict create]
    foreach {rule layer width run space} $wide_rules {
        if {![dict exists $merged $layer]} {
            dict set merged $layer [combine [dict create $layer [dict get $shapes $layer]] "\$in($layer)"]
        }
        set wide_bands {}
        if {$layer eq "TopMetal2"} {
            set wide_bands [combine [dict create TopMetal2 [dict get $shapes TopMetal2] \
                IND [dict get $shapes IND]] {$in(TopMetal2) && !$in(IND)}]
            if {![llength $wide_bands]} {
                continue
            }
        }
        set limits [lmap value [list $width $run $space] {expr {round($value / $dbu)}}]
        foreach violation [wide_space [dict get $merged $layer] $rule {*}$limits $wide_bands] {
            lappend found [list {*}$violation $space]
        }
    }
    set shortfall 0.0
    foreach violation [lsort -index 0 [lsort -integer -index {3 0} [lsort -integer -index {3 1} $found]]] {
        lassign $violation rule gap length box space
        set shortfall [expr {max($shortfall, $space - $gap * $dbu)}]
        lappend lines "$rule: space [um $gap $dbu] um over a [um $length $dbu] um run\
            at [box_um $box $dbu] um (limit $space)"
    }
    lappend figures wide_space_violations [llength $found] \
        wide_space_shortfall_um [format %.3f $shortfall]

    set failed [expr {[llength $violations] + [llength $found] > 0}]
    return [list $lines $figures $failed]
}

# Command line: tclsh scripts/rules.tcl file.gds cell
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/rules.tcl file.gds cell"
        exit 2
    }
    lassign $argv path top
    puts "rules: checking cell $top of $path"
    if {[catch {::salta::rules::check $path $top} result]} {
        puts stderr $result
        exit 2
    }
    lassign $result lines figures failed
    foreach line $lines {
        puts $line
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit $failed
}
