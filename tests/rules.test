# Layout rule tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts rules.tcl]
source $script

# write the case layouts into a scratch folder
set cases [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] salta_rules_[pid]]
file mkdir $cases
puts [exec [info nameofexecutable] [file join $root tests cases rules_cases.tcl] $cases]

# check one case layout and return its figures, failed among them
proc figures {name} {
    lassign [::salta::rules::check [file join $::cases rules_$name.gds] top] lines figures failed
    return [dict replace $figures failed $failed]
}

# return the violation lines of one case
proc violations {name} {
    lassign [::salta::rules::check [file join $::cases rules_$name.gds] top] lines
    return [lsearch -all -inline -not -glob $lines "rules: *"]
}

proc figure {name key} {
    return [dict get [figures $name] $key]
}

# run the command line and return its exit status and output
proc command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    return [list $status $output]
}

# Kit numbers

test rules-kit-numbers {the rule values are the kit's deck values} -body {
    set f [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
        sg13g2_tech_default.json]]
    set json [read $f]
    close $f
    set kit {}
    foreach key {M1_e_w M1_e_cr M1_e M1_f_w M1_f_cr M1_f Mn_e_w Mn_e_cr Mn_e Mn_f_w Mn_f_cr Mn_f
            TM2_bR_w TM2_bR_cr TM2_bR LU_b NW_b1} {
        if {![regexp "\"$key\":\\s*(\[0-9.\]+)" $json - value]} {
            error "no $key in the kit's rule values"
        }
        lappend kit [expr {double($value)}]
    }
    set ours {}
    foreach {rule layer width run space} $::salta::rules::wide_rules {
        if {$rule in {M1.e M1.f M2.e M2.f TM2.bR}} {
            lappend ours [expr {double($width)}] [expr {double($run)}] [expr {double($space)}]
        }
    }
    lappend ours [expr {double($::salta::rules::lub_limit)}] [expr {double($::salta::rules::nwell_space)}]
    expr {$ours eq $kit ? "same" : "kit $kit, script $ours"}
} -result same

