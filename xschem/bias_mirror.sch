v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=bridge}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=ib_oa1}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=ib_oa2}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=ib_cmp}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=shift_up}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=shift_down}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=arm_a}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=arm_b}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 470 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=pg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {input gate: 4 um keeps the drop under 5 mV at 10 uA} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MPT W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MIN W=10 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=sin}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {input: lvt 20/1, Vsg 0.8 V at ss_cold leaves iref at 0.8 V} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 200 0 0 {name=MCIN W=10 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 430 200 0 0 {name=l22 lab=vc}
C {devices/lab_pin.sym} 470 230 0 0 {name=l23 lab=sin}
C {devices/lab_pin.sym} 470 200 0 0 {name=l24 lab=vdd}
T {input cascode, wide-swing: pin sits one Vsg below vdd} 510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MBR W=10 L=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l25 lab=sbr}
C {devices/lab_pin.sym} 880 200 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 920 230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l28 lab=vdd}
T {bridge: 20 units for I0 = 100 uA} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 200 0 0 {name=MCBR W=10 L=0.5 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 170 0 0 {name=l29 lab=bridge}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l30 lab=vc}
C {devices/lab_pin.sym} 1370 230 0 0 {name=l31 lab=sbr}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l32 lab=vdd}
T {bridge cascode: 0.6 V headroom at ss_cold} 1410 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MO2 W=10 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=so2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {OA2 bias: 2 units, 10 uA} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 400 0 0 {name=MCO2 W=10 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 0 {name=l37 lab=ib_oa2}
C {devices/lab_pin.sym} 430 400 0 0 {name=l38 lab=vc}
C {devices/lab_pin.sym} 470 430 0 0 {name=l39 lab=so2}
C {devices/lab_pin.sym} 470 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MO1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l41 lab=so1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 920 430 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l44 lab=vdd}
T {OA1 bias: 1 unit, 5 uA} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 400 0 0 {name=MCO1 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 370 0 0 {name=l45 lab=ib_oa1}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l46 lab=vc}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l47 lab=so1}
C {devices/lab_pin.sym} 1370 400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MOC W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=soc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {comparator bias: 1 unit, 5 uA} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 600 0 0 {name=MCOC W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 0 {name=l53 lab=ib_cmp}
C {devices/lab_pin.sym} 430 600 0 0 {name=l54 lab=vc}
C {devices/lab_pin.sym} 470 630 0 0 {name=l55 lab=soc}
C {devices/lab_pin.sym} 470 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MCP W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 920 630 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l60 lab=vdd}
T {cascode bias copy, 5 uA} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=MNB W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l64 lab=vss}
T {cascode bias mirror 2/2} 1410 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=vc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 800 0 0 {name=MVC W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 0 {name=l69 lab=vc}
C {devices/lab_pin.sym} 430 800 0 0 {name=l70 lab=vc}
C {devices/lab_pin.sym} 470 830 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 470 800 0 0 {name=l72 lab=vdd}
T {cascode bias diode 2/2: sets Vsd of the mirror near 0.25 V} 510 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l73 lab=pg}
C {devices/lab_pin.sym} 880 800 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 920 830 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 920 800 0 0 {name=l76 lab=vdd}
T {power-down: mirror gate to vdd} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 770 0 0 {name=l77 lab=vc}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 1370 830 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1370 800 0 0 {name=l80 lab=vdd}
T {power-down: cascode gate to vdd} 1410 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MPD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=enb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {power-down: bias mirror gate to vss} 60 1040 0 0 0.2 0.2 {}
T {Bias mirror} -400 -600 0 0 0.3 0.3 {}
T {pfet_01v8_lvt mirror throughout: pfet_01v8 needs 1.35 V of Vsg at ss_cold} -400 -560 0 0 0.3 0.3 {}
T {enable inverter, minimum} 510 40 0 0 0.2 0.2 {}
T {input gate PMOS 8/0.35: leaks 3 pA at ff_hot with en low, against 145 nA at L = 0.15} 1410 40 0 0 0.2 0.2 {}
T {cascode, same unit as the input cascode} 510 440 0 0 0.2 0.2 {}
T {cascode, same unit as the input cascode} 1410 440 0 0 0.2 0.2 {}
T {cascode, same unit as the input cascode} 510 640 0 0 0.2 0.2 {}
T {cascode bias sink, copy of the 2/2 mirror} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MHC[15:0] W=10 L=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l85 lab=vdd,half_copy[14:0]}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 lab=pg}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l87 lab=half_copy[14:0],half_ngate}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l88 lab=vdd}
T {half-step copy: 16 x 6 mirror units in series, 1.5 uA; 960 um2 for 0.45 % of Ih} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1200 0 0 {name=MHND[5:0] W=0.6 L=19 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1170 0 0 {name=l89 lab=half_ndiode,half_nd[4:0]}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l90 lab=half_ngate}
C {devices/lab_pin.sym} 470 1230 0 0 {name=l91 lab=half_nd[4:0],vss}
C {devices/lab_pin.sym} 470 1200 0 0 {name=l92 lab=vss}
T {NMOS diode: 7 sink units, exact 7:1} 510 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MHNS[5:0] W=0.6 L=19 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l93 lab=half_nsink,half_ns[4:0]}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l94 lab=half_ngate}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l95 lab=half_ns[4:0],vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l96 lab=vss}
T {sink unit, 216 nA: 68 um2 at Vov 0.5 V, 0.25 % of Ih with the diode} 960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1200 0 0 {name=MHCD W=4 L=1 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1170 0 0 {name=l97 lab=half_ngate}
C {devices/lab_pin.sym} 1330 1200 0 0 {name=l98 lab=half_ngate}
C {devices/lab_pin.sym} 1370 1230 0 0 {name=l99 lab=half_ndiode}
C {devices/lab_pin.sym} 1370 1200 0 0 {name=l100 lab=vss}
T {self-cascode: both stacks see the same drain voltage} 1410 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MHCS W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l101 lab=half_pdrain}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l102 lab=half_ngate}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l103 lab=half_nsink}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l104 lab=vss}
T {sink cascode, one unit of the diode's} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1400 0 0 {name=MHPD[4:0] W=0.42 L=18 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1370 0 0 {name=l105 lab=vdd,half_pd[3:0]}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l106 lab=half_pgate}
C {devices/lab_pin.sym} 470 1430 0 0 {name=l107 lab=half_pd[3:0],half_pdrain}
C {devices/lab_pin.sym} 470 1400 0 0 {name=l108 lab=vdd}
T {PMOS diode side: 8 output units, exact 8:1} 510 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MHPO[4:0] W=0.42 L=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l109 lab=vdd,half_po[3:0]}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l110 lab=half_pgate}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l111 lab=half_po[3:0],half_out}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l112 lab=vdd}
T {Ih output: 38 um2 at Vov 0.4 V for 0.45 %; more area starts slower} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1400 0 0 {name=MHF W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 1370 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1330 1400 0 0 {name=l114 lab=half_pdrain}
C {devices/lab_pin.sym} 1370 1430 0 0 {name=l115 lab=half_pgate}
C {devices/lab_pin.sym} 1370 1400 0 0 {name=l116 lab=vss}
T {follower: PMOS gates 0.5 V below the sink, room for Vov 0.4 V at ss_cold} 1410 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MHFB W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l117 lab=half_pgate}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l118 lab=half_ngate}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l120 lab=vss}
T {follower bias, 2 uA: slews the PMOS gates in about 1 us} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1600 0 0 {name=MHCC W=10 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1570 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l122 lab=half_pdrain}
C {devices/lab_pin.sym} 470 1630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 470 1600 0 0 {name=l124 lab=vss}
T {1 pF on the sink drain: 60 deg margin in the follower loop} 510 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MPD4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l125 lab=half_ngate}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l128 lab=vss}
T {power-down: half-step NMOS gates to vss} 960 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1600 0 0 {name=MPD5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1570 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1330 1600 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 1370 1630 0 0 {name=l131 lab=half_pgate}
C {devices/lab_pin.sym} 1370 1600 0 0 {name=l132 lab=vdd}
T {power-down: half-step PMOS gates to vdd} 1410 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MNRP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l134 lab=shift_up}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l135 lab=nor_mid}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l136 lab=vdd}
T {NOR of the shift controls, minimum} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1800 0 0 {name=MNRP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1770 0 0 {name=l137 lab=nor_mid}
C {devices/lab_pin.sym} 430 1800 0 0 {name=l138 lab=shift_down}
C {devices/lab_pin.sym} 470 1830 0 0 {name=l139 lab=shift_none}
C {devices/lab_pin.sym} 470 1800 0 0 {name=l140 lab=vdd}
T {NOR, series pull-up} 510 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNRN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l141 lab=shift_none}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l142 lab=shift_up}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l144 lab=vss}
T {NOR pull-down, minimum} 960 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1800 0 0 {name=MNRN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1770 0 0 {name=l145 lab=shift_none}
C {devices/lab_pin.sym} 1330 1800 0 0 {name=l146 lab=shift_down}
C {devices/lab_pin.sym} 1370 1830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1370 1800 0 0 {name=l148 lab=vss}
T {NOR pull-down, minimum} 1410 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MSWB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l149 lab=half_out}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l150 lab=shift_down}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l151 lab=arm_b}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l152 lab=vss}
T {switch to node B: lvt passes Ih up to 0.95 V at ss_cold, about 1 fC per edge} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 2000 0 0 {name=MSWA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1970 0 0 {name=l153 lab=half_out}
C {devices/lab_pin.sym} 430 2000 0 0 {name=l154 lab=shift_up}
C {devices/lab_pin.sym} 470 2030 0 0 {name=l155 lab=arm_a}
C {devices/lab_pin.sym} 470 2000 0 0 {name=l156 lab=vss}
T {switch to node A, same as node B's} 510 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2000 0 0 {name=MSWD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l157 lab=half_out}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l158 lab=shift_none}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l159 lab=dump}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l160 lab=vss}
T {switch to the dump, same as node B's} 960 2040 0 0 0.2 0.2 {}
T {Half-step source: Ih = I0/3680, steered to node B, node A or the dump} -400 1100 0 0 0.3 0.3 {}
