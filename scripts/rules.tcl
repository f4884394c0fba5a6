# Layout rule measurements

namespace eval ::salta::rules {
    namespace export read_gds flatten labels combine band_rects areas edges wide_rects \
        wide_space lub netlist net_at net_name well_space centroids centroid_check \
        antenna_report antenna check

    # GDS layer/datatype of the kit's drawing layers (layers_def.drc, sg13g2.map)
    variable layers {
        Activ 1/0 pSD 14/0 nSD_block 7/21 NWell 31/0 PWell_block 46/21 IND 27/0 GatPoly 5/0
        Cont 6/0 Metal1 8/0 Via1 19/0 Metal2 10/0 Via2 29/0 Metal3 30/0 Via3 49/0 Metal4 50/0
        Via4 66/0 Metal5 67/0 TopVia1 125/0 TopMetal1 126/0 TopVia2 133/0 TopMetal2 134/0
    }

    # text layers that name the metal under a label
    variable label_layers {
        Metal1 8/25 Metal2 10/25 Metal3 30/25 Metal4 50/25 Metal5 67/25 TopMetal1 126/25
        TopMetal2 134/25
    }

    # conductors, and the cuts joining them: cut, layers below, layer above
    variable conductors {poly diffusion Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable cuts {
        Cont {poly diffusion} Metal1   Via1 Metal1 Metal2   Via2 Metal2 Metal3
        Via3 Metal3 Metal4   Via4 Metal4 Metal5   TopVia1 Metal5 TopMetal1
        TopVia2 TopMetal1 TopMetal2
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

    # NW.b1, n-well space between different nets in um
    variable nwell_space 1.8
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
            13 - 14 - 16 - 18 - 19 - 22 - 25 - 26 - 27 - 28 - 46 {
                if {$element eq {}} {
                    error "rules: $where: record $type outside an element"
                }
                switch -- $type {
                    13 {binary scan $body S value; dict set element layer $value}
                    14 - 22 - 46 {binary scan $body S value; dict set element datatype $value}
                    16 {binary scan $body I* value; dict set element xy $value}
                    18 {dict set element name [string trimright $body \0]}
                    19 {binary scan $body SS columns rows; dict set element colrow [list $columns $rows]}
                    25 {dict set element string [string trimright $body \0]}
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

# Return the labels of the top cell as {text layer x y}, in database units.
# Labels inside placed cells are left out, so device pins name no nets.
proc ::salta::rules::labels {cells top} {
    variable label_layers
    set wanted [dict create]
    dict for {name key} $label_layers {
        dict set wanted $key $name
    }
    set result {}
    foreach element [dict get $cells $top] {
        if {[dict get $element kind] ne "text"} {
            continue
        }
        if {![dict exists $element layer] || ![dict exists $element datatype]} {
            error "rules: cell $top has a label without a layer"
        }
        set key [dict get $element layer]/[dict get $element datatype]
        if {![dict exists $wanted $key]} {
            continue
        }
        if {![dict exists $element string] || [string trim [dict get $element string]] eq {}} {
            error "rules: cell $top has a label without text on layer $key"
        }
        lappend result [list [dict get $element string] [dict get $wanted $key] \
            {*}[lrange [dict get $element xy] 0 1]]
    }
    return $result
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

# Connectivity
#
# Nets are built from drawn conductors only: poly, diffusion cut by poly,
# every metal, and the cuts between them. A channel never joins its source
# and drain, and neither the substrate nor a well joins anything. Pieces
# that carry the same label text are one net, as LVS joins them. Labels
# come from the top cell alone.

# Index rectangles in squares of size, each entry {rect id}.
proc ::salta::rules::index_rects {index rects id size} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i [bucket $x0 $size]} {$i <= [bucket $x1 $size]} {incr i} {
            for {set j [bucket $y0 $size]} {$j <= [bucket $y1 $size]} {incr j} {
                dict lappend index $i,$j [list $rect $id]
            }
        }
    }
    return $index
}

# Return the id of the first entry of index whose rectangle holds x y, or -1.
proc ::salta::rules::index_at {index x y size} {
    set key [bucket $x $size],[bucket $y $size]
    if {![dict exists $index $key]} {
        return -1
    }
    foreach entry [dict get $index $key] {
        lassign $entry rect id
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return $id
        }
    }
    return -1
}

proc ::salta::rules::find {parent id} {
    while {[lindex $parent $id] != $id} {
        set id [lindex $parent $id]
    }
    return $id
}

# Build the nets of flattened shapes and top-cell labels. Return a dict:
# index (conductor -> squares), net (piece -> net id), names (net id ->
# label texts), contacted (pieces of diffusion under a contact), size.
proc ::salta::rules::netlist {shapes labels} {
    variable conductors
    variable cuts
    set size 2000

    # conductor pieces
    set layers [dict create poly [dict get $shapes GatPoly] diffusion [band_rects [combine \
        [dict create Activ [dict get $shapes Activ] GatPoly [dict get $shapes GatPoly]] \
        {$in(Activ) && !$in(GatPoly)}]]]
    foreach layer [lrange $conductors 2 end] {
        dict set layers $layer [dict get $shapes $layer]
    }
    set index [dict create]
    set parent {}
    foreach layer $conductors {
        set squares [dict create]
        foreach area [areas [combine [dict create layer [dict get $layers $layer]] {$in(layer)}]] {
            set squares [index_rects $squares $area [llength $parent] $size]
            lappend parent [llength $parent]
        }
        dict set index $layer $squares
    }

    # join pieces through the cuts
    set contacted [dict create]
    foreach {cut below above} $cuts {
        foreach rect [dict get $shapes $cut] {
            lassign $rect x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            set y [expr {($y0 + $y1) / 2}]
            set upper [index_at [dict get $index $above] $x $y $size]
            foreach layer $below {
                set lower [index_at [dict get $index $layer] $x $y $size]
                if {$lower < 0} {
                    continue
                }
                if {$layer eq "diffusion"} {
                    dict set contacted $lower 1
                }
                if {$upper >= 0} {
                    lset parent [find $parent $lower] [find $parent $upper]
                }
                break
            }
        }
    }

    # join pieces that share a label, and name the nets
    set first [dict create]
    foreach label $labels {
        lassign $label text layer x y
        if {![dict exists $index $layer]} {
            continue
        }
        set piece [index_at [dict get $index $layer] $x $y $size]
        if {$piece < 0} {
            continue
        }
        if {[dict exists $first $text]} {
            lset parent [find $parent $piece] [find $parent [dict get $first $text]]
        } else {
            dict set first $text $piece
        }
    }
    set net {}
    for {set id 0} {$id < [llength $parent]} {incr id} {
        lappend net [find $parent $id]
    }
    set names [dict create]
    dict for {text piece} $first {
        dict lappend names [lindex $net $piece] $text
    }
    return [dict create index $index net $net names $names contacted $contacted size $size]
}

# Return the net id of the conductor at x y, or -1.
proc ::salta::rules::net_at {netlist layer x y} {
    set piece [index_at [dict get $netlist index $layer] $x $y [dict get $netlist size]]
    if {$piece < 0} {
        return -1
    }
    return [lindex [dict get $netlist net] $piece]
}

# Return the label texts of a net joined by slashes, or net<id> when it has none.
proc ::salta::rules::net_name {netlist net} {
    if {[dict exists $netlist names $net]} {
        return [join [lsort [dict get $netlist names $net]] /]
    }
    return net$net
}

# NW.b1
#
# A well takes the nets of its taps, which are n+ diffusion pieces inside
# it with a contact on them. A well without such a tap is a net of its own.

proc ::salta::rules::rect_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {hypot(max($bx0 - $ax1, $ax0 - $bx1, 0), max($by0 - $ay1, $ay0 - $by1, 0))}]
}

