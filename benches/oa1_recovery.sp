OA1 recovery after node A is forced away
* OA1 holds node A in the INIC loop as in oa1_offset.sp. A bench switch forces node A to vmid + push
* from 1 us to 11 us, long enough for OA1 and its compensation to rail, and releases it at 11 us.
* The settled value is node A before the switch closes.
.param code=32 push=0.2
.include benches/oa1_fixture.spice

xoa1 vdd 0 en ib vmid arm_a gp gn t31 oa1_core

* forcing source and switch
vforce force 0 {vdd/2 + push}
vclose close 0 pulse(0 1 1u 10n 10n 10u 1)
sforce force arm_a close 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
option klu
save arm_a vmid
let pushes = vector(2)
let pushes[0] = 0.2
let pushes[1] = -0.4
let recovery = vector(2)
let index = 0

* force up, then down, each from its own operating point
repeat 2
  let push = pushes[index]
  alterparam push = $&push
  reset
  tran 20n 111u 0 50n
  let final = arm_a[0]
  let error = abs(arm_a - final)
  let end_error = 1000*error[length(error) - 1]
  let peak_offset = vecmax(arm_a - vmid)
  if push lt 0
    let peak_offset = vecmin(arm_a - vmid)
  end
  let taken = 1e6*(vecmax((error gt 1m)*time) - 11u)
  set end_text = "$&end_error"
  set peak_text = "$&peak_offset"
  set taken_text = "$&taken"
  setplot const
  let recovery[index] = $taken_text
  let end_error = $end_text
  echo "push $&push V: node A peaks at vmid + $peak_text V, within 1 mV after $taken_text us, $end_text mV off at 111 us"
  if end_error gt 1
    echo "node A is not within 1 mV of its settled value at 111 us"
  end
  let index = index + 1
end

let up = recovery[0]
let down = recovery[1]
echo "recovery_up_us = $&up"
echo "recovery_down_us = $&down"
.endc
.end
