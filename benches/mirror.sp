Bias mirror alone with its bridge load
* supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* reference sink that loses its current below 0.2 V
bsink iref 0 i = 10u*tanh(max(v(iref), 0)/0.07)

* bridge arms ending in virtual grounds at mid-rail
varms arms 0 {vdd/2}
ra bridge arms 4k
rb bridge arms 4k

* bias outputs into kit diodes like the blocks' inputs
* no half-step shift: its source dumps into the arms at mid-rail
xmirror vdd 0 en iref bridge ib_oa1 ib_oa2 ib_cmp
+ 0 0 arms arms arms bias_mirror
xload_oa1 ib_oa1 ib_oa1 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
xload_oa2 ib_oa2 ib_oa2 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1

.control
set num_threads=1
op
let i0_ua = 1e6*i(varms)
let iref_v = v(iref)
let bridge_headroom_v = v(vdd) - v(bridge)
echo "i0_ua = $&i0_ua"
echo "iref_v = $&iref_v"
echo "bridge_headroom_v = $&bridge_headroom_v"
.endc
.end
