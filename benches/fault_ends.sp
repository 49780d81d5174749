Pranull output sign at both end codes with a broken or far unbalanced sensor
* The search ends at an end code whenever the output keeps one sign over the whole range, so these cases
* must raise fault there: arm A open, arm B open, and d = +4 % and -4 %, beyond the trim window.
.param code=0 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
* the sweep bench's Newton limits, for the same reason: each code flips the steering tree
option itl2=10 noopiter

* arm resistances of each case: arm A open, arm B open, d = +4 %, d = -4 %
compose arm_a_ohm values 1e12 4000 3840 4160
compose arm_b_ohm values 4000 1e12 4160 3840
set case_names = ( arm_a_open_mv arm_b_open_mv d_plus_4_mv d_minus_4_mv )
let mismatches = 0
let case = 0

foreach name $case_names
  let resistance_a = arm_a_ohm[case]
  let resistance_b = arm_b_ohm[case]
  alter ra = $&resistance_a
  alter rb = $&resistance_b

  * outputs at codes 0 and 63
  dc vcode 0 63 63
  let offset = v(vout) - v(vmid)
  let low_mv = 1000*offset[0]
  let high_mv = 1000*offset[1]
  set low_text = "$&low_mv"
  set high_text = "$&high_mv"
  setplot const
  let same_sign = ($low_text*$high_text) gt 0
  let mismatches = mismatches + (1 - same_sign)
  echo "vout_code0_$name = $low_text"
  echo "vout_code63_$name = $high_text"
  destroy all
  let case = case + 1
end

echo "sign_mismatches = $&mismatches"
.endc
.end
