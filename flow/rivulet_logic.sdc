current_design rivulet_logic

create_clock -name clk_ref -period 6.667 [get_ports clk_ref]

# clk_q is defined on the buffer after the divider's register, because the clock tree builder fails on a generated clock at a register output.
create_generated_clock -name clk_q -source [get_ports clk_ref] -divide_by 4 [get_pins clock_q_buffer/X]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register bus
# The host clocks the register bus from the clk_q port, so the bus budgets count from the clock at that pin.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set bus_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set_input_delay -clock clk_q -reference_pin [get_ports clk_q] -max 8.0 $bus_inputs
set_input_delay -clock clk_q -reference_pin [get_ports clk_q] -min 0.5 $bus_inputs
set_output_delay -clock clk_q -reference_pin [get_ports clk_q] -max 8.0 $bus_outputs
set_output_delay -clock clk_q -reference_pin [get_ports clk_q] -min 0.0 $bus_outputs

# macro controls
# The macro samples none of its controls on a clock, so each only has to settle within the logic cycle that sets it.
set_output_delay -clock clk_q 0.0 [get_ports {band[*] trim[*] balance[*] duty[*] hold wide en}]

# asynchronous inputs
set macro_flags [get_ports {vc_lo vc_hi s11 s15 s17 ref_fast d_line d_front}]
set resets [get_ports {rst_n ref_ok}]
set_input_delay -clock clk_ref 0.0 [concat $macro_flags $resets]
# The macro's flags bear no phase to clk_ref and each enters a two-flip-flop synchroniser, so only the wire to the first stage is bounded.
set_max_delay -ignore_clock_latency 2.0 -from $macro_flags
# The macro's flags are sampled by synchronisers, which take a missed sample as one more cycle of delay.
set_false_path -hold -from $macro_flags
# rst_n and ref_ok assert the reset synchronisers asynchronously and are released through them, so only the wire to their reset pins is bounded.
set_max_delay -ignore_clock_latency 2.0 -from $resets
# rst_n and ref_ok are released through the reset synchronisers, so a removal check against them has no meaning.
set_false_path -hold -from $resets
