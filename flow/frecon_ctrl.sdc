# frecon_ctrl constraints

current_design frecon_ctrl

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]

# q is the prescaler output, a quarter of the mesh frequency. The mesh stays below
# 2.4 GHz at every corner, so q runs at 600 MHz at most.
set mesh_period 0.4167
create_clock -name q -period [expr {4 * $mesh_period}] [get_ports q]

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk q}]
set_load 0.01 [all_outputs]

# Capture rank
# The capture rank is 16 kit flip-flops (sg13g2_dfrbpq_1) behind two levels of clock
# buffers of its own. The words cross the part on long routes behind those buffers,
# and the controller registers them a whole clk cycle after the capture, so budget a
# fifth of the period for them, as for the processor's inputs. They hold for at least
# 0.1 ns.
set capture [get_ports {cap_taps[*] cap_s[*] cap_h[*]}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q $capture
set_input_delay -clock clk -max 2.0 $capture
set_input_delay -clock clk -min 0.1 $capture

# Inputs from the processor
# The processor drives these from its own registers on clk. en, start, mode_req and
# test_en pass through synchronizers, and the others are timed as ordinary inputs.
# Budget a fifth of the period to the outside for each input and output.
set processor_inputs [get_ports {rst_n en start mode_req test_en scan_en scan_in}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $processor_inputs
set_input_delay -clock clk -max 2.0 $processor_inputs
set_input_delay -clock clk -min 0.1 $processor_inputs

# Outputs to the processor and the mode-line drivers
set processor_outputs [get_ports {mode window periods_x12[*] done err tout scan_out}]
set_output_delay -clock clk -max 2.0 $processor_outputs
set_output_delay -clock clk -min 0.0 $processor_outputs

# Coarse counters read by the clk domain
# R counts rising edges of q and F copies R on each falling edge. Both are sampled by
# clk at any phase of q, and the fine phase and prescaler state then pick the counter
# that is steady. That pick holds only if each settles within 1.25 mesh periods of its
# q edge, so bound the crossing to that and drop its hold check. Both clock trees
# count, so the bound holds at the clock pin of the sampling flip-flop.
set_max_delay [expr {1.25 * $mesh_period}] -from [get_clocks q] -to [get_clocks clk]
set_false_path -hold -from [get_clocks q] -to [get_clocks clk]

# The counters run freely and only their difference over a window is read, so the
# release of rst_n may fall anywhere in a q period.
set_false_path -from [get_ports rst_n] -to [get_clocks q]

# Test output
# In test mode tout is bit 5 of R gated by the synchronized test_en, a clock for the
# tester's counter. Time it against q so that it follows its q edge within one q
# period, and its gate against clk. Neither clock times the other's part of it.
set_output_delay -clock q -max 0.0 [get_ports tout] -add_delay
set_output_delay -clock q -min 0.0 [get_ports tout] -add_delay
set_false_path -from [get_clocks q] -through [get_ports tout] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -through [get_ports tout] -to [get_clocks q]
