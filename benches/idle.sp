Pranull background re-zero while idle
* Calibrate at d = 0, raise idle at 44 us, then step the sensor's imbalance to +0.2 % at 64 us. idle falls
* 36 us after the step, so the checks and their shifts have stopped when the residual is read at 40 us.
.param imbalance=0
.param pin_mode=1 pin_code=0
.param step_at=64u
.param hold_on=1 hold_off=2 idle_on=44u idle_off={step_at + 36u}
.csparam idle_on={idle_on} step_at={step_at}
.include benches/top_fixture.spice

* sensor bridge whose arms move by 8 Ohm each at step_at, from d = 0 to d = +0.2 %
* Each arm's last 8 Ohm is bypassed by a bench switch, closed on arm B before the step and on arm A after it.
ra bridge arm_a_body 3992
ra_step arm_a_body arm_a 8
rb bridge arm_b_body 4000
rb_step arm_b_body arm_b 8
vstep step 0 pwl(0 0 {step_at} 0 {step_at + 10n} 1)
vhold_arm_b step_off 0 pwl(0 1 {step_at} 1 {step_at + 10n} 0)
sbypass_a arm_a_body arm_a step 0 sensor_switch
sbypass_b arm_b_body arm_b step_off 0 sensor_switch
.model sensor_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
set num_threads=1
* the calibrate bench's solver settings
option reltol=3e-3 klu
save v(vout) v(vmid) v(en) v(done) v(idle) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20n 106u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
let offset = v(vout) - v(vmid)
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half)

* count code changes over the still checks, sampled every half microsecond
meas tran t_done when v(done)=half rise=1
meas tran code_still find codev at=$&idle_on
let changes = 0
let previous = code_still
let sample_time = idle_on
while sample_time < step_at
  let sample_time = sample_time + 0.5u
  meas tran code_now find codev at=$&sample_time
  let changes = changes + (code_now ne previous)
  let previous = code_now
end

* residual 40 us after the step, over one microsecond
let read_from = step_at + 40u
let read_to = step_at + 41u
meas tran residual avg offset from=$&read_from to=$&read_to
meas tran code_final find codev at=$&read_to
let residual_mv = 1000*abs(residual)
let residual_signed_mv = 1000*residual
let moved = code_still - code_final

wrdata idle.txt v(vout) v(vmid) v(idle) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "still_changes = $&changes"
echo "code_still = $&code_still"
echo "code_final = $&code_final"
echo "codes_moved = $&moved"
echo "residual_signed_mv = $&residual_signed_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
