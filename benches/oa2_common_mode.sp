OA2 open-loop gain against input common mode
* Node A is a bench source at vmid + cm, and the servo holds node B at node A with the output at vmid,
* so RF carries cm/RF. The loop is broken as in oa2_open_loop.sp.
.param cm = 0

* supply, bias and mid-rail through its source impedance
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* node A at the common mode, node B servoed
vnodea nodea 0 {vdd/2 + cm}
xdut vdd 0 en ib nodea nodeb vout oa2
xfeedback nodeb vout 0 tia_feedback
eservo servo 0 vol = 'v(vout) + cm'
lservo servo nodeb 1e9
cinject inject nodeb 1
vinject inject 0 dc 0 ac 1

* comparator input against vmid, clock held low
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

.control
set num_threads=1
save vout vmid nodea nodeb

* levels and their figure names, in the same order
let levels = vector(11)
let levels[0] = -0.4
let levels[1] = -0.35
let levels[2] = -0.3
let levels[3] = -0.25
let levels[4] = -0.2
let levels[5] = -0.1
let levels[6] = 0
let levels[7] = 0.1
let levels[8] = 0.2
let levels[9] = 0.3
let levels[10] = 0.4
let smallest = 1e9

* gain at each level, with its own operating point
let index = 0
foreach label below_400mv_db below_350mv_db below_300mv_db below_250mv_db below_200mv_db below_100mv_db at_vmid_db above_100mv_db above_200mv_db above_300mv_db above_400mv_db
  let level = levels[index]
  alterparam cm = $&level
  reset
  ac lin 1 0.1 0.1
  let gain = real(db(v(vout)/(v(nodea) - v(nodeb))))
  set gain_text = "$&gain"
  setplot const
  let gain_now = $gain_text
  echo "gain_$label = $gain_text"
  if gain_now lt smallest
    let smallest = gain_now
  end
  let index = index + 1
end
echo "gain_min_db = $&smallest"
.endc
.end