proc ::salta::rules::bbox {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        foreach i {0 1} j {2 3} {
            lset box $i [expr {min([lindex $box $i], [lindex $rect $i])}]
            lset box $j [expr {max([lindex $box $j], [lindex $rect $j])}]
        }
    }
    return $box
}

# Check NW.b1. Return {wells smallest_dbu violations}, smallest being the
# least space between wells on different nets (Inf without such a pair),
# each violation {distance_dbu box names} or {joined box names} for a well
# whose taps are on more than one net.
proc ::salta::rules::well_space {shapes netlist dbu} {
    variable nwell_space
    set wells [areas [combine [dict create NWell [dict get $shapes NWell]] {$in(NWell)}]]
    set size [dict get $netlist size]
    set squares [dict create]
    set count [llength $wells]
    for {set k 0} {$k < $count} {incr k} {
        set squares [index_rects $squares [lindex $wells $k] $k $size]
        set nets($k) {}
    }

    # nets of the contacted taps
    set sets [dict create]
    foreach name {Activ GatPoly pSD NWell} {
        dict set sets $name [dict get $shapes $name]
    }
    foreach tap [band_rects [combine $sets {$in(Activ) && !$in(GatPoly) && !$in(pSD) && $in(NWell)}]] {
        lassign $tap x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        set well [index_at $squares $x $y $size]
        set piece [index_at [dict get $netlist index diffusion] $x $y $size]
        if {$well < 0 || $piece < 0 || ![dict exists $netlist contacted $piece]} {
            continue
        }
        lappend nets($well) [lindex [dict get $netlist net] $piece]
    }

    set names {}
    set joined {}
    for {set k 0} {$k < $count} {incr k} {
        set nets($k) [lsort -integer -unique $nets($k)]
        set label [lmap net $nets($k) {net_name $netlist $net}]
        if {![llength $label]} {
            set label [list "no tap"]
        }
        lappend names [join $label ", "]
        if {[llength $nets($k)] > 1} {
            lappend joined [list joined [bbox [lindex $wells $k]] [lindex $names end]]
        }
    }

    # every pair of wells without a common net
    set limit [expr {$nwell_space / $dbu}]
    set smallest Inf
    set violations {}
    for {set a 0} {$a < $count} {incr a} {
        set box_a [bbox [lindex $wells $a]]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set common 0
            foreach net $nets($a) {
                if {$net in $nets($b)} {
                    set common 1
                }
            }
            if {$common} {
                continue
            }
            set box_b [bbox [lindex $wells $b]]
            set apart [rect_distance $box_a $box_b]
            if {$apart >= $limit && $apart >= $smallest} {
                continue
            }
            set distance Inf
            foreach rect_a [lindex $wells $a] {
                foreach rect_b [lindex $wells $b] {
                    set distance [expr {min($distance, [rect_distance $rect_a $rect_b])}]
                }
            }
            set smallest [expr {min($smallest, $distance)}]
            if {$distance < $limit} {
                set pair [lsort [list [lindex $names $a] [lindex $names $b]]]
                set box [bbox [list $box_a $box_b]]
                lappend violations [list $distance $box $pair]
            }
        }
    }
    set violations [lsort -index 0 -real [lsort -index 1 [lsort -index 2 $violations]]]
    return [list $count $smallest [concat [lsort -index 1 $joined] $violations]]
}

