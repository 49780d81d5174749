Pranull loop stability, each loop broken by double injection
* Middlebrook's double injection: at each break a series voltage source and a shunt current source, one
* driven at a time, so the op-amp's input or output loading stays on the node it loads. With Tv = -vy/vx
* (voltage injected between the driving side y and the loaded side x) and Ti = iy/ix (current injected at y,
* iy into the driving side, ix into the loaded side), the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2).
* OA1 breaks at its inverting input, its only input inside the INIC loop, with node A driving it.
* OA2 breaks at its output, which all of its feedback passes through, with OA2 driving vout.
* A loop not under test stays closed: its sources carry no signal.
.param code=32 imbalance=0
* capacitance that a sensor bonded through pads adds on each of bridge, arm_a and arm_b; none in the rows
.param cpin=0
.include benches/analog_fixture.spice

* leaf cells, for the configurations that supply only their drawn ones
.include build/xschem/bias_mirror.spice
.include build/xschem/oa1_core.spice
.include build/xschem/output_slice.spice
.include build/xschem/steer_demux.spice
.include build/xschem/ratio_pair.spice
.include build/xschem/trim_segment.spice
.include build/xschem/oa2.spice
.include build/xschem/tia_feedback.spice
.include build/xschem/comparator.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ sense_a oa2_out shift_up shift_down pranull_loops

cpin_bridge bridge 0 {cpin}
cpin_arm_a arm_a 0 {cpin}
cpin_arm_b arm_b 0 {cpin}

* OA1 break: x = OA1's inverting input, y = node A
vbreak_a sense_a arm_a dc 0 ac 0
iinject_a 0 arm_a dc 0 ac 0

* OA2 break: x = vout, y = OA2's output
vbreak_b vout oa2_out dc 0 ac 0
iinject_b 0 oa2_out dc 0 ac 0

.control
set num_threads=1
option itl1=1000

* OA1 in the INIC loop, OA2 closed
alter @vbreak_a[acmag] = 1
ac dec 40 10 1g
let tv = -v(arm_a)/v(sense_a)
alter @vbreak_a[acmag] = 0
alter @iinject_a[acmag] = 1
ac dec 40 10 1g
let ix = -i(vbreak_a)
let ti = (1 - ix)/ix
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
* keep the loop for the datasheet plot
wrdata loop_oa1.txt loop_db loop_deg
meas ac crossing_a when loop_db=0 fall=1
if crossing_a < 0 | crossing_a > 1e9
  echo "stability: OA1 loop gain never crosses 0 dB"
  quit 1
end
meas ac phase_a find loop_deg at=crossing_a
let phase_a = phase_a - 360*ceil(phase_a/360)
let margin_a = 180 + phase_a
let dc_gain_a = loop_db[0]
echo "oa1_crossover_hz = $&crossing_a"
echo "oa1_loop_dc_db = $&dc_gain_a"
echo "pm_oa1_deg = $&margin_a"
alter @iinject_a[acmag] = 0

* OA2 in the transimpedance loop, OA1 closed
alter @vbreak_b[acmag] = 1
ac dec 40 10 1g
let tv = -v(oa2_out)/v(vout)
alter @vbreak_b[acmag] = 0
alter @iinject_b[acmag] = 1
ac dec 40 10 1g
let ix = -i(vbreak_b)
let ti = (1 - ix)/ix
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_oa2.txt loop_db loop_deg
meas ac crossing_b when loop_db=0 fall=1
if crossing_b < 0 | crossing_b > 1e9
  echo "stability: OA2 loop gain never crosses 0 dB"
  quit 1
end
meas ac phase_b find loop_deg at=crossing_b
let phase_b = phase_b - 360*ceil(phase_b/360)
let margin_b = 180 + phase_b
let dc_gain_b = loop_db[0]
echo "oa2_crossover_hz = $&crossing_b"
echo "oa2_loop_dc_db = $&dc_gain_b"
echo "pm_oa2_deg = $&margin_b"
.endc
.end
