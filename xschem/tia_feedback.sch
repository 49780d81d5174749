v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA feedback network} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R2 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l4 lab=r1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=r2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R3 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=r2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=r3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R4 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 lab=r3}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 lab=r4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R5 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=r4}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=r5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l15 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R6 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l16 lab=r5}
C {devices/lab_pin.sym} 0 280 0 0 {name=l17 lab=r6}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R7 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l19 lab=r6}
C {devices/lab_pin.sym} 500 280 0 0 {name=l20 lab=r7}
C {devices/lab_pin.sym} 480 250 0 0 {name=l21 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=R8 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l22 lab=r7}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l23 lab=r8}
C {devices/lab_pin.sym} 980 250 0 0 {name=l24 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=R9 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l25 lab=r8}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l26 lab=r9}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l27 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 250 0 0 {name=R10 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l28 lab=r9}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l30 lab=vss}
T {RF segment: 25 kOhm, body on the substrate} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 0 530 0 0 {name=l32 lab=b}
T {CF: 0.25 pF, bottom plate on the output} 60 440 0 0 0.2 0.2 {}
