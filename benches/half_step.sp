Half-step source of the bias mirror with its bridge load
* supply and enable
vsup vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd} 20u {vdd} 20.01u 0)

* reference sink that loses its current below 0.2 V
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)

* bridge arms ending in virtual grounds at mid-rail
varms arms 0 {vdd/2}
ra bridge arms 4k
rb bridge arms 4k

* half-step destinations at mid-rail, each with its own source
varm_a arm_a 0 {vdd/2}
varm_b arm_b 0 {vdd/2}
vdump dump 0 {vdd/2}

* shift controls through 100 Ohm, as the kit buffers drive them
vshift_up shift_up_src 0 0
rshift_up shift_up_src shift_up 100
vshift_down shift_down_src 0 dc 0 pulse(0 {vdd} 14u 1n 1n 2u 40u)
rshift_down shift_down_src shift_down 100

* bias outputs into kit diodes like the blocks' inputs
xmirror vdd 0 en iref bridge ib_oa1 ib_oa2 ib_cmp
+ shift_up shift_down arm_a arm_b dump bias_mirror
xload_oa1 ib_oa1 ib_oa1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
xload_oa2 ib_oa2 ib_oa2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1

.control
set num_threads=1

* Ih into the dump with both controls low
op
* keep the control and node levels as strings, since each analysis starts a new plot
let level = v(vdd)
set high = "$&level"
let level = v(vdd)/2
set arm_mid = "$&level"
let level = v(vdd)/2 + 0.1
set arm_high = "$&level"
let i0_ua = 1e6*i(varms)
let ih_na = 1e9*i(vdump)
let i0_over_ih = i(varms)/i(vdump)
let none_arm_a_na = 1e9*i(varm_a)
let none_arm_b_na = 1e9*i(varm_b)
let none_dump_na = 1e9*i(vdump)
echo "i0_ua = $&i0_ua"
echo "ih_na = $&ih_na"
echo "i0_over_ih = $&i0_over_ih"
echo "none_arm_a_na = $&none_arm_a_na"
echo "none_arm_b_na = $&none_arm_b_na"
echo "none_dump_na = $&none_dump_na"

* Ih into node B
alter vshift_down dc = $high
op
let down_arm_a_na = 1e9*i(varm_a)
let down_arm_b_na = 1e9*i(varm_b)
let down_dump_na = 1e9*i(vdump)
echo "down_arm_a_na = $&down_arm_a_na"
echo "down_arm_b_na = $&down_arm_b_na"
echo "down_dump_na = $&down_dump_na"

* both controls high, which the logic never asks for
alter vshift_up dc = $high
op
let both_arm_a_na = 1e9*i(varm_a)
let both_arm_b_na = 1e9*i(varm_b)
let both_dump_na = 1e9*i(vdump)
echo "both_arm_a_na = $&both_arm_a_na"
echo "both_arm_b_na = $&both_arm_b_na"
echo "both_dump_na = $&both_dump_na"

* Ih into node A
alter vshift_down dc = 0
op
let up_arm_a_na = 1e9*i(varm_a)
let up_arm_b_na = 1e9*i(varm_b)
let up_dump_na = 1e9*i(vdump)
echo "up_arm_a_na = $&up_arm_a_na"
echo "up_arm_b_na = $&up_arm_b_na"
echo "up_dump_na = $&up_dump_na"

* node A 100 mV above mid-rail
alter varm_a dc = $arm_high
op
let up_arm_a_high_na = 1e9*i(varm_a)
echo "up_arm_a_high_na = $&up_arm_a_high_na"
alter varm_a dc = $arm_mid
alter vshift_up dc = 0

* Transient from power-down: en rises at 1 us, shift down is high from 14 us to 16 us and en falls at 20 us.
* The tolerances are tight because Ih carries only 5 fC in each 200 ns window below.
option reltol=1e-5 abstol=1e-15 chgtol=1e-17
tran 2n 35u

* Ih at the tenth clock edge after en (9 us) against its settled value
meas tran ih_edge10 avg i(vdump) from=9.9u to=10.1u
meas tran ih_settled avg i(vdump) from=12u to=14u
let ih_edge10_error_pct = 100*(ih_edge10/ih_settled - 1)
echo "ih_edge10_error_pct = $&ih_edge10_error_pct"

* charge that each switch edge puts into node B beyond Ih
meas tran q_on integ i(varm_b) from=13.9u to=14.2u
meas tran q_off integ i(varm_b) from=15.9u to=16.2u
meas tran ih_b avg i(varm_b) from=15.5u to=15.9u
let charge_on_fc = 1e15*(q_on - ih_b*0.2u)
let charge_off_fc = 1e15*(q_off - ih_b*0.1u)
echo "charge_on_fc = $&charge_on_fc"
echo "charge_off_fc = $&charge_off_fc"

* vdd current 5 us to 15 us after en fell
meas tran idd_off avg i(vsup) from=25u to=35u
let idd_en_low_na = -1e9*idd_off
echo "idd_en_low_na = $&idd_en_low_na"
.endc
.end
