* Pranull analog bench fixture

* Decks that include this file set .param code and imbalance, and instantiate the device under test.
.include spice/pranull_analog.spice

* supply and mid-rail through its source impedance
vsup vdd 0 {vdd}
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* reference sink that loses its current below 0.2 V
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)
* start the pin one lvt Vsg below vdd, since the sink has no current at 0 V
.nodeset v(iref)={vdd - 0.9}

* sensor bridge, arm A low by the imbalance
ra bridge arm_a {4k*(1 - imbalance)}
rb bridge arm_b {4k*(1 + imbalance)}

* digital pins through 100 Ohm drivers into 10 pF, clock held low
ven en_src 0 {vdd}
ren en_src en 100
vclk clk_src 0 0
rclk clk_src clk 100
* the code as one bench value, split into pin levels
vcode code_value 0 {code}
bc0 c0 0 v = {vdd}*(floor((v(code_value) + 0.5)/1) - 2*floor((v(code_value) + 0.5)/2))
bc1 c1 0 v = {vdd}*(floor((v(code_value) + 0.5)/2) - 2*floor((v(code_value) + 0.5)/4))
bc2 c2 0 v = {vdd}*(floor((v(code_value) + 0.5)/4) - 2*floor((v(code_value) + 0.5)/8))
bc3 c3 0 v = {vdd}*(floor((v(code_value) + 0.5)/8) - 2*floor((v(code_value) + 0.5)/16))
bc4 c4 0 v = {vdd}*(floor((v(code_value) + 0.5)/16) - 2*floor((v(code_value) + 0.5)/32))
bc5 c5 0 v = {vdd}*(floor((v(code_value) + 0.5)/32) - 2*floor((v(code_value) + 0.5)/64))
rc0 c0 code0 100
rc1 c1 code1 100
rc2 c2 code2 100
rc3 c3 code3 100
rc4 c4 code4 100
rc5 c5 code5 100
cc0 code0 0 10p
cc1 code1 0 10p
cc2 code2 0 10p
cc3 code3 0 10p
cc4 code4 0 10p
cc5 code5 0 10p

* half-step controls low: no shift
vshift_up shift_up_src 0 0
rshift_up shift_up_src shift_up 100
vshift_down shift_down_src 0 0
rshift_down shift_down_src shift_down 100
