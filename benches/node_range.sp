Pranull node A and node B range during calibration
.param imbalance=0
* calibrate (mode 1) as in calibrate.sp
.param pin_mode=1 pin_code=0
* hold and idle stay low
.param hold_on=1 hold_off=2 idle_on=1 idle_off=2
.include benches/top_fixture.spice

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

.control
set num_threads=1
* the calibrate bench's solver settings, so that both see the same run
option reltol=3e-3 klu
save v(arm_a) v(arm_b) v(vmid) v(en)
tran 20n 49u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
meas tran t_en when v(en)=half rise=1

* extremes against vmid from en, and from the first decision on
let from_a = v(arm_a) - v(vmid)
let from_b = v(arm_b) - v(vmid)
let first_decision = t_en + 9u
meas tran a_low min from_a from=$&t_en to=49u
meas tran a_high max from_a from=$&t_en to=49u
meas tran b_low min from_b from=$&t_en to=49u
meas tran b_high max from_b from=$&t_en to=49u
meas tran a_search_low min from_a from=$&first_decision to=49u
meas tran a_search_high max from_a from=$&first_decision to=49u
meas tran b_search_low min from_b from=$&first_decision to=49u
meas tran b_search_high max from_b from=$&first_decision to=49u
let node_a_low_mv = 1000*a_low
let node_a_high_mv = 1000*a_high
let node_b_low_mv = 1000*b_low
let node_b_high_mv = 1000*b_high
let search_a_low_mv = 1000*a_search_low
let search_a_high_mv = 1000*a_search_high
let search_b_low_mv = 1000*b_search_low
let search_b_high_mv = 1000*b_search_high
echo "node_a_low_mv = $&node_a_low_mv"
echo "node_a_high_mv = $&node_a_high_mv"
echo "node_b_low_mv = $&node_b_low_mv"
echo "node_b_high_mv = $&node_b_high_mv"
echo "search_a_low_mv = $&search_a_low_mv"
echo "search_a_high_mv = $&search_a_high_mv"
echo "search_b_low_mv = $&search_b_low_mv"
echo "search_b_high_mv = $&search_b_high_mv"
.endc
.end
