* Phase generator bench: burail_phasegen_1 beside the kit counter that it replaces

* Supplies: one for each counter, whose energy is measured, and one for the loads
vpg vdd_pg 0 {vdd}
vkit vdd_kit 0 {vdd}
vload vdd_load 0 {vdd}

* CLK at 400 MHz, 50% duty, with straight 60 ps edges (0 to 100%); the rises start at 1 ns
* plus a whole number of 2.5 ns periods
vclk clk 0 pulse(0 {vdd} 1n 60p 60p 1.19n 2.5n)

* Reset through the first two CLK pulses, released with a 60 ps edge in the CLK low phase,
* 0.8 ns before the rise at 6 ns
vreset reset_b 0 pwl(0 0 5.2n 0 5.26n {vdd})

* Cell under test
xpg clk reset_b 0 0 vdd_pg vdd_pg pre dis burail_phasegen_1

* Kit counter of the routed block: D of bit 0 is Q1 inverted, D of bit 1 is Q0
xkit_count0 clk kit_q1_n reset_b 0 0 vdd_kit vdd_kit kit_q0 sky130_fd_sc_hd__dfrtp_1
xkit_count1 clk kit_q0 reset_b 0 0 vdd_kit vdd_kit kit_q1 sky130_fd_sc_hd__dfrtp_1
xkit_count1_n kit_q1 0 0 vdd_kit vdd_kit kit_q1_n sky130_fd_sc_hd__inv_1
xkit_pre kit_q0 kit_q1 0 0 vdd_kit vdd_kit kit_pre sky130_fd_sc_hd__or2_1
xkit_dis kit_q0 kit_q1 0 0 vdd_kit vdd_kit kit_dis sky130_fd_sc_hd__and2_1

* Loads: each PRE and DIS drives the input of one clock buffer
xload_pre pre 0 0 vdd_load vdd_load load_pre sky130_fd_sc_hd__clkbuf_4
xload_dis dis 0 0 vdd_load vdd_load load_dis sky130_fd_sc_hd__clkbuf_4
xload_kit_pre kit_pre 0 0 vdd_load vdd_load load_kit_pre sky130_fd_sc_hd__clkbuf_4
xload_kit_dis kit_dis 0 0 vdd_load vdd_load load_kit_dis sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1

* Three counter cycles after reset: the rises at 6 ns to 36 ns close twelve states
tran 1p 37n 0 5p

* Waveforms for benches/phasegen.tcl, with each supply's current as drawn
let vdd = v(vdd_pg)
let supply_current = -i(vpg)
let kit_supply_current = -i(vkit)
set wr_vecnames
set wr_singlescale
wrdata waveforms.txt clk reset_b pre dis kit_pre kit_dis vdd supply_current kit_supply_current
quit
.endc

.end
