OA2 input offset at its noise gain
* offset_mv is the offset in series with inp, positive when it moves vout up, so it equals the
* output offset divided by the noise gain 1 + RF/(4k || 6k).
* The comparator compares vout with vmid, which comes through its own source impedance.

* supply, bias and mid-rail through its source impedance
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* node A held at mid-rail as OA1 holds it, node B loaded by arm B and R02
vnodea nodea 0 {vdd/2}
rarm_b nodeb nodea 4k
r02 nodeb nodea 6k

* OA2 with its feedback and the comparator input
xdut vdd 0 en ib nodea nodeb vout oa2
xfeedback nodeb vout 0 tia_feedback
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

.control
set num_threads=1
save vout nodea nodeb
op
let offset = 1000*(v(nodeb) - v(nodea))
let output_offset = 1000*(v(vout) - v(nodea))
echo "output_offset_mv = $&output_offset"
echo "offset_mv = $&offset"
.endc
.end