# Centroids
#
# A device is every channel (GatPoly over Activ) whose gate is on its gate
# net and whose two sides are on its two diffusion nets, so shorted dummies
# and the other devices of a shared gate line drop out by their nets.

# Return {name {x y area count} ...} for devices {name {gate {net net}} ...},
# x and y being the gate-area centroid in database units.
proc ::salta::rules::centroids {shapes netlist devices} {
    set found [dict create]
    dict for {name spec} $devices {
        dict set found $name {0.0 0.0 0.0 0}
    }
    set sets [dict create Activ [dict get $shapes Activ] GatPoly [dict get $shapes GatPoly]]
    foreach channel [areas [combine $sets {$in(Activ) && $in(GatPoly)}]] {
        lassign [bbox $channel] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        set gate [net_at $netlist poly $x $y]
        set sides {}
        foreach {px py} [list [expr {$x0 - 1}] $y [expr {$x1 + 1}] $y $x [expr {$y0 - 1}] $x [expr {$y1 + 1}]] {
            set net [net_at $netlist diffusion $px $py]
            if {$net >= 0} {
                lappend sides [net_name $netlist $net]
            }
        }
        if {$gate < 0 || [llength $sides] != 2} {
            continue
        }
        set gate [net_name $netlist $gate]
        set sides [lsort $sides]
        dict for {name spec} $devices {
            lassign $spec gate_net side_nets
            if {$gate ne $gate_net || $sides ne [lsort $side_nets]} {
                continue
            }
            lassign [dict get $found $name] sx sy total count
            foreach rect $channel {
                lassign $rect rx0 ry0 rx1 ry1
                set area [expr {double($rx1 - $rx0) * ($ry1 - $ry0)}]
                set sx [expr {$sx + $area * ($rx0 + $rx1) / 2.0}]
                set sy [expr {$sy + $area * ($ry0 + $ry1) / 2.0}]
                set total [expr {$total + $area}]
            }
            dict set found $name [list $sx $sy $total [incr count]]
        }
    }

    set result [dict create]
    dict for {name sums} $found {
        lassign $sums sx sy total count
        if {!$count} {
            error "rules: no channel of $name (gate [lindex [dict get $devices $name] 0],\
                diffusion [lindex [dict get $devices $name] 1]) in the layout"
        }
        dict set result $name [list [expr {$sx / $total}] [expr {$sy / $total}] $total $count]
    }
    return $result
}

