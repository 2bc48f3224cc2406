current_design dll_ctrl

# clk_div4 at its fastest. Every time here is in ps, the unit of the kit's Liberty.
create_clock -name clk -period 1600 [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the divider places the sampling edge over 100 ps clear of the flags' changes at slow
set flags [get_ports {early in_window late}]
set_input_delay -max 1500 -clock clk $flags
set_input_delay -min 100 -clock clk $flags

# the register port is launched and captured by the PHY's own flops on clk_div4
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max 400 -clock clk $register_inputs
set_input_delay -min 0 -clock clk $register_inputs
set_output_delay -max 400 -clock clk [get_ports {reg_rdata[*]}]
set_output_delay -min 0 -clock clk [get_ports {reg_rdata[*]}]

# the analog switches behind the codes settle over many cycles, so only the wire to them is budgeted
set codes [get_ports {band[*] pump_code[*] preset_en line_en tap_sel[*] locked cal_fail}]
set_output_delay -max 200 -clock clk $codes
set_output_delay -min 0 -clock clk $codes

# rst_n asserts asynchronously and is released through the reset synchroniser
set_false_path -from [get_ports rst_n]
