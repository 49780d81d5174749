Pranull start-up with code 32 on the pins
.param imbalance=0
* apply code_in (mode 0) with code 32, the search's first trial
.param pin_mode=0 pin_code=32
* hold and idle stay low
.param hold_on=1 hold_off=2 idle_on=1 idle_off=2
.include benches/top_fixture.spice

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

.control
set num_threads=1

* the calibrate bench's solver settings, so that both see the same start-up
option reltol=3e-3 klu
save v(vout) v(arm_a) v(en) v(clk)
tran 20n 48.5u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
meas tran t_en when v(en)=half rise=1

* the tenth rising clock edge after en carries the first decision of a calibration
meas tran t_edge10 when v(clk)=half rise=10 td=$&t_en
let t_ref = t_en + 40u
meas tran vout_edge10 find v(vout) at=$&t_edge10
meas tran vout_ref find v(vout) at=$&t_ref
meas tran node_a_edge10 find v(arm_a) at=$&t_edge10
meas tran node_a_ref find v(arm_a) at=$&t_ref

let vout_error_mv = 1000*abs(vout_edge10 - vout_ref)
let node_a_error_mv = 1000*abs(node_a_edge10 - node_a_ref)
let settle_error_mv = vout_error_mv
if node_a_error_mv gt vout_error_mv
  let settle_error_mv = node_a_error_mv
end
let edge10_us = 1e6*(t_edge10 - t_en)
let vout_ref_mv = 1000*(vout_ref - supply/2)
* keep the waveforms for the design notes
wrdata startup.txt v(vout) v(arm_a)
echo "edge10_after_en_us = $&edge10_us"
echo "vout_settled_from_mid_mv = $&vout_ref_mv"
echo "vout_error_mv = $&vout_error_mv"
echo "node_a_error_mv = $&node_a_error_mv"
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
