Pranull slice sink current against OA1's sink bias diode
* One slice with its driver parked and its tap held at mid-rail, gn from OA1's own bias diode
vdd vdd 0 {vdd}
ibias vdd ib 5u
ven en 0 {vdd}
vmid vmid 0 {vdd/2}

xoa1 vdd 0 en ib vmid vmid gp gn vmid oa1_core
xslice vdd 0 vdd gn tap output_slice
vtap tap 0 {vdd/2}

.control
set num_threads=1
op
let sink_ua = -1e6*i(vtap)
let sink_ratio = sink_ua/5
echo "sink_ua = $&sink_ua"
echo "sink_ratio = $&sink_ratio"
.endc
.end
