v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=selb}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=gp}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=gn}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=gp0}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=gn0}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=gp1}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=gn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=selb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=gp0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gp0 pass: lvt, gp sits low at ss_cold} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=gp0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {gp0 pass: standard Vt, L=0.35, lvt or L=0.15 leaks into gp at ff_hot} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=gn0}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {gn0 pass: lvt for a fast sink gate} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=gn0}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {gn0 pass: lvt, minimum size} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=gp0}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {gp0 park: L=0.35, off on the selected path, must not leak} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=gn0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {gn0 park: minimum size} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=gp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=sel}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=gp1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {gp1 pass: as gp0} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M8 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=gp}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=selb}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=gp1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vdd}
T {gp1 pass: as gp0} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=sel}
C {devices/lab_pin.sym} 740 230 0 0 {name=l35 lab=gn1}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 lab=vss}
T {gn1 pass: as gn0} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=M10 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l37 lab=gn}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l38 lab=selb}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l39 lab=gn1}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l40 lab=vdd}
T {gn1 pass: as gn0} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 lab=sel}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l43 lab=gp1}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l44 lab=vdd}
T {gp1 park: as gp0} 1480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l45 lab=gn1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 lab=selb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {gn1 park: as gn0} 1840 245 0 0 0.2 0.2 {}
