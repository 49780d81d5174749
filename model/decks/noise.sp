Pranull output noise over the loop's whole band
* Code 32 holds the d = 0 null. The band runs to 100 MHz, well past the loop's crossover, so the total is
* the white noise that each comparator decision sees.
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
alter @vsup[acmag] = 1
noise v(vout, vmid) vsup dec 10 1 100meg
setplot noise2
let total = onoise_total*1e6
echo "decision_noise_uv_rms = $&total"
.endc
.end
