Pranull outputs and steps at the end codes
* Every slice but one is parked at codes 0 and 63, so their leakage shows most there.
.param code=0 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
* the sweep bench's Newton limits, for the same reason: each code flips the steering tree
option itl2=10 noopiter
let out = vector(4)

* low end: codes 0 and 1
dc vcode 0 1 1
let offset = v(vout) - v(vmid)
let first = offset[0]
let second = offset[1]
set low_text = "$&first"
set next_text = "$&second"
setplot const
let out[0] = $low_text
let out[1] = $next_text
destroy all

* high end: codes 62 and 63
dc vcode 62 63 1
let offset = v(vout) - v(vmid)
let first = offset[0]
let second = offset[1]
set before_text = "$&first"
set high_text = "$&second"
setplot const
let out[2] = $before_text
let out[3] = $high_text
destroy all

let vout_code0_mv = 1000*out[0]
let vout_code63_mv = 1000*out[3]
let step_code0_mv = 1000*(out[1] - out[0])
let step_code63_mv = 1000*(out[3] - out[2])
echo "vout_code0_mv = $&vout_code0_mv"
echo "vout_code63_mv = $&vout_code63_mv"
echo "step_code0_mv = $&step_code0_mv"
echo "step_code63_mv = $&step_code63_mv"
.endc
.end
