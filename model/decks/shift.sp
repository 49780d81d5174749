Pranull output shifts of the half-step source
.param code=@CODE@ imbalance=0
.include benches/analog_fixture.spice

* shift controls through 100 Ohm drivers into 10 pF, each switched by a unit level
vdown_level down_level 0 0
vup_level up_level 0 0
bdown down_src 0 v = {vdd}*v(down_level)
bup up_src 0 v = {vdd}*v(up_level)
rdown down_src shift_down 100
rup up_src shift_up 100
cdown shift_down 0 10p
cup shift_up 0 10p

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp shift_up shift_down
+ pranull_analog

.control
set num_threads=1
option klu

* shift down, then up, then neither, at the same code
alter vdown_level dc = 1
op
let down_mv = 1000*(v(vout) - v(vmid))
echo "down_mv = $&down_mv"
alter vdown_level dc = 0
alter vup_level dc = 1
op
let up_mv = 1000*(v(vout) - v(vmid))
echo "up_mv = $&up_mv"
alter vup_level dc = 0
op
let neither_mv = 1000*(v(vout) - v(vmid))
echo "neither_mv = $&neither_mv"
.endc
.end
