Comparison with the kit cells
=============================

Each burail cell takes the place of one or more sky130_fd_sc_hd cells in a datapath. This guide sets ``burail_nsddl_mux2_1`` beside ``sky130_fd_sc_hd__mux2i_1`` and ``burail_drtspc_dff_1`` beside the two ``sky130_fd_sc_hd__dfxtp_1`` that a dual-rail register needs, at tt_025C_1v80 and ss_100C_1v60. The burail figures come from the committed Liberty and the project's benches. The kit figures come from the kit cells' extracted netlists through the project's own decks, with the kit's own Liberty printed beside them.

The multiplexer
---------------

``burail_nsddl_mux2_1`` gives a dual-rail, return-to-zero output once per datapath cycle, and ``sky130_fd_sc_hd__mux2i_1`` gives a single-rail inverted output whenever an input changes. The NSDDL cell therefore has more arcs. A data input reaches the output only in evaluation, PRE falling clears both outputs in precharge, PRE rising evaluates data that is already set, and DIS rising sets both outputs in discharge. The mux2i_1 has data and select arcs.

Every delay is read at an input transition of 0.15 ns and an output load of 4 fF, the middle point of the burail tables. The burail figures are read from lib/burail__CORNER.lib, the Liberty that ``make lib`` wrote and the commit holds, and each is the slowest over its inputs and outputs. The ``sky130_fd_sc_hd__mux2i_1`` figures come from ``make kit_mux``, which extracts the cell with ``signoff extract signoff/burail.toml sky130_fd_sc_hd__mux2i_1 --to build/kit`` and runs it with the project's model files and measures (50% delay, 20% to 80% transition, a straight-ramp input) in every side state in which the input switches Y. Each row gives the slowest state, and the kit's own Liberty follows in parentheses, taken on a straight line between its table points because its grid holds neither 0.15 ns nor 4 fF.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt_025C_1v80
     - ss_100C_1v60
   * - burail_nsddl_mux2_1, data (A_T) to Y_T rise, in evaluation
     - 0.365 ns
     - 0.610 ns
   * - burail_nsddl_mux2_1, PRE rise to Y_T rise, in evaluation
     - 0.364 ns
     - 0.606 ns
   * - burail_nsddl_mux2_1, PRE fall to Y_F fall, in precharge
     - 0.241 ns
     - 0.373 ns
   * - burail_nsddl_mux2_1, DIS rise to Y rise, slowest and fastest state
     - 0.307 and 0.257 ns
     - 0.505 and 0.422 ns
   * - mux2i_1, data (A1) to Y rise
     - 0.192 ns (0.184 ns)
     - 0.258 ns (0.278 ns)
   * - mux2i_1, data (A1) to Y fall
     - 0.101 ns (0.102 ns)
     - 0.142 ns (0.182 ns)
   * - mux2i_1, S to Y rise
     - 0.212 ns (0.213 ns)
     - 0.312 ns (0.368 ns)
   * - mux2i_1, S to Y fall
     - 0.171 ns (0.160 ns)
     - 0.235 ns (0.271 ns)

An evaluation through the NSDDL cell takes 1.9 times as long as a data change through mux2i_1 with Y rising at tt_025C_1v80 and 2.4 times at ss_100C_1v60, because the DNOR and the AOI22 are two stages of 0.42 um devices. Note that the select of the NSDDL cell has no arc, because S_T and S_F may change only while the DNOR outputs are low.

The energies come from ``signoff sim signoff/burail.toml nsd --samples 0``, the bench of the guide The side-channel study, run on the cells of this commit. Both cells run in one ngspice session through the same 64 ordered pairs of (A, B, S) states, one 10 ns cycle each, with mux2i_1 on A0 = A_T, A1 = B_T and S = S_T. Each cell has its own supply, and its cycle energy is VDD times the charge that supply delivers over the whole cycle. Every output rail drives one ``sky130_fd_sc_hd__inv_1``, so the NSDDL cell charges two loads and mux2i_1 one. PRE, DIS and the data inputs come from ideal sources, so neither figure holds the energy of the drivers of the cell's inputs. For the NSDDL cell that excludes the charging of PRE and DIS, some 41 fJ per cycle at tt_025C_1v80 and 32 fJ at ss_100C_1v60 from their capacitance times VDD squared.

