Pranull offset drift over temperature with the code held from 27 C
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
let imbalance = vector(3)
let imbalance[0] = -0.01
let imbalance[1] = 0
let imbalance[2] = 0.01
let worst = 0
let code = 0
let trial = 0
let room = 0
let cold = 0
let hot = 0

let m = 0
while m < 3
  let d = imbalance[m]
  let ra_value = 4000*(1 - d)
  let rb_value = 4000*(1 + d)
  alter ra resistance = $&ra_value
  alter rb resistance = $&rb_value
  option temp=27

  * binary search on the code pins at 27 C, as the calibration does, then the final code
  let code = 0
  let step = 0
  while step < 7
    let trial = code
    if step < 6
      let trial = code + 2^(5 - step)
    end
    alter vcode dc = $&trial
    op
    let room = v(vout) - v(vmid)
    if step < 6 & room <= 0
      let code = trial
    end
    destroy all
    let step = step + 1
  end

  * hold the code and read the offset at -20 C and 85 C
  option temp=-20
  op
  let cold = v(vout) - v(vmid)
  destroy all
  option temp=85
  op
  let hot = v(vout) - v(vmid)
  destroy all
  let drift_cold = 1000*abs(cold - room)
  let drift_hot = 1000*abs(hot - room)
  echo "imbalance $&d: code $&code, offset at 27 C $&room V, drift to -20 C $&drift_cold mV, to 85 C $&drift_hot mV"
  if drift_cold > worst
    let worst = drift_cold
  end
  if drift_hot > worst
    let worst = drift_hot
  end
  let m = m + 1
end
option temp=27
echo "drift_mv = $&worst"
.endc
.end
