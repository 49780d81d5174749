OA2 recovery after node A is moved away from mid-rail
* OA2 holds node B at node A through RF, loaded as in oa2_offset.sp. Node A steps to vmid + push from 1 us
* to 11 us with vmid fixed, long enough for OA2 and its compensation to settle at the new level, and steps back
* at 11 us. The settled values are node B and vout before the step.
.param push=0.2

* supply, bias and mid-rail through its source impedance
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* node A away from mid-rail for 10 us, node B loaded by arm B and R02
vnodea nodea 0 pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 + push} 11u {vdd/2 + push} 11.01u {vdd/2})
rarm_b nodeb nodea 4k
r02 nodeb nodea 6k

* OA2 with its feedback and the comparator input
xdut vdd 0 en ib nodea nodeb vout oa2
xfeedback nodeb vout 0 tia_feedback
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

.control
set num_threads=1
option klu
save nodea nodeb vout
let pushes = vector(2)
let pushes[0] = 0.2
let pushes[1] = -0.4
let node_b_recovery = vector(2)
let vout_recovery = vector(2)
let index = 0

* step up, then down, each from its own operating point
repeat 2
  let push = pushes[index]
  alterparam push = $&push
  reset
  tran 20n 111u 0 50n
  let node_b_error = abs(nodeb - nodeb[0])
  let vout_error = abs(vout - vout[0])
  let node_b_end = 1000*node_b_error[length(node_b_error) - 1]
  let vout_end = 1000*vout_error[length(vout_error) - 1]
  let vout_peak = vecmax(vout - nodea[0])
  if push lt 0
    let vout_peak = vecmin(vout - nodea[0])
  end
  let node_b_taken = 1e6*(vecmax((node_b_error gt 1m)*time) - 11u)
  let vout_taken = 1e6*(vecmax((vout_error gt 1m)*time) - 11u)
  set node_b_text = "$&node_b_taken"
  set vout_text = "$&vout_taken"
  set node_b_end_text = "$&node_b_end"
  set vout_end_text = "$&vout_end"
  set peak_text = "$&vout_peak"
  setplot const
  let node_b_recovery[index] = $node_b_text
  let vout_recovery[index] = $vout_text
  let node_b_end = $node_b_end_text
  let vout_end = $vout_end_text
  echo "push $&push V: vout peaks at vmid + $peak_text V; node B within 1 mV after $node_b_text us, vout after $vout_text us; $node_b_end_text and $vout_end_text mV off at 111 us"
  if node_b_end gt 1 | vout_end gt 1
    echo "node B or vout is not within 1 mV of its settled value at 111 us"
  end
  let index = index + 1
end

let node_b_up = node_b_recovery[0]
let node_b_down = node_b_recovery[1]
let vout_up = vout_recovery[0]
let vout_down = vout_recovery[1]
echo "node_b_recovery_up_us = $&node_b_up"
echo "node_b_recovery_down_us = $&node_b_down"
echo "vout_recovery_up_us = $&vout_up"
echo "vout_recovery_down_us = $&vout_down"
.endc
.end
