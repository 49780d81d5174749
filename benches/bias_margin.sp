Pranull saturation margin of the bias legs at the null code
* Devices are read by their schematic names, so run this deck with --schematic. The extracted cells number
* their devices afresh, and a device that is not found stops the run.
.param code=32 imbalance=0
.include benches/analog_fixture.spice

xdut vdd 0 vmid iref en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

.control
set num_threads=1
option klu

* null code by the calibration's binary search on the code pins
let code = 0
let step = 0
while step < 6
  let trial = code + 2^(5 - step)
  alter vcode dc = $&trial
  op
  let offset = v(vout) - v(vmid)
  if offset <= 0
    let code = trial
  end
  destroy all
  let step = step + 1
end
alter vcode dc = $&code
op
let offset_mv = 1000*(v(vout) - v(vmid))
echo "null_code = $&code"
echo "null_offset_mv = $&offset_mv"

* Vds - Vdsat of each device; a stack of equal gates is read at its drain end
* OA1 first stage
foreach device m3 mt3 mc1 mc2 m20 m21 m24 mv3
  set path = m.xdut.xloops.xoa1.x{$device}.msky130_fd_pr__nfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa1_{$device}_mv = $&margin"
end
foreach device m10 m11 m12 m16 m28
  set path = m.xdut.xloops.xoa1.x{$device}.msky130_fd_pr__nfet_01v8
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa1_{$device}_mv = $&margin"
end
foreach device m5 m7 m23 m27 mv2 mt2
  set path = m.xdut.xloops.xoa1.x{$device}.msky130_fd_pr__pfet_01v8
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa1_{$device}_mv = $&margin"
end
foreach device m8 m9 m25
  set path = m.xdut.xloops.xoa1.x{$device}.msky130_fd_pr__pfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa1_{$device}_mv = $&margin"
end

* OA2
foreach device m10 m11 m12 m13
  set path = m.xdut.xloops.xoa2.x{$device}.msky130_fd_pr__nfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa2_{$device}_mv = $&margin"
end
foreach device m5 m16 m17 m19 m21 m24
  set path = m.xdut.xloops.xoa2.x{$device}.msky130_fd_pr__nfet_01v8
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa2_{$device}_mv = $&margin"
end
foreach device m6 m7 m15 m18 m20 m22 m23
  set path = m.xdut.xloops.xoa2.x{$device}.msky130_fd_pr__pfet_01v8
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa2_{$device}_mv = $&margin"
end
foreach device m8 m9
  set path = m.xdut.xloops.xoa2.x{$device}.msky130_fd_pr__pfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_oa2_{$device}_mv = $&margin"
end

* bias mirror
foreach device min mcin mbr mcbr mo2 mco2 mo1 mco1 moc mcoc mcp mvc
  set path = m.xdut.xloops.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_bias_{$device}_mv = $&margin"
end
foreach device mnb mns
  set path = m.xdut.xloops.xbias.x{$device}.msky130_fd_pr__nfet_01v8
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "margin_bias_{$device}_mv = $&margin"
end
.endc
.end
