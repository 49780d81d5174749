Pranull hold with the code kept
.param imbalance=0
* calibrate (mode 1), then hold from 48 us to 64 us
.param pin_mode=1 pin_code=0
.param hold_on=48u hold_off=64u idle_on=1 idle_off=2
.csparam hold_on={hold_on} hold_off={hold_off}
.include benches/top_fixture.spice

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

.control
set num_threads=1
* the calibrate bench's solver settings
option reltol=3e-3 klu
save v(vout) v(vmid) v(en) v(done) i(vpin) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20n 78u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
let offset = v(vout) - v(vmid)
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half)

* output and code over the last microsecond before hold
let before_from = hold_on - 1u
meas tran before avg offset from=$&before_from to=$&hold_on
meas tran code_before find codev at=$&hold_on

* vdd pin current while held
let held_from = hold_on + 5u
let held_to = hold_on + 15u
let pin_current = i(vpin)
meas tran idd_held avg pin_current from=$&held_from to=$&held_to
meas tran done_held max v(done) from=$&held_from to=$&held_to
let idd_held_ua = 1e6*abs(idd_held)

* output at done after hold falls, over its first microsecond
meas tran t_done_again when v(done)=half rise=1 from=$&hold_off
let after_to = t_done_again + 1u
meas tran after avg offset from=$&t_done_again to=$&after_to
meas tran code_after find codev at=$&after_to
let return_mv = 1000*abs(after - before)
let done_delay_us = 1e6*(t_done_again - hold_off)
let done_low_held = done_held lt half

echo "idd_held_ua = $&idd_held_ua"
echo "return_mv = $&return_mv"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "done_low_while_held = $&done_low_held"
echo "done_after_hold_us = $&done_delay_us"
.endc
.end
