* Pranull start-up bench fixture

* vdd ramps from zero over 5 us and en rises at 7 us once vdd is final. The 1 MHz clock runs from the
* start with its swing following the supply, so its first rising edge after en comes 0.3 us later.
* Decks set pin_mode and pin_code, the hold and idle times, and add the sensor arms and the analyses.
.include spice/pranull.spice

* supply ramp, and a zero-volt source that reads the IP's own vdd pin
vsup vsup 0 pwl(0 0 5u {vdd})
vpin vsup vdd 0

* mid-rail reference follows the supply through its source impedance
bmid vmid_src 0 v = v(vsup)/2
rmid vmid_src vmid 1k

* reference sink that loses its current below 0.2 V
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)

* digital pins through 100 Ohm drivers
ven en_src 0 pwl(0 0 7u 0 7.005u {vdd})
ren en_src en 100
vclk clk_unit 0 pulse(0 1 0.3u 2n 2n 498n 1u)
bclk clk_src 0 v = v(vsup)*v(clk_unit)
rclk clk_src clk 100
* mode and code pins at the levels that the deck sets: .param pin_mode (0 or 1) and pin_code (0 to 63)
* Linear sources scale the ramping supply. Behavioural sources with the same expressions made every run
* more than 30 times slower at ff_hot, through the power-up.
emode mode_src 0 vsup 0 {pin_mode}
rmode mode_src mode 100
ecin0 code_src0 0 vsup 0 {floor(pin_code/1) - 2*floor(pin_code/2)}
ecin1 code_src1 0 vsup 0 {floor(pin_code/2) - 2*floor(pin_code/4)}
ecin2 code_src2 0 vsup 0 {floor(pin_code/4) - 2*floor(pin_code/8)}
ecin3 code_src3 0 vsup 0 {floor(pin_code/8) - 2*floor(pin_code/16)}
ecin4 code_src4 0 vsup 0 {floor(pin_code/16) - 2*floor(pin_code/32)}
ecin5 code_src5 0 vsup 0 {floor(pin_code/32) - 2*floor(pin_code/64)}
rcin0 code_src0 code_in0 100
rcin1 code_src1 code_in1 100
rcin2 code_src2 code_in2 100
rcin3 code_src3 code_in3 100
rcin4 code_src4 code_in4 100
rcin5 code_src5 code_in5 100

* hold and idle pins, high from the deck's .param hold_on to hold_off and idle_on to idle_off
* They only change once vdd is final, so plain sources at the final supply serve.
vhold hold_src 0 pwl(0 0 {hold_on} 0 {hold_on + 2n} {vdd} {hold_off} {vdd} {hold_off + 2n} 0)
rhold hold_src hold 100
vidle idle_src 0 pwl(0 0 {idle_on} 0 {idle_on + 2n} {vdd} {idle_off} {vdd} {idle_off + 2n} 0)
ridle idle_src idle 100

xdut vdd 0 vmid iref en clk mode code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 done hold idle fault pranull
