* Pranull top level

.include pranull_analog.spice

.subckt pranull vdd vss vmid iref en clk mode code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 done hold idle fault

* Analog core, enabled by the logic
xanalog vdd vss vmid iref analog_en clk bridge arm_a arm_b vout code0 code1 code2 code3 code4 code5 comp
+ shift_up shift_down pranull_analog

* Buffer the logic inputs
xbuffer_clk clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xbuffer_en en vss vss vdd vdd en_buffered sky130_fd_sc_hd__buf_1
xbuffer_mode mode vss vss vdd vdd mode_buffered sky130_fd_sc_hd__buf_1
xbuffer_comp comp vss vss vdd vdd comp_buffered sky130_fd_sc_hd__buf_1
xbuffer_hold hold vss vss vdd vdd hold_buffered sky130_fd_sc_hd__buf_1
xbuffer_idle idle vss vss vdd vdd idle_buffered sky130_fd_sc_hd__buf_1
xbuffer_in0 code_in0 vss vss vdd vdd code_in0_buffered sky130_fd_sc_hd__buf_1
xbuffer_in1 code_in1 vss vss vdd vdd code_in1_buffered sky130_fd_sc_hd__buf_1
xbuffer_in2 code_in2 vss vss vdd vdd code_in2_buffered sky130_fd_sc_hd__buf_1
xbuffer_in3 code_in3 vss vss vdd vdd code_in3_buffered sky130_fd_sc_hd__buf_1
xbuffer_in4 code_in4 vss vss vdd vdd code_in4_buffered sky130_fd_sc_hd__buf_1
xbuffer_in5 code_in5 vss vss vdd vdd code_in5_buffered sky130_fd_sc_hd__buf_1

* Convert to logic levels at half the supply
* The bridges measure against ground, so vss must be the deck's node 0.
aconvert_in [clk_buffered en_buffered mode_buffered hold_buffered idle_buffered comp_buffered
+ code_in5_buffered code_in4_buffered code_in3_buffered code_in2_buffered code_in1_buffered code_in0_buffered]
+ [clk_logic en_logic mode_logic hold_logic idle_logic comp_logic code_in5_logic code_in4_logic code_in3_logic
+ code_in2_logic code_in1_logic code_in0_logic] logic_input
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n

* Calibration logic, compiled by make cosim
* The first node of each list is the top bit of the module's vector.
acalibration [clk_logic en_logic mode_logic hold_logic idle_logic comp_logic code_in5_logic code_in4_logic
+ code_in3_logic code_in2_logic code_in1_logic code_in0_logic]
+ [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic done_logic fault_logic
+ analog_en_logic shift_up_logic shift_down_logic] calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/cosim/pranull_cal_cosim.so" delay=1n

* Drive the code and done at the full supply
* Each bridge output reaches its kit buffer through a unity follower, which belongs to the bridge.
* A dac_bridge output that drives a gate directly cut ngspice's time steps to a few ns at ff_hot.
aconvert_out [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic done_logic fault_logic
+ analog_en_logic shift_up_logic shift_down_logic]
+ [code0_bridge code1_bridge code2_bridge code3_bridge code4_bridge code5_bridge done_bridge fault_bridge
+ analog_en_bridge shift_up_bridge shift_down_bridge] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=1n t_fall=1n
efollow_code0 code0_level vss code0_bridge vss 1
efollow_code1 code1_level vss code1_bridge vss 1
efollow_code2 code2_level vss code2_bridge vss 1
efollow_code3 code3_level vss code3_bridge vss 1
efollow_code4 code4_level vss code4_bridge vss 1
efollow_code5 code5_level vss code5_bridge vss 1
efollow_done done_level vss done_bridge vss 1
efollow_fault fault_level vss fault_bridge vss 1
efollow_analog_en analog_en_level vss analog_en_bridge vss 1
efollow_shift_up shift_up_level vss shift_up_bridge vss 1
efollow_shift_down shift_down_level vss shift_down_bridge vss 1

* Output buffers for the analog code inputs and the pins
xbuffer_code0 code0_level vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_level vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_level vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_level vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 code4_level vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code5 code5_level vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuffer_done done_level vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuffer_fault fault_level vss vss vdd vdd fault sky130_fd_sc_hd__buf_2
xbuffer_analog_en analog_en_level vss vss vdd vdd analog_en sky130_fd_sc_hd__buf_2
xbuffer_shift_up shift_up_level vss vss vdd vdd shift_up sky130_fd_sc_hd__buf_1
xbuffer_shift_down shift_down_level vss vss vdd vdd shift_down sky130_fd_sc_hd__buf_1

.ends pranull
