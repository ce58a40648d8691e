# Sequencer constraints, times in ns
current_design sequencer

# ring oscillator clock, fastest corner (200 kHz)
# The setup uncertainty covers the oscillator's period jitter and duty cycle.
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 250 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# cond and rise enter through two-flop synchronizers.
set_false_path -from [get_ports {cond_p cond_n rise_p rise_n}]

# en is a clock-free reset. On its release every register's next state equals its reset state
# (synchronizers aside), so recovery and removal are not checked.
set_false_path -from [get_ports en]

# mode is a level from the system with no relation to clk. It is sampled at the trigger without a synchronizer,
# so the system must hold it steady while a flip can start.
set_false_path -from [get_ports mode]

# outputs
# hold and s drive clock-free switch drivers. They are given until the next rising clk edge, and no hold check applies.
set_output_delay -max 0 -clock clk [all_outputs]
