Pranull output step after a code change on the pins
* The code pins switch at 2 us with 2 ns edges, through the kit inverters and the steering tree.
* A trial settles for 4.5 us before the comparator decides, so the error is read there.
.param code=32 imbalance=0 code_from=32 code_to=16
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
let pairs = vector(8)
let pairs[0] = 32
let pairs[1] = 16
let pairs[2] = 48
let pairs[3] = 40
let pairs[4] = 31
let pairs[5] = 32
let pairs[6] = 0
let pairs[7] = 1
let final = 0
let worst_error = 0

let p = 0
while p < 4
  let from = pairs[2*p]
  let to = pairs[2*p + 1]

  * settled output at the new code
  alter vcode dc = $&to
  op
  let final = v(vout)
  destroy all

  * step the code value from the old code to the new one at 2 us
  alter @vcode[pulse] = [ $&from $&to 2u 2n 2n 1 2 ]
  save vout
  tran 10n 6.5u 0 10n
  let error = vout - final
  meas tran start find vout at=1.99u
  meas tran at_decision find vout at=6.5u
  let target = start + 0.632*(final - start)
  if final > start
    meas tran t63 when vout=target rise=1 from=2u
  else
    meas tran t63 when vout=target fall=1 from=2u
  end
  meas tran peak_high max error from=2u to=6.5u
  meas tran peak_low min error from=2u to=6.5u
  let tau = (t63 - 2u)*1e6
  let decision_error = 1000*(at_decision - final)
  let excursion = 1000*max(abs(peak_high), abs(peak_low))
  echo "step $&from to $&to: tau $&tau us, peak excursion $&excursion mV, error at decision $&decision_error mV"
  if abs(decision_error) > worst_error
    let worst_error = abs(decision_error)
  end
  destroy all
  let p = p + 1
end
echo "worst_decision_error_mv = $&worst_error"
.endc
.end
