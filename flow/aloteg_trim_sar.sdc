# trim SAR: tester clock 32.768 kHz at VDDT
current_design aloteg_trim_sar

create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# The tester drives start and rst_n from its own clock, and cmp moves only after a code step;
# start and cmp also pass two-stage synchronisers, so a late edge costs a cycle, not a fault.
set inputs [get_ports {rst_n start cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 2000 $inputs
set_input_delay -clock clk -min 0 $inputs

# SAR0..4 and DONE: 1 kohm of routing into about 50 fF each (as in the trim bench)
set outputs [get_ports {trim[*] done}]
set_load 0.05 $outputs
set_output_delay -clock clk -max 2000 $outputs
set_output_delay -clock clk -min 0 $outputs
