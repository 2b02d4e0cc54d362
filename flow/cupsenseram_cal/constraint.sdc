current_design cupsenseram_cal

# CLOCK
# The macro's benches run the controller at 10 ns.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every pin is driven and loaded as in the whole-macro bench (kit buffers
# into the core); 10 fF is an estimate of a core input pin.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 [all_outputs]

# USER PORT AND RESET
# The user logic launches on the rising edge and, as the benches do, holds
# its outputs 0.2 ns after it.
set user [get_ports {user_* rst_n}]
set_input_delay -clock clk -max 2.0 $user
set_input_delay -clock clk -min 0.2 $user

# READ DATA
# q settles at the access time after a read's rising edge and is taken one
# period later. The macro bench gives 2.02 to 4.59 ns of access time over
# the corners, so the window is bounded at 1.0 and 6.0 ns.
set_input_delay -clock clk -max 6.0 [get_ports q*]
set_input_delay -clock clk -min 1.0 [get_ports q*]

# CORE PORT
# The core needs 1.0 ns of setup and 0.2 ns of hold at its pins.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min -0.2 [all_outputs]
