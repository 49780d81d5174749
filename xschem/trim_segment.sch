v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=t0}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=t1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=t2}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=t3}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=t4}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=t5}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=t6}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=t7}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=t8}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=t9}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=t10}
C {devices/iopin.sym} -200 440 0 0 {name=p11 lab=t11}
C {devices/iopin.sym} -200 480 0 0 {name=p12 lab=t12}
C {devices/iopin.sym} -200 520 0 0 {name=p13 lab=t13}
C {devices/iopin.sym} -200 560 0 0 {name=p14 lab=t14}
C {devices/iopin.sym} -200 600 0 0 {name=p15 lab=t15}
C {devices/iopin.sym} -200 640 0 0 {name=p16 lab=t16}
C {devices/iopin.sym} -200 680 0 0 {name=p17 lab=t17}
C {devices/iopin.sym} -200 720 0 0 {name=p18 lab=t18}
C {devices/iopin.sym} -200 760 0 0 {name=p19 lab=t19}
C {devices/iopin.sym} -200 800 0 0 {name=p20 lab=t20}
C {devices/iopin.sym} -200 840 0 0 {name=p21 lab=t21}
C {devices/iopin.sym} -200 880 0 0 {name=p22 lab=t22}
C {devices/iopin.sym} -200 920 0 0 {name=p23 lab=t23}
C {devices/iopin.sym} -200 960 0 0 {name=p24 lab=t24}
C {devices/iopin.sym} -200 1000 0 0 {name=p25 lab=t25}
C {devices/iopin.sym} -200 1040 0 0 {name=p26 lab=t26}
C {devices/iopin.sym} -200 1080 0 0 {name=p27 lab=t27}
C {devices/iopin.sym} -200 1120 0 0 {name=p28 lab=t28}
C {devices/iopin.sym} -200 1160 0 0 {name=p29 lab=t29}
C {devices/iopin.sym} -200 1200 0 0 {name=p30 lab=t30}
C {devices/iopin.sym} -200 1240 0 0 {name=p31 lab=t31}
C {devices/iopin.sym} -200 1280 0 0 {name=p32 lab=t32}
C {devices/iopin.sym} -200 1320 0 0 {name=p33 lab=t33}
C {devices/iopin.sym} -200 1360 0 0 {name=p34 lab=t34}
C {devices/iopin.sym} -200 1400 0 0 {name=p35 lab=t35}
C {devices/iopin.sym} -200 1440 0 0 {name=p36 lab=t36}
C {devices/iopin.sym} -200 1480 0 0 {name=p37 lab=t37}
C {devices/iopin.sym} -200 1520 0 0 {name=p38 lab=t38}
C {devices/iopin.sym} -200 1560 0 0 {name=p39 lab=t39}
C {devices/iopin.sym} -200 1600 0 0 {name=p40 lab=t40}
C {devices/iopin.sym} -200 1640 0 0 {name=p41 lab=t41}
C {devices/iopin.sym} -200 1680 0 0 {name=p42 lab=t42}
C {devices/iopin.sym} -200 1720 0 0 {name=p43 lab=t43}
C {devices/iopin.sym} -200 1760 0 0 {name=p44 lab=t44}
C {devices/iopin.sym} -200 1800 0 0 {name=p45 lab=t45}
C {devices/iopin.sym} -200 1840 0 0 {name=p46 lab=t46}
C {devices/iopin.sym} -200 1880 0 0 {name=p47 lab=t47}
C {devices/iopin.sym} -200 1920 0 0 {name=p48 lab=t48}
C {devices/iopin.sym} -200 1960 0 0 {name=p49 lab=t49}
C {devices/iopin.sym} -200 2000 0 0 {name=p50 lab=t50}
C {devices/iopin.sym} -200 2040 0 0 {name=p51 lab=t51}
C {devices/iopin.sym} -200 2080 0 0 {name=p52 lab=t52}
C {devices/iopin.sym} -200 2120 0 0 {name=p53 lab=t53}
C {devices/iopin.sym} -200 2160 0 0 {name=p54 lab=t54}
C {devices/iopin.sym} -200 2200 0 0 {name=p55 lab=t55}
C {devices/iopin.sym} -200 2240 0 0 {name=p56 lab=t56}
C {devices/iopin.sym} -200 2280 0 0 {name=p57 lab=t57}
C {devices/iopin.sym} -200 2320 0 0 {name=p58 lab=t58}
C {devices/iopin.sym} -200 2360 0 0 {name=p59 lab=t59}
C {devices/iopin.sym} -200 2400 0 0 {name=p60 lab=t60}
C {devices/iopin.sym} -200 2440 0 0 {name=p61 lab=t61}
C {devices/iopin.sym} -200 2480 0 0 {name=p62 lab=t62}
C {devices/iopin.sym} -200 2520 0 0 {name=p63 lab=t63}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R0 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=la0 lab=t0}
C {devices/lab_pin.sym} 0 30 0 0 {name=lb0 lab=t1}
C {sky130_fd_pr/res_generic_po.sym} 0 100 0 0 {name=R1 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=la1 lab=t1}
C {devices/lab_pin.sym} 0 130 0 0 {name=lb1 lab=t2}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=R2 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=la2 lab=t2}
C {devices/lab_pin.sym} 0 230 0 0 {name=lb2 lab=t3}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=R3 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=la3 lab=t3}
C {devices/lab_pin.sym} 0 330 0 0 {name=lb3 lab=t4}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=R4 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=la4 lab=t4}
C {devices/lab_pin.sym} 0 430 0 0 {name=lb4 lab=t5}
C {sky130_fd_pr/res_generic_po.sym} 0 500 0 0 {name=R5 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=la5 lab=t5}
C {devices/lab_pin.sym} 0 530 0 0 {name=lb5 lab=t6}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=R6 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=la6 lab=t6}
C {devices/lab_pin.sym} 0 630 0 0 {name=lb6 lab=t7}
C {sky130_fd_pr/res_generic_po.sym} 0 700 0 0 {name=R7 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=la7 lab=t7}
C {devices/lab_pin.sym} 0 730 0 0 {name=lb7 lab=t8}
C {sky130_fd_pr/res_generic_po.sym} 0 800 0 0 {name=R8 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=la8 lab=t8}
C {devices/lab_pin.sym} 0 830 0 0 {name=lb8 lab=t9}
C {sky130_fd_pr/res_generic_po.sym} 0 900 0 0 {name=R9 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=la9 lab=t9}
C {devices/lab_pin.sym} 0 930 0 0 {name=lb9 lab=t10}
C {sky130_fd_pr/res_generic_po.sym} 0 1000 0 0 {name=R10 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=la10 lab=t10}
C {devices/lab_pin.sym} 0 1030 0 0 {name=lb10 lab=t11}
C {sky130_fd_pr/res_generic_po.sym} 0 1100 0 0 {name=R11 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=la11 lab=t11}
C {devices/lab_pin.sym} 0 1130 0 0 {name=lb11 lab=t12}
C {sky130_fd_pr/res_generic_po.sym} 0 1200 0 0 {name=R12 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=la12 lab=t12}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lb12 lab=t13}
C {sky130_fd_pr/res_generic_po.sym} 0 1300 0 0 {name=R13 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=la13 lab=t13}
C {devices/lab_pin.sym} 0 1330 0 0 {name=lb13 lab=t14}
C {sky130_fd_pr/res_generic_po.sym} 0 1400 0 0 {name=R14 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=la14 lab=t14}
C {devices/lab_pin.sym} 0 1430 0 0 {name=lb14 lab=t15}
C {sky130_fd_pr/res_generic_po.sym} 0 1500 0 0 {name=R15 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=la15 lab=t15}
C {devices/lab_pin.sym} 0 1530 0 0 {name=lb15 lab=t16}
C {sky130_fd_pr/res_generic_po.sym} 0 1600 0 0 {name=R16 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=la16 lab=t16}
C {devices/lab_pin.sym} 0 1630 0 0 {name=lb16 lab=t17}
C {sky130_fd_pr/res_generic_po.sym} 0 1700 0 0 {name=R17 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=la17 lab=t17}
C {devices/lab_pin.sym} 0 1730 0 0 {name=lb17 lab=t18}
C {sky130_fd_pr/res_generic_po.sym} 0 1800 0 0 {name=R18 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=la18 lab=t18}
C {devices/lab_pin.sym} 0 1830 0 0 {name=lb18 lab=t19}
C {sky130_fd_pr/res_generic_po.sym} 0 1900 0 0 {name=R19 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1870 0 0 {name=la19 lab=t19}
C {devices/lab_pin.sym} 0 1930 0 0 {name=lb19 lab=t20}
C {sky130_fd_pr/res_generic_po.sym} 0 2000 0 0 {name=R20 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=la20 lab=t20}
C {devices/lab_pin.sym} 0 2030 0 0 {name=lb20 lab=t21}
C {sky130_fd_pr/res_generic_po.sym} 0 2100 0 0 {name=R21 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=la21 lab=t21}
C {devices/lab_pin.sym} 0 2130 0 0 {name=lb21 lab=t22}
C {sky130_fd_pr/res_generic_po.sym} 0 2200 0 0 {name=R22 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=la22 lab=t22}
C {devices/lab_pin.sym} 0 2230 0 0 {name=lb22 lab=t23}
C {sky130_fd_pr/res_generic_po.sym} 0 2300 0 0 {name=R23 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2270 0 0 {name=la23 lab=t23}
C {devices/lab_pin.sym} 0 2330 0 0 {name=lb23 lab=t24}
C {sky130_fd_pr/res_generic_po.sym} 0 2400 0 0 {name=R24 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=la24 lab=t24}
C {devices/lab_pin.sym} 0 2430 0 0 {name=lb24 lab=t25}
C {sky130_fd_pr/res_generic_po.sym} 0 2500 0 0 {name=R25 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2470 0 0 {name=la25 lab=t25}
C {devices/lab_pin.sym} 0 2530 0 0 {name=lb25 lab=t26}
C {sky130_fd_pr/res_generic_po.sym} 0 2600 0 0 {name=R26 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=la26 lab=t26}
C {devices/lab_pin.sym} 0 2630 0 0 {name=lb26 lab=t27}
C {sky130_fd_pr/res_generic_po.sym} 0 2700 0 0 {name=R27 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=la27 lab=t27}
C {devices/lab_pin.sym} 0 2730 0 0 {name=lb27 lab=t28}
C {sky130_fd_pr/res_generic_po.sym} 0 2800 0 0 {name=R28 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=la28 lab=t28}
C {devices/lab_pin.sym} 0 2830 0 0 {name=lb28 lab=t29}
C {sky130_fd_pr/res_generic_po.sym} 0 2900 0 0 {name=R29 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2870 0 0 {name=la29 lab=t29}
C {devices/lab_pin.sym} 0 2930 0 0 {name=lb29 lab=t30}
C {sky130_fd_pr/res_generic_po.sym} 0 3000 0 0 {name=R30 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2970 0 0 {name=la30 lab=t30}
C {devices/lab_pin.sym} 0 3030 0 0 {name=lb30 lab=t31}
C {sky130_fd_pr/res_generic_po.sym} 0 3100 0 0 {name=R31 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3070 0 0 {name=la31 lab=t31}
C {devices/lab_pin.sym} 0 3130 0 0 {name=lb31 lab=t32}
C {sky130_fd_pr/res_generic_po.sym} 0 3200 0 0 {name=R32 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3170 0 0 {name=la32 lab=t32}
C {devices/lab_pin.sym} 0 3230 0 0 {name=lb32 lab=t33}
C {sky130_fd_pr/res_generic_po.sym} 0 3300 0 0 {name=R33 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3270 0 0 {name=la33 lab=t33}
C {devices/lab_pin.sym} 0 3330 0 0 {name=lb33 lab=t34}
C {sky130_fd_pr/res_generic_po.sym} 0 3400 0 0 {name=R34 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3370 0 0 {name=la34 lab=t34}
C {devices/lab_pin.sym} 0 3430 0 0 {name=lb34 lab=t35}
C {sky130_fd_pr/res_generic_po.sym} 0 3500 0 0 {name=R35 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3470 0 0 {name=la35 lab=t35}
C {devices/lab_pin.sym} 0 3530 0 0 {name=lb35 lab=t36}
C {sky130_fd_pr/res_generic_po.sym} 0 3600 0 0 {name=R36 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3570 0 0 {name=la36 lab=t36}
C {devices/lab_pin.sym} 0 3630 0 0 {name=lb36 lab=t37}
C {sky130_fd_pr/res_generic_po.sym} 0 3700 0 0 {name=R37 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3670 0 0 {name=la37 lab=t37}
C {devices/lab_pin.sym} 0 3730 0 0 {name=lb37 lab=t38}
C {sky130_fd_pr/res_generic_po.sym} 0 3800 0 0 {name=R38 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3770 0 0 {name=la38 lab=t38}
C {devices/lab_pin.sym} 0 3830 0 0 {name=lb38 lab=t39}
C {sky130_fd_pr/res_generic_po.sym} 0 3900 0 0 {name=R39 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3870 0 0 {name=la39 lab=t39}
C {devices/lab_pin.sym} 0 3930 0 0 {name=lb39 lab=t40}
C {sky130_fd_pr/res_generic_po.sym} 0 4000 0 0 {name=R40 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=la40 lab=t40}
C {devices/lab_pin.sym} 0 4030 0 0 {name=lb40 lab=t41}
C {sky130_fd_pr/res_generic_po.sym} 0 4100 0 0 {name=R41 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4070 0 0 {name=la41 lab=t41}
C {devices/lab_pin.sym} 0 4130 0 0 {name=lb41 lab=t42}
C {sky130_fd_pr/res_generic_po.sym} 0 4200 0 0 {name=R42 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4170 0 0 {name=la42 lab=t42}
C {devices/lab_pin.sym} 0 4230 0 0 {name=lb42 lab=t43}
C {sky130_fd_pr/res_generic_po.sym} 0 4300 0 0 {name=R43 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4270 0 0 {name=la43 lab=t43}
C {devices/lab_pin.sym} 0 4330 0 0 {name=lb43 lab=t44}
C {sky130_fd_pr/res_generic_po.sym} 0 4400 0 0 {name=R44 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4370 0 0 {name=la44 lab=t44}
C {devices/lab_pin.sym} 0 4430 0 0 {name=lb44 lab=t45}
C {sky130_fd_pr/res_generic_po.sym} 0 4500 0 0 {name=R45 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4470 0 0 {name=la45 lab=t45}
C {devices/lab_pin.sym} 0 4530 0 0 {name=lb45 lab=t46}
C {sky130_fd_pr/res_generic_po.sym} 0 4600 0 0 {name=R46 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4570 0 0 {name=la46 lab=t46}
C {devices/lab_pin.sym} 0 4630 0 0 {name=lb46 lab=t47}
C {sky130_fd_pr/res_generic_po.sym} 0 4700 0 0 {name=R47 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4670 0 0 {name=la47 lab=t47}
C {devices/lab_pin.sym} 0 4730 0 0 {name=lb47 lab=t48}
C {sky130_fd_pr/res_generic_po.sym} 0 4800 0 0 {name=R48 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4770 0 0 {name=la48 lab=t48}
C {devices/lab_pin.sym} 0 4830 0 0 {name=lb48 lab=t49}
C {sky130_fd_pr/res_generic_po.sym} 0 4900 0 0 {name=R49 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4870 0 0 {name=la49 lab=t49}
C {devices/lab_pin.sym} 0 4930 0 0 {name=lb49 lab=t50}
C {sky130_fd_pr/res_generic_po.sym} 0 5000 0 0 {name=R50 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4970 0 0 {name=la50 lab=t50}
C {devices/lab_pin.sym} 0 5030 0 0 {name=lb50 lab=t51}
C {sky130_fd_pr/res_generic_po.sym} 0 5100 0 0 {name=R51 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5070 0 0 {name=la51 lab=t51}
C {devices/lab_pin.sym} 0 5130 0 0 {name=lb51 lab=t52}
C {sky130_fd_pr/res_generic_po.sym} 0 5200 0 0 {name=R52 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5170 0 0 {name=la52 lab=t52}
C {devices/lab_pin.sym} 0 5230 0 0 {name=lb52 lab=t53}
C {sky130_fd_pr/res_generic_po.sym} 0 5300 0 0 {name=R53 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5270 0 0 {name=la53 lab=t53}
C {devices/lab_pin.sym} 0 5330 0 0 {name=lb53 lab=t54}
C {sky130_fd_pr/res_generic_po.sym} 0 5400 0 0 {name=R54 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5370 0 0 {name=la54 lab=t54}
C {devices/lab_pin.sym} 0 5430 0 0 {name=lb54 lab=t55}
C {sky130_fd_pr/res_generic_po.sym} 0 5500 0 0 {name=R55 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5470 0 0 {name=la55 lab=t55}
C {devices/lab_pin.sym} 0 5530 0 0 {name=lb55 lab=t56}
C {sky130_fd_pr/res_generic_po.sym} 0 5600 0 0 {name=R56 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5570 0 0 {name=la56 lab=t56}
C {devices/lab_pin.sym} 0 5630 0 0 {name=lb56 lab=t57}
C {sky130_fd_pr/res_generic_po.sym} 0 5700 0 0 {name=R57 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5670 0 0 {name=la57 lab=t57}
C {devices/lab_pin.sym} 0 5730 0 0 {name=lb57 lab=t58}
C {sky130_fd_pr/res_generic_po.sym} 0 5800 0 0 {name=R58 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5770 0 0 {name=la58 lab=t58}
C {devices/lab_pin.sym} 0 5830 0 0 {name=lb58 lab=t59}
C {sky130_fd_pr/res_generic_po.sym} 0 5900 0 0 {name=R59 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5870 0 0 {name=la59 lab=t59}
C {devices/lab_pin.sym} 0 5930 0 0 {name=lb59 lab=t60}
C {sky130_fd_pr/res_generic_po.sym} 0 6000 0 0 {name=R60 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5970 0 0 {name=la60 lab=t60}
C {devices/lab_pin.sym} 0 6030 0 0 {name=lb60 lab=t61}
C {sky130_fd_pr/res_generic_po.sym} 0 6100 0 0 {name=R61 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 6070 0 0 {name=la61 lab=t61}
C {devices/lab_pin.sym} 0 6130 0 0 {name=lb61 lab=t62}
C {sky130_fd_pr/res_generic_po.sym} 0 6200 0 0 {name=R62 W=8 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 6170 0 0 {name=la62 lab=t62}
C {devices/lab_pin.sym} 0 6230 0 0 {name=lb62 lab=t63}
T {Written by scripts/gen_segment.py. Edit the script, not this file.} -200 -120 0 0 0.3 0.3 {}
T {strips 8 x 0.5 um: 3 Ohm each, one 0.1 % step of alpha} 60 -60 0 0 0.25 0.25 {}
T {8 um width keeps each strip's mismatch near 0.006 % of alpha} 60 -30 0 0 0.25 0.25 {}
