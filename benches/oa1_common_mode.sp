OA1 open-loop gain against input common mode
* The loop is broken as in oa1_open_loop.sp. Node A follows the non-inverting input through the DC
* servo, so both inputs sit at vmid + cm while the selected slice drives the string.
.param code=31 cm=0
.include benches/oa1_fixture.spice

vplus plus 0 {vdd/2 + cm}
chold arm_a 0 1e6
lservo arm_a sense 1e12
cinject drive sense 1e6
vdrive drive 0 dc 0 ac 1
xoa1 vdd 0 en ib plus sense gp gn t31 oa1_core

.control
set num_threads=1
save t31 sense arm_a

* levels and their figure names, in the same order
let levels = vector(11)
let levels[0] = -0.35
let levels[1] = -0.3
let levels[2] = -0.25
let levels[3] = -0.2
let levels[4] = -0.1
let levels[5] = 0
let levels[6] = 0.1
let levels[7] = 0.2
let levels[8] = 0.3
let levels[9] = 0.4
let levels[10] = 0.45
let smallest = 1e9

* gain at each level, with its own operating point
let index = 0
foreach label below_350mv_db below_300mv_db below_250mv_db below_200mv_db below_100mv_db at_vmid_db above_100mv_db above_200mv_db above_300mv_db above_400mv_db above_450mv_db
  let level = levels[index]
  alterparam cm = $&level
  reset
  ac lin 1 1m 1m
  let gain = real(db(v(t31)/v(sense)))
  set gain_text = "$&gain"
  setplot const
  let gain_now = $gain_text
  echo "gain_$label = $gain_text"
  if gain_now lt smallest
    let smallest = gain_now
  end
  let index = index + 1
end
echo "gain_min_db = $&smallest"
.endc
.end
