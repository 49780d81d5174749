OA2 open-loop gain with RF and the comparator as load
* A huge inductor closes a DC servo that parks the output at vmid + shift, and a huge capacitor
* injects the test signal on the inverting input, so the 0.1 Hz response is the open-loop gain.
.param shift = 0

* supply, bias and mid-rail through its source impedance
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ib 10u
vmidsrc vmid_src 0 {vdd/2}
rmid vmid_src vmid 1k

* OA2 with node A at vmid and node B servoed
xdut vdd 0 en ib vmid nodeb vout oa2
xfeedback nodeb vout 0 tia_feedback
eservo servo 0 vol = 'v(vout) - shift'
lservo servo nodeb 1e9
cinject inject nodeb 1
vinject inject 0 dc 0 ac 1

* comparator input against vmid, clock held low
icmp vdd cmp_ib 5u
vclk clk 0 0
xcmp vdd 0 en cmp_ib clk vout vmid cmp_out comparator

.control
set num_threads=1
save vout vmid nodeb

* Measure the gain at vmid, then 0.5 V above and below
let levels = vector(3)
let levels[0] = 0
let levels[1] = 0.5
let levels[2] = -0.5
let gains = vector(3)
let index = 0
repeat 3
  let level = levels[index]
  alterparam shift = $&level
  reset
  ac lin 1 0.1 0.1
  let gain = db(v(vout)/(v(vmid) - v(nodeb)))
  let gain_re = real(gain)
  set gain_text = "$&gain_re"
  op
  let offset_from_vmid = v(vout) - v(vmid)
  set out_text = "$&offset_from_vmid"
  setplot const
  let gains[index] = $gain_text
  echo "level $&index output at vmid + $out_text V, gain $gain_text dB"
  let index = index + 1
end

let worst = gains[0]
if gains[1] < worst
  let worst = gains[1]
end
if gains[2] < worst
  let worst = gains[2]
end
let gain_mid = gains[0]
let gain_high = gains[1]
let gain_low = gains[2]
echo "gain_mid_db = $&gain_mid"
echo "gain_high_db = $&gain_high"
echo "gain_low_db = $&gain_low"
echo "gain_db = $&worst"
.endc
.end
