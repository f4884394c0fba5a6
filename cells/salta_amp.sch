v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=port_inp lab=inp}
C {ipin.sym} -600 -360 0 0 {name=port_inn lab=inn}
C {opin.sym} -600 -320 0 0 {name=port_out lab=out}
C {ipin.sym} -600 -280 0 0 {name=port_vbp lab=vbp}
C {ipin.sym} -600 -240 0 0 {name=port_vbn lab=vbn}
C {ipin.sym} -600 -200 0 0 {name=port_en lab=en}
C {iopin.sym} -600 -160 0 0 {name=port_vdd lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=port_vss lab=vss}
T {vbn is not used inside, the port is kept for the bias bus} -640 -460 0 0 0.2 0.2 {}
T {Typed out by cells/salta_amp.tcl. Edit the script, not this file.} -640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mtail l=1u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=p1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=p3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=p4 sig_type=std_logic lab=vdd}
T {2.2 x the 2u/1u unit, tail 2.2 uA} -70 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=1.4u w=600u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -230 0 1 {name=p6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -170 0 1 {name=p7 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 -200 0 1 {name=p8 sig_type=std_logic lab=tail}
T {840 um2, W/L 429, |VGS| 0.61 V at ss_cold} -70 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M2 l=1.4u w=600u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=p9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -230 0 1 {name=p10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -170 0 1 {name=p11 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 620 -200 0 1 {name=p12 sig_type=std_logic lab=tail}
T {matches M1, gm 27 uS at 1.1 uA} 530 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=30u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=p13 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 620 -30 0 1 {name=p14 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 620 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {360 um2 at W/L 0.4: n1d 0.26 to 0.30 V, M2 keeps 0.35 V at ff 1.08 V} 530 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=30u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p17 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 20 -30 0 1 {name=p18 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 30 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p20 sig_type=std_logic lab=vss}
T {matches M3} -70 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=p21 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 1220 30 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p24 sig_type=std_logic lab=vss}
T {W/L 2 sets v1 within 60 mV of n1d, M1 and M2 drains matched} 1130 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=p25 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 1220 -430 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=p27 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 1220 -400 0 1 {name=p28 sig_type=std_logic lab=vdd}
T {1:1 mirror, 4 uA} 1130 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=p29 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 1820 -430 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=p31 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1820 -400 0 1 {name=p32 sig_type=std_logic lab=vdd}
T {matches M11} 1730 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M13 l=30u w=43.2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=p33 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 1820 -30 0 1 {name=p34 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1820 30 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=p36 sig_type=std_logic lab=vss}
T {3.6 x M3, stage 2 4 uA per branch} 1730 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M14 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=p37 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2420 -430 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -370 0 1 {name=p39 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 -400 0 1 {name=p40 sig_type=std_logic lab=vdd}
T {gm 564 uS at 27 uA (char amp_ol, tt), 280 uS needed} 2330 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M15 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=p41 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2420 -30 0 1 {name=p42 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 30 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=p44 sig_type=std_logic lab=vss}
T {8 x M10, 26 uA, 46 mV over vdsat at ff 1.08 V} 2330 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -400 0 0 {name=Rm1 w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -430 0 0 {name=p45 sig_type=std_logic lab=v1}
C {lab_pin.sym} 3000 -370 0 0 {name=p46 sig_type=std_logic lab=c1}
T {29 kOhm, the zero moved with the smaller Cm1: reset-loop margin 74 to 78 deg} 2960 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -250 0 0 {name=Cm1 model=cap_cmim w=42.4e-6 l=42.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 0 {name=p47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3000 -220 0 0 {name=p48 sig_type=std_logic lab=out}
T {2.7 pF, 27 uS / 2.7 pF = 1.6 MHz, so frozen release noise settles 2.2 times faster} 2960 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 -400 0 0 {name=Rm2 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -430 0 0 {name=p49 sig_type=std_logic lab=v2}
C {lab_pin.sym} 3500 -370 0 0 {name=p50 sig_type=std_logic lab=c2}
T {5.0 kOhm} 3460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -250 0 0 {name=Cm2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -280 0 0 {name=p51 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3500 -220 0 0 {name=p52 sig_type=std_logic lab=out}
T {2.0 pF} 3460 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Minvp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=p53 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 0 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=p55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 300 0 1 {name=p56 sig_type=std_logic lab=vdd}
T {minimum, drives clamp gates only} -70 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Minvn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=p57 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 420 0 1 {name=p58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 480 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=p60 sig_type=std_logic lab=vss}
T {minimum} -70 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mcbp l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=p61 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 270 0 1 {name=p62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=p63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 300 0 1 {name=p64 sig_type=std_logic lab=vdd}
T {pulls the tail gate to vdd} 530 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mctail l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=p65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 270 0 1 {name=p66 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 330 0 1 {name=p67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=p68 sig_type=std_logic lab=vss}
T {long, leaks pA when open} 1130 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Mcn1d l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=p69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 270 0 1 {name=p70 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 1820 330 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=p72 sig_type=std_logic lab=vss}
T {as Mctail} 1730 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Mcv1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=p73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 270 0 1 {name=p74 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2420 330 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=p76 sig_type=std_logic lab=vss}
T {as Mctail} 2330 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=Mcn2d l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 0 {name=p77 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 520 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 580 0 1 {name=p79 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 620 550 0 1 {name=p80 sig_type=std_logic lab=vdd}
T {as Mctail} 530 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=Mcv2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=p81 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 520 0 1 {name=p82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 580 0 1 {name=p83 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1220 550 0 1 {name=p84 sig_type=std_logic lab=vdd}
T {as Mctail} 1130 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=Mcout l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=p85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 520 0 1 {name=p86 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 580 0 1 {name=p87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 550 0 1 {name=p88 sig_type=std_logic lab=vss}
T {small, holds OUT at vss} 1730 595 0 0 0.2 0.2 {}
