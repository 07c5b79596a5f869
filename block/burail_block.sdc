# burail_block constraints

# CLK at four times the datapath rate
create_clock -name clk -period 2.5 [get_ports CLK]

# PRE and DIS from the phase generator: with the count at 00 after reset, PRE rises at the
# first CLK rise and falls at the fourth, and DIS is high from the second to the third
create_generated_clock -name pre -source [get_ports CLK] -edges {1 7 9} [get_pins u_phase/PRE]
create_generated_clock -name dis -source [get_ports CLK] -edges {3 5 11} [get_pins u_phase/DIS]

# Ports, against CLK
set_input_delay 0.5 -clock clk [get_ports {D[*] S[*] RESET_B}]
set_output_delay 0.5 -clock clk [get_ports {Q_T Q_F}]
set_load 0.005 [get_ports {Q_T Q_F}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {D[*] S[*] RESET_B}]
