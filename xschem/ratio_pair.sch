v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=r01}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=r02}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RR010 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lr010a lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=lr010b lab=r01_1}
C {sky130_fd_pr/res_generic_po.sym} 0 100 0 0 {name=RR011 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=lr011a lab=r01_1}
C {devices/lab_pin.sym} 0 130 0 0 {name=lr011b lab=r01_2}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=RR012 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=lr012a lab=r01_2}
C {devices/lab_pin.sym} 0 230 0 0 {name=lr012b lab=r01_3}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=RR013 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=lr013a lab=r01_3}
C {devices/lab_pin.sym} 0 330 0 0 {name=lr013b lab=r01_4}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=RR014 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=lr014a lab=r01_4}
C {devices/lab_pin.sym} 0 430 0 0 {name=lr014b lab=r01_5}
C {sky130_fd_pr/res_generic_po.sym} 0 500 0 0 {name=RR015 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=lr015a lab=r01_5}
C {devices/lab_pin.sym} 0 530 0 0 {name=lr015b lab=r01_6}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=RR016 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=lr016a lab=r01_6}
C {devices/lab_pin.sym} 0 630 0 0 {name=lr016b lab=r01_7}
C {sky130_fd_pr/res_generic_po.sym} 0 700 0 0 {name=RR017 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=lr017a lab=r01_7}
C {devices/lab_pin.sym} 0 730 0 0 {name=lr017b lab=r01}
T {R01 body: 8 strips 13 x 198.2 um, 20,600 um2 for 0.085 % sigma} 40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=RR020 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lr020a lab=b}
C {devices/lab_pin.sym} 400 30 0 0 {name=lr020b lab=r02_1}
C {sky130_fd_pr/res_generic_po.sym} 400 100 0 0 {name=RR021 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=lr021a lab=r02_1}
C {devices/lab_pin.sym} 400 130 0 0 {name=lr021b lab=r02_2}
C {sky130_fd_pr/res_generic_po.sym} 400 200 0 0 {name=RR022 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=lr022a lab=r02_2}
C {devices/lab_pin.sym} 400 230 0 0 {name=lr022b lab=r02_3}
C {sky130_fd_pr/res_generic_po.sym} 400 300 0 0 {name=RR023 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=lr023a lab=r02_3}
C {devices/lab_pin.sym} 400 330 0 0 {name=lr023b lab=r02_4}
C {sky130_fd_pr/res_generic_po.sym} 400 400 0 0 {name=RR024 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=lr024a lab=r02_4}
C {devices/lab_pin.sym} 400 430 0 0 {name=lr024b lab=r02_5}
C {sky130_fd_pr/res_generic_po.sym} 400 500 0 0 {name=RR025 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=lr025a lab=r02_5}
C {devices/lab_pin.sym} 400 530 0 0 {name=lr025b lab=r02_6}
C {sky130_fd_pr/res_generic_po.sym} 400 600 0 0 {name=RR026 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=lr026a lab=r02_6}
C {devices/lab_pin.sym} 400 630 0 0 {name=lr026b lab=r02_7}
C {sky130_fd_pr/res_generic_po.sym} 400 700 0 0 {name=RR027 W=13 L=198.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=lr027a lab=r02_7}
C {devices/lab_pin.sym} 400 730 0 0 {name=lr027b lab=r02}
T {R02 body: same strips as R01, interdigitated with it in layout} 440 -80 0 0 0.25 0.25 {}
T {strip width sets the ratio match, 12 % um} 0 820 0 0 0.2 0.2 {}
