v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=gp}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=gn}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=cc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=400 L=4 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pair_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair: 1,600 um2 for 0.25 mV offset sigma, W/L 100 in weak inversion} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 W=400 L=4 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=pair_n}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {pair: as M1} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MC1 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=fold_p}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=pair_p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {pair cascode: hides the pair's 0.25 uS from the fold node} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MC2 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=fold_n}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vcas}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=pair_n}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {pair cascode: as MC1} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M3 W=32 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=tail_ref}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {tail: copy of tail_ref, 5.5 uA at ss_cold, 32/2 lvt keeps 0.05 V of Vdsat at vmid - 0.3 V} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4 W=140 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbp1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=fold_n_mid}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {fold: two 140/20 in series, 1.75 times the reference, 1.35 times the tail or more at every corner} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 W=140 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=fold_n_mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=vbp1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=fold_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {fold: as M4} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M6 W=140 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=vbp1}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=fold_p_mid}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vdd}
T {fold: as M4} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M7 W=140 L=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 lab=fold_p_mid}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=vbp1}
C {devices/lab_pin.sym} 740 230 0 0 {name=l35 lab=fold_p}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 lab=vdd}
T {fold: as M4} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=M8 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l37 lab=fold_n}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l38 lab=vbp2}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l39 lab=mirror_gate}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l40 lab=vdd}
T {cascode: 32/2 lvt, 5 uA with room for the folding sources at ss_cold} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=M9 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l41 lab=fold_p}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 lab=vbp2}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l43 lab=gp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l44 lab=vdd}
T {cascode: as M8} 1480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M10 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l45 lab=mirror_gate}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 lab=vbn2}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l47 lab=mirror_n}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {cascode: 32/2, 5 uA} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=vbn2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=mirror_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {cascode: as M10} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M12 W=64 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 0 {name=l53 lab=mirror_n}
C {devices/lab_pin.sym} 340 400 0 0 {name=l54 lab=mirror_gate}
C {devices/lab_pin.sym} 380 430 0 0 {name=l55 lab=mirror_n0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 lab=vss}
T {mirror: two 64/20 in series, 4.8 uA, Vdsat low enough for the cascode below gp} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13 W=64 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l57 lab=mirror_n0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l58 lab=mirror_gate}
C {devices/lab_pin.sym} 740 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l60 lab=vss}
T {mirror: as M12} 760 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M16 W=64 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l69 lab=mirror_p}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 lab=mirror_gate}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l71 lab=mirror_p0}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
T {mirror: as M12} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=64 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=mirror_p0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=mirror_gate}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {mirror: as M12} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 600 0 0 {name=M20 W=2 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l85 lab=ib}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l88 lab=vss}
T {ib diode: two 1/1 fingers at 5 uA, slice sinks copy it 28:1 within 5 % sigma} 1120 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 600 0 0 {name=M21 W=2 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l89 lab=vbp1}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l90 lab=ib}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l92 lab=vss}
T {fold reference: 5 uA, as the ib diode} 1480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M22 W=80 L=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l94 lab=vbp1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l95 lab=ref_mid}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l96 lab=vdd}
T {fold reference: 80/20 pairs at 5 uA leave vbp1 0.25 V above vss at ss_cold} 1840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M23 W=80 L=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=ref_mid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=vbp1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=vbp1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {fold reference: as above} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 800 0 0 {name=M24 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 0 {name=l101 lab=vbp2}
C {devices/lab_pin.sym} 340 800 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 380 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l104 lab=vss}
T {cascode bias sink: about 1.3 uA} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=M25 W=1 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l106 lab=vbp2}
C {devices/lab_pin.sym} 740 830 0 0 {name=l107 lab=vbp2}
C {devices/lab_pin.sym} 740 800 0 0 {name=l108 lab=vdd}
T {cascode bias diode: 1/6 lvt, 0.5 V across the folding sources} 760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=M26 W=20 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l110 lab=vbp1}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l111 lab=vbn2_mid}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l112 lab=vdd}
T {cascode bias source: 1/4 of the reference, 1.1 uA} 1120 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=M27 W=20 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l113 lab=vbn2_mid}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l114 lab=vbp1}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l115 lab=vbn2}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l116 lab=vdd}
T {cascode bias source: as above} 1480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M28 W=1.4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l117 lab=vbn2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l118 lab=vbn2}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
T {cascode bias diode: 1.4/20, shares gp's 0.44 V at ss_cold between the mirror and its cascode} 1840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MV1 W=8 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=vbp1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 lab=vcas_mid}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {pair cascode bias source: 0.5 uA into the diode on the tail} 40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MV2 W=8 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 0 {name=l125 lab=vcas_mid}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l126 lab=vbp1}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l127 lab=vcas}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l128 lab=vdd}
T {pair cascode bias source: as above} 400 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=MV3 W=1 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l129 lab=vcas}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l130 lab=vcas}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l131 lab=tail}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l132 lab=vss}
T {pair cascode bias diode: 1/20 lvt on the tail, 0.2 V across the pair at any input level} 760 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=M29 W=20 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l138 lab=vbp1}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l139 lab=start_sense}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l140 lab=vdd}
T {start-up sense: 20/20, releases at half the final fold current} 1480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=M30 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l141 lab=start_sense}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l144 lab=vss}
T {start-up sense: about 1.3 uA} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M31 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=start_sense}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 lab=start_pull}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {start-up inverter: L=0.35 for low leakage while en is low} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l149 lab=start_pull}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l150 lab=start_sense}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l152 lab=vss}
T {start-up inverter: minimum size} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M33 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l153 lab=vbp1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l154 lab=start_pull}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l155 lab=start_low}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l156 lab=vss}
T {vbp1 pull-down: about 50 uA, 28 pF of gates in 1 us} 760 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l157 lab=start_low}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l160 lab=vss}
T {vbp1 pull-down: off while en is low} 1120 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M35 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l163 lab=start_sense}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l164 lab=vdd}
T {start-up sense: held high while en is low} 1480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M36 W=5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l165 lab=mirror_start}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l166 lab=mirror_gate}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l168 lab=vss}
T {mirror sense: 5/10 trips 90 to 130 mV below the mirror gate at every corner} 1840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l169 lab=mirror_start}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=en_b}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l172 lab=vss}
T {mirror sense: held low while en is low} 40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=M38 W=2 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1370 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l174 lab=vbp1}
C {devices/lab_pin.sym} 380 1430 0 0 {name=l175 lab=mirror_start}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l176 lab=vdd}
T {mirror sense: 0.3 uA load} 400 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M39 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l178 lab=mirror_start}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l179 lab=mirror_gate}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l180 lab=vss}
T {mirror pre-charge: 4/0.5 follower, 30 pF of mirror gates in under 1 us} 760 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l182 lab=en}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l183 lab=en_b}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l184 lab=vdd}
T {enable inverter: minimum size} 1120 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l185 lab=en_b}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l186 lab=en}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l188 lab=vss}
T {enable inverter: minimum size} 1480 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1400 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l189 lab=ib}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l191 lab=gn}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l192 lab=vss}
T {gn switch: lvt, passes 0.7 V with the gate at vdd} 1840 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l193 lab=gn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=en_b}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l196 lab=vss}
T {gn park: minimum size} 40 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1600 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l197 lab=ib}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l198 lab=en_b}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l200 lab=vss}
T {bias off: pulls ib to vss} 400 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=M45 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l202 lab=en}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l203 lab=gp}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l204 lab=vdd}
T {gp park: L=0.35, leaks under 1 pA into gp at ff_hot} 760 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=M46 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l206 lab=en}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l207 lab=vbp1}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l208 lab=vdd}
T {fold off: L=0.35 for low leakage} 1120 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1600 0 0 {name=R1 W=1 L=100 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l209 lab=gp}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l210 lab=miller}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l211 lab=vss}
T {Miller zero: 33 kOhm, LHP zero near 0.75 MHz under the 1.3 to 1.7 MHz crossover, lead against node A's and the slices' poles} 1480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=C1 model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l212 lab=miller}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l213 lab=cc}
T {Miller: 6.3 pF, crossover at 1.3 to 1.7 MHz over the corners with the pair at 2.5 uA per side} 1840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C2 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l214 lab=gn}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l215 lab=vss}
T {gn root decoupling: 2.3 pF, 2.06 pF at low cap} 40 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MT1 W=100 L=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l301 lab=vbp1}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l302 lab=tail_mid}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l303 lab=vdd}
T {tail reference source: 1.25 times the fold reference, so the pair carries 2.5 uA per side at ss_cold} 40 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2000 0 0 {name=MT2 W=100 L=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l304 lab=tail_mid}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l305 lab=vbp1}
C {devices/lab_pin.sym} 380 2030 0 0 {name=l306 lab=tail_ref}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l307 lab=vdd}
T {tail reference source: as above} 400 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2000 0 0 {name=MT3 W=32 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l308 lab=tail_ref}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l309 lab=tail_ref}
C {devices/lab_pin.sym} 740 2030 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l311 lab=vss}
T {tail reference diode: 32/2 lvt, low Vgs so the tail needs little headroom} 760 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2000 0 0 {name=MT4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l312 lab=tail_ref}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l313 lab=en_b}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=l315 lab=vss}
T {tail off: holds tail_ref low while en is low} 1120 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2000 0 0 {name=MS1 W=15 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l400 lab=vdd}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l401 lab=gp}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l402 lab=gp_sense}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l403 lab=vdd}
T {gp sense: a quarter of a slice driver} 1480 2045 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2000 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l404 lab=gp_sense}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l405 lab=gn}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l406 lab=vss}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l407 lab=vss}
T {gp sense reference: one sink finger, trips with 10 uA in the driver} 1840 2045 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MS3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l409 lab=en}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l410 lab=gp_sense}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l411 lab=vdd}
T {gp sense: held high while en is low} 40 2245 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=MS4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l412 lab=vdd}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l413 lab=gp_sense}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l414 lab=pd_on}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l415 lab=vdd}
T {gp pull-down inverter: L=0.35 for low leakage while en is low} 400 2245 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 0 0 {name=l416 lab=pd_on}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l417 lab=gp_sense}
C {devices/lab_pin.sym} 740 2230 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 740 2200 0 0 {name=l419 lab=vss}
T {gp pull-down inverter: minimum size} 760 2245 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=MPD1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2170 0 0 {name=l420 lab=gp}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l421 lab=pd_on}
C {devices/lab_pin.sym} 1100 2230 0 0 {name=l422 lab=pd_mid}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l423 lab=vss}
T {gp pull-down switch} 1120 2245 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2200 0 0 {name=MPD2 W=8 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=l424 lab=pd_mid}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l425 lab=gn}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l426 lab=vss}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l427 lab=vss}
T {gp pull-down limit: eight sink fingers, 20 uA} 1480 2245 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=M47 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l428 lab=mirror_gate}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l429 lab=en_b}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l430 lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l431 lab=vss}
T {mirror off: mirror gate to vss while en is low} 1120 1045 0 0 0.2 0.2 {}
