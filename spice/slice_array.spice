* OA1 output slices, one per tap
* Written by scripts/gen_arrays.py. Do not edit by hand: change the script and run it again.

.subckt slice_array vdd vss gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34
+ gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53
+ gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10
+ gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29
+ gn30 gn31 gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48
+ gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63 t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56
+ t57 t58 t59 t60 t61 t62 t63
Xslice0 vdd vss gp0 gn0 t0 output_slice
Xslice1 vdd vss gp1 gn1 t1 output_slice
Xslice2 vdd vss gp2 gn2 t2 output_slice
Xslice3 vdd vss gp3 gn3 t3 output_slice
Xslice4 vdd vss gp4 gn4 t4 output_slice
Xslice5 vdd vss gp5 gn5 t5 output_slice
Xslice6 vdd vss gp6 gn6 t6 output_slice
Xslice7 vdd vss gp7 gn7 t7 output_slice
Xslice8 vdd vss gp8 gn8 t8 output_slice
Xslice9 vdd vss gp9 gn9 t9 output_slice
Xslice10 vdd vss gp10 gn10 t10 output_slice
Xslice11 vdd vss gp11 gn11 t11 output_slice
Xslice12 vdd vss gp12 gn12 t12 output_slice
Xslice13 vdd vss gp13 gn13 t13 output_slice
Xslice14 vdd vss gp14 gn14 t14 output_slice
Xslice15 vdd vss gp15 gn15 t15 output_slice
Xslice16 vdd vss gp16 gn16 t16 output_slice
Xslice17 vdd vss gp17 gn17 t17 output_slice
Xslice18 vdd vss gp18 gn18 t18 output_slice
Xslice19 vdd vss gp19 gn19 t19 output_slice
Xslice20 vdd vss gp20 gn20 t20 output_slice
Xslice21 vdd vss gp21 gn21 t21 output_slice
Xslice22 vdd vss gp22 gn22 t22 output_slice
Xslice23 vdd vss gp23 gn23 t23 output_slice
Xslice24 vdd vss gp24 gn24 t24 output_slice
Xslice25 vdd vss gp25 gn25 t25 output_slice
Xslice26 vdd vss gp26 gn26 t26 output_slice
Xslice27 vdd vss gp27 gn27 t27 output_slice
Xslice28 vdd vss gp28 gn28 t28 output_slice
Xslice29 vdd vss gp29 gn29 t29 output_slice
Xslice30 vdd vss gp30 gn30 t30 output_slice
Xslice31 vdd vss gp31 gn31 t31 output_slice
Xslice32 vdd vss gp32 gn32 t32 output_slice
Xslice33 vdd vss gp33 gn33 t33 output_slice
Xslice34 vdd vss gp34 gn34 t34 output_slice
Xslice35 vdd vss gp35 gn35 t35 output_slice
Xslice36 vdd vss gp36 gn36 t36 output_slice
Xslice37 vdd vss gp37 gn37 t37 output_slice
Xslice38 vdd vss gp38 gn38 t38 output_slice
Xslice39 vdd vss gp39 gn39 t39 output_slice
Xslice40 vdd vss gp40 gn40 t40 output_slice
Xslice41 vdd vss gp41 gn41 t41 output_slice
Xslice42 vdd vss gp42 gn42 t42 output_slice
Xslice43 vdd vss gp43 gn43 t43 output_slice
Xslice44 vdd vss gp44 gn44 t44 output_slice
Xslice45 vdd vss gp45 gn45 t45 output_slice
Xslice46 vdd vss gp46 gn46 t46 output_slice
Xslice47 vdd vss gp47 gn47 t47 output_slice
Xslice48 vdd vss gp48 gn48 t48 output_slice
Xslice49 vdd vss gp49 gn49 t49 output_slice
Xslice50 vdd vss gp50 gn50 t50 output_slice
Xslice51 vdd vss gp51 gn51 t51 output_slice
Xslice52 vdd vss gp52 gn52 t52 output_slice
Xslice53 vdd vss gp53 gn53 t53 output_slice
Xslice54 vdd vss gp54 gn54 t54 output_slice
Xslice55 vdd vss gp55 gn55 t55 output_slice
Xslice56 vdd vss gp56 gn56 t56 output_slice
Xslice57 vdd vss gp57 gn57 t57 output_slice
Xslice58 vdd vss gp58 gn58 t58 output_slice
Xslice59 vdd vss gp59 gn59 t59 output_slice
Xslice60 vdd vss gp60 gn60 t60 output_slice
Xslice61 vdd vss gp61 gn61 t61 output_slice
Xslice62 vdd vss gp62 gn62 t62 output_slice
Xslice63 vdd vss gp63 gn63 t63 output_slice
.ends slice_array
