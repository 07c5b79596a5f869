The phase generator bench
=========================

``burail_phasegen_1`` makes PRE and DIS for the NSDDL cells from CLK. It is a two-bit Johnson counter of static master-slave flip-flops with an active-low RESET_B, so each of its four states lasts one CLK period and the sequence repeats every four periods.

.. list-table::
   :header-rows: 1

   * - State (Q1 Q0)
     - Phase
     - PRE
     - DIS
     - Moved by the CLK rise that enters it
     - Held through it
   * - 00
     - precharge
     - 0
     - 0
     - PRE
     - DIS, at 0
   * - 01
     - evaluation
     - 1
     - 0
     - PRE
     - DIS, at 0
   * - 11
     - discharge
     - 1
     - 1
     - DIS
     - PRE, at VDD
   * - 10
     - gap
     - 1
     - 0
     - DIS
     - PRE, at VDD

At each CLK rise exactly one output moves, and the other must stay at its rail. A flip-flop whose held output pulses on a clock edge would pulse DIS or PRE, which clears DNOR nodes in evaluation or lets the registers capture a discharged pair (finding B1 of the design review). The bench measures that disturbance, and the locked row phasegen_glitch holds it to at most 10% of VDD at both corners.

The bench
---------

The bench is benches/phasegen_glitch.sp, the ``[[bench]]`` named phasegen in signoff/burail.toml. It runs ``burail_phasegen_1`` beside the kit counter that it replaced in the routed block: two ``sky130_fd_sc_hd__dfrtp_1`` (D of bit 0 from a ``sky130_fd_sc_hd__inv_1`` on Q1, D of bit 1 from Q0), with PRE from ``sky130_fd_sc_hd__or2_1`` and DIS from ``sky130_fd_sc_hd__and2_1``. Each counter has its own supply. Both share the CLK and RESET_B sources, and each PRE and DIS drives the input of one ``sky130_fd_sc_hd__clkbuf_4`` on a third supply.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Value
   * - CLK
     - 400 MHz, 50% duty, straight 60 ps edges from 0 to 100%, rising from 1 ns
   * - RESET_B
     - low through the first two CLK pulses, rising at 5.2 ns with a 60 ps edge, 0.8 ns before a CLK rise
   * - Run
     - 37 ns with a maximum time step of 5 ps. The CLK rises at 6 ns to 36 ns close 12 states, three whole counter cycles.

The deck writes CLK, RESET_B, both counters' PRE and DIS, VDD and each counter's supply current to waveforms.txt in its run folder. The analysis, benches/phasegen.tcl, runs as the bench's post script and reads that file.

The criterion
-------------

The analysis finds the release as the last rise of RESET_B through 50% of VDD, and the states as the intervals between CLK rises through 50% of VDD after it. Each state runs from the CLK rise that enters it to the next CLK rise, so the CLK fall inside it is included. The state before the first of these rises is the reset state.

First the sequence is checked. At the end of the reset state and of every later state, each output of each counter must be within 10% of VDD of the rail that its state gives it. An output outside that band stops the analysis with the file, the line, the state and the level, because a counter that does not count has no glitch to measure. The run must also hold at least 8 states after reset, two whole cycles.

Then, for every state entered by a CLK rise, the analysis takes the output that the table gives as held and finds its largest distance from its rail, in either direction, over the samples of the state and its two ends. glitch_pct is the largest of these over all states, in percent of VDD. A bump on the output that moves in that state is not counted.

The analysis prints these figures for ``burail_phasegen_1`` and, with the prefix ``kit_``, for the kit counter.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - glitch_pct
     - largest excursion of the held output from its rail, in percent of VDD, which the row phasegen_glitch bounds at 10
   * - delay_clk_pre_rise_ps, delay_clk_pre_fall_ps, delay_clk_dis_rise_ps, delay_clk_dis_fall_ps
     - time from the CLK rise at 50% of VDD to the moving output at 50% of VDD, in ps, the mean over every state in which that edge occurs
   * - energy_per_clk_fj
     - the counter's supply energy over the whole counter cycles after reset, from the first CLK rise after it, divided by the number of CLK periods, in fJ

The supply energy includes the counter's charge into the inputs of its load buffers, and leaves out the charge that CLK draws from its own source, which both counters share. No row bounds the delays, the energies or kit_glitch_pct.

Running the bench
-----------------

After ``make cells extract``, run the bench on the extracted cells::

    signoff sim signoff/burail.toml phasegen

Add ``--schematic`` to run it on the schematic instead. Both corners run, and each corner's deck, log, waveforms.txt and post.log are in build/signoff/burail.sim.phasegen/spec/phasegen/CORNER. post.log lists every state with its held output, its excursion and the time of its peak, for both counters. To analyse a waveform file directly, use ``tclsh benches/phasegen.tcl FILE``.

