Dynamic margins
===============

The precharged cells and the TSPC register store their state on floating nodes, so they work only within a range of clock rates and phase lengths. The bench ``margins`` measures four bounds of that range on the extracted cells at ss_100C_1v60, the hot slow corner at which the specification asks for them, with each DNOR output loaded by an extracted ``sky130_fd_sc_hd__inv_1``. Leakage is higher at a fast hot corner, where the evaluation hold is shorter. Each bound has a locked row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Measured
     - Set by
   * - eval_hold_ns
     - eval_hold, at least 500 ns
     - 29371 ns
     - burail_dnor_1, Y_T and Y_F alike
   * - min_gap_ps
     - pre_dis_gap, at most 250 ps
     - 0 ps, an upper bound
     - the search's shortest gap, which both cells pass
   * - tspc_min_clock_mhz
     - tspc_lowest_clock, at most 0.5 MHz
     - 0.001 MHz, an upper bound
     - the slowest rate of the list, which the register passes
   * - tspc_min_pulse_ps
     - tspc_shortest_pulse, at most 400 ps
     - 372.5 ps
     - the high CLK pulse (the low pulse needs 177.5 ps)

The figures come from ``taskset -c 5 signoff sim signoff/burail.toml margins --corner ss_100C_1v60 -j 1`` after ``make cells extract``, and ``taskset -c 5 signoff run signoff/burail.toml --only spec -j 1`` gave the same four figures and passed the four rows. The bench took 161 s of one core in that run.

Choosing a clock
----------------

``burail_phasegen_1`` makes each phase one CLK period long, and the datapath cycle is four CLK periods. The figures bound CLK as follows.

- Evaluation lasts one CLK period, and the DNOR nodes float for all of it. At ss_100C_1v60, with an inv_1 on each DNOR output, the CLK period must stay below 29.4 us, so CLK must run at 34 kHz or faster and the datapath at 8.5 kHz or faster. A lighter load holds the node for less, because Y shares its charge with the node between M2 and M3 when PRE rises, and so does a fast hot corner, where leakage is higher. The bench measures neither.
- The gap between DIS falling and PRE falling is one CLK period less the skew between the PRE and DIS trees. With the 60 ps edges of the bench every gap from 0 ps up passes, so the gap only sets a bound once the skew approaches a whole CLK period.
- The registers take DIS as their clock, which is high for one CLK period and low for three. Every rate down to 1 kHz passes with a 50% duty, which covers phases up to 500 us, so the register does not limit the slow end before the DNOR does.
- DIS must stay high for at least 372.5 ps, so CLK must run at 2.68 GHz or slower. The timing bounds of the routed block limit the fast end long before this.

The slowest usable datapath clock at ss_100C_1v60, with inv_1 loads, is therefore 8.5 kHz (CLK at 34 kHz), set by the evaluation hold of ``burail_dnor_1``. It is well below the lowest datapath clock of 1 MHz that the budget asks for.

What the bench measures
-----------------------

Every output of the cells under test drives one ``sky130_fd_sc_hd__inv_1``, and every source has straight 60 ps edges. A level is held while it stays within 10% of VDD of its rail.

The evaluation hold is taken from one 1 ms transient of ``burail_dnor_1`` and of ``burail_nsddl_mux2_1`` with S = 1 and with S = 0. Each cell starts in discharge with its data rails high, as RZL inputs leave them, then the data rails fall, PRE is low from 2 ns to 4.5 ns, and evaluation lasts to the end of the run with every data rail low. The hold of an output is the time from PRE rising through 50% of VDD to the output leaving its band, that is, a DNOR output falling below 90% of VDD or a mux output rising above 10% of VDD. The figure is the least over the six outputs. An output that stays in its band to the end reads the run's length and is reported as a lower bound. The transient uses abstol = 1e-15 A and chgtol = 1e-18 C, because the node carries about 4 fC and leaks about 7 pA, near the defaults of 10 fC and 1 pA. In trial runs of the same circuit to 1 ms, the figure moved by 3% with the maximum time step under the defaults, and by less than 0.05% over maximum steps of 50 ns, 200 ns and 1 us under these settings.

The gap search runs both cells, each on its own supply, from discharge into precharge. DIS falls at 2 ns, PRE falls the gap later and stays low for 2.5 ns, and the data rails fall with PRE. A gap passes when every output is within its band at PRE rising (the DNOR outputs high, the mux outputs low) and each cell's supply charge, integrated from 0.5 ns before DIS falls to 0.5 ns after PRE rises, is no more than 5% above its value at a 1 ns gap. The search first runs the 1 ns reference and the gap of 0 ps, then bisects between 0 ps and 1000 ps in 8 steps and reports the shortest gap that passed. A gap of 0 ps passes, with 2.4% more charge in the DNOR and 4.5% more in the mux than at 1 ns, so the figure is the end of the range and an upper bound. Negative gaps, where PRE falls while DIS is still high, are the illegal state and are not searched.

