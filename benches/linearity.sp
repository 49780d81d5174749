Pranull transfer linearity over +/-2 % imbalance
* Code 32 holds the d = 0 null: alpha is 1 at code 31.5, so code 32 sits half a step above it.
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu
let points = 9
let d = vector(points)
let out = vector(points)

* step the imbalance from -2 % to +2 %
let n = 0
while n < points
  let d[n] = -0.02 + 0.04*n/(points - 1)
  let dn = d[n]
  let ra_value = 4000*(1 - dn)
  let rb_value = 4000*(1 + dn)
  alter ra resistance = $&ra_value
  alter rb resistance = $&rb_value
  op
  let out[n] = v(vout) - v(vmid)
  destroy all
  let n = n + 1
end

* largest distance from the endpoint line, as a share of the span
let first = out[0]
let last = out[points - 1]
let span = last - first
if abs(span) < 0.1
  echo "linearity: span of $&span V is too small to judge"
  quit 1
end
let worst = 0
let n = 0
while n < points
  let line = first + span*n/(points - 1)
  let error = abs(out[n] - line)
  if error > worst
    let worst = error
  end
  let n = n + 1
end
let nonlinearity = 100*worst/abs(span)
echo "span_v = $&span"
echo "output_at_minus_2pct_v = $&first"
echo "output_at_plus_2pct_v = $&last"
echo "nonlinearity_pct_fs = $&nonlinearity"
.endc
.end
