* NSD bench: burail_nsddl_mux2_1 beside sky130_fd_sc_hd__mux2i_1 through all 64 input transitions

* Supplies: one for each cell, whose energy is measured, and one for the loads
vnsddl vdd_nsddl 0 {vdd}
vmux2i vdd_mux2i 0 {vdd}
vload vdd_load 0 {vdd}

* Phases of the 10 ns cycle: precharge, evaluation, discharge and gap, 2.5 ns each, with 60 ps edges
vpre pre 0 pulse(0 {vdd} 2.5n 60p 60p 7.44n 10n)
vdis dis 0 pulse(0 {vdd} 5n 60p 60p 2.44n 10n)

* Cells under test; mux2i_1 takes A0 = A, A1 = B and S on the true rails
xnsddl a_t a_f b_t b_f s_t s_f pre dis 0 0 vdd_nsddl vdd_nsddl y_t y_f burail_nsddl_mux2_1
xmux2i a_t b_t s_t 0 0 vdd_mux2i vdd_mux2i y sky130_fd_sc_hd__mux2i_1

* Loads: every output rail drives one inverter
xload_t y_t 0 0 vdd_load vdd_load load_t sky130_fd_sc_hd__inv_1
xload_f y_f 0 0 vdd_load vdd_load load_f sky130_fd_sc_hd__inv_1
xload y 0 0 vdd_load vdd_load load sky130_fd_sc_hd__inv_1

