Pranull supply current with en low after a calibration
.param imbalance=0
* calibrate (mode 1); the code pins are not read in this mode
.param pin_mode=1 pin_code=0
* hold and idle stay low
.param hold_on=1 hold_off=2 idle_on=1 idle_off=2
.include benches/top_fixture.spice
.csparam supply_v={vdd}

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

.control
set num_threads=1

* en falls at 45 us, after done (42.5 us at the latest); the clock keeps running
let top = supply_v
alter @ven[pwl] = [ 0 0 7u 0 7.005u $&top 45u $&top 45.005u 0 ]

* the calibrate bench's options
option reltol=3e-3 klu
save v(en) v(done) i(vpin)
tran 20n 60u
let half = top/2
meas tran t_done when v(done)=half rise=1
meas tran t_off when v(en)=half fall=1

* mean vdd pin current from 5 us to 15 us after en fell
let from = t_off + 5u
let to = t_off + 15u
let pin_current = i(vpin)
meas tran idd_down avg pin_current from=$&from to=$&to
let idd_power_down_ua = 1e6*abs(idd_down)
echo "idd_power_down_ua = $&idd_power_down_ua"
.endc
.end
