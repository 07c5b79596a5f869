The side-channel study
======================

The study measures how much the supply energy of ``burail_nsddl_mux2_1`` depends on its data, beside ``sky130_fd_sc_hd__mux2i_1``, the kit's inverting 2:1 multiplexer. Both cells are extracted by ``signoff`` from their layouts and simulated together in one ngspice session for each corner. The figure of merit is the normalised standard deviation (NSD) of the energy of one whole cycle over every input transition, as defined in Section III of "Design and Simulation of Multiplexer Cell Resistant to Side Channel Attacks".

Method
------

The bench is benches/nsd.sp, the ``[[bench]]`` named nsd in signoff/burail.toml. Each cell has a supply source of its own, and each output rail drives the input of one ``sky130_fd_sc_hd__inv_1`` on a third supply, so the loads are real and equal. PRE and DIS are ideal sources with 60 ps edges that repeat a 10 ns cycle of four 2.5 ns phases.

.. list-table::
   :header-rows: 1

   * - Phase
     - Time in the cycle
     - PRE
     - DIS
   * - precharge
     - 0 to 2.5 ns
     - 0
     - 0
   * - evaluation
     - 2.5 to 5 ns
     - 1
     - 0
   * - discharge
     - 5 to 7.5 ns
     - 1
     - 1
   * - gap
     - 7.5 to 10 ns
     - 1
     - 0

The inputs (A, B, S) step through the eight states in a de Bruijn order, so the 64 cycles after the first hold every ordered pair of states exactly once. The inputs change 0.3 ns after DIS rises, with 60 ps edges, as the block's registers change them. The 0.3 ns is the CLK-to-Q of ``sky130_fd_sc_hd__dfxtp_1`` at tt_025C_1v80 into about 3 fF, taken from the kit's Liberty, and it is kept at both corners because the energy of the mux2i_1 moves with the time of its input edges. The mux2i_1 takes A0 = A, A1 = B and S on the same edges as the true rails of the NSDDL mux. The stimulus in the deck is written by ``tclsh benches/nsd.tcl stimulus``, and a unit test holds the committed deck to it.

The deck integrates each cell's supply current over each phase of each cycle and writes the energy E = VDD times that charge to energies.txt in its run folder, with the output levels at the end of each evaluation. The energy is the energy drawn from the supply, so a cycle in which input coupling returns charge to VDD reads negative, and it is kept as measured. The first cycle starts from an operating point and is dropped. The post script, benches/nsd.tcl, checks every output level against the state of its cycle, and then prints the cycle energies and these figures for each cell:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Emax, Emin
     - greatest and least cycle energy
   * - Eav
     - mean cycle energy
   * - delta
     - (Emax - Emin) over the extreme of larger magnitude, in percent
   * - sigma
     - standard deviation of the 64 cycle energies, taken over the whole set
   * - NSD
     - sigma over Eav, in percent, for the whole cycle and for each phase
   * - nsd_ratio
     - NSD of the NSDDL mux over NSD of the mux2i_1, in magnitude
   * - rail_imbalance_ff
     - mean evaluation energy of the NSDDL mux in cycles where Y_F rises, less that where Y_T rises, over VDD squared

The paper's text relates delta to Eav, but the values printed in its Table II for both cells are given only by (Emax - Emin) over the extreme of larger magnitude, and burail uses that form, so its figures can be set beside the paper's. The paper gives energy in the simulator's sign, drawn energy negative, while burail gives drawn energy as positive.

Because every output rail of the NSDDL mux charges once and discharges once in every cycle, the whole-cycle energy does not see a load that differs between Y_T and Y_F. The rail imbalance does: it reads in fF, is close to zero for a mirrored cell, and moves by any capacitance added to one rail.

Running the study
-----------------

``make check`` runs the study inside ``signoff run``. To run it alone on the cells just built, use::

    signoff sim signoff/burail.toml nsd --samples 0
    signoff sim signoff/burail.toml nsd --corner tt_025C_1v80 --samples 30

The first command runs both corners at the nominal point, and the second runs the 30 mismatch samples at the typical corner. Each run's deck, log, energies.txt and post.log are in build/signoff/burail.sim.nsd/spec/nsd. To analyse an energies file directly, use ``tclsh benches/nsd.tcl FILE``.

Results
-------

The figures below come from ``signoff sim signoff/burail.toml nsd --samples 0`` on the cells of the commit that added the study, with the bench's 20 ps maximum time step. Energies are in fJ.

