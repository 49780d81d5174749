v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=tap}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=60 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tap}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {driver: 60/0.5 standard Vt, 0.46 mS at 30 uA, leaves headroom above gp at ff_hot} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 W=56 L=1 nf=56 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=tap}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {sink: 28 x the two-finger ib diode, 140 uA, at least 25 % over the bridge current with mismatch} 400 45 0 0 0.2 0.2 {}
