Pranull start-up calibration
.param imbalance=0
* arm A's resistance is scaled by arm_a_scale, which a large value opens
.param arm_a_scale=1
* calibrate (mode 1); the code pins are not read in this mode
.param pin_mode=1 pin_code=0
* hold and idle stay low
.param hold_on=1 hold_off=2 idle_on=1 idle_off=2
.include benches/top_fixture.spice

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)*arm_a_scale}
rb bridge arm_b {4k*(1 + imbalance)}

.control
set num_threads=1

* KLU and a reltol of 3e-3 gave the same residual to 0.1 uV as the defaults at tt, in under half the CPU time.
* XSPICE's trtol of 1 stays: at 7 the steps across the comparator's latch grow and some decisions go wrong.
option reltol=3e-3 klu
save v(vout) v(vmid) v(en) v(done) v(fault) v(iref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20n 49u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
let from = t_done + 5u
let to = t_done + 6u
let offset = v(vout) - v(vmid)
meas tran residual avg offset from=$&from to=$&to
let residual_mv = 1000*abs(residual)
let cal_time_us = 1e6*(t_done - t_en)

* lowest iref pin voltage from the first decision on, which the reference sink must allow
let first_decision = t_en + 9u
meas tran iref_pin_v min v(iref) from=$&first_decision to=$&to

* read the final code off the pins
let last = length(v(done)) - 1
let code = 0
let code = code + (v(code0)[last] gt half)*1
let code = code + (v(code1)[last] gt half)*2
let code = code + (v(code2)[last] gt half)*4
let code = code + (v(code3)[last] gt half)*8
let code = code + (v(code4)[last] gt half)*16
let code = code + (v(code5)[last] gt half)*32
let signed_mv = 1000*residual

* fault 0.5 us after the end check's falling edge 40.5, and before edge 39.5
let after_check = t_done + 5.5u
meas tran fault_level find v(fault) at=$&after_check
let fault_high = fault_level gt half
let before_check = t_done + 4.5u
meas tran fault_early_level max v(fault) from=$&t_done to=$&before_check
let fault_early = fault_early_level gt half
* keep the waveforms for the datasheet plot
wrdata calibrate.txt v(vout) v(vmid) v(done) v(fault) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "final_code = $&code"
echo "residual_signed_mv = $&signed_mv"
echo "residual_mv = $&residual_mv"
echo "cal_time_us = $&cal_time_us"
echo "fault = $&fault_high"
echo "fault_before_edge40 = $&fault_early"
.endc
.end
