OA2 input against its output
* A servo holds the output at the target through OA2's inverting input. It feeds back a hundredth of the
* output error, so the error reads OA2's input a hundred times larger, well clear of the solver's tolerance.
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vinp inp 0 {vdd/2}
vtarget target inp 0
binn inn 0 v = v(inp) + (v(out) - v(target))/100
xdut vdd 0 en ib inp inn out oa2

* RF to node B as the output's load
vnode_b rf_a 0 {vdd/2}
xfeedback rf_a out 0 tia_feedback

.control
set num_threads=1
option reltol=1e-6
dc vtarget -0.6 0.6 0.05
let out_v = v(out) - v(inp)
let input_uv = 1e6*(v(target) - v(out))/100
wrdata oa2_gain.txt out_v input_uv
.endc
.end
