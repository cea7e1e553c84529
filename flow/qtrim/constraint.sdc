# qtrim timing constraints

current_design qtrim

# trim clock, at most 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]

# inputs from the chip's logic on vccd, clocked by clk
# rst_n is timed like the other inputs, so recovery and removal are checked for a release on clk
set inputs [all_inputs -no_clocks]
set_input_delay -max 6.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_input_transition 0.3 [all_inputs]

# outputs into the buf_2 select drivers and their wiring, read by a register with 0.1 ns of hold
set_output_delay -max 6.0 -clock clk [all_outputs]
set_output_delay -min -0.1 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# On-chip variation on cells and nets, clock and data. The derate is set 0.2 points above 5 %
# because OpenSTA keeps sub-ps net delays in single precision, so a 5 % setting reads back a few
# thousandths of a percent short.
set_timing_derate -early -cell_delay 0.948
set_timing_derate -late -cell_delay 1.052
set_timing_derate -early -net_delay 0.948
set_timing_derate -late -net_delay 1.052
