Pranull output noise from 1 Hz to 1 kHz
* Code 32 holds the d = 0 null. The sensor arms are plain resistors, so they add their thermal noise.
* The kit's res_high_po bodies are noisy r models, so .noise already counts RF, OA2's degeneration
* resistors and OA1's zero resistor. The isnoisy=0 that the design review (R32) read is in commented-out lines.
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
* the supply serves as the noise input, which the output figure does not use
alter @vsup[acmag] = 1
noise v(vout, vmid) vsup dec 20 1 1k
* keep the spectrum for the datasheet plot
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let total = onoise_total*1e6
echo "out_uv_rms = $&total"
.endc
.end
