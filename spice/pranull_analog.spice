* Pranull analog level

* generated arrays, estimated wire loads and poly body loads
.include steer_tree.spice
.include slice_array.spice
.include wire_loads.spice
.include poly_loads.spice

* Every analog block with OA1's inverting input and OA2's output brought out, so the stability bench can
* break each loop there
.subckt pranull_loops vdd vss vmid iref en clk bridge arm_a arm_b vout
+ code0 code1 code2 code3 code4 code5 comp oa1_sense oa2_out shift_up shift_down

* bias
xbias vdd vss en iref bridge ib_oa1 ib_oa2 ib_cmp shift_up shift_down arm_a arm_b vmid bias_mirror

* code buffers: kit inverters make both select polarities
xinvb0 code0 vss vss vdd vdd selb0 sky130_fd_sc_hd__inv_2
xinvb1 code1 vss vss vdd vdd selb1 sky130_fd_sc_hd__inv_2
xinvb2 code2 vss vss vdd vdd selb2 sky130_fd_sc_hd__inv_2
xinvb3 code3 vss vss vdd vdd selb3 sky130_fd_sc_hd__inv_2
xinvb4 code4 vss vss vdd vdd selb4 sky130_fd_sc_hd__inv_2
xinvb5 code5 vss vss vdd vdd selb5 sky130_fd_sc_hd__inv_2
xinvs0 selb0 vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_2
xinvs1 selb1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_2
xinvs2 selb2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_2
xinvs3 selb3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_2
xinvs4 selb4 vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_2
xinvs5 selb5 vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_2

* INIC: OA1 first stage, steering tree, slices, string
xoa1 vdd vss en ib_oa1 vmid oa1_sense gp gn t31 oa1_core
xtree vdd vss sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 gp gn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47
+ gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47
+ gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63
+ steer_tree
xslices vdd vss
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47
+ gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47
+ gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ slice_array
xsegment
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ trim_segment
xratio arm_a arm_b t0 t63 ratio_pair

* transimpedance stage
xoa2 vdd vss en ib_oa2 arm_a arm_b oa2_out oa2
xfeedback arm_b vout vss tia_feedback

* comparator against mid-rail
xcomp vdd vss en ib_cmp clk vout vmid comp comparator

* discharge the arms while en is low
* Through RF alone they took about 30 us, and OA1's Miller capacitor drew that tail from vdd through the gp
* pull-up. Off, the device leaks 6 pA out of node B at ff_hot, 2 uV at the output.
xinv_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
xdischarge arm_b en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* poly bodies over the substrate
xpoly vss arm_a arm_b t0 t63 poly_loads

* estimated long nets between blocks, which no layout draws
xloads vss arm_a arm_b vout gp gn vmid wire_loads
.ends pranull_loops

.subckt pranull_analog vdd vss vmid iref en clk bridge arm_a arm_b vout
+ code0 code1 code2 code3 code4 code5 comp shift_up shift_down
xloops vdd vss vmid iref en clk bridge arm_a arm_b vout
+ code0 code1 code2 code3 code4 code5 comp arm_a vout shift_up shift_down pranull_loops
.ends pranull_analog