test rules-kit-layers {the layer numbers are the kit's deck numbers} -body {
    set f [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
        layers_def.drc]]
    set deck [read $f]
    close $f
    set names {Activ activ_drw pSD psd_drw nSD_block nsd_block NWell nwell_drw PWell_block pwell_block
        IND ind_drw GatPoly gatpoly_drw Cont cont_drw Metal1 metal1_drw Via1 via1_drw Metal2 metal2_drw
        Via2 via2_drw Metal3 metal3_drw Via3 via3_drw Metal4 metal4_drw Via4 via4_drw
        Metal5 metal5_drw TopVia1 topvia1_drw TopMetal1 topmetal1_drw TopVia2 topvia2_drw
        TopMetal2 topmetal2_drw}
    set wrong {}
    foreach {name variable} $names {
        if {![regexp "\\m$variable = get_polygons\\((\\d+), (\\d+)\\)" $deck - number datatype]
                || [dict get $::salta::rules::layers $name] ne "$number/$datatype"} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test rules-kit-labels {the label layers are the kit's text layers} -body {
    set f [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
        layers_def.drc]]
    set deck [read $f]
    close $f
    set wrong {}
    dict for {name key} $::salta::rules::label_layers {
        set variable [string tolower $name]_text
        if {![regexp "\\m$variable = labels\\((\\d+), (\\d+)\\)" $deck - number datatype]
                || $key ne "$number/$datatype"} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# LU.b

test rules-clean {a clean layout passes with its own figures} -body {
    figures clean
} -result {lub_areas 2 lub_violations 0 lub_worst_um 4.123 nwell_wells 2 nwell_violations 0 nwell_space_um 23.000 wide_space_violations 0 wide_space_shortfall_um 0.000 failed 0}

test rules-lub-far {an N+ area reaching 25 um from the only tie is flagged with that distance} -body {
    list [figure lub_far lub_violations] [figure lub_far lub_worst_um] [violations lub_far]
} -result {1 25.000 {{LU.b: N+ area at 25.000 0.000 26.000 1.000 um reaches 25.000 um from a contacted substrate tie (limit 20.0)}}}

test rules-lub-strip {a strip that starts near the tie and reaches 25 um is flagged} -body {
    list [figure lub_strip lub_violations] [figure lub_strip lub_worst_um]
} -result {1 25.000}

test rules-lub-between {the farthest point inside an area between two ties is found} -body {
    set worst [figure lub_between lub_worst_um]
    list [figure lub_between lub_violations] [expr {abs($worst - 25.0) <= $::salta::rules::lub_accuracy}]
} -result {1 1}

test rules-lub-order {two violations give the same worst and lines in either order} -body {
    set forward [list [figures lub_two] [violations lub_two]]
    set backward [list [figures lub_two_reversed] [violations lub_two_reversed]]
    list [expr {$forward eq $backward}] [dict get [lindex $forward 0] lub_worst_um] \
        [dict get [lindex $forward 0] lub_violations]
} -result {1 30.000 2}

test rules-lub-farthest-order {the search gives one answer for boxes in either order} -body {
    set ties {{0 0 1000 1000} {51000 0 52000 1000}}
    set boxes {{2000 0 51000 1000} {52000 0 60000 1000}}
    list [format %.0f [::salta::rules::farthest $boxes $ties 20000 1]] \
        [format %.0f [::salta::rules::farthest [lreverse $boxes] [lreverse $ties] 20000 1]]
} -result {25000 25000}

test rules-lub-wells {N+ inside NWell or under PWell_block is left out} -body {
    list [figure lub_wells lub_areas] [figure lub_wells lub_violations]
} -result {1 0}

test rules-lub-notie {N+ without any tie fails with an infinite distance} -body {
    list [figure lub_notie lub_worst_um] [figure lub_notie failed] [violations lub_notie]
} -result {inf 1 {{LU.b: N+ area at 0.000 0.000 1.000 1.000 um has no contacted substrate tie}}}

test rules-lub-uncontacted {p+ without a contact 2 um from N+ is no tie, so the contacted one 25 um away counts} -body {
    list [figure lub_uncontacted lub_worst_um] [figure lub_uncontacted failed] [violations lub_uncontacted]
} -result {25.000 1 {{LU.b: N+ area at 25.000 0.000 26.000 1.000 um reaches 25.000 um from a contacted substrate tie (limit 20.0)}}}

test rules-lub-hierarchy {placed, rotated, mirrored and arrayed cells are flattened} -body {
    lmap line [violations lub_hierarchy] {lindex $line 10}
} -result {54.231 52.498 51.196 31.000 26.000}

# NW.b1

test rules-nw-close {wells on different nets 1.6 um apart are flagged with that space} -body {
    list [figure nw_close nwell_space_um] [figure nw_close failed] [violations nw_close]
} -result {1.600 1 {{NW.b1: n-wells on a and b are 1.600 um apart within 0.000 0.000 9.600 4.000 um (limit 1.8)}}}

test rules-nw-clear {wells on different nets 1.8 um apart pass} -body {
    list [figure nw_clear nwell_space_um] [figure nw_clear nwell_violations] [figure nw_clear failed]
} -result {1.800 0 0}

test rules-nw-same {wells on one net 1 um apart pass} -body {
    list [figure nw_same nwell_wells] [figure nw_same nwell_space_um] [figure nw_same failed]
} -result {2 inf 0}

test rules-nw-notap {a well whose tap has no contact is on a net of its own} -body {
    violations nw_notap
} -result {{NW.b1: n-wells on a and no tap are 1.600 um apart within 0.000 0.000 9.600 4.000 um (limit 1.8)}}

test rules-nw-joined {a well with taps on two nets is flagged} -body {
    list [figure nw_joined failed] [violations nw_joined]
} -result {1 {{NW.b1: n-well at 0.000 0.000 4.000 14.000 um has taps on a, b}}}

test rules-nw-order {spaces of 1.6 and 1.7 um give the same smallest and lines in either order} -body {
    set forward [list [figures nw_two] [violations nw_two]]
    set backward [list [figures nw_two_reversed] [violations nw_two_reversed]]
    list [expr {$forward eq $backward}] [dict get [lindex $forward 0] nwell_space_um] \
        [dict get [lindex $forward 0] nwell_violations]
} -result {1 1.600 2}

test rules-nw-blank {a label without text is an error} -body {
    figures nw_blank
} -returnCodes error -match glob -result {rules: cell top has a label without text*}

# Centroids

set devices {P {g {s p}} Q {g {s q}}}

proc centroid {name {devices {P {g {s p}} Q {g {s q}}}} {pairs {P Q}}} {
    return [::salta::rules::centroid_check [file join $::cases rules_$name.gds] top $devices $pairs 0.05]
}

test rules-centroid-mirror {units drawn PQQP share one centroid and pass} -body {
    lassign [centroid centroid_mirror] lines figures failed
    list $figures $failed
} -result {{centroid_offset_um 0.000 centroid_P_Q_um 0.000} 0}

test rules-centroid-slip {units slipped to PPQQ are 8 um apart and fail, the shorted dummy left out} -body {
    lassign [centroid centroid_slip] lines figures failed
    list [lsearch -all -inline -glob $lines "*channels"] $figures $failed
} -result {{{centroid: P at 3.000 0.500 um, 0.400 um2 of gate in 2 channels} {centroid: Q at 11.000 0.500 um, 0.400 um2 of gate in 2 channels}} {centroid_offset_um 8.000 centroid_P_Q_um 8.000} 1}

test rules-centroid-weighted {channels weigh by gate area} -body {
    lassign [centroid centroid_weighted] lines figures failed
    list [lindex $lines 0] [dict get $figures centroid_offset_um]
} -result {{centroid: P at 4.000 0.000 um, 0.600 um2 of gate in 2 channels} 0.000}

test rules-centroid-order {offsets of 4 and 3 um give the same worst in either order of shapes and pairs} -body {
    set devices {P {g {s p}} Q {g {s q}} R {h {s r}} T {h {s t}}}
    set results {}
    foreach name {centroid_two centroid_two_reversed} {
        foreach pairs {{P Q R T} {R T P Q}} {
            lassign [centroid $name $devices $pairs] lines figures failed
            lappend results [list [dict get $figures centroid_offset_um] $failed]
        }
    }
    lsort -unique $results
} -result {{4.000 1}}

test rules-centroid-missing-device {a device with no channel is an error, not a pass} -body {
    centroid centroid_mirror {P {g {s p}} Q {g {s nokit}}}
} -returnCodes error -match glob -result {rules: no channel of Q *}

test rules-centroid-missing-file {a missing layout is an error} -body {
    centroid missing
} -returnCodes error -match glob -result {rules: cannot read *}

test rules-centroid-command {the command line fails on a missing layout and on a wrong cell} -body {
    set centroid [file join $root scripts centroid.tcl]
    set results {}
    foreach arguments [list [list [file join $cases rules_missing.gds] top] \
            [list [file join $cases rules_centroid_mirror.gds] nokit] {}] {
        lappend results [catch {exec [info nameofexecutable] $centroid {*}$arguments 2>@1}]
    }
    set results
} -result {1 1 1}

# Antennas

foreach {name result} {
    clean {}
    empty_items {}
    violation {{Ant.b_Metal3 {-0.065,202.85;-0.065,203.15;0.065,203.15;0.065,202.85} 322.158974359}}
} {
    test rules-antenna-report-$name "the $name antenna report is read" -body {
        ::salta::rules::antenna_report [file join $cases antenna_$name.lyrdb]
    } -result $result
}

foreach {name pattern} {
    cut {rules: * is not a whole KLayout report}
    no_items {rules: * has no items section}
    no_rules {rules: * has no Ant.a rule, so the deck did not finish}
    no_ratio {rules: * has no sum_m1_m3 in its Ant.b_Metal3 item}
    missing {rules: cannot read *}
} {
    test rules-antenna-report-$name "the $name antenna report is an error" -body {
        ::salta::rules::antenna_report [file join $cases antenna_$name.lyrdb]
    } -returnCodes error -match glob -result $pattern
}

test rules-antenna-deck {the kit's deck flags 0.039 um2 of gate on 10 um2 of Metal1 and passes 5 um2} -body {
    set results {}
    foreach name {antenna_long antenna_short} {
        lassign [::salta::rules::antenna [file join $cases rules_$name.gds] top \
            [file join $cases $name]] lines figures failed
        lappend results [lindex $lines 0] $figures $failed
    }
    set results
} -result {{Ant.b_Metal1: gate at (0.435,0;0.435,0.3;0.565,0.3;0.565,0), ratio 256.4} {antenna_violations 7} 1 {} {antenna_violations 0} 0}

test rules-antenna-missing {a missing layout is an error, not a clean report} -body {
    ::salta::rules::antenna [file join $cases rules_missing.gds] top [file join $cases antenna_missing]
} -returnCodes error -match glob -result {rules: cannot read *}

test rules-antenna-nokit {a kit folder without the deck is an error} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $cases nokit]
    catch {::salta::rules::antenna [file join $cases rules_antenna_long.gds] top \
        [file join $cases antenna_nokit]} message
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {rules: the kit has no antenna deck at *}

# Wide-metal spacing

test rules-m2-close {a 1 um Metal2 line 0.2 um from a neighbour over 2 um is flagged} -body {
    violations m2_close
} -result {{M2.e: space 0.200 um over a 2.000 um run at 1.000 0.000 1.200 2.000 um (limit 0.24)}}

test rules-m2-stacked {the pair is found across horizontal edges too} -body {
    violations m2_stacked
} -result {{M2.e: space 0.200 um over a 2.000 um run at 0.000 1.000 2.000 1.200 um (limit 0.24)}}

test rules-m2-clear {the same pair at 0.3 um passes} -body {
    list [figure m2_clear wide_space_violations] [figure m2_clear failed]
} -result {0 0}

test rules-m2-narrow {narrow lines at 0.2 um are not flagged by the wide rule} -body {
    figure m2_narrow wide_space_violations
} -result 0

test rules-m2-huge {a 12 um line over 12 um at 0.4 um is flagged by the 0.6 um rule only} -body {
    violations m2_huge
} -result {{M2.f: space 0.400 um over a 12.000 um run at 12.000 0.000 12.400 12.000 um (limit 0.6)}}

test rules-m2-merged {lines drawn from narrow or stacked pieces are merged before width and run} -body {
    lmap line [violations m2_merged] {lindex $line 6}
} -result {2.000 2.000 4.000 2.800}

test rules-m2-run {a run of exactly 1 um passes and one of 1.2 um is flagged} -body {
    violations m2_run
} -result {{M2.e: space 0.200 um over a 1.200 um run at -0.200 2.000 0.000 3.200 um (limit 0.24)}}

test rules-wide-order {two violations give the same shortfall and lines in either order} -body {
    set forward [list [figures wide_two] [violations wide_two]]
    set backward [list [figures wide_two_reversed] [violations wide_two_reversed]]
    list [expr {$forward eq $backward}] [dict get [lindex $forward 0] wide_space_shortfall_um] \
        [dict get [lindex $forward 0] wide_space_violations]
} -result {1 0.140 2}

test rules-m1-close {Metal1 is checked at 0.22 um and at 0.6 um} -body {
    lmap line [violations m1_close] {lrange $line 0 2}
} -result {{M1.e: space 0.200} {M1.f: space 0.500}}

test rules-mn-close {Metal3 to Metal5 are each checked} -body {
    lmap line [violations mn_close] {lrange $line 0 2}
} -result {{M3.e: space 0.200} {M3.f: space 0.500} {M4.e: space 0.200} {M5.e: space 0.200}}

test rules-tm2-close {a 6 um TopMetal2 line 4 um from a neighbour over 60 um is flagged} -body {
    violations tm2_close
} -result {{TM2.bR: space 4.000 um over a 60.000 um run at 6.000 0.000 10.000 60.000 um (limit 5.0)}}

test rules-tm2-ind {the TopMetal2 rule leaves IND regions out} -body {
    figure tm2_ind wide_space_violations
} -result 0

# Damaged input

foreach {name pattern} {
    missing {rules: cannot read *}
    truncated {rules: * bad record *}
    text {rules: * is not a GDS stream}
    empty {rules: * ends before ENDLIB}
    diagonal {rules: polygon edge * is not Manhattan}
} {
    test rules-input-$name "a $name layout is an error" -body {
        figures $name
    } -returnCodes error -match glob -result $pattern
}

test rules-input-cell {a cell the layout does not hold is an error} -body {
    ::salta::rules::check [file join $cases rules_clean.gds] nokit
} -returnCodes error -match glob -result {rules: the layout has no cell nokit *}

test rules-input-metal-only {a layout without Activ is an error, not a pass} -body {
    figures metal_only
} -returnCodes error -match glob -result {rules: cell top has no Activ*}

# Command line

test rules-command-clean {the command line passes a clean layout} -body {
    lassign [command [file join $cases rules_clean.gds] top] status output
    list $status [lsearch -all -inline -glob [split $output \n] "*violations = *"]
} -result {0 {{lub_violations = 0} {nwell_violations = 0} {wide_space_violations = 0}}}

test rules-command-violation {the command line fails on a violation and prints it} -body {
    lassign [command [file join $cases rules_m2_close.gds] top] status output
    list $status [lsearch -all -inline -glob [split $output \n] "M2.e:*"] \
        [lsearch -all -inline -glob [split $output \n] "wide_space_violations = *"]
} -result {1 {{M2.e: space 0.200 um over a 2.000 um run at 1.000 0.000 1.200 2.000 um (limit 0.24)}} {{wide_space_violations = 1}}}

foreach {name arguments} {
    missing {rules_missing.gds top}
    truncated {rules_truncated.gds top}
    text {rules_text.gds top}
    nocell {rules_clean.gds}
    usage {}
} {
    test rules-command-$name "the command line fails on $name input" -body {
        lassign [command {*}[lmap argument $arguments {
            expr {[string match *.gds $argument] ? [file join $cases $argument] : $argument}
        }]] status output
        list [expr {$status != 0}] [string match "*_violations*" $output]
    } -result {1 0}
}

file delete -force $cases
cleanupTests
