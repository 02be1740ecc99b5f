# seq_wake constraints

current_design seq_wake

# Clock at 80 MHz
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Clock behind the gate
# Latency counts from the gate's clock input only, never through the
# register that drives its enable.
create_generated_clock -name clk_gated -combinational \
    -source [get_pins clock_gate/A] -master_clock clk [get_pins clock_gate/X]

# Loop through the gate
# state[0] reaches its own clock pin through awake and the gate. The loop is
# cut at the arc from state[0] into the awake gate (pin A1 of the kit cell
# awake_gate in the RTL), so that the cut is explicit and does not depend on
# a name from synthesis. Only state[0]'s paths into awake are lost. They check
# nothing real, because awake is already high whenever state[0] rises, and its
# fall is the power-down reset, which cuts the gated pulse short on purpose.
# The reset loop from awake through the registers back to state[0] stays open
# without an exception, because by default the timer never times through the
# registers' reset-to-Q arcs.
set_disable_timing -from A1 -to Y [get_cells awake_gate]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Input budgets
set_input_delay -clock clk -max 2.0 [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {en rst_n}]

# Output budgets
set_output_delay -clock clk -max 4.0 [get_ports {bias_en casc_en ready}]
set_output_delay -clock clk -min 0.0 [get_ports {bias_en casc_en ready}]

# Asynchronous en and rst_n
# en passes a three-flop synchroniser, and with rst_n it switches awake, the
# reset of every register and the gate's enable, at any time. A bound of about
# half a period replaces the setup and recovery checks, and hold and removal
# have no meaning for them.
set_max_delay 6.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
