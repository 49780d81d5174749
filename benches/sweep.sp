Pranull code sweep with the code on pins
.param code=0 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
* every code step flips the steering tree, so Newton from the last point rarely converges: give up on it
* after 10 iterations and go straight to gmin stepping (half the time of the defaults, same figures)
option itl2=10 noopiter
let window = 0.5
let step_min = 1e9
let step_max = -1e9
let steps_in = 0
let outside = 0
let out = vector(64)
let imbalance = vector(3)
let imbalance[0] = -0.01
let imbalance[1] = 0
let imbalance[2] = 0.01

* sweep every code at each imbalance
let m = 0
while m < 3
  let d = imbalance[m]
  let ra_value = 4000*(1 - d)
  let rb_value = 4000*(1 + d)
  alter ra resistance = $&ra_value
  alter rb resistance = $&rb_value
  dc vcode 0 63 1
  let offset = v(vout) - v(vmid)
  let out = offset

  * keep each sweep for the datasheet plot
  if m = 0
    wrdata sweep_minus.txt offset
  end
  if m = 1
    wrdata sweep_zero.txt offset
  end
  if m = 2
    wrdata sweep_plus.txt offset
  end
  destroy all

  * signed steps between neighbours that both lie in the window
  let code = 1
  while code < 64
    let low = out[code - 1]
    let high = out[code]
    if abs(low) <= window & abs(high) <= window
      let step = 1000*(high - low)
      let steps_in = steps_in + 1
      if step < step_min
        let step_min = step
      end
      if step > step_max
        let step_max = step
      end
    end
    let code = code + 1
  end
  let code = 0
  while code < 64
    if abs(out[code]) > window
      let outside = outside + 1
    end
    let code = code + 1
  end
  let first = out[0]
  let middle = out[32]
  let last = out[63]
  echo "imbalance $&d: vout - vmid at codes 0, 32, 63 = $&first $&middle $&last V"
  let m = m + 1
end

if steps_in < 1
  echo "sweep: no adjacent codes inside the window"
  quit 1
end
echo "steps_in_window = $&steps_in"
echo "codes_outside_window = $&outside"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
.endc
.end
