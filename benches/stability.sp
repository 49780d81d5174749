Pranull loop stability, each loop broken at its op-amp input
* Each break is a huge inductor that keeps the operating point and an injection through a huge capacitor.
* A loop not under test has its breaks shorted by tiny inductors and its injections cut by tiny capacitors.
* OA2 is broken at both inputs with a differential injection. Breaking node B alone would leave node A
* driving OA2's other input, a positive path through the bridge that no longer meets OA2's own feedback.
.param code=32 imbalance=0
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
+ sense_a plus_b minus_b shift_up shift_down pranull_loops

* OA1 break at its inverting input
lbreak_a arm_a sense_a 1n
cinject_a inject_a sense_a 1e-18
vinject_a inject_a 0 dc 0 ac 1

* OA2 break at both inputs
lbreak_plus arm_a plus_b 1n
cinject_plus inject_plus plus_b 1e-18
vinject_plus inject_plus 0 dc 0 ac 0.5
lbreak_minus arm_b minus_b 1n
cinject_minus inject_minus minus_b 1e-18
vinject_minus inject_minus 0 dc 0 ac 0.5 180

.control
set num_threads=1
* Use Sparse rather than KLU. With KLU, gmin and source stepping failed at ss_cold, and the transient that
* ngspice then falls back to ends with every bias off, since the 1 GH breaks are in place.
option itl1=1000
* Pivot on larger entries than Sparse's default. With the 1 GH and 1 F breaks the default pivoting loses
* precision on some extracted netlists and scatters the loop phase by tens of degrees near crossover.
option pivrel=0.01

* OA1 in the INIC loop, OA2 closed
alter lbreak_a inductance = 1e9
alter cinject_a capacitance = 1
ac dec 40 10 1g
let loop = -v(arm_a)/v(sense_a)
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
destroy all

* OA2 in the transimpedance loop, OA1 closed
alter lbreak_a inductance = 1e-9
alter cinject_a capacitance = 1e-18
alter lbreak_plus inductance = 1e9
alter cinject_plus capacitance = 1
alter lbreak_minus inductance = 1e9
alter cinject_minus capacitance = 1
ac dec 40 10 1g
let loop = -(v(arm_a) - v(arm_b))/(v(plus_b) - v(minus_b))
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
