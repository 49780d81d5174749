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
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode: 4/2 lvt, 0.63 V at 5 uA ss_cold} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {diode link: minimum, no DC current} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {off clamp: minimum} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=8 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {preamp tail: twice the diode, 10 uA} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 W=24 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=pn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {pair: 48 um2 for 1.1 mV sigma} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 W=24 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=pp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {pair: 48 um2 for 1.1 mV sigma} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M42 W=5 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=pn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {kick filter: 0.2 pF holds off the latch} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M43 W=5 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=pp}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {kick filter: 0.2 pF holds off the latch} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=lt}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=clki}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=lsource}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {latch switch: minimum} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M44 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=lsource}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=vss}
T {latch tail: 5 uA for a 7 ns decision} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M8 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l41 lab=x1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=pp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l43 lab=lt}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 lab=vss}
T {latch input: 2 um2, 0.3 mV at the input} 540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M9 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l45 lab=x2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=pn}
C {devices/lab_pin.sym} 920 330 0 1 {name=l47 lab=lt}
C {devices/lab_pin.sym} 920 300 0 1 {name=l48 lab=vss}
T {latch input: 2 um2, 0.3 mV at the input} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=o1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=o2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 lab=x1}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=vss}
T {regeneration: short, matched} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 lab=o2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=o1}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l55 lab=x2}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l56 lab=vss}
T {regeneration: short, matched} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M12 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=o2}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l59 lab=o1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l60 lab=vdd}
T {regeneration: short, matched} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M13 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 lab=o1}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l63 lab=o2}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l64 lab=vdd}
T {regeneration: short, matched} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=clki}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=o1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {reset: minimum length} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=clki}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 lab=o2}
C {devices/lab_pin.sym} 320 600 0 1 {name=l72 lab=vdd}
T {reset: minimum length} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=clki}
C {devices/lab_pin.sym} 620 630 0 1 {name=l75 lab=x1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l76 lab=vdd}
T {reset: clears latch memory} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l78 lab=clki}
C {devices/lab_pin.sym} 920 630 0 1 {name=l79 lab=x2}
C {devices/lab_pin.sym} 920 600 0 1 {name=l80 lab=vdd}
T {reset: clears latch memory} 840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l83 lab=clkb}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l84 lab=vdd}
T {clock gate: minimum} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l87 lab=clkb}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l88 lab=vdd}
T {clock gate: minimum} 1440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l89 lab=clkb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l91 lab=ngate}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l92 lab=vss}
T {clock gate: minimum} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 lab=ngate}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 lab=vss}
T {clock gate: minimum} 2040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=clkb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l99 lab=clki}
C {devices/lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {clock driver: 1 ns edge, less feedthrough} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l101 lab=clki}
C {devices/lab_pin.sym} 280 900 0 0 {name=l102 lab=clkb}
C {devices/lab_pin.sym} 320 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l104 lab=vss}
T {clock driver: 1 ns edge, less feedthrough} 240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 620 930 0 1 {name=l107 lab=en_b}
C {devices/lab_pin.sym} 620 900 0 1 {name=l108 lab=vdd}
T {enable inverter: minimum} 540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l109 lab=en_b}
C {devices/lab_pin.sym} 880 900 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 920 930 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l112 lab=vss}
T {enable inverter: minimum} 840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l114 lab=o1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l115 lab=s}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l116 lab=vdd}
T {set buffer: weak pull-up, 0.5 V threshold} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l117 lab=s}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l118 lab=o1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l120 lab=vss}
T {set buffer: ignores the losing side's dip} 1440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M28 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 lab=o2}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l123 lab=r}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l124 lab=vdd}
T {reset buffer: weak pull-up, 0.5 V threshold} 1740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l125 lab=r}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l126 lab=o2}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l128 lab=vss}
T {reset buffer: ignores the losing side's dip} 2040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=s}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l131 lab=np1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l132 lab=vdd}
T {hold latch: minimum} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l133 lab=np1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 lab=q}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l135 lab=qb}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l136 lab=vdd}
T {hold latch: minimum} 240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 lab=qb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l138 lab=s}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l140 lab=vss}
T {hold latch: minimum} 540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l141 lab=qb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l142 lab=q}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l144 lab=vss}
T {hold latch: minimum} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l146 lab=en_b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l147 lab=np2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vdd}
T {hold latch: en low clears out} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l149 lab=np2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l150 lab=r}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l151 lab=np3}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l152 lab=vdd}
T {hold latch: minimum} 1440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l153 lab=np3}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l154 lab=qb}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l155 lab=q}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l156 lab=vdd}
T {hold latch: minimum} 1740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l157 lab=q}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l158 lab=r}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l160 lab=vss}
T {hold latch: minimum} 2040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=qb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l164 lab=vss}
T {hold latch: minimum} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l165 lab=q}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l166 lab=en_b}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l168 lab=vss}
T {hold latch: en low clears out} 240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M40 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l170 lab=qb}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l171 lab=out}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l172 lab=vdd}
T {output: drives a kit gate; L 0.35 um, since at 0.15 um it leaks 95 nA at ff_hot with out held low} 540 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l173 lab=out}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l174 lab=qb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l176 lab=vss}
T {output: drives a kit gate} 840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l178 lab=pn}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l179 lab=vss}
T {load: 100 kOhm, gain 10 at 5 uA} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1800 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l181 lab=pp}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l182 lab=vss}
T {load: 100 kOhm, gain 10 at 5 uA} 240 1860 0 0 0.2 0.2 {}
T {The latch tail is held to 5 uA so that a decision takes several ns. A latch that resolves inside one solver step lets ngspice settle in either state.} -400 -520 0 0 0.25 0.25 {}