# Check the centroids of matched devices in one cell. Devices are
# {name {gate {net net}} ...}, pairs a flat list of names two by two, the
# tolerance in um. Return {lines figures failed}; the figure
# centroid_offset_um is the worst pair.
proc ::salta::rules::centroid_check {path top devices pairs tolerance} {
    lassign [read_gds $path] dbu cells
    set shapes [flatten $cells $top]
    set found [centroids $shapes [netlist $shapes [labels $cells $top]] $devices]

    set lines {}
    dict for {name values} $found {
        lassign $values x y area count
        lappend lines "centroid: $name at [um $x $dbu] [um $y $dbu] um,\
            [format %.3f [expr {$area * $dbu * $dbu}]] um2 of gate in $count channels"
    }
    set worst 0.0
    set failed 0
    set figures {}
    foreach {first second} $pairs {
        foreach name [list $first $second] {
            if {![dict exists $found $name]} {
                error "rules: the pair $first $second names $name, which has no device entry"
            }
        }
        lassign [dict get $found $first] x1 y1
        lassign [dict get $found $second] x2 y2
        set offset [expr {hypot($x1 - $x2, $y1 - $y2) * $dbu}]
        set worst [expr {max($worst, $offset)}]
        lappend figures centroid_${first}_${second}_um [format %.3f $offset]
        if {$offset > $tolerance} {
            set failed 1
            lappend lines "centroid: $first and $second are [format %.3f $offset] um apart,\
                beyond the common-centroid tolerance of $tolerance um"
        }
    }
    return [list $lines [concat [list centroid_offset_um [format %.3f $worst]] $figures] $failed]
}

# Antennas

# cumulative ratio named in the report for each rule's layer
namespace eval ::salta::rules {
    variable antenna_ratios {
        Metal1 m1_ratio Metal2 sum_m1_m2 Metal3 sum_m1_m3 Metal4 sum_m1_m4 Metal5 sum_m1_m5
        TopMetal1 sum_m1_tm1 TopMetal2 sum_m1_tm2 Via1 sum_v1 Via2 sum_v1_v2 Via3 sum_v1_v3
        Via4 sum_v1_v4 TopVia1 sum_v1_tv1 TopVia2 sum_v1_tv2
    }
}

# Read a report of the kit's antenna.drc. Return its violations as
# {rule polygon ratio}, the ratio empty for rules without one. The report
# must end, list the deck's first and last rules and hold an items
# section, so a run that stopped early is an error.
proc ::salta::rules::antenna_report {path} {
    variable antenna_ratios
    if {![file isfile $path] || ![file readable $path]} {
        error "rules: cannot read $path"
    }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $text]
            || ![regexp {</report-database>\s*$} $text]} {
        error "rules: $path is not a whole KLayout report"
    }
    foreach rule {Ant.a Ant.b_Metal1 Ant.b_TopMetal2 Ant.d_TopVia2 Ant.g Ant.i} {
        if {[string first <name>$rule</name> $text] < 0} {
            error "rules: $path has no $rule rule, so the deck did not finish"
        }
    }
    if {[regexp {<items\s*/>} $text]} {
        return {}
    }
    if {![regexp {<items>(.*)</items>} $text - body]} {
        error "rules: $path has no items section"
    }

    set result {}
    set items [regexp -all -inline {<item>.*?</item>} $body]
    if {[string trim [regsub -all {<item>.*?</item>} $body {}]] ne {}} {
        error "rules: $path has text between its items"
    }
    foreach item $items {
        if {![regexp {<category>'?([^<']+)'?</category>} $item - rule]} {
            error "rules: $path has an item without a rule"
        }
        set polygon {}
        regexp {<value>polygon: \(([^)]*)\)</value>} $item - polygon
        set ratio {}
        set layer [lindex [split $rule _] end]
        if {[dict exists $antenna_ratios $layer]} {
            set tag [dict get $antenna_ratios $layer]
            if {![regexp "<value>\\\[#$tag\\\] float: (\[-+0-9.eE\]+)</value>" $item - ratio]
                    || ![string is double -strict $ratio]} {
                error "rules: $path has no $tag in its $rule item"
            }
        }
        lappend result [list $rule $polygon $ratio]
    }
    return $result
}