The analysis exits with a non-zero status and a message naming the file when the file is missing, empty or garbled, when a column is missing, when RESET_B is never released, when fewer than 8 states follow the release, and when either counter's sequence is wrong.

Beside the kit counter
----------------------

The table sets ``burail_phasegen_1`` beside the kit counter that it replaced in the routed block. Delays, energy and excursion come from ``signoff sim signoff/burail.toml phasegen`` on the extracted cells of the commit that put ``burail_phasegen_1`` in the block, with each output driving one ``sky130_fd_sc_hd__clkbuf_4``. Areas come from each cell's LEF, and the CLK pin capacitance from the Liberty of each corner (burail's from ``make lib``, the kit's from its own), two ``sky130_fd_sc_hd__dfrtp_1`` CLK pins for the kit counter.

.. list-table::
   :header-rows: 1

   * - Figure
     - burail_phasegen_1, tt_025C_1v80
     - Kit counter, tt_025C_1v80
     - burail_phasegen_1, ss_100C_1v60
     - Kit counter, ss_100C_1v60
   * - Area
     - 52.55 um2 (21 sites)
     - 66.31 um2
     - 52.55 um2
     - 66.31 um2
   * - CLK to PRE, rising
     - 524 ps
     - 453 ps
     - 908 ps
     - 759 ps
   * - CLK to PRE, falling
     - 438 ps
     - 609 ps
     - 781 ps
     - 1046 ps
   * - CLK to DIS, rising
     - 567 ps
     - 473 ps
     - 989 ps
     - 803 ps
   * - CLK to DIS, falling
     - 483 ps
     - 525 ps
     - 855 ps
     - 889 ps
   * - Supply energy per CLK period
     - 101.6 fJ
     - 150.4 fJ
     - 79.9 fJ
     - 118.8 fJ
   * - CLK pin capacitance
     - 1.64 fF
     - 3.58 fF
     - 1.60 fF
     - 3.39 fF
   * - Largest excursion of the held output
     - 1.26% of VDD
     - 0.12% of VDD
     - 1.10% of VDD
     - 0.12% of VDD

The phase generator takes a fifth less area and a third less supply energy per period, and loads CLK with half the capacitance. Its outputs rise some 20% later than the kit counter's and fall some 10% to 30% sooner, so the skew between the PRE and DIS edges is smaller. Its rising outputs are slow because the extracted layout carries long clock and slave wiring between the rows (finding C27 of the design review). Both counters hold their outputs within 2% of VDD at every step.

Checks of the measurement
-------------------------

The unit tests in tests/phasegen.test run the analysis on synthetic waveforms with known edges and bumps, and on one small ngspice deck.

- A bump of 10.1% of VDD on the held DIS reads 10.100, over the row's limit, and one of 9.9% reads 9.900.
- Two unequal bumps, on PRE in one state and on DIS in another, give the larger in both orders.
- A bump just before the next CLK rise counts in its state, and a bump of 30% on the output that moves does not count.
- An output 11% of VDD from its rail at the end of a state fails, and one 9% from it passes and reads as an excursion of 9%.
- A DIS that never rises, a kit counter that holds both outputs low, a reset state that is not 00, too few states, a RESET_B that never rises, and a missing, empty, garbled or short file each fail.
- tests/cases/phasegen_known.sp drives both pairs of outputs from ideal sources through 10 kohm into 10 fF, couples a 10 ps aggressor step onto a held output of each side through 2 fF and 1 fF, and charges a capacitor from each supply a known number of times. The analysis must read the excursions, the delays and the energies that the circuit gives by construction, within 2%.

The maximum time step of 5 ps was chosen on the schematic and checked with four ngspice runs of the deck that ``signoff sim signoff/burail.toml phasegen`` wrote at tt_025C_1v80 on the extracted cells of the layout's first commit. glitch_pct read 1.2651, 1.2649, 1.2644 and 1.2639 at 1, 2, 5 and 10 ps, every delay stayed within 0.1 ps of the 1 ps run up to 5 ps, and the energies within 0.02%. One run took 52 s at 1 ps and 13 s at 5 ps.

The figure hardly depends on the CLK edge. In the same decks with only the CLK source changed to 200 ps and 400 ps edges, glitch_pct read 1.266 and 1.272 against 1.264 at tt_025C_1v80, and 1.097 and 1.100 against 1.097 at ss_100C_1v60.

Limits of the bench
-------------------

The ff_n40C_1v95 corner is not run, because it is not one of the CI corners. The excursion is taken at the cell's output pins, not at the far ends of the PRE and DIS clock trees of a block. The reset state is not judged for excursions, because no CLK rise enters it, and RESET_B is released only while CLK is low.
