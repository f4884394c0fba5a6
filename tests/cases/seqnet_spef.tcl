# Wire loads of the small gate netlist, as SPEF text, and its garbled copies

# The copies are written into a scratch folder by the tests, so that no
# SPEF file is kept in the tree.
namespace eval ::seqnet_cases {
    variable small {*SPEF "ieee 1481-1999"
*DESIGN "gate"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*NAME_MAP
*1 n\[0\]
*2 a

*PORTS
a I
b[0] I
y O

*D_NET *1 1.5
*CONN
*I *3:Y O *D sg13g2_nand2_1
*END

*D_NET *2 0.25
*END

*D_NET b[0] 2
*END

*D_NET y 0.5
*END
}
}

# Write the small case and its variants into dir as NAME.spef
proc ::seqnet_cases::write_spef {dir} {
    variable small
    set cases [dict create \
        seqnet_small $small \
        seqnet_garbled_cap [string map {"*D_NET y 0.5" "*D_NET y oops"} $small] \
        seqnet_no_unit [regsub -line {^\*C_UNIT.*\n} $small {}] \
        seqnet_no_map [regsub -line {^\*2 a\n} $small {}] \
        seqnet_stray_net [string map {"*D_NET y 0.5" "*D_NET z 0.5"} $small] \
        seqnet_missing_net [regsub {\*D_NET \*1 1\.5\n\*CONN\n[^\n]*\n\*END\n} $small {}]]
    dict for {name text} $cases {
        set f [open [file join $dir $name.spef] w]
        puts -nonewline $f $text
        close $f
    }
}
