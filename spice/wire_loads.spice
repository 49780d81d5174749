* Pranull estimated wire loads

* Long nets run about 300 um at about 0.15 fF/um across the string and the slice row.
.subckt wire_loads vss arm_a arm_b vout gp gn vmid
carm_a arm_a vss 45f
carm_b arm_b vss 45f
cvout vout vss 45f
cgp gp vss 60f
cgn gn vss 60f
cvmid vmid vss 45f
.ends wire_loads
