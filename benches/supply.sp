Pranull supply current after calibration
* calibrate (mode 1); the code pins are not read in this mode
.param pin_mode=1 pin_code=0
* hold and idle stay low
.param hold_on=1 hold_off=2 idle_on=1 idle_off=2
.include benches/top_fixture.spice

* balanced sensor bridge
ra bridge arm_a 4k
rb bridge arm_b 4k

.control
set num_threads=1

* KLU and a reltol of 3e-3 gave the same residual to 0.1 uV as the defaults at tt, in under half the CPU time.
* XSPICE's trtol of 1 stays: at 7 the steps across the comparator's latch grow and some decisions go wrong.
option reltol=3e-3 klu
save v(en) v(done) i(vpin)
tran 20n 49u
let supply = v(en)[length(v(en)) - 1]
let half = supply/2
meas tran t_done when v(done)=half rise=1
let from = t_done + 5u
let to = t_done + 6u
let pin_current = i(vpin)
meas tran idd avg pin_current from=$&from to=$&to
let idd_ua = 1e6*abs(idd)

* idle current with vdd final and en still low
meas tran idd_off avg pin_current from=6u to=6.9u
let idd_off_ua = 1e6*abs(idd_off)
echo "idd_ua = $&idd_ua"
echo "idd_en_low_ua = $&idd_off_ua"
.endc
.end
