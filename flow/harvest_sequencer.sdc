# ------------------------------------------------------------------------------
# harvest_sequencer.sdc : timing constraints of the harvest sequencer
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# rst_n is released by a reset synchroniser on clk beside the block, whose flop and wire take 2 ns.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# req is asynchronous and only the first synchroniser flop samples it. It keeps
# the 2 ns bound to hold its wire short, and its hold check is removed.
set_input_delay -clock clk -max 2.0 [get_ports req]
set_input_delay -clock clk -min 0.0 [get_ports req]
set_false_path -hold -from [get_ports req]

# test_clocked_sae is a static mode input from the SoC's test control on clk.
set_input_delay -clock clk -max 2.0 [get_ports test_clocked_sae]
set_input_delay -clock clk -min 0.0 [get_ports test_clocked_sae]

# q latches within wl_to_data (6 ns) of the wordline edge, plus the 1.5 ns that sae may lag the falling edge.
set_input_delay -clock clk -max 7.5 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set posedge_outputs [get_ports {dout[*] dvalid done busy sleep hold preset stack_full erase blclamp pre_n wl_en
                                sae_clocked}]

# Every output ends in the macro beside the block or in logic on clk, which keeps 20 % of the period.
set_output_delay -clock clk -max 2.0 $posedge_outputs
set_output_delay -clock clk -min 0.0 $posedge_outputs

# addr and sae_q are launched at the falling edge and their budgets count from
# the next rising edge, which makes both half-cycle paths. addr must settle
# before the next wordline, and sae must rise within 1.5 ns of the falling edge.
set_output_delay -clock clk -max 2.0 [get_ports {addr[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {addr[*]}]
set_output_delay -clock clk -max 3.5 [get_ports sae]
set_output_delay -clock clk -min 0.0 [get_ports sae]
