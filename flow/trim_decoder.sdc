current_design trim_decoder

# the trim code comes from a register on the chip's 50 MHz control clock and
# must reach the DAC within one of its cycles
set period 20.0
create_clock -name control_clock -period $period

# 6 ns for that register and its route to the pins, 4 ns for the DAC's
# steering inverters after them, 10 ns left to the decoder
set inputs [get_ports trim*]
set outputs [get_ports {en_p* en_n*}]
set_input_delay -clock control_clock -max 6.0 $inputs
set_input_delay -clock control_clock -min 0.0 $inputs
set_output_delay -clock control_clock -max 4.0 $outputs
set_output_delay -clock control_clock -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
# steering inverters and switch gates of one segment, with route
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