* Inputs move through the 64 ordered pairs of (A, B, S) states in a de Bruijn order, one
* change in each cycle, 0.3 ns after DIS rises with 60 ps edges. The delay is the CLK-to-Q of
* sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 into about 3 fF, from the kit's Liberty, and is
* kept at both corners, because the mux2i_1 energy moves with the time of its input edges.
* stimulus, written by benches/nsd.tcl stimulus
va_t a_t 0 pwl(0 0 75.30n 0 75.36n {vdd} 85.30n {vdd} 85.36n 0 95.30n 0 95.36n {vdd}
+ 105.30n {vdd} 105.36n 0 115.30n 0 115.36n {vdd} 125.30n {vdd} 125.36n 0 135.30n 0
+ 135.36n {vdd} 145.30n {vdd} 145.36n 0 205.30n 0 205.36n {vdd} 215.30n {vdd} 215.36n 0
+ 225.30n 0 225.36n {vdd} 235.30n {vdd} 235.36n 0 245.30n 0 245.36n {vdd} 255.30n {vdd}
+ 255.36n 0 265.30n 0 265.36n {vdd} 275.30n {vdd} 275.36n 0 315.30n 0 315.36n {vdd}
+ 325.30n {vdd} 325.36n 0 335.30n 0 335.36n {vdd} 345.30n {vdd} 345.36n 0 355.30n 0
+ 355.36n {vdd} 365.30n {vdd} 365.36n 0 375.30n 0 375.36n {vdd} 385.30n {vdd} 385.36n 0
+ 405.30n 0 405.36n {vdd} 415.30n {vdd} 415.36n 0 425.30n 0 425.36n {vdd} 435.30n {vdd}
+ 435.36n 0 445.30n 0 445.36n {vdd} 455.30n {vdd} 455.36n 0 465.30n 0 465.36n {vdd}
+ 635.30n {vdd} 635.36n 0)
va_f a_f 0 pwl(0 {vdd} 75.30n {vdd} 75.36n 0 85.30n 0 85.36n {vdd} 95.30n {vdd} 95.36n 0
+ 105.30n 0 105.36n {vdd} 115.30n {vdd} 115.36n 0 125.30n 0 125.36n {vdd} 135.30n {vdd}
+ 135.36n 0 145.30n 0 145.36n {vdd} 205.30n {vdd} 205.36n 0 215.30n 0 215.36n {vdd}
+ 225.30n {vdd} 225.36n 0 235.30n 0 235.36n {vdd} 245.30n {vdd} 245.36n 0 255.30n 0
+ 255.36n {vdd} 265.30n {vdd} 265.36n 0 275.30n 0 275.36n {vdd} 315.30n {vdd} 315.36n 0
+ 325.30n 0 325.36n {vdd} 335.30n {vdd} 335.36n 0 345.30n 0 345.36n {vdd} 355.30n {vdd}
+ 355.36n 0 365.30n 0 365.36n {vdd} 375.30n {vdd} 375.36n 0 385.30n 0 385.36n {vdd}
+ 405.30n {vdd} 405.36n 0 415.30n 0 415.36n {vdd} 425.30n {vdd} 425.36n 0 435.30n 0
+ 435.36n {vdd} 445.30n {vdd} 445.36n 0 455.30n 0 455.36n {vdd} 465.30n {vdd} 465.36n 0
+ 635.30n 0 635.36n {vdd})
vb_t b_t 0 pwl(0 0 35.30n 0 35.36n {vdd} 45.30n {vdd} 45.36n 0 55.30n 0 55.36n {vdd}
+ 65.30n {vdd} 65.36n 0 115.30n 0 115.36n {vdd} 125.30n {vdd} 125.36n 0 135.30n 0
+ 135.36n {vdd} 145.30n {vdd} 145.36n 0 165.30n 0 165.36n {vdd} 175.30n {vdd} 175.36n 0
+ 185.30n 0 185.36n {vdd} 195.30n {vdd} 195.36n 0 245.30n 0 245.36n {vdd} 255.30n {vdd}
+ 255.36n 0 265.30n 0 265.36n {vdd} 315.30n {vdd} 315.36n 0 325.30n 0 325.36n {vdd}
+ 335.30n {vdd} 335.36n 0 345.30n 0 345.36n {vdd} 405.30n {vdd} 405.36n 0 415.30n 0
+ 415.36n {vdd} 425.30n {vdd} 425.36n 0 435.30n 0 435.36n {vdd} 475.30n {vdd} 475.36n 0
+ 515.30n 0 515.36n {vdd} 525.30n {vdd} 525.36n 0 535.30n 0 535.36n {vdd} 545.30n {vdd}
+ 545.36n 0 565.30n 0 565.36n {vdd} 575.30n {vdd} 575.36n 0 585.30n 0 585.36n {vdd}
+ 635.30n {vdd} 635.36n 0)
vb_f b_f 0 pwl(0 {vdd} 35.30n {vdd} 35.36n 0 45.30n 0 45.36n {vdd} 55.30n {vdd} 55.36n 0
+ 65.30n 0 65.36n {vdd} 115.30n {vdd} 115.36n 0 125.30n 0 125.36n {vdd} 135.30n {vdd}
+ 135.36n 0 145.30n 0 145.36n {vdd} 165.30n {vdd} 165.36n 0 175.30n 0 175.36n {vdd}
+ 185.30n {vdd} 185.36n 0 195.30n 0 195.36n {vdd} 245.30n {vdd} 245.36n 0 255.30n 0
+ 255.36n {vdd} 265.30n {vdd} 265.36n 0 315.30n 0 315.36n {vdd} 325.30n {vdd} 325.36n 0
+ 335.30n 0 335.36n {vdd} 345.30n {vdd} 345.36n 0 405.30n 0 405.36n {vdd} 415.30n {vdd}
+ 415.36n 0 425.30n 0 425.36n {vdd} 435.30n {vdd} 435.36n 0 475.30n 0 475.36n {vdd}
+ 515.30n {vdd} 515.36n 0 525.30n 0 525.36n {vdd} 535.30n {vdd} 535.36n 0 545.30n 0
+ 545.36n {vdd} 565.30n {vdd} 565.36n 0 575.30n 0 575.36n {vdd} 585.30n {vdd} 585.36n 0
+ 635.30n 0 635.36n {vdd})
vs_t s_t 0 pwl(0 0 15.30n 0 15.36n {vdd} 25.30n {vdd} 25.36n 0 55.30n 0 55.36n {vdd}
+ 65.30n {vdd} 65.36n 0 95.30n 0 95.36n {vdd} 105.30n {vdd} 105.36n 0 135.30n 0
+ 135.36n {vdd} 165.30n {vdd} 165.36n 0 175.30n 0 175.36n {vdd} 205.30n {vdd} 205.36n 0
+ 215.30n 0 215.36n {vdd} 245.30n {vdd} 245.36n 0 255.30n 0 255.36n {vdd} 275.30n {vdd}
+ 275.36n 0 295.30n 0 295.36n {vdd} 305.30n {vdd} 305.36n 0 335.30n 0 335.36n {vdd}
+ 345.30n {vdd} 345.36n 0 375.30n 0 375.36n {vdd} 405.30n {vdd} 405.36n 0 415.30n 0
+ 415.36n {vdd} 445.30n {vdd} 445.36n 0 455.30n 0 455.36n {vdd} 475.30n {vdd} 475.36n 0
+ 495.30n 0 495.36n {vdd} 505.30n {vdd} 505.36n 0 535.30n 0 535.36n {vdd} 565.30n {vdd}
+ 565.36n 0 575.30n 0 575.36n {vdd} 595.30n {vdd} 595.36n 0 615.30n 0 615.36n {vdd}
+ 635.30n {vdd} 635.36n 0)
vs_f s_f 0 pwl(0 {vdd} 15.30n {vdd} 15.36n 0 25.30n 0 25.36n {vdd} 55.30n {vdd} 55.36n 0
+ 65.30n 0 65.36n {vdd} 95.30n {vdd} 95.36n 0 105.30n 0 105.36n {vdd} 135.30n {vdd}
+ 135.36n 0 165.30n 0 165.36n {vdd} 175.30n {vdd} 175.36n 0 205.30n 0 205.36n {vdd}
+ 215.30n {vdd} 215.36n 0 245.30n 0 245.36n {vdd} 255.30n {vdd} 255.36n 0 275.30n 0
+ 275.36n {vdd} 295.30n {vdd} 295.36n 0 305.30n 0 305.36n {vdd} 335.30n {vdd} 335.36n 0
+ 345.30n 0 345.36n {vdd} 375.30n {vdd} 375.36n 0 405.30n 0 405.36n {vdd} 415.30n {vdd}
+ 415.36n 0 445.30n 0 445.36n {vdd} 455.30n {vdd} 455.36n 0 475.30n 0 475.36n {vdd}
+ 495.30n {vdd} 495.36n 0 505.30n 0 505.36n {vdd} 535.30n {vdd} 535.36n 0 565.30n 0
+ 565.36n {vdd} 575.30n {vdd} 575.36n 0 595.30n 0 595.36n {vdd} 615.30n {vdd} 615.36n 0
+ 635.30n 0 635.36n {vdd})
* end of stimulus

.control
tran 20p 650n

* Energy drawn from each cell's supply in each phase of cycles 0 to 64
meas tran supply find v(vdd_nsddl) at=1n
echo "vdd $&supply" > energies.txt
foreach cell nsddl mux2i
  let cycle = 0
  while cycle < 65
    let start = cycle * 10n
    foreach phase precharge evaluation discharge gap
      let stop = start + 2.5n
      meas tran charge integ i(v$cell) from=$&start to=$&stop
      let energy = -supply * charge
      echo "energy $cell $&cycle $phase $&energy" >> energies.txt
      let start = stop
    end
    let cycle = cycle + 1
  end
end

* Output levels at the end of each evaluation
let cycle = 0
while cycle < 65
  let moment = cycle * 10n + 4.9n
  meas tran level_t find v(y_t) at=$&moment
  meas tran level_f find v(y_f) at=$&moment
  meas tran level find v(y) at=$&moment
  echo "level nsddl $&cycle y_t $&level_t" >> energies.txt
  echo "level nsddl $&cycle y_f $&level_f" >> energies.txt
  echo "level mux2i $&cycle y $&level" >> energies.txt
  let cycle = cycle + 1
end
quit
.endc

.end