.. list-table::
   :header-rows: 1

   * - Figure
     - NSDDL mux, tt_025C_1v80
     - mux2i_1, tt_025C_1v80
     - NSDDL mux, ss_100C_1v60
     - mux2i_1, ss_100C_1v60
   * - Emax
     - 80.28
     - 35.06
     - 63.78
     - 28.09
   * - Emin
     - 76.48
     - -2.81
     - 60.92
     - -1.94
   * - Eav
     - 78.14
     - 9.22
     - 62.12
     - 7.49
   * - delta
     - 4.74 %
     - 108.0 %
     - 4.48 %
     - 106.9 %
   * - sigma
     - 1.103
     - 10.34
     - 0.811
     - 8.23
   * - NSD
     - 1.41 %
     - 112.1 %
     - 1.31 %
     - 109.9 %
   * - NSD of precharge
     - 0.57 %
     - 101.9 %
     - 0.47 %
     - 98.7 %
   * - NSD of evaluation
     - 5.83 %
     - 97.7 %
     - 4.77 %
     - 94.0 %
   * - NSD of discharge
     - 7.22 %
     - 112.8 %
     - 6.52 %
     - 110.8 %
   * - NSD of gap
     - 1.44 %
     - 107.2 %
     - 1.50 %
     - 105.5 %

The NSD ratio is 0.0126 at tt_025C_1v80 and 0.0119 at ss_100C_1v60, below the limit of 1 and below the paper's 1.19 % over 71 %, 0.0168, which is printed as the stretch row nsd_ratio_paper. The phases of the NSDDL mux each spread more than the whole cycle, because a rail that rises in evaluation is the one that does not rise in discharge.

The resistance costs energy. The NSDDL mux draws 78.1 fJ in a mean cycle at tt_025C_1v80 where the mux2i_1 draws 9.2 fJ, 8.5 times as much, and 62.1 fJ against 7.5 fJ at ss_100C_1v60, 8.3 times.

The rail imbalance is -0.0148 fF at tt_025C_1v80 and -0.0146 fF at ss_100C_1v60, within the bound of 0.15 fF.

Mismatch
--------

The row nsd_mismatch runs the bench at tt_025C_1v80 on 30 samples of the kit's mismatch statistics with ``signoff``'s fixed seeds. In ``signoff sim signoff/burail.toml nsd --corner tt_025C_1v80 --samples 30`` on the same cells, every sample held.

.. list-table::
   :header-rows: 1

   * - Figure over 30 samples
     - Least
     - Median
     - Greatest
   * - nsd_ratio
     - 0.01185 (sample 2)
     - 0.01279
     - 0.01333 (sample 13)
   * - NSD of the NSDDL mux
     - 1.32 %
     -
     - 1.50 %
   * - rail_imbalance_ff, not a row under mismatch
     - -0.110 fF
     -
     - +0.067 fF

No sample reached a ratio of 1, so signoff/pending lists none.

The planted fault
-----------------

The fault false_output_extra_met1 (tests/faults/false_output_extra_met1.patch) joins a met1 line 2.0 um long and 0.17 um wide to Y_F, and to nothing else. Extraction gives Y_F 0.806 fF against 0.438 fF without it. Magic's DRC count and the extracted devices are unchanged. With the fault, ``signoff sim signoff/burail.toml nsd --samples 0`` reads a rail imbalance of +0.344 fF at tt_025C_1v80 and +0.343 fF at ss_100C_1v60, outside the bound of 0.15 fF, while the NSD ratio stays at 0.0125 and 0.0118. ``signoff run`` plants the fault and expects the rail_imbalance row to fail.

Checks of the measurement
-------------------------

The unit tests in tests/nsd.test check the analysis against known answers:

- The six statistics of four energies in tests/cases/nsd_statistics.csv, computed from the definitions with each step written in that file.
- The statistics of the ten 0.35 um energies of the paper's Table II, printed beside the paper's values. They are printed for comparison and are not pass marks. Eav, sigma and NSD agree within about 1 %, for example an NSD of 70.96 % against 71.00 % and 1.202 % against 1.19 %.
- A copy of the bench at tt_025C_1v80 with a 100 fF capacitor charged once in cycle 10 from a supply of its own reads 323.5 fJ in that cycle against C VDD squared of 324.0 fJ. The same copy with 1 fF more on Y_F reads a rail imbalance of +0.991 fF.
- A missing, empty or garbled energies file, a missing cycle or energy line, and an output at the wrong level each fail. Where the fault lies in one cycle, the message names the cell and the cycle.

The maximum time step was chosen from four runs of the bench at tt_025C_1v80 on one core. The NSD ratio was 0.01243, 0.01259, 0.01322 and 0.01468 at 10, 20, 50 and 100 ps, and the rail imbalance -0.013, -0.015, -0.019 and -0.049 fF. One run took 36 s at 10 ps and 20 s at 20 ps, so the bench uses 20 ps, within 1.3 % of the 10 ps ratio.

Limits of the study
-------------------

The ff_n40C_1v95 corner is not run, because it is not one of the CI corners. Mismatch is run at tt_025C_1v80 only, as the row specifies. The inputs are ideal sources with fixed edges, so the energy of the registers that drive a mux in a block is not part of either cell's figure.
