Pranull start-up, one search step and kickback with the code on pins
* vdd ramps from zero over 5 us and en rises at 7 us, as in the calibration benches, with the clock running.
* Code 32 is on the pins from the start, and code 16 follows on the falling edge after edge 10, where the
* search applies its second trial.
.param imbalance=0
.include spice/pranull_analog.spice

* supply ramp and mid-rail through its source impedance
vsup vdd 0 pwl(0 0 5u {vdd})
bmid vmid_src 0 v = v(vdd)/2
rmid vmid_src vmid 1k

* reference sink and bridge arms
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

* en and the 1 MHz clock through 100 Ohm drivers
ven en_src 0 pwl(0 0 7u 0 7.005u {vdd})
ren en_src en 100
vclk clk_unit 0 pulse(0 1 0.3u 2n 2n 498n 1u)
bclk clk_src 0 v = v(vdd)*v(clk_unit)
rclk clk_src clk 100

* code pins, 32 then 16 at 16.8 us
vc5 c5 0 pwl(0 0 5u {vdd} 16.8u {vdd} 16.802u 0)
vc4 c4 0 pwl(0 0 16.8u 0 16.802u {vdd})
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc0 c0 code0 100
rc1 c1 code1 100
rc2 c2 code2 100
rc3 c3 code3 100
rc4 c4 code4 100
rc5 c5 code5 100
cc0 code0 0 10p
cc1 code1 0 10p
cc2 code2 0 10p
cc3 code3 0 10p
cc4 code4 0 10p
cc5 code5 0 10p

* half-step controls low: no shift
vshift_up shift_up_src 0 0
rshift_up shift_up_src shift_up 100
vshift_down shift_down_src 0 0
rshift_down shift_down_src shift_down 100

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
* Kickback, start-up and settling are fractions of a millivolt, which reltol 3e-3 does not resolve.
option reltol=1e-4 klu
save v(vout) v(vmid) v(en) v(clk)
tran 20n 26.6u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
let offset = v(vout) - v(vmid)
meas tran t_en when v(en)=half rise=1

* decisions fall on rising edges 10 and 15; edges 11 and 13 come 0.5 and 2.5 us after the step, as re-zero
* decisions do after a shift change and after a move; edges 18 to 20 see the settled code 16
meas tran t_edge10 when v(clk)=half rise=10 td=$&t_en
meas tran t_edge11 when v(clk)=half rise=11 td=$&t_en
meas tran t_edge13 when v(clk)=half rise=13 td=$&t_en
meas tran t_edge15 when v(clk)=half rise=15 td=$&t_en
meas tran t_edge18 when v(clk)=half rise=18 td=$&t_en
meas tran t_edge19 when v(clk)=half rise=19 td=$&t_en
meas tran t_edge20 when v(clk)=half rise=20 td=$&t_en
meas tran edge10 find offset at=$&t_edge10
meas tran edge11 find offset at=$&t_edge11
meas tran edge13 find offset at=$&t_edge13
meas tran edge15 find offset at=$&t_edge15
meas tran edge18 find offset at=$&t_edge18
meas tran edge19 find offset at=$&t_edge19
meas tran edge20 find offset at=$&t_edge20
meas tran before_step find offset at=16.79u
meas tran settled find offset at=26.5u
let target = before_step + 0.632*(settled - before_step)
meas tran t63 when offset=target fall=1 from=16.8u

let edge10_mv = 1000*edge10
let edge11_mv = 1000*edge11
let edge13_mv = 1000*edge13
let edge15_mv = 1000*edge15
let edges_mv = 1000*(edge18 + edge19 + edge20)/3
let tau_us = 1e6*(t63 - 16.8u)
let before_mv = 1000*before_step
echo "edge10_mv = $&edge10_mv"
echo "edge11_mv = $&edge11_mv"
echo "edge13_mv = $&edge13_mv"
echo "edge15_mv = $&edge15_mv"
echo "edges_settled_mv = $&edges_mv"
echo "tau_us = $&tau_us"
echo "before_step_mv = $&before_mv"
.endc
.end
