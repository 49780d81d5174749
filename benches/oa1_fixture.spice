* OA1 bench fixture

* Decks that include this file set .param code and add oa1_core with their own input network.
.include spice/slice_array.spice
.include spice/steer_tree.spice

* supplies, bias and enable
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
ven en 0 {vdd}
iib vdd ib 5u
rib vdd ib 50meg

* code as full-swing select levels
vsel0 sel0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vselb0 selb0 0 {vdd-vdd*(floor(code/1)-2*floor(code/2))}
vsel1 sel1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vselb1 selb1 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
vsel2 sel2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vselb2 selb2 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
vsel3 sel3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vselb3 selb3 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
vsel4 sel4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vselb4 selb4 0 {vdd-vdd*(floor(code/16)-2*floor(code/32))}
vsel5 sel5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vselb5 selb5 0 {vdd-vdd*(floor(code/32)-2*floor(code/64))}

* bridge: I0 into the top, 4 kOhm arms, node B held at node A
ibridge vdd top 100u
rarm_a top arm_a 4k
rarm_b top arm_b 4k

* string, slices and steering tree
xratio arm_a arm_b t0 t63 ratio_pair
xsegment t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 trim_segment
xslices vdd 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17
+ gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36
+ gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55
+ gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50
+ gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 slice_array
xtree vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 gp gn gp0 gp1 gp2
+ gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22
+ gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39 gp40 gp41
+ gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59 gp60
+ gp61 gp62 gp63 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17
+ gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35 gn36
+ gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55
+ gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63 steer_tree

eb arm_b 0 arm_a 0 1
