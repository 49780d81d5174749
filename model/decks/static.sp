Pranull settled output at the search's first two trial codes
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
op
let first_mv = 1000*(v(vout) - v(vmid))
echo "code32_mv = $&first_mv"
alter vcode dc = 16
op
let second_mv = 1000*(v(vout) - v(vmid))
echo "code16_mv = $&second_mv"
.endc
.end
