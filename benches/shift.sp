Pranull half-step shifts at the code below the d = 0 null
.param code=31 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu

* both controls low at the code
op
* keep each level as a string, since each analysis starts a new plot
let out_none = v(vout) - v(vmid)
set out_none = "$&out_none"
let level = v(vdd)
set high = "$&level"
let level = v(code_value)
set shift_code = "$&level"
let level = v(code_value) + 1
set next_code = "$&level"

* Ih into node B
alter vshift_down dc = $high
op
let out_down = v(vout) - v(vmid)
set out_down = "$&out_down"
alter vshift_down dc = 0

* Ih into node A
alter vshift_up dc = $high
op
let out_up = v(vout) - v(vmid)
set out_up = "$&out_up"
alter vshift_up dc = 0

* the next code with the controls low, then shifted down and up
alter vcode dc = $next_code
op
let out_next = v(vout) - v(vmid)
set out_next = "$&out_next"
alter vshift_down dc = $high
op
let out_next_down = v(vout) - v(vmid)
set out_next_down = "$&out_next_down"
alter vshift_down dc = 0
alter vshift_up dc = $high
op
let out_next_up = v(vout) - v(vmid)
set out_next_up = "$&out_next_up"

* shifts at the code, the step to the next code and the re-zero window in steps
let shift_down_mv = 1000*($out_none - $out_down)
let shift_up_mv = 1000*($out_up - $out_none)
let next_shift_down_mv = 1000*($out_next - $out_next_down)
let next_shift_up_mv = 1000*($out_next_up - $out_next)
let step_mv = 1000*($out_next - $out_none)
let window_ratio = (shift_down_mv + shift_up_mv)/step_mv
let out_mv = 1000*$out_none
echo "shift_code = $shift_code"
echo "out_mv = $&out_mv"
echo "shift_down_mv = $&shift_down_mv"
echo "shift_up_mv = $&shift_up_mv"
echo "next_shift_down_mv = $&next_shift_down_mv"
echo "next_shift_up_mv = $&next_shift_up_mv"
echo "step_mv = $&step_mv"
echo "window_ratio = $&window_ratio"
.endc
.end
