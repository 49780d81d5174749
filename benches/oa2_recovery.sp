OA2 recovery after node B is forced away
* OA2 holds node B at node A through RF as in oa2_offset.sp. A bench switch forces node B to node A + push
* from 1 us to 11 us, which steers the whole tail into one folding branch and rails the output, and releases
* it at 11 us. The settled values are those before the switch closes.
.param push=0.2

* supply, bias and mid-rail through its source impedance
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* node A held at mid-rail as OA1 holds it, node B loaded by arm B and R02
vnodea nodea 0 {vdd/2}
rarm_b nodeb nodea 4k
r02 nodeb nodea 6k

* OA2 with its feedback and the comparator input
xdut vdd 0 en ib nodea nodeb vout oa2
xfeedback nodeb vout 0 tia_feedback
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

* forcing source and switch
vforce force 0 {vdd/2 + push}
vclose close 0 pulse(0 1 1u 10n 10n 10u 1)
sforce force nodeb close 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
option klu
save vout nodeb
let pushes = vector(2)
let pushes[0] = 0.2
let pushes[1] = -0.2
let output_back = vector(2)
let input_back = vector(2)
let index = 0

* force up, then down, each from its own operating point
repeat 2
  let push = pushes[index]
  alterparam push = $&push
  reset
  tran 5n 31u 0 10n
  let final = vout[0]
  let error = abs(vout - final)
  let end_error = 1000*error[length(error) - 1]
  let taken = 1e6*(vecmax((error gt 1m)*time) - 11u)
  let input_final = nodeb[0]
  let input_error = abs(nodeb - input_final)
  let input_taken = 1e6*(vecmax((input_error gt 10u)*time) - 11u)
  set taken_text = "$&taken"
  set input_text = "$&input_taken"
  set end_text = "$&end_error"
  setplot const
  let output_back[index] = $taken_text
  let input_back[index] = $input_text
  let end_error = $end_text
  echo "push $&push V: vout within 1 mV after $taken_text us, node B within 10 uV after $input_text us, $end_text mV off at 31 us"
  if end_error gt 1
    echo "vout is not within 1 mV of its settled value at 31 us"
  end
  let index = index + 1
end

let up = output_back[0]
let down = output_back[1]
let input_up = input_back[0]
let input_down = input_back[1]
echo "recovery_up_us = $&up"
echo "recovery_down_us = $&down"
echo "input_recovery_up_us = $&input_up"
echo "input_recovery_down_us = $&input_down"
.endc
.end
