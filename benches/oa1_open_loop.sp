OA1 open-loop gain with the string and the parked slices
* The loop is closed for DC through a huge inductor and opened for AC by a huge capacitor at inn.
* Node A also has a huge capacitor to ground, so the selected slice drives R01 and R02 into AC ground.
* Each tap gets its own operating point from alterparam and reset.
.param code=0
.include benches/oa1_fixture.spice

chold arm_a 0 1e6
lservo arm_a sense 1e12
cinject drive sense 1e6
vdrive drive 0 dc 0 ac 1
xoa1 vdd 0 en ib vmid sense gp gn t31 oa1_core

.control
set num_threads=1
save t0 t31 t63 sense

* tap 0
ac lin 1 1m 1m
let gain = db(v(t0)/v(sense))
set gain_tap0 = $&gain
echo "gain_tap0_db = $gain_tap0"

* tap 31
alterparam code=31
reset
ac lin 1 1m 1m
let gain = db(v(t31)/v(sense))
set gain_tap31 = $&gain
echo "gain_tap31_db = $gain_tap31"

* tap 63
alterparam code=63
reset
ac lin 1 1m 1m
let gain = db(v(t63)/v(sense))
set gain_tap63 = $&gain
echo "gain_tap63_db = $gain_tap63"

* report the smallest
let smallest = $gain_tap0
if $gain_tap31 < smallest
  let smallest = $gain_tap31
end
if $gain_tap63 < smallest
  let smallest = $gain_tap63
end
echo "gain_db = $&smallest"
.endc
.end