The leakage of burail_nsddl_mux2_1 is the range of its Liberty's leakage_power states and its cell_leakage_power. The leakage of mux2i_1 is measured by ``make kit_mux`` at the operating point of each of its 8 input states, with the kit's Liberty in parentheses. Input capacitance of mux2i_1 is measured by the same run, as the mean charge into the input at its rise and fall at 0.15 ns over its side states, divided by VDD. Every figure of burail_nsddl_mux2_1 is from its Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - burail_nsddl_mux2_1, tt_025C_1v80
     - mux2i_1, tt_025C_1v80
     - burail_nsddl_mux2_1, ss_100C_1v60
     - mux2i_1, ss_100C_1v60
   * - Area
     - 35.03 um2
     - 10.01 um2
     - 35.03 um2
     - 10.01 um2
   * - Mean cell energy per cycle
     - 78.1 fJ
     - 9.2 fJ
     - 62.1 fJ
     - 7.5 fJ
   * - Least and greatest cell energy per cycle
     - 76.5 and 80.3 fJ
     - -2.8 and 35.1 fJ
     - 60.9 and 63.8 fJ
     - -1.9 and 28.1 fJ
   * - NSD of the cycle energy
     - 1.41 %
     - 112.1 %
     - 1.31 %
     - 109.9 %
   * - Leakage, least and greatest state
     - 0.0085 and 0.020 nW
     - 0.010 and 0.020 nW (0.0005 and 0.0115 nW)
     - 0.016 and 0.022 nW
     - 0.015 and 0.032 nW (1.0 and 10.3 nW)
   * - Leakage, mean of the states
     - 0.014 nW
     - 0.016 nW (0.0059 nW)
     - 0.018 nW
     - 0.023 nW (5.48 nW)
   * - Data input capacitance
     - 0.78 fF on each rail
     - 2.44 and 2.66 fF on A0 and A1 (2.21 and 2.26 fF)
     - 0.76 fF on each rail
     - 2.39 and 2.60 fF (2.23 and 2.27 fF)
   * - Select input capacitance
     - 3.67 fF on S_T, 2.80 fF on S_F
     - 4.85 fF (4.65 fF)
     - 3.61 fF on S_T, 2.74 fF on S_F
     - 4.75 fF (4.67 fF)
   * - PRE and DIS capacitance
     - 6.27 and 6.42 fF
     - none
     - 6.21 and 6.30 fF
     - none

The NSDDL cell takes 3.5 times the area of mux2i_1 and 8.3 to 8.5 times its mean energy per cycle, and in return its cycle energy hardly depends on the data. The kit's Liberty gives mux2i_1 a leakage that rises some 900 times from tt_025C_1v80 to ss_100C_1v60, while the project's measurement of its extracted netlist rises 1.4 times, as for dfxtp_1 in the README section on the kit register. The leakage of the NSDDL cell counts the source that holds each precharged node at its level, as the README's section on characterisation describes, and is of the same size as the project's measurement of mux2i_1.

The same run prints mux2i_1 at transitions of 0.01, 0.15 and 1.5 ns and loads of 0.5, 4 and 32 fF beside its own Liberty. At tt_025C_1v80 the measured delays agree with the Liberty within 14 ps at 0.01 and 0.15 ns into 0.5 and 4 fF, and within 46 ps into 32 fF, where Y rising from A0 is the slowest. At 1.5 ns the measurement is up to 104 ps slower (S to Y falling into 4 fF). At ss_100C_1v60 it is faster than the Liberty at 48 of the 54 points, by up to 208 ps (A1 to Y falling at 1.5 ns and 32 fF). The measured input capacitance is 2% to 18% above the Liberty's.

The register
------------

The table sets the cell beside the two sky130_fd_sc_hd__dfxtp_1 that it replaces in a dual-rail datapath. Delays and constraints are read from the Liberty of each cell at a CLK and data transition of 0.01 ns and a load of 0.5 fF, burail's from lib/burail__CORNER.lib as ``make lib`` wrote it and the kit's from its own Liberty. Setup and hold are the greater of the rise and fall constraints. The energies come from ``signoff sim signoff/burail.toml register --samples 0`` on the extracted cells, where each side has its own supply and clock source and every output drives one sky130_fd_sc_hd__inv_1. The energy per clock is the cell's supply energy over seven clocks, and the clock pin's energy is the charge into CLK at one rise times VDD, which the clock driver draws.

.. list-table::
   :header-rows: 1

   * - Figure
     - burail_drtspc_dff_1, tt_025C_1v80
     - two dfxtp_1, tt_025C_1v80
     - burail_drtspc_dff_1, ss_100C_1v60
     - two dfxtp_1, ss_100C_1v60
   * - Area
     - 27.53 um2
     - 40.04 um2
     - 27.53 um2
     - 40.04 um2
   * - CLK-to-Q, Q rising
     - 0.265 ns
     - 0.269 ns
     - 0.449 ns
     - 0.566 ns
   * - CLK-to-Q, Q falling
     - 0.320 ns
     - 0.265 ns
     - 0.538 ns
     - 0.523 ns
   * - Setup
     - 0.127 ns
     - 0.103 ns
     - 0.224 ns
     - 0.260 ns
   * - Hold
     - 0.063 ns
     - -0.029 ns
     - 0.114 ns
     - -0.068 ns
   * - Cell energy per clock, D toggling
     - 51.8 fJ
     - 165.8 fJ
     - 41.5 fJ
     - 131.7 fJ
   * - Cell energy per clock, D steady
     - 13.2 fJ
     - 84.1 fJ
     - 11.1 fJ
     - 66.8 fJ
   * - Clock pin energy per clock
     - 23.4 fJ
     - 13.1 fJ
     - 18.0 fJ
     - 10.1 fJ
   * - Leakage, cell_leakage_power
     - 0.0094 nW
     - 0.017 nW
     - 0.029 nW
     - 29.3 nW



``make kit`` characterises the extracted dfxtp_1 itself with the project's decks, and the README section The kit register as a second measurement gives its differences from the kit's Liberty.
