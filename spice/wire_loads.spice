* Pranull estimated wire loads

* Substrate capacitance of the poly bodies uses 0.106 fF/um2, which the kit's res_generic_po model leaves out.
* Each R01 or R02 body is 8 strips of 13 x 198.2 um (20,600 um2, 2.18 pF), split half to each end.
* The segment's 63 strips of 8 x 0.5 um add 27 fF, put at its two ends.
.subckt wire_loads vss arm_a arm_b t0 t63 vout gp gn vmid

* poly bodies
cr01a arm_a vss 1.09p
cr01t t0 vss 1.09p
cr02b arm_b vss 1.09p
cr02t t63 vss 1.09p
cseg0 t0 vss 14f
cseg63 t63 vss 14f

* long nets: 300 um runs at about 0.15 fF/um across the string and the slice row
carm_a arm_a vss 45f
carm_b arm_b vss 45f
cvout vout vss 45f
cgp gp vss 60f
cgn gn vss 60f
cvmid vmid vss 45f
.ends wire_loads
