OA2 input-referred noise at its noise gain
* The feedback network and every bench resistor are noiseless, so only OA2's devices are counted.
* The group shares use schematic device names, so run this deck on the schematic.

* supply, bias and mid-rail
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k noisy=0

* node A held at mid-rail, noise source in series with inp, node B loaded by arm B and R02 (2.4 kOhm)
vnodea nodea 0 {vdd/2}
vtest inp nodea dc 0 ac 1
rnodeb nodeb nodea 2.4k noisy=0
rfeedback nodeb vout 250k noisy=0
cfeedback nodeb vout 0.25p

* OA2 and the comparator input
xdut vdd 0 en ib inp nodeb vout oa2
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

.control
set num_threads=1
noise v(vout) vtest dec 20 1 1k 1
setplot noise2
let in_rms = 1e6*inoise_total
let noise_gain = onoise_total/inoise_total
echo "noise_gain = $&noise_gain"
echo "in_uv_rms = $&in_rms"

* Sum each group's input-referred share in quadrature, by schematic device name
let pair = 1e6*sqrt(inoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt^2)
let fold_source = 1e6*sqrt(inoise_total.m.xdut.xm6.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xdut.xm7.msky130_fd_pr__pfet_01v8^2)
let cascode = 1e6*sqrt(inoise_total.m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xdut.xm11.msky130_fd_pr__nfet_01v8_lvt^2)
let mirror = 1e6*sqrt(inoise_total.m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt^2)
let output_stage = 1e6*sqrt(inoise_total.m.xdut.xm14.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xdut.xm15.msky130_fd_pr__pfet_01v8^2)
echo "pair_uv_rms = $&pair"
echo "fold_source_uv_rms = $&fold_source"
echo "cascode_uv_rms = $&cascode"
echo "mirror_uv_rms = $&mirror"
echo "output_stage_uv_rms = $&output_stage"
.endc
.end
