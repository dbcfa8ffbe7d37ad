yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/trim_decoder.sv
hierarchy -check -top trim_decoder
synth -flatten -top trim_decoder

# no power-gating or probe cells
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge

# tie cells and buffers, so every port has its own driver
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert -mapped
stat -liberty $liberty
hierarchy -purge_lib

write_json build/logic/trim_decoder.json
write_verilog -noattr build/logic/trim_decoder.v
