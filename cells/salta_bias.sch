v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -400 -560 0 0 0.4 0.4 {}
T {Typed out by cells/bias_ref.tcl. Edit the script, not this file.} -400 -600 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=pin1 lab=en}
C {opin.sym} -400 -360 0 0 {name=pin2 lab=vbp}
C {opin.sym} -400 -320 0 0 {name=pin3 lab=vbn}
C {iopin.sym} -400 -280 0 0 {name=pin4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=pin5 lab=vss}
T {Enable inverter} -800 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -620 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.13 um: shortest lv nmos leaks least, 0.4 nA/um at ff_hot} -510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MINVP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -620 -100 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {0.5 um: pmos leakage 0.17 nA/um at ff_hot} -510 -120 0 0 0.2 0.2 {}
T {Beta-multiplier core} 600 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 620 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit pmos 2/1 um, mirror of MP2} 690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l13 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1420 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit pmos 2/1 um, the vbp device} 1490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 100 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit nmos 1/1 um, its gate is vbn, which no block loads} 690 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN2 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 130 0 1 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1420 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K = 8 units, 92 mV across RCORE at tt} 1490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=RCORE w=0.5e-6 l=184e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 270 0 0 {name=l25 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1440 330 0 0 {name=l26 sig_type=std_logic lab=nr}
T {184 um x 0.5 um, 95 kOhm, 1.0 uA at tt} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MSW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l27 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1380 500 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 530 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 500 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Ron 220 Ohm, 0.2 % of RCORE, stacks off MN2 leakage of 50 nA at ff_hot} 1490 480 0 0 0.2 0.2 {}
T {Output replica} 2400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MP4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3180 -200 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {vbp diode, same as MP2} 3290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MN4 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3180 100 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 130 0 1 {name=l37 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 3220 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {copy of MN2, drain near vpc} 3290 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3240 300 0 0 {name=RREP w=0.5e-6 l=184e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 270 0 0 {name=l39 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 3240 330 0 0 {name=l40 sig_type=std_logic lab=nr4}
T {same as RCORE} 3330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=MSW2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l41 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 3180 500 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 3220 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {same as MSW1} 3290 480 0 0 0.2 0.2 {}
T {Power-down clamps} 4200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=MCL1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -170 0 1 {name=l45 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 4180 -200 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 4220 -230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {0.5 um to keep off-leakage out of vpc} 4290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -50 0 0 {name=MCL2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -20 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4180 -50 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 4220 -80 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -50 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {same as MCL1} 4290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MCL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4180 100 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {0.13 um, least leakage into vbn} 4290 80 0 0 0.2 0.2 {}
T {Start-up} 5400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -200 0 0 {name=MSU1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -170 0 1 {name=l57 sig_type=std_logic lab=sx}
C {lab_pin.sym} 5380 -200 0 0 {name=l58 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 5420 -230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {senses the core current, lifts sx within 0.25 us of enable at ss_cold} 5490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 100 0 0 {name=MSU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 70 0 1 {name=l61 sig_type=std_logic lab=sx}
C {lab_pin.sym} 5380 100 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5420 130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {empties CSU in power-down} 5490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -200 0 0 {name=MSU3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -170 0 1 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} 6180 -200 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 6220 -230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {gates the kick off in power-down} 6290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 100 0 0 {name=MSU4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 130 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 6180 100 0 0 {name=l70 sig_type=std_logic lab=sx}
C {lab_pin.sym} 6220 70 0 1 {name=l71 sig_type=std_logic lab=kick}
C {lab_pin.sym} 6220 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {kick into vbn, off once sx is at vdd, 58 pA off-leakage at ff_hot} 6290 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5440 300 0 0 {name=CSU model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5440 270 0 0 {name=l73 sig_type=std_logic lab=sx}
C {lab_pin.sym} 5440 330 0 0 {name=l74 sig_type=std_logic lab=vss}
T {7 x 7 um, 74 fF, holds sx low at enable and at a supply ramp} 5530 280 0 0 0.2 0.2 {}
T {Wire loads} 600 800 0 0 0.3 0.3 {}
C {capa.sym} 600 900 0 0 {name=CVPC m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 870 0 0 {name=l75 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 600 930 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 900 900 0 0 {name=CVBN m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 870 0 0 {name=l77 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 930 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1200 900 0 0 {name=CVBP m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 870 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 930 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1500 900 0 0 {name=CNS m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 870 0 0 {name=l81 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1500 930 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1800 900 0 0 {name=CNR m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 870 0 0 {name=l83 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1800 930 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 2100 900 0 0 {name=CNS4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 870 0 0 {name=l85 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2100 930 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 2400 900 0 0 {name=CNR4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 870 0 0 {name=l87 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 2400 930 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 2700 900 0 0 {name=CENB m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 870 0 0 {name=l89 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2700 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 3000 900 0 0 {name=CSX m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 870 0 0 {name=l91 sig_type=std_logic lab=sx}
C {lab_pin.sym} 3000 930 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 3300 900 0 0 {name=CKICK m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3300 870 0 0 {name=l93 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3300 930 0 0 {name=l94 sig_type=std_logic lab=vss}
