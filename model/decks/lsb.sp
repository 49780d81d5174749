Bridge current and RF
* supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* mirror into the bridge arms at mid-rail, bias outputs into kit diodes
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)
varms arms 0 {vdd/2}
ra bridge arms 4k
rb bridge arms 4k
* no half-step shift: its source dumps into the arms at mid-rail
xmirror vdd 0 en iref bridge ib_oa1 ib_oa2 ib_cmp
+ 0 0 arms arms arms bias_mirror
xload_oa1 ib_oa1 ib_oa1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
xload_oa2 ib_oa2 ib_oa2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1

* RF from node B at mid-rail, fed the difference current
vnode_b rf_a 0 {vdd/2}
irf 0 rf_b dc 0 ac 1
xfeedback rf_a rf_b 0 tia_feedback

.control
set num_threads=1
op
let i0_ua = 1e6*i(varms)
echo "i0_ua = $&i0_ua"

* RF over +/-2 uA, the output's +/-0.5 V
dc irf -2u 2u 4u
let rf_kohm = (v(rf_b)[1] - v(rf_b)[0])/4e-3
echo "rf_kohm = $&rf_kohm"

* RF's own noise at 1 kHz, where CF does not act yet
noise v(rf_b) irf dec 1 1k 10k
setplot noise1
let rf_noise_nv = 1e9*onoise_spectrum[0]
echo "rf_noise_nv_rthz = $&rf_noise_nv"
.endc
.end