The clock-rate walk runs ``burail_drtspc_dff_1`` at 100, 50, 20, 10, 5, 2, 1, 0.5, 0.2, 0.1, 0.05, 0.02, 0.01, 0.005, 0.002 and 0.001 MHz in turn, with a 50% duty. D_T starts at 1 and flips a quarter period after every CLK rise, and D_F is its complement, so the four rises capture 1, 0, 1 and 0 on Q_T and the other levels on Q_F, and D opposes the stored level for most of each cycle. A rate passes when, after every rise, Q_T holds the level that D_T had at the rise and Q_F its complement, from 1.5 ns after the rise to the next rise. The figure is the last rate that passes before the first that fails, and the last rate of the list if none fails.

The pulse search runs two copies of the register, one with short high CLK pulses and one with short low CLK pulses before each rise. Widths are taken at 50% of VDD. The first rise is wide and sets the state, and the rises at 12, 22 and 32 ns capture 0, 1 and 0 through the pulse under test, with D flipping 5 ns after every rise. The capture is judged as in the clock-rate walk. Each kind is bisected between 80 ps and 2000 ps in 8 steps while the other copy runs at 2000 ps, and the figure is the greater of the two shortest widths. A width of 80 ps that passes would be reported as an upper bound, and a width of 2000 ps that fails as a lower bound.

The hand calculation
--------------------

The bench also prints eval_hold_hand_ns, the evaluation hold of ``burail_dnor_1`` from the node capacitance times the allowed droop over the net leakage. The capacitance is the wiring on Y_T in the extracted netlist (0.308 fF) plus the A pin of ``sky130_fd_sc_hd__inv_1`` in the kit's Liberty at ss_100C_1v60 (2.240 fF). The leakage, 7.215 pA, is the current of a source that holds Y_T at VDD at an operating point with PRE high and DIS and A low. The estimate is 2.548 fF times 0.16 V over 7.215 pA, or 56.5 us, against 29.4 us measured, a ratio of 0.52. It misses the agreement within a factor of 1.5 that tests/margins.test asks for.

The estimate leaves out charge sharing. The series node between M2 and M3 is at ground when evaluation starts, because DIS discharged it through M2 while PRE was high, and it takes its charge from Y when PRE rises. In the bench's hold run Y_T is 1.521 V 100 ns after PRE rises and 1.506 V after 1 us, so the sharing and the slow tail of M2 in subthreshold use 94 mV of the 160 mV budget in the first microsecond. From then on Y_T falls at 2.5 mV/us, which matches 7.2 pA into 2.9 fF and so agrees with the estimate's capacitance and leakage within 15%. The sharing happens in every cycle whatever the data, so it belongs in the figure.

Running the bench
-----------------

After ``make cells extract``, run::

    signoff sim signoff/burail.toml margins --corner ss_100C_1v60

The bench is a command, ``tclsh benches/margins.tcl``, that writes its own decks around the header and netlists that signoff hands it, and runs ngspice once for each step of each search with one thread. Every deck, its log and its waveforms are in a folder of their own under spec/margins/ss_100C_1v60 in signoff's output folder, named after the run (hold, leakage, gap_1000p0, rate_0.5, pulse_370p703125_2000p0 and so on). The bench's log lists every output's hold, every gap, rate and pulse that it tried, with the reason each one failed, and prints a note for every figure that is the end of its range. It exits with a non-zero status when ngspice fails or times out after 600 s, when a waveform file is missing, empty or garbled, when a cell does not precharge, when the 1 ns reference gap fails, or when the fastest rate already fails.

Checks of the measurement
-------------------------

The tests in tests/margins.test run the judging procedures on synthetic waveforms.

- A DNOR output dipping 10.1% of VDD leaves its band at the interpolated edge, and one dipping 9.9% stays in it and reads the run's length as a bound. A mux output rising 10.1% and 9.9% of VDD above ground does the same.
- A supply charge 5.1% above the reference fails and one 4.9% above passes. An output 10.1% of VDD from its level at the end of precharge fails and one 9.9% from it passes.
- A Q that sags by 10.1% of VDD late in a phase fails and one that sags by 9.9% passes, and a Q that has not settled 1.5 ns after the rise or misses a capture fails.
- The least hold and the greatest pulse are found with unequal values in both orders.
- The walk stops before the first failure, the bisection closes on a known threshold, and each search reports the end of its range as a bound.
- A missing, empty or garbled waveform file, a row with a field missing, a missing column, a time that runs backwards, a garbled leakage file and a netlist capacitor with no value in farads each fail.
- The hand calculation is compared with the measured hold on the extracted ``burail_dnor_1`` within a factor of 1.5. This test fails at a ratio of 0.52, for the reason given above.

Limits of the bench
-------------------

Only ss_100C_1v60 is run. The edges are 60 ps, sharper than the ends of a clock tree, so the gap figure holds for well-buffered PRE and DIS trees only. The DNOR output held low in the gap also floats, and the bench does not measure how long it holds. The clock-rate walk reaches the end of its list, so the bench shows only that the register holds through phases of 500 us.
