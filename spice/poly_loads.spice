* Pranull poly body loads

* Substrate capacitance of the res_generic_po bodies at 0.106 fF/um2. Neither the kit's res_generic_po model
* nor Magic's extraction of resistor layers gives it. The res_high_po model carries its own, to the body
* terminal, which the schematics tie to vss.
* Each R01 or R02 body is 8 strips of 13 x 198.2 um (20,600 um2, 2.18 pF), split half to each end.
* The segment's 63 strips of 8 x 0.5 um add 27 fF, put at its two ends.
.subckt poly_loads vss arm_a arm_b t0 t63
cr01a arm_a vss 1.09p
cr01t t0 vss 1.09p
cr02b arm_b vss 1.09p
cr02t t63 vss 1.09p
cseg0 t0 vss 14f
cseg63 t63 vss 14f
.ends poly_loads