# Run the kit's antenna deck on one cell, on one thread, in folder.
# Return {lines figures failed}.
proc ::salta::rules::antenna {path top folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "rules: PDK_ROOT is not set, so the kit's antenna deck cannot be found"
    }
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks antenna.drc]
    if {![file isfile $deck]} {
        error "rules: the kit has no antenna deck at $deck"
    }
    if {![file isfile $path]} {
        error "rules: cannot read $path"
    }
    if {[auto_execok klayout] eq {}} {
        error "rules: klayout is not on the PATH"
    }

    # run the deck, with no old report left to read
    file mkdir $folder
    set report [file join $folder antenna.lyrdb]
    set log [file join $folder antenna.log]
    file delete -force $report $log
    if {[catch {exec klayout -b -r $deck -rd input=[file normalize $path] -rd topcell=$top \
            -rd report=[file normalize $report] -rd log=[file normalize $log] -rd threads=1 \
            >& [file join $folder klayout.out]} message]} {
        error "rules: the antenna deck failed on $path ($message), see [file join $folder klayout.out]"
    }

    set violations [antenna_report $report]
    set lines {}
    foreach violation $violations {
        lassign $violation rule polygon ratio
        set line "$rule: gate at ($polygon)"
        if {$ratio ne {}} {
            append line ", ratio [format %.1f $ratio]"
        }
        lappend lines $line
    }
    return [list $lines [list antenna_violations [llength $violations]] [expr {[llength $violations] > 0}]]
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
# NWell nor PWell_block). Only a tie with a contact on it counts.
proc ::salta::rules::lub {shapes dbu} {
    variable lub_limit
    variable lub_accuracy
    set sets [dict create]
    foreach name {Activ pSD nSD_block NWell PWell_block} {
        dict set sets $name [dict get $shapes $name]
    }
    set nplus [combine $sets {$in(Activ) && !$in(pSD) && !$in(nSD_block) && !$in(NWell) && !$in(PWell_block)}]

    # keep the ties under a contact
    set size 2000
    set squares [dict create]
    set pieces [areas [combine $sets {$in(Activ) && $in(pSD) && !$in(NWell) && !$in(PWell_block)}]]
    for {set k 0} {$k < [llength $pieces]} {incr k} {
        set squares [index_rects $squares [lindex $pieces $k] $k $size]
    }
    set contacted [dict create]
    foreach rect [dict get $shapes Cont] {
        lassign $rect x0 y0 x1 y1
        set piece [index_at $squares [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $size]
        if {$piece >= 0} {
            dict set contacted $piece 1
        }
    }
    set ties {}
    foreach piece [dict keys $contacted] {
        lappend ties {*}[lindex $pieces $piece]
    }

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
    variable nwell_space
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
            lappend lines "LU.b: N+ area at [box_um $bbox $dbu] um has no contacted substrate tie"
        } else {
            lappend lines "LU.b: N+ area at [box_um $bbox $dbu] um reaches\
                [um $distance $dbu] um from a contacted substrate tie (limit $lub_limit)"
        }
    }
    set figures [list lub_areas $count lub_violations [llength $violations] \
        lub_worst_um [um $worst $dbu]]

    # NW.b1
    set netlist [netlist $shapes [labels $cells $top]]
    lassign [well_space $shapes $netlist $dbu] wells smallest well_violations
    foreach violation $well_violations {
        lassign $violation distance bbox names
        if {$distance eq "joined"} {
            lappend lines "NW.b1: n-well at [box_um $bbox $dbu] um has taps on $names"
        } else {
            lappend lines "NW.b1: n-wells on [join $names " and "] are [um $distance $dbu] um apart\
                within [box_um $bbox $dbu] um (limit $nwell_space)"
        }
    }
    set space inf
    if {$smallest != Inf} {
        set space [um $smallest $dbu]
    }
    lappend figures nwell_wells $wells nwell_violations [llength $well_violations] nwell_space_um $space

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

    set failed [expr {[llength $violations] + [llength $found] + [llength $well_violations] > 0}]
    return [list $lines $figures $failed]
}

# Command line: tclsh scripts/rules.tcl file.gds cell
# Print the lines and figures of a check and exit with its verdict, or with 2
# when the check could not run
proc ::salta::rules::finish {command} {
    if {[catch {uplevel #0 $command} result]} {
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/rules.tcl file.gds cell"
        exit 2
    }
    lassign $argv path top
    puts "rules: checking cell $top of $path"
    ::salta::rules::finish [list ::salta::rules::check $path $top]
}
