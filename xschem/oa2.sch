v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OA2 transimpedance amplifier} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=600 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=fa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair half: 2 x 600 um2 per side, offset sigma near 0.25 mV} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2 W=600 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=fa}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {pair half: L = 1 um, short and wide for low flicker} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 W=600 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=fb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {pair half: 2 x 600 um2 per side, offset sigma near 0.25 mV} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 W=600 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=fb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {pair half: L = 1 um, short and wide for low flicker} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 W=60 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {tail: 3 x bias diode, 30 uA, 15 uA per side} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M6 W=120 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l21 lab=fa}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {fold source: 20 uA, 2400 um2, Vsg limit at ss_cold holds gm to 0.29 of the pair} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7 W=120 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 lab=fb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 20 220 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {fold source: 20 uA, 2400 um2, Vsg limit at ss_cold holds gm to 0.29 of the pair} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 250 0 0 {name=M8 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 280 0 0 {name=l29 lab=out1}
C {devices/lab_pin.sym} 480 250 0 0 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 520 220 0 0 {name=l31 lab=fa}
C {devices/lab_pin.sym} 520 250 0 0 {name=l32 lab=vdd}
T {cascode: lvt, 5 uA, headroom above the fold node} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 250 0 0 {name=M9 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l33 lab=mir}
C {devices/lab_pin.sym} 980 250 0 0 {name=l34 lab=vcp}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l35 lab=fb}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l36 lab=vdd}
T {cascode: lvt, 5 uA, headroom above the fold node} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M10 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l37 lab=out1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=vcn}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l39 lab=na}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l40 lab=vss}
T {cascode: lvt, 5 uA, low Vgs keeps the mirror saturated} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 250 0 0 {name=M11 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l41 lab=mir}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l44 lab=vss}
T {cascode: lvt, 5 uA, low Vgs keeps the mirror saturated} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 250 0 0 {name=M12 W=20 L=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l45 lab=na}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l46 lab=mir}
C {devices/lab_pin.sym} 2520 280 0 0 {name=l47 lab=na2}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l48 lab=vss}
T {mirror: lvt for low flicker, degenerated to a tenth of the pair gm} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M13 W=20 L=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=mir}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=nb2}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
T {mirror: lvt for low flicker, degenerated to a tenth of the pair gm} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=R1 W=2 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l53 lab=na2}
C {devices/lab_pin.sym} 500 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 480 500 0 0 {name=l55 lab=vss}
T {degeneration: 37 kOhm, noiseless in 1/f, wide for 0.1 % match} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R2 W=2 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l56 lab=nb2}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 980 500 0 0 {name=l58 lab=vss}
T {degeneration: 37 kOhm, noiseless in 1/f, wide for 0.1 % match} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M14 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l60 lab=out1}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l62 lab=vss}
T {driver: 40 uA, Vdsat 0.09 V for swing to 0.25 V} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M15 W=160 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l64 lab=vbp2}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l66 lab=vdd}
T {load: 8 x replica, 40 uA, Vdsat 0.09 V} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=M16 W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l70 lab=vss}
T {bias diode: 10 uA, weak inversion keeps ib under 0.75 V} 2560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M17 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l74 lab=vss}
T {sink: 5 uA} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M18 W=30 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 780 0 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 480 750 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 520 720 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 520 750 0 0 {name=l78 lab=vdd}
T {replica: a quarter of a fold source, 5 uA} 560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M19 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l79 lab=vbp2}
C {devices/lab_pin.sym} 980 750 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l82 lab=vss}
T {sink: 5 uA} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M20 W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l83 lab=vbp2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l84 lab=vbp2}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l86 lab=vdd}
T {replica: an eighth of the output load, 5 uA} 1560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M21 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l87 lab=vcp}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l88 lab=vbn}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l90 lab=vss}
T {sink: 5 uA} 2060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 750 0 0 {name=M22 W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l91 lab=vcp}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l92 lab=vcp}
C {devices/lab_pin.sym} 2520 720 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l94 lab=vdd}
T {cascode bias: standard Vt less lvt Vsg leaves 0.45 V on the fold sources} 2560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M23 W=30 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l95 lab=vcn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l98 lab=vdd}
T {source: copy of the replica, 5 uA} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M24 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l99 lab=vcn}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l100 lab=vcn}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l102 lab=vss}
T {cascode bias: 1/4, about 1 V, 0.1 V or more on the mirror at ss_cold} 560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M25 W=15 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l103 lab=sense}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l106 lab=vdd}
T {kick sense: half the replica, 2.5 uA when settled} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M26 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l107 lab=sense}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l108 lab=vbn}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l110 lab=vss}
T {sense sink: 2 uA, releases the kick at 80 % of the final source current} 1560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l111 lab=sense}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l114 lab=vss}
T {pull-down: off state} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l115 lab=kick}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l116 lab=sense}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l118 lab=vdd}
T {inverter} 2560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l119 lab=kick}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l120 lab=sense}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l122 lab=vss}
T {inverter} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=M30 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l124 lab=kick}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l125 lab=kickmid}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l126 lab=vss}
T {kick: weak and long so the release overshoots little} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l127 lab=kickmid}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l128 lab=en}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l130 lab=vss}
T {kick enable} 1060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l131 lab=out1}
C {devices/lab_pin.sym} 1500 1280 0 0 {name=l132 lab=out}
T {Miller: 0.8 pF for GBW near 74 MHz, stable at noise gain 75 and up} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=M32 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l135 lab=ib}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l136 lab=vss}
T {switch: wide, a few mV at 10 uA} 2060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1250 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 2480 1250 0 0 {name=l138 lab=enb}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l140 lab=vss}
T {pull-down: off state} 2560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l141 lab=vbp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l144 lab=vdd}
T {pull-up: off state} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M35 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l145 lab=vbp2}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l148 lab=vdd}
T {pull-up: off state} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l149 lab=vcp}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l150 lab=en}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l152 lab=vdd}
T {pull-up: off state} 1060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l153 lab=vcn}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l156 lab=vss}
T {pull-down: off state} 1560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M38 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l157 lab=mir}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l160 lab=vss}
T {pull-down: off state} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=M39 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l161 lab=out1}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l162 lab=enb}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l164 lab=vss}
T {pull-down: off state, L = 0.5 um for low leakage} 2560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l165 lab=out}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l166 lab=enb}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l168 lab=vss}
T {pull-down: defined output when off} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M41 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l169 lab=enb}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l172 lab=vdd}
T {inverter} 560 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l173 lab=enb}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l176 lab=vss}
T {inverter} 1060 1690 0 0 0.2 0.2 {}
