OA1 input offset in the INIC loop
* Node B follows node A through a bench source, so OA1 alone holds node A against vmid.
* The figure is node A minus vmid, the offset referred to the non-inverting input.
.param code=32
.include benches/oa1_fixture.spice

xoa1 vdd 0 en ib vmid arm_a gp gn t31 oa1_core

.control
set num_threads=1
op
let offset_mv = 1000*(v(arm_a)-v(vmid))
print offset_mv
.endc
.end
