* OA1 gate steering tree, 63 demultiplexers in six levels
* Written by scripts/gen_arrays.py. Do not edit by hand: change the script and run it again.

* Code k on sel5..sel0 steers gp and gn to slice k and parks every other slice.
* The top level uses bit 5; each level below uses the next lower bit.

.subckt steer_tree0 vdd vss sel0 selb0 gp gn gp0 gp1 gn0 gn1
Xdemux vdd vss sel0 selb0 gp gn gp0 gn0 gp1 gn1 steer_demux
.ends steer_tree0

.subckt steer_tree1 vdd vss sel0 sel1 selb0 selb1 gp gn gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3
Xdemux vdd vss sel1 selb1 gp gn gp_low gn_low gp_high gn_high steer_demux
Xlow vdd vss sel0 selb0 gp_low gn_low gp0 gp1 gn0 gn1 steer_tree0
Xhigh vdd vss sel0 selb0 gp_high gn_high gp2 gp3 gn2 gn3 steer_tree0
.ends steer_tree1

.subckt steer_tree2 vdd vss sel0 sel1 sel2 selb0 selb1 selb2 gp gn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7
Xdemux vdd vss sel2 selb2 gp gn gp_low gn_low gp_high gn_high steer_demux
Xlow vdd vss sel0 sel1 selb0 selb1 gp_low gn_low gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 steer_tree1
Xhigh vdd vss sel0 sel1 selb0 selb1 gp_high gn_high gp4 gp5 gp6 gp7 gn4 gn5 gn6 gn7 steer_tree1
.ends steer_tree2

.subckt steer_tree3 vdd vss sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 gp gn gp0 gp1 gp2 gp3 gp4
+ gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10
+ gn11 gn12 gn13 gn14 gn15
Xdemux vdd vss sel3 selb3 gp gn gp_low gn_low gp_high gn_high steer_demux
Xlow vdd vss sel0 sel1 sel2 selb0 selb1 selb2 gp_low gn_low gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1
+ gn2 gn3 gn4 gn5 gn6 gn7 steer_tree2
Xhigh vdd vss sel0 sel1 sel2 selb0 selb1 selb2 gp_high gn_high gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 steer_tree2
.ends steer_tree3

.subckt steer_tree4 vdd vss sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 gp gn gp0 gp1 gp2
+ gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23
+ gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
Xdemux vdd vss sel4 selb4 gp gn gp_low gn_low gp_high gn_high steer_demux
Xlow vdd vss sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 gp_low gn_low gp0 gp1 gp2 gp3 gp4 gp5 gp6
+ gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 steer_tree3
Xhigh vdd vss sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 gp_high gn_high gp16 gp17 gp18 gp19 gp20
+ gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23
+ gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 steer_tree3
.ends steer_tree4

.subckt steer_tree vdd vss sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 gp gn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20
+ gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39
+ gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58
+ gp59 gp60 gp61 gp62 gp63 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34
+ gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50 gn51 gn52 gn53
+ gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63
Xdemux vdd vss sel5 selb5 gp gn gp_low gn_low gp_high gn_high steer_demux
Xlow vdd vss sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 gp_low gn_low gp0 gp1 gp2 gp3
+ gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24
+ gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13
+ gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ steer_tree4
Xhigh vdd vss sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 gp_high gn_high gp32 gp33 gp34
+ gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53
+ gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63 gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40
+ gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59
+ gn60 gn61 gn62 gn63 steer_tree4
.ends steer_tree
