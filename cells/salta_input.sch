v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SALTA input network} -900 -760 0 0 0.5 0.5 {}
C {iopin.sym} -900 -680 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -650 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -620 0 0 {name=p3 lab=xp}
C {iopin.sym} -900 -590 0 0 {name=p4 lab=xn}
C {iopin.sym} -900 -560 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -530 0 0 {name=p6 lab=vcm}
C {ipin.sym} -900 -500 0 0 {name=p7 lab=rst}
C {ipin.sym} -900 -470 0 0 {name=p8 lab=en}
C {iopin.sym} -900 -440 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -410 0 0 {name=p10 lab=vss}
T {Lead resistors and capacitors} -720 -520 0 0 0.25 0.25 {}
T {Bottom plates face X for now: the model's 55 mOhm top-plate resistor on X leaves the solver fA of round-off there.} -720 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -400 0 0 {name=Rp w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -430 0 1 {name=l11 lab=inp}
C {lab_pin.sym} -700 -370 0 1 {name=l12 lab=lead_p}
T {Rs rppd 0.5 x 39.1 um: 20.0 kOhm at tt, 21.9 at ss_cold, 18.1 at ff_hot} -690 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -580 -400 0 0 {name=CINp1 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l13 lab=lead_p}
C {lab_pin.sym} -580 -370 0 1 {name=l14 lab=xp}
C {sg13g2_pr/cap_cmim.sym} -520 -400 0 0 {name=CINp2 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -430 0 1 {name=l15 lab=lead_p}
C {lab_pin.sym} -520 -370 0 1 {name=l16 lab=xp}
C {sg13g2_pr/cap_cmim.sym} -460 -400 0 0 {name=CINp3 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -430 0 1 {name=l17 lab=lead_p}
C {lab_pin.sym} -460 -370 0 1 {name=l18 lab=xp}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=CINp4 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 1 {name=l19 lab=lead_p}
C {lab_pin.sym} -400 -370 0 1 {name=l20 lab=xp}
T {Cin 4 x 5.00 pF = 20 pF, 57.68 um square, under the 8 pF device limit} -590 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=CFp model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -300 -370 0 1 {name=l22 lab=xp}
T {Cf 200 fF, 11.49 um square, to vss: on vcm it carried 1 % of the supply ripple onto X+} -290 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -100 0 0 {name=Rn w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -130 0 1 {name=l23 lab=inn}
C {lab_pin.sym} -700 -70 0 1 {name=l24 lab=lead_n}
T {Rs rppd 0.5 x 39.1 um: 20.0 kOhm at tt, 21.9 at ss_cold, 18.1 at ff_hot} -690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -580 -100 0 0 {name=CINn1 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l25 lab=lead_n}
C {lab_pin.sym} -580 -70 0 1 {name=l26 lab=xn}
C {sg13g2_pr/cap_cmim.sym} -520 -100 0 0 {name=CINn2 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -130 0 1 {name=l27 lab=lead_n}
C {lab_pin.sym} -520 -70 0 1 {name=l28 lab=xn}
C {sg13g2_pr/cap_cmim.sym} -460 -100 0 0 {name=CINn3 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -130 0 1 {name=l29 lab=lead_n}
C {lab_pin.sym} -460 -70 0 1 {name=l30 lab=xn}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=CINn4 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 1 {name=l31 lab=lead_n}
C {lab_pin.sym} -400 -70 0 1 {name=l32 lab=xn}
T {Cin 4 x 5.00 pF = 20 pF, 57.68 um square, under the 8 pF device limit} -590 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=CFn model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 1 {name=l33 lab=out}
C {lab_pin.sym} -300 -70 0 1 {name=l34 lab=xn}
T {Cf 200 fF, 11.49 um square} -290 -60 0 0 0.2 0.2 {}
T {Pseudo-resistors} -240 -520 0 0 0.25 0.25 {}
T {Two elements back to back, gates and drains on the middle node, sources on X and the driven end, n-well buffered from the middle node.} -240 -500 0 0 0.2 0.2 {}
T {Either sign leaves one element at VGS = VBS = 0 (well at the middle node), so the resistance stays high and equal both ways (well on OUT: 75 against 93 % kept).} -240 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -400 0 0 {name=MPRp1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -400 0 0 {name=l35 lab=mid_prp}
C {lab_pin.sym} -200 -400 0 1 {name=l36 lab=well_p}
C {lab_pin.sym} -200 -430 0 1 {name=l37 lab=xp}
C {lab_pin.sym} -200 -370 0 1 {name=l38 lab=mid_prp}
T {0.3/30 each: with the well on the middle node the pair gives f_low 0.18 Hz at ff_hot on Cf 180 fF (ac bench), about 4.9 TOhm (at least 2)} -260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -400 0 0 {name=MPRp2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -400 0 0 {name=l301 lab=mid_prp}
C {lab_pin.sym} -40 -400 0 1 {name=l302 lab=well_p}
C {lab_pin.sym} -40 -430 0 1 {name=l303 lab=vcm}
C {lab_pin.sym} -40 -370 0 1 {name=l304 lab=mid_prp}
T {matches MPRp1, turned to face vcm} -100 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -100 0 0 {name=MPRn1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -100 0 0 {name=l47 lab=mid_prn}
C {lab_pin.sym} -200 -100 0 1 {name=l48 lab=well_n}
C {lab_pin.sym} -200 -130 0 1 {name=l49 lab=xn}
C {lab_pin.sym} -200 -70 0 1 {name=l50 lab=mid_prn}
T {matches MPRp1} -260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=MPRn2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -100 0 0 {name=l305 lab=mid_prn}
C {lab_pin.sym} -40 -100 0 1 {name=l306 lab=well_n}
C {lab_pin.sym} -40 -130 0 1 {name=l307 lab=out}
C {lab_pin.sym} -40 -70 0 1 {name=l308 lab=mid_prn}
T {matches MPRp2, turned to face out} -100 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -240 0 0 {name=MMIDP l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -240 0 0 {name=l309 lab=gate_x}
C {lab_pin.sym} -40 -240 0 1 {name=l310 lab=vcm}
C {lab_pin.sym} -40 -270 0 1 {name=l311 lab=xp}
C {lab_pin.sym} -40 -210 0 1 {name=l312 lab=mid_prp}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -240 0 0 {name=MMIDN l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -240 0 0 {name=l313 lab=gate_x}
C {lab_pin.sym} 80 -240 0 1 {name=l314 lab=vcm}
C {lab_pin.sym} 80 -270 0 1 {name=l315 lab=xn}
C {lab_pin.sym} 80 -210 0 1 {name=l316 lab=mid_prn}
T {Middle-node resets, smallest hv nmos: the middle node couples to OUT through the junctions, and OUT} -100 -190 0 0 0.2 0.2 {}
T {steps from 0 V to VCM at every wake, so the middle node is set to X with the switches and then left.} -100 -175 0 0 0.2 0.2 {}
T {Reset switches} 120 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -400 0 0 {name=MSWITCHP l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -400 0 0 {name=l59 lab=gate_x}
C {lab_pin.sym} 180 -400 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 180 -430 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 180 -370 0 1 {name=l62 lab=vcm}
T {3.90 kOhm at ss_cold inside the 5 kOhm reset-path limit, off 2.02 TOhm at ff_hot} 120 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -400 0 0 {name=MDUMMYP l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -400 0 0 {name=l63 lab=gate_dummy}
C {lab_pin.sym} 340 -400 0 1 {name=l64 lab=vcm}
C {lab_pin.sym} 340 -430 0 1 {name=l65 lab=xp}
C {lab_pin.sym} 340 -370 0 1 {name=l66 lab=xp}
T {half the channel, same X-side overlap} 280 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -100 0 0 {name=MINNER l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=l67 lab=gate_x}
C {lab_pin.sym} 180 -100 0 1 {name=l68 lab=vcm}
C {lab_pin.sym} 180 -130 0 1 {name=l69 lab=xn}
C {lab_pin.sym} 180 -70 0 1 {name=l70 lab=mid}
T {matches MSWITCHP for charge cancellation} 120 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MDUMMYN l=0.6u w=3.13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {name=l71 lab=gate_dummy}
C {lab_pin.sym} 340 -100 0 1 {name=l72 lab=vcm}
C {lab_pin.sym} 340 -130 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 340 -70 0 1 {name=l74 lab=xn}
T {3.13 um against MDUMMYP 3 um: the inner switch hands X- about 0.1 fC more than MSWITCHP hands X+} 280 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MOUTER l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l75 lab=gate_outer}
C {lab_pin.sym} 500 -100 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 500 -130 0 1 {name=l77 lab=out}
C {lab_pin.sym} 500 -70 0 1 {name=l78 lab=mid}
T {0.52 kOhm at ss_cold, path 4.42 kOhm, at most 5 kOhm} 440 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MSHUNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=l79 lab=gate_shunt}
C {lab_pin.sym} 660 -100 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 660 -130 0 1 {name=l81 lab=mid}
C {lab_pin.sym} 660 -70 0 1 {name=l82 lab=vcm}
T {carries leakage only} 600 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 500 -420 0 0 {name=DISOLATION model=isolbox l=12u w=20u spiceprefix=X}
C {lab_pin.sym} 500 -480 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 500 -420 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 500 -360 0 1 {name=l85 lab=vss}
T {The isolation box (20 x 12 um) is the isolated p-well of the four X-side nmos; bodies at vcm keep their X-side junctions at zero bias.} 540 -480 0 0 0.2 0.2 {}
T {On the substrate they would leak 0.34 fA at ss_cold (over 20 mV across the 1150 TOhm element) and 3.1 fA at ff_hot.} 540 -460 0 0 0.2 0.2 {}
T {Gate logic} -720 170 0 0 0.25 0.25 {}
T {Minimum-length sg13_lv logic: inverters 1 um pmos over 0.5 um nmos for about equal drive, NAND pairs 1 um each} -720 190 0 0 0.2 0.2 {}
T {so the series pair keeps that drive. The largest load, gate_x, is the 2 x 6 um x 0.6 um switch gates and their dummy.} -720 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 250 0 0 {name=MRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 250 0 0 {name=l86 lab=rst}
C {lab_pin.sym} -680 250 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -680 220 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} -680 280 0 1 {name=l89 lab=rst_inv}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 420 0 0 {name=MRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 420 0 0 {name=l90 lab=rst}
C {lab_pin.sym} -680 420 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -680 390 0 1 {name=l92 lab=rst_inv}
C {lab_pin.sym} -680 450 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 250 0 0 {name=MGXPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 250 0 0 {name=l94 lab=rst_inv}
C {lab_pin.sym} -540 250 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -540 220 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -540 280 0 1 {name=l97 lab=gate_x}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 250 0 0 {name=MGXPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 250 0 0 {name=l98 lab=en}
C {lab_pin.sym} -420 250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -420 220 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -420 280 0 1 {name=l101 lab=gate_x}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 420 0 0 {name=MGXNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 420 0 0 {name=l102 lab=rst_inv}
C {lab_pin.sym} -540 420 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -540 390 0 1 {name=l104 lab=gate_x}
C {lab_pin.sym} -540 450 0 1 {name=l105 lab=tail_x}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 420 0 0 {name=MGXNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 420 0 0 {name=l106 lab=en}
C {lab_pin.sym} -420 420 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -420 390 0 1 {name=l108 lab=tail_x}
C {lab_pin.sym} -420 450 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 250 0 0 {name=MGDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 250 0 0 {name=l110 lab=gate_x}
C {lab_pin.sym} -280 250 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -280 220 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -280 280 0 1 {name=l113 lab=gate_dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 420 0 0 {name=MGDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 420 0 0 {name=l114 lab=gate_x}
C {lab_pin.sym} -280 420 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -280 390 0 1 {name=l116 lab=gate_dummy}
C {lab_pin.sym} -280 450 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 250 0 0 {name=MRNPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 250 0 0 {name=l118 lab=gate_x}
C {lab_pin.sym} -140 250 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -140 220 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -140 280 0 1 {name=l121 lab=reset_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 250 0 0 {name=MRNPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 250 0 0 {name=l122 lab=en}
C {lab_pin.sym} -20 250 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 220 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} -20 280 0 1 {name=l125 lab=reset_nand}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 420 0 0 {name=MRNNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l126 lab=gate_x}
C {lab_pin.sym} -140 420 0 1 {name=l127 lab=vss}
C {lab_pin.sym} -140 390 0 1 {name=l128 lab=reset_nand}
C {lab_pin.sym} -140 450 0 1 {name=l129 lab=tail_reset}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 420 0 0 {name=MRNNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 420 0 0 {name=l130 lab=en}
C {lab_pin.sym} -20 420 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -20 390 0 1 {name=l132 lab=tail_reset}
C {lab_pin.sym} -20 450 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MGOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l134 lab=reset_nand}
C {lab_pin.sym} 120 250 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 120 220 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 120 280 0 1 {name=l137 lab=gate_outer}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MGON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l138 lab=reset_nand}
C {lab_pin.sym} 120 420 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 120 390 0 1 {name=l140 lab=gate_outer}
C {lab_pin.sym} 120 450 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 250 0 0 {name=MGSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l142 lab=gate_outer}
C {lab_pin.sym} 260 250 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 260 220 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 260 280 0 1 {name=l145 lab=gate_shunt}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=MGSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l146 lab=gate_outer}
C {lab_pin.sym} 260 420 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 260 390 0 1 {name=l148 lab=gate_shunt}
C {lab_pin.sym} 260 450 0 1 {name=l149 lab=vss}
T {gate_outer is rst and en taken from gate_x, so at release the outer device and the shunt} -720 500 0 0 0.2 0.2 {}
T {switch only after the X-side devices have opened, while mid still follows out.} -720 520 0 0 0.2 0.2 {}
T {Wire loads} -720 40 0 0 0.25 0.25 {}
T {Estimated: 10 fF on each lead net beside the large Cin and on X+ and X- to the amplifier, 0.5 to 5 fF on local nets by their length.} -720 60 0 0 0.2 0.2 {}
C {capa.sym} -700 100 0 0 {name=CW_lead_p m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -700 70 0 1 {name=l150 lab=lead_p}
C {lab_pin.sym} -700 130 0 1 {name=l151 lab=vss}
C {capa.sym} -620 100 0 0 {name=CW_lead_n m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -620 70 0 1 {name=l152 lab=lead_n}
C {lab_pin.sym} -620 130 0 1 {name=l153 lab=vss}
C {capa.sym} -540 100 0 0 {name=CW_mid m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -540 70 0 1 {name=l154 lab=mid}
C {lab_pin.sym} -540 130 0 1 {name=l155 lab=vss}
C {capa.sym} -460 100 0 0 {name=CW_gate_x m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -460 70 0 1 {name=l156 lab=gate_x}
C {lab_pin.sym} -460 130 0 1 {name=l157 lab=vss}
C {capa.sym} -380 100 0 0 {name=CW_gate_dummy m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -380 70 0 1 {name=l158 lab=gate_dummy}
C {lab_pin.sym} -380 130 0 1 {name=l159 lab=vss}
C {capa.sym} -300 100 0 0 {name=CW_gate_outer m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 70 0 1 {name=l160 lab=gate_outer}
C {lab_pin.sym} -300 130 0 1 {name=l161 lab=vss}
C {capa.sym} -220 100 0 0 {name=CW_gate_shunt m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -220 70 0 1 {name=l162 lab=gate_shunt}
C {lab_pin.sym} -220 130 0 1 {name=l163 lab=vss}
C {capa.sym} -140 100 0 0 {name=CW_rst_inv m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -140 70 0 1 {name=l164 lab=rst_inv}
C {lab_pin.sym} -140 130 0 1 {name=l165 lab=vss}
C {capa.sym} -60 100 0 0 {name=CW_reset_nand m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -60 70 0 1 {name=l166 lab=reset_nand}
C {lab_pin.sym} -60 130 0 1 {name=l167 lab=vss}
C {capa.sym} 20 100 0 0 {name=CW_tail_x m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 70 0 1 {name=l168 lab=tail_x}
C {lab_pin.sym} 20 130 0 1 {name=l169 lab=vss}
C {capa.sym} 100 100 0 0 {name=CW_tail_reset m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 70 0 1 {name=l170 lab=tail_reset}
C {lab_pin.sym} 100 130 0 1 {name=l171 lab=vss}
C {capa.sym} 180 100 0 0 {name=CW_xp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 180 70 0 1 {name=l320 lab=xp}
C {lab_pin.sym} 180 130 0 1 {name=l321 lab=vss}
C {capa.sym} 260 100 0 0 {name=CW_xn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 70 0 1 {name=l322 lab=xn}
C {lab_pin.sym} 260 130 0 1 {name=l323 lab=vss}
T {Pseudo-resistor wells} 820 -760 0 0 0.25 0.25 {}
T {Each pair's n-well leaks to the substrate, about 10 fA per um2 at ff_hot. On the floating middle node that current} 820 -740 0 0 0.2 0.2 {}
T {dropped 71 mV across the elements and put f_low at 4.1 Hz, so a buffer whose gate alone touches the middle node drives the well.} 820 -725 0 0 0.2 0.2 {}
T {The wells are the kit's isolbox with its p-well node on the n-well, which leaves exactly its ddnwpsub junction.} 820 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 860 -600 0 0 {name=DWELLP model=isolbox l=32u w=2.5u spiceprefix=X}
C {lab_pin.sym} 860 -660 0 1 {name=l401 lab=well_p}
C {lab_pin.sym} 860 -600 0 1 {name=l402 lab=well_p}
C {lab_pin.sym} 860 -540 0 1 {name=l403 lab=vss}
T {32 x 2.5 um, two 0.3 x 30 um elements} 820 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1160 -600 0 0 {name=DWELLN model=isolbox l=32u w=2.5u spiceprefix=X}
C {lab_pin.sym} 1160 -660 0 1 {name=l404 lab=well_n}
C {lab_pin.sym} 1160 -600 0 1 {name=l405 lab=well_n}
C {lab_pin.sym} 1160 -540 0 1 {name=l406 lab=vss}
T {matches DWELLP} 1120 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -380 0 0 {name=MBTP l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -380 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 880 -380 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 880 -410 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 880 -350 0 1 {name=l410 lab=bsrc_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MBAP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l411 lab=mid_prp}
C {lab_pin.sym} 980 -300 0 1 {name=l412 lab=btail_p}
C {lab_pin.sym} 980 -330 0 1 {name=l413 lab=btail_p}
C {lab_pin.sym} 980 -270 0 1 {name=l414 lab=bmir_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MBBP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l415 lab=well_p}
C {lab_pin.sym} 1120 -300 0 1 {name=l416 lab=btail_p}
C {lab_pin.sym} 1120 -330 0 1 {name=l417 lab=btail_p}
C {lab_pin.sym} 1120 -270 0 1 {name=l418 lab=well_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -180 0 0 {name=MBMAP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -180 0 0 {name=l419 lab=bmir_p}
C {lab_pin.sym} 980 -180 0 1 {name=l420 lab=vss}
C {lab_pin.sym} 980 -210 0 1 {name=l421 lab=bmir_p}
C {lab_pin.sym} 980 -150 0 1 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=MBMBP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -180 0 0 {name=l423 lab=bmir_p}
C {lab_pin.sym} 1120 -180 0 1 {name=l424 lab=vss}
C {lab_pin.sym} 1120 -210 0 1 {name=l425 lab=well_p}
C {lab_pin.sym} 1120 -150 0 1 {name=l426 lab=vss}
C {sg13g2_pr/isolbox.sym} 1260 -300 0 0 {name=DBTP model=isolbox l=6u w=4u spiceprefix=X}
C {lab_pin.sym} 1260 -360 0 1 {name=l427 lab=btail_p}
C {lab_pin.sym} 1260 -300 0 1 {name=l428 lab=btail_p}
C {lab_pin.sym} 1260 -240 0 1 {name=l429 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -80 0 0 {name=MBTN l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -80 0 0 {name=l430 lab=vss}
C {lab_pin.sym} 880 -80 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 880 -110 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 880 -50 0 1 {name=l433 lab=bsrc_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MBAN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l434 lab=mid_prn}
C {lab_pin.sym} 980 0 0 1 {name=l435 lab=btail_n}
C {lab_pin.sym} 980 -30 0 1 {name=l436 lab=btail_n}
C {lab_pin.sym} 980 30 0 1 {name=l437 lab=bmir_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MBBN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l438 lab=well_n}
C {lab_pin.sym} 1120 0 0 1 {name=l439 lab=btail_n}
C {lab_pin.sym} 1120 -30 0 1 {name=l440 lab=btail_n}
C {lab_pin.sym} 1120 30 0 1 {name=l441 lab=well_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=MBMAN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l442 lab=bmir_n}
C {lab_pin.sym} 980 120 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 980 90 0 1 {name=l444 lab=bmir_n}
C {lab_pin.sym} 980 150 0 1 {name=l445 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MBMBN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l446 lab=bmir_n}
C {lab_pin.sym} 1120 120 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l448 lab=well_n}
C {lab_pin.sym} 1120 150 0 1 {name=l449 lab=vss}
C {sg13g2_pr/isolbox.sym} 1260 0 0 0 {name=DBTN model=isolbox l=6u w=4u spiceprefix=X}
C {lab_pin.sym} 1260 -60 0 1 {name=l450 lab=btail_n}
C {lab_pin.sym} 1260 0 0 1 {name=l451 lab=btail_n}
C {lab_pin.sym} 1260 60 0 1 {name=l452 lab=vss}
T {Tail: 0.15 x 30 um with its gate on vss, 0.07 to 0.20 uA over the corners (0.14 at tt), and a minimum switch below it for power-down.} 1300 -380 0 0 0.2 0.2 {}
T {The long device stays inverted, because its channel charge, drawn at each wake, pulled the tail 0.4 V below vss.} 1300 -365 0 0 0.2 0.2 {}
T {Pair: sg13_hv, since a thin-oxide gate on the middle node would leak pA into it} 1300 -360 0 0 0.2 0.2 {}
T {Mirror: 1 x 4 um, long to hold the offset at the well to a few mV} 1300 -340 0 0 0.2 0.2 {}
T {Unity feedback from the well to MBB keeps the well within mV of the middle node,} 1300 -320 0 0 0.2 0.2 {}
T {so the element junctions stay near zero bias and both signs droop alike.} 1300 -300 0 0 0.2 0.2 {}
T {Pair well 6 x 4 um on the tail, which the tail current holds.} 1300 -280 0 0 0.2 0.2 {}
T {matches the X+ side buffer} 1300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 240 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l453 lab=en}
C {lab_pin.sym} 880 240 0 1 {name=l454 lab=vdd}
C {lab_pin.sym} 880 210 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 880 270 0 1 {name=l456 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 400 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 400 0 0 {name=l457 lab=en}
C {lab_pin.sym} 880 400 0 1 {name=l458 lab=vss}
C {lab_pin.sym} 880 370 0 1 {name=l459 lab=en_b}
C {lab_pin.sym} 880 430 0 1 {name=l460 lab=vss}
T {en inverter for the buffer tails, minimum size} 900 320 0 0 0.2 0.2 {}
C {capa.sym} 340 100 0 0 {name=CW_well_p m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 340 70 0 1 {name=l461 lab=well_p}
C {lab_pin.sym} 340 130 0 1 {name=l462 lab=vss}
C {capa.sym} 420 100 0 0 {name=CW_well_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 70 0 1 {name=l463 lab=well_n}
C {lab_pin.sym} 420 130 0 1 {name=l464 lab=vss}
C {capa.sym} 500 100 0 0 {name=CW_btail_p m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 70 0 1 {name=l465 lab=btail_p}
C {lab_pin.sym} 500 130 0 1 {name=l466 lab=vss}
C {capa.sym} 580 100 0 0 {name=CW_btail_n m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 580 70 0 1 {name=l467 lab=btail_n}
C {lab_pin.sym} 580 130 0 1 {name=l468 lab=vss}
C {capa.sym} 660 100 0 0 {name=CW_bmir_p m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 70 0 1 {name=l469 lab=bmir_p}
C {lab_pin.sym} 660 130 0 1 {name=l470 lab=vss}
C {capa.sym} 740 100 0 0 {name=CW_bmir_n m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 740 70 0 1 {name=l471 lab=bmir_n}
C {lab_pin.sym} 740 130 0 1 {name=l472 lab=vss}
C {capa.sym} 820 100 0 0 {name=CW_en_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 820 70 0 1 {name=l473 lab=en_b}
C {lab_pin.sym} 820 130 0 1 {name=l474 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MBSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -300 0 0 {name=l480 lab=en_b}
C {lab_pin.sym} 780 -300 0 1 {name=l481 lab=vdd}
C {lab_pin.sym} 780 -330 0 1 {name=l482 lab=bsrc_p}
C {lab_pin.sym} 780 -270 0 1 {name=l483 lab=btail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MBSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 0 0 0 {name=l486 lab=en_b}
C {lab_pin.sym} 780 0 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 780 -30 0 1 {name=l488 lab=bsrc_n}
C {lab_pin.sym} 780 30 0 1 {name=l489 lab=btail_n}
C {capa.sym} 900 100 0 0 {name=CW_bsrc_p m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 70 0 1 {name=l490 lab=bsrc_p}
C {lab_pin.sym} 900 130 0 1 {name=l491 lab=vss}
C {capa.sym} 980 100 0 0 {name=CW_bsrc_n m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 980 70 0 1 {name=l492 lab=bsrc_n}
C {lab_pin.sym} 980 130 0 1 {name=l493 lab=vss}
