* Register bench: energy per clock of burail_drtspc_dff_1 beside two sky130_fd_sc_hd__dfxtp_1

* Supplies: one for each side, whose energy is measured, and one for the loads
vdff vdd_dff 0 {vdd}
vkit vdd_kit 0 {vdd}
vload vdd_load 0 {vdd}

* Clock as DIS in a block: high 2.5 ns of every 10 ns with 60 ps edges, one source for each side
vclk_dff clk_dff 0 pulse(0 {vdd} 1n 60p 60p 2.44n 10n 16)
vclk_kit clk_kit 0 pulse(0 {vdd} 1n 60p 60p 2.44n 10n 16)

* Data: D_T toggles at every clock for 8 cycles, 5 ns after the rise, then holds; D_F is its complement
vd_t d_t 0 pwl(0 0 6n 0 6.06n {vdd} 16n {vdd} 16.06n 0 26n 0 26.06n {vdd} 36n {vdd} 36.06n 0
+ 46n 0 46.06n {vdd} 56n {vdd} 56.06n 0 66n 0 66.06n {vdd} 76n {vdd} 76.06n 0)
vd_f d_f 0 pwl(0 {vdd} 6n {vdd} 6.06n 0 16n 0 16.06n {vdd} 26n {vdd} 26.06n 0 36n 0 36.06n {vdd}
+ 46n {vdd} 46.06n 0 56n 0 56.06n {vdd} 66n {vdd} 66.06n 0 76n 0 76.06n {vdd})

* Cells
xdff d_t d_f clk_dff 0 0 vdd_dff vdd_dff q_t q_f burail_drtspc_dff_1
xkit_t clk_kit d_t 0 0 vdd_kit vdd_kit kq_t sky130_fd_sc_hd__dfxtp_1
xkit_f clk_kit d_f 0 0 vdd_kit vdd_kit kq_f sky130_fd_sc_hd__dfxtp_1

* Loads: every output drives one inverter
xload_t q_t 0 0 vdd_load vdd_load load_t sky130_fd_sc_hd__inv_1
xload_f q_f 0 0 vdd_load vdd_load load_f sky130_fd_sc_hd__inv_1
xkload_t kq_t 0 0 vdd_load vdd_load kload_t sky130_fd_sc_hd__inv_1
xkload_f kq_f 0 0 vdd_load vdd_load kload_f sky130_fd_sc_hd__inv_1

.control
tran 10p 260n

* Energy per clock: cycles 1 to 7 with D toggling, cycles 9 to 15 with D steady
meas tran supply find v(vdd_dff) at=1n
meas tran q_dff_toggle integ i(vdff) from=10n to=80n
meas tran q_kit_toggle integ i(vkit) from=10n to=80n
meas tran q_dff_steady integ i(vdff) from=90n to=160n
meas tran q_kit_steady integ i(vkit) from=90n to=160n
let dff_toggle_fj = -supply * q_dff_toggle / 7 * 1e15
let kit_toggle_fj = -supply * q_kit_toggle / 7 * 1e15
let dff_steady_fj = -supply * q_dff_steady / 7 * 1e15
let kit_steady_fj = -supply * q_kit_steady / 7 * 1e15
print dff_toggle_fj kit_toggle_fj dff_steady_fj kit_steady_fj

* Charge into each clock pin at one rise, which a clock driver draws from its supply
meas tran q_dff_clock integ i(vclk_dff) from=11n to=12n
meas tran q_kit_clock integ i(vclk_kit) from=11n to=12n
let dff_clock_fj = -supply * q_dff_clock * 1e15
let kit_clock_fj = -supply * q_kit_clock * 1e15
print dff_clock_fj kit_clock_fj
quit
.endc

.end
