Pranull code sweep over the window's codes at one imbalance
.param code=0 imbalance=@IMBALANCE@
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
* the sweep bench's solver settings
option itl2=10 noopiter
dc vcode @FIRST@ @LAST@ 1
let offset = v(vout) - v(vmid)
wrdata sweep.txt offset
.endc
.end
