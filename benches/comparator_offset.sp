comparator offset against vmid
* Supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 5u
ven en 0 {vdd}

* Clock with 2 ns edges through a driver resistance
vclk clk_src 0 pulse(0 {vdd} 0.3u 2n 2n 0.5u 1u)
rclk clk_src clk 100

* Mid-rail divider, 10 kOhm Thevenin with its decoupling
rmid_top vdd inn 20k
rmid_bottom inn 0 20k
cmid inn 0 10p

* Readout output, offset_trial above mid-rail through the op-amp's output resistance
.param offset_trial = 0
vinp inp_src 0 dc {vdd/2 + offset_trial}
rinp inp_src inp 5k
cinp inp 0 1p

* Comparator and a kit-gate load
xdut vdd 0 en ib clk inp inn out comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(vdd)
let low = -20m
let high = 20m
let bracket = 1
let step = 0

* Try both ends of the window, then bisect to 40 uV
repeat 12
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high)/2
    end
  end
  alterparam offset_trial = $&trial
  reset
  tran 5n 1.7u
  let decision = v(out)[length(v(out)) - 1]
  let supply = v(vdd)[length(v(vdd)) - 1]
  let above = decision gt 0.5*supply
  set above_text = "$&above"
  setplot const
  destroy all
  let above = $above_text
  if step = 0
    if above = 1
      let bracket = 0
    end
  else
    if step = 1
      if above = 0
        let bracket = 0
      end
    else
      if above = 1
        let high = trial
      else
        let low = trial
      end
    end
  end
  let step = step + 1
end

* Print the trip point only when the window held it
if bracket = 1
  let offset_mv = 500*(low + high)
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside +/-20 mV"
end
.endc
.end
