v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SALTA output filter} -900 -760 0 0 0.5 0.5 {}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=in}
C {iopin.sym} -900 -650 0 0 {name=p8 lab=out}
C {ipin.sym} -900 -620 0 0 {name=p9 lab=filter}
C {iopin.sym} -900 -590 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 -560 0 0 {name=p11 lab=vss}
T {Series resistor} -720 -560 0 0 0.25 0.25 {}
T {because eight in series left inner nodes with no capacitance, which stalled the solver at ff_hot.} -700 -325 0 0 0.2 0.2 {}
T {While filter is high, OUT sees the amplifier through 4.1 MOhm, a 3.9 kHz pole on the 10 pF sampler,} -720 -540 0 0 0.2 0.2 {}
T {so the sampler takes the amplifier's wideband noise through that pole alone.} -720 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -700 -400 0 0 {name=RS w=0.5e-6 l=1520e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -430 0 1 {name=l1 lab=in}
C {lab_pin.sym} -700 -370 0 1 {name=l2 lab=out}
T {rhigh 0.5 x 1520 um, 4.1 MOhm at tt (3.1 bcs, 5.2 wcs): pole 3.9 kHz, kT/C 20 uV at OUT. One device, drawn as a meander,} -700 -340 0 0 0.2 0.2 {}
T {Bypass} -720 -260 0 0 0.25 0.25 {}
T {The transmission gate shorts the resistor through reset and settling, so the wake settles at the loop's own speed.} -720 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=MBYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -150 0 0 {name=l17 lab=filter_b}
C {lab_pin.sym} -580 -150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -580 -180 0 1 {name=l19 lab=out}
C {lab_pin.sym} -580 -120 0 1 {name=l20 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -150 0 0 {name=MBYP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -150 0 0 {name=l21 lab=filter}
C {lab_pin.sym} -420 -150 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -420 -180 0 1 {name=l23 lab=in}
C {lab_pin.sym} -420 -120 0 1 {name=l24 lab=out}
T {1 um and 2 um at minimum length: 2.4 kOhm at worst across OUT's range, charge under 1 fC on 10 pF (0.1 mV)} -640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 50 0 0 {name=MRDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 50 0 0 {name=l25 lab=filter}
C {lab_pin.sym} -580 50 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -580 20 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -580 80 0 1 {name=l28 lab=filter_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 200 0 0 {name=l29 lab=filter}
C {lab_pin.sym} -580 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -580 170 0 1 {name=l31 lab=filter_b}
C {lab_pin.sym} -580 230 0 1 {name=l32 lab=vss}
T {filter inverter, 1 um over 0.5 um for equal drive} -560 120 0 0 0.2 0.2 {}
T {Wire loads} -720 300 0 0 0.25 0.25 {}
C {capa.sym} -700 360 0 0 {name=CW_filter_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -700 330 0 1 {name=l33 lab=filter_b}
C {lab_pin.sym} -700 390 0 1 {name=l34 lab=vss}
C {capa.sym} -620 360 0 0 {name=CW_in m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -620 330 0 1 {name=l35 lab=in}
C {lab_pin.sym} -620 390 0 1 {name=l36 lab=vss}
T {Hold capacitor} -300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -260 -150 0 0 {name=CHOLD model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 -180 0 1 {name=l90 lab=in}
C {lab_pin.sym} -260 -120 0 1 {name=l91 lab=vss}
T {2 pF on the amplifier's output: behind the gate the 10 pF sampler no longer takes the outer reset switch's charge at release,} -300 -90 0 0 0.2 0.2 {}
T {which alone raised the release step at ff_hot from 0.42 to 1.37 mV. 36.5 um square, as Cm2.} -300 -75 0 0 0.2 0.2 {}
