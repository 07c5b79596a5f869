Design review
=============

This table holds every finding made against the burail plan and design, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. Findings A1 to A9 come from the first review of the architecture, which had three independent reviews working from the requirements and the plan alone. Findings B1 to B4 come from a second review of the plan that read the plan and the specification and simulated nothing. Findings C1 onwards were found while the cells were built. The column "Covered now" says whether the covering test or run exists in the repository today. Where it does not, the item is a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Covered now
   * - A1
     - The DNOR and the mux were described as plain functions of PRE, DIS and A. In the gap (PRE = 1, DIS = 0, A = 0) the DNOR output holds 0 where the function gives 1, so logic and liberty would fail on correct cells and the M4-removed fault would have no passing item to break.
     - high
     - Each DNOR output is a stored node (a reg in Verilog, a statetable in Liberty), set by !PRE, cleared by DIS or PRE & A, held otherwise. Both cells use precharge = "!PRE", and no DIS-fall arc is characterised.
     - ``signoff run --only logic,liberty`` on burail_dnor_1 and burail_nsddl_mux2_1 at both corners, and the fault dnor_discharge_removed failing logic. The Liberty of both cells holds the nodes in a statetable.
     - yes
   * - A2
     - burail_phasegen_1 made DIS as a pulse, which the logic check reads as a signal with one level, and no Liberty arc times it.
     - high
     - The phase generator is a two-bit Johnson counter on CLK at four times the datapath rate, with PRE = Q0 | Q1 and DIS = Q0 & Q1 described by ff groups.
     - ``signoff run --only logic,liberty,arcs`` on burail_phasegen_1 at both corners. In the full run of the commit that put the cell in the block, logic passed 8 items, arcs 53 and liberty 11 for it, with the whole library at 33, 239 and 52.
     - yes
   * - A3
     - ``make lib`` wrote into lib/ and verilog/, so ``[[rebuilt]]`` compared each committed view with a copy of itself, and a stale committed view passed.
     - medium
     - Every CI target writes only under build/. ``make views`` copies into the committed folders and CI never runs it.
     - The fault stale_lef widens the DNOR's pfets in the generator and leaves the committed LEF alone, and rebuilt fails. The fault stale_liberty widens them in the generator and both schematics, brings the committed LEF up to date, and characterises burail_dnor_1 again, and rebuilt fails on the committed Liberty.
     - yes
   * - A4
     - The clock plan bounded the register's clock-to-Q only from below. A select that changes in evaluation glitches the mux, so a rail charges twice and the energy depends on the data.
     - medium
     - Registers clock on DIS from the same tree as the DNORs. The project's STA script checks a capture bound and a launch bound on the routed block at every corner, and the NSD bench changes its inputs when the block's registers do.
     - STA report of both bounds at tt_025C_1v80 and ss_100C_1v60, from block/sta.tcl as the bench sta under the rows sta_capture and sta_launch.
     - yes
   * - A5
     - The mux area budget took sky130_fd_sc_hd__mux2i_1 as 12.5 um2, where the kit gives 10.01 um2, and two DNORs and an AOI22 per row need about 14 sites.
     - medium
     - The reference is 10.01 um2, the budget 14 sites (35.0 um2) and the aim 12 sites.
     - The goal on burail_nsddl_mux2_1.area_um2.
     - yes, at 14 sites; the aim of 12 is C5
   * - A6
     - The cells use their own site, and signoff adds kit neighbours and a default tap only on the kit's sites, so abutment with sky130_fd_sc_hd was never tried.
     - medium
     - ``library.tap`` names sky130_fd_sc_hd__tapvpwrvgnd_1 and ``library.abuts`` names sky130_fd_sc_hd__nand2_1, __mux2i_1 and __dfxtp_1.
     - The abutment check. Before the implant bands of C2 were drawn it failed on junctions of burail_dnor_1 with sky130_fd_sc_hd__mux2i_1, __dfxtp_1 and __tapvpwrvgnd_1, which shows that those neighbours are placed.
     - yes
   * - A7
     - The CI budget did not close, at about 71 minutes on 2 cores against 60.
     - high
     - Setup and hold tables are 3 by 3 with every bisection candidate of a step in one transient, delay tables use a 10 ps step, fault rows use the nominal NSD run, and each CI stage prints its minutes.
     - The minutes printed by .ci/run, which include ``make lib``.
     - stage minutes yes; the block stage is not built
   * - A8
     - The evaluation-phase NSD cannot see a realistic extra met1 on Y_F, because the AOI22's internal nodes already spread it more than the fault moves it.
     - medium
     - The fault is caught by the rail imbalance, the mean evaluation energy of cycles where Y_F rises less that of cycles where Y_T rises, over VDD squared, bounded at 0.15 fF.
     - The fault false_output_extra_met1 with fails = "spec:rail_imbalance". Its 2.0 um met1 line adds 0.368 fF to Y_F, and ``signoff sim signoff/burail.toml nsd --samples 0`` with it read +0.344 fF at tt_025C_1v80 and +0.343 fF at ss_100C_1v60, against -0.015 fF without it.
     - yes
   * - A9
     - The mux2i_1 NSD moves with the input edge time alone, and some of its cycle energies are negative.
     - low
     - Inputs change at a fixed time tied to the register's clock-to-Q, negative energies are reported as measured, and the paper's ratio is a stretch row.
     - The NSD bench's printed cycle energies and the stretch row nsd_ratio_paper. In ``signoff sim signoff/burail.toml nsd --samples 0`` the least mux2i_1 cycle energy was -2.81 fJ at tt_025C_1v80, and the ratio 0.0126 met the stretch row.
     - yes
   * - B1
     - A held 0 on a TSPC output pulses high on a CLK rise, because the precharged internal node is still high when the output stage turns on. In burail_phasegen_1 this puts false pulses on DIS at the steps 10 to 00 and 00 to 01, so registers can capture a discharged pair and DNOR nodes that must hold 1 can be cleared. The settled levels stay right, so logic passes.
     - high
     - The counter of burail_phasegen_1 must use flip-flops whose held outputs do not pulse on a clock edge, such as static master-slave ones. A project test bounds the PRE and DIS disturbance at all four CLK steps at both corners.
     - The bench phasegen, whose analysis takes the largest excursion of the held output over every state after reset, under the locked row phasegen_glitch (at most 10% of VDD) at both corners. ``signoff sim signoff/burail.toml phasegen`` on the extracted cell read 1.26% at tt_025C_1v80 and 1.10% at ss_100C_1v60.
     - yes
   * - B2
     - Nothing checks that evaluation ends before the register captures. At 100 MHz three muxes, the DNOR and the register setup must fit between PRE rising and the next DIS rise, 2.5 ns, while a register-to-register check on DIS allows 10 ns.
     - high
     - The STA script also bounds the latest PRE rise through the slowest evaluation path, plus register setup and PRE-to-DIS skew, below one CLK period at both corners, and CI fails on a miss.
     - block/sta.tcl as the bench sta under the row sta_evaluation at both corners, and the evaluation tests in tests/sta.test, one of which compares the slack with OpenSTA's own setup check from PRE.
     - yes
   * - B3
     - The capture bound read slowest-state delays, while capture needs the earliest change. With S = 1 and B_T = 0 an AOI22 output rises sooner when A_T = 1, so STA can report margin where the register captures the discharged 1.
     - medium
     - DIS-to-output arcs are also characterised in their fastest legal state, and the capture bound uses those delays. Slowest-state delays stay for latest-arrival checks.
     - The Liberty of both central cells holds a second DIS timing group under the ``when`` of the fastest side state, and the arcs check simulates it. block/sta.tcl takes the capture slack from that group, under the row sta_capture.
     - yes
   * - B4
     - ``make`` was defined to include ``make views``, so the README's ``make`` then ``make check`` copied fresh views over the committed ones and rebuilt compared a build with itself.
     - medium
     - ``make`` builds cells and extracts them, and will take lib and block when they exist. ``make views`` is a separate target that CI never runs, and .ci/run builds with ``make`` before ``make check``.
     - The Makefile and the fault stale_lef, which fails rebuilt on a clone whose committed LEF is stale.
     - yes
   * - C1
     - With ``precharge = "!PRE"`` alone, signoff's logic tour held DIS low in every step, so the discharge device was never exercised and the fault dnor_discharge_removed passed logic.
     - high
     - burail_dnor_1 gives its own ``vectors``, a walk through precharge, evaluation, discharge and gap with each input low and high and rising inside evaluation.
     - The fault dnor_discharge_removed, which now fails logic at both corners.
     - yes
   * - C2
     - The first layout of burail_dnor_1 let Magic draw nsdm, psdm, hvtp and npc only around its devices. Beside a kit cell the implants met with gaps below their spacing (nsdm.1, npc.2), and the cell alone failed nsdm.1 between taps.
     - high
     - The template draws nsdm, psdm, hvtp and npc as bands across the whole width, at the heights the kit's cells use, through Magic's mask hints.
     - The drc and abutment checks.
     - yes
   * - C3
     - Magic shrinks a label to the part of its box that holds the label's layer. Over an li1 pad with an mcon stacked on a poly contact, a DIS label of burail_nsddl_mux2_1 shrank to the li1 beside the contact, and the package made the port from a box at the label's old corner, which missed it. DIS got no port, the LEF had no DIS pin, and lvs failed its port order.
     - high
     - ``burail::pin`` tries the label's corners and then its whole box, and raises an error when none of them holds exactly the new label. The multiplexer puts its PRE and DIS labels on plain li1 that covers a track crossing.
     - The unit tests pin-stacked-contact and mux-pins, and the lef and lvs checks.
     - yes
   * - C4
     - The multiplexer draws its DNORs with the DNOR generator's device code, so a fault planted there reaches both cells. Removing M4 from that code alone would also break lvs of the multiplexer, and the fault would not be caught by logic alone.
     - low
     - The patch of dnor_discharge_removed removes M4 from both schematics as well, so lvs still matches and logic must catch the fault.
     - The fault dnor_discharge_removed, caught by logic.
     - yes
   * - C5
     - burail_nsddl_mux2_1 is 14 sites wide, at the 35.04 um2 limit and above the aim of 12 sites. Each row joins the two DNORs' PRE and DIS on met1 and crosses S_T on a poly line beside the left DNOR and S_F as a poly jog under the centre rail. The AOI output's li1 runs from the nfet drain to the pfet drain beside G1, so the right DNOR's DIS contact and the contact of n2 sit on adjacent tracks, and their poly pads need 0.21 um between them. At 13 sites the pads would overlap, 0.41 um short of that space.
     - low
     - None yet. A smaller cell needs another placement of the select crossings or of the right DNOR's DIS contact. The aim is listed in signoff/pending.
     - The goal on burail_nsddl_mux2_1.area_um2, and the row miss:aim:burail_nsddl_mux2_1_area.
     - goal yes; aim no
   * - C6
     - ``-bare`` reads its column indices with ``scan``, which wraps a number past 2^63 round to a negative one. Such an index passed the range check, matched no column, and the fet was painted with every contact.
     - low
     - The index is compared as a whole number of any size.
     - The unit tests index-huge and fet-bare-huge.
     - yes
   * - C7
     - The PRE and DIS buses of burail_nsddl_mux2_1 take met1 on the hd tracks at 0.51 and 1.53 um of each row over most of the cell width, and the pull-up node takes met1 over the AOI's pfets. A router can then reach the li1 pins there only on the tracks at 0.85 and 1.19 um.
     - low
     - Every signal pin other than PRE and DIS covers a crossing on the 0.85 or 1.19 um track, and the buses are part of the PRE and DIS pins in the LEF.
     - The routed block, which OpenROAD routes with every pin reached, and signoff's routed check, which passes DRC and LVS on it.
     - yes
   * - C8
     - The first characteriser started each arc from a DC operating point. There the DNOR's inner node between M2 and M3 sits where leakage leaves it, while in a cycle the discharge phase has emptied it. The A and PRE arcs of burail_dnor_1 came out up to 10% slow and their slews 13% fast at ss_100C_1v60, against signoff's re-simulation.
     - medium
     - Every deck starts in discharge and walks the phases to the measured edge, as a cycle does. A step in which an output moves lasts one 2.5 ns phase, or until the load has settled where that is longer: after a 0.5 ns precharge the AOI's inner node still moved the multiplexer's Y_F rise at ss_100C_1v60 by 5%.
     - The arcs check at both corners.
     - yes
   * - C9
     - Side states of the true and the false output were first shared in one copy of the multiplexer, so both outputs rose together in evaluation, which a dual-rail input never does. Coupling between the rails made the Y_F rise 7% slower and its slew 18% slower than in any state that signoff simulates.
     - medium
     - Two side states share a copy only where each alone and both together switch the same outputs the same way. Pins outside an output's inputs are filled in as a valid dual-rail input holds them, each rail at the complement of its partner, which moved the slowest Y_F rise at ss_100C_1v60 by 5%.
     - The arcs check, and the unit test char-mux-discharge.
     - yes
   * - C10
     - ngspice's set-up time grows faster than the number of devices. A leakage deck of all 96 input states of the multiplexer took 250 s, and ``reset`` binds every device's model again, 1.25 s for eight copies of the multiplexer, so a reset at each of 49 points cost a minute a table.
     - low
     - Leakage decks hold at most 16 copies. A table deck resets once for each load and changes the input slew with ``alter`` on its sources.
     - The minutes that ``make lib`` prints.
     - yes
   * - C11
     - Leakage of a state that DC sets was first taken from a transient 2.6 ns after an edge, which still held ringing: the DNOR in discharge read -177 pW against 15 pW at its operating point.
     - low
     - States that DC sets are operating points. States with a held DNOR node come from precharge and are averaged from 5 to 6 ns with Gear integration.
     - The arcs check's leakage items.
     - yes
   * - C12
     - An event that switches both outputs, such as PRE falling, draws its energy once from the supply, but Liberty gives internal energy per output. signoff compares each output's rise plus fall energy with the whole supply energy of the event.
     - low
     - Each output carries the event's whole energy, so a power tool that adds both outputs counts such an event twice. The README says so.
     - The arcs check's energy items.
     - yes, as a stated limit
   * - C13
     - signoff takes the side states of an arc from the states that the cell's vector walk visits. The first walk of burail_nsddl_mux2_1 never held A_F = 0 with B_F = 1 and S_T = 1 at a PRE rise, the slowest state of that Y_F rise, so the arcs check compared the table with a faster state and reported it 7.5% slow.
     - medium
     - The walk ends with cycles that set the pairs A and B to all four values in precharge at each select, so PRE and DIS meet every side state of both outputs.
     - The arcs check at both corners.
     - yes
   * - C14
     - pdngen makes followpins from every row, and gives a double-height burail_dbl row the rails of a single row, power at one edge and ground at the other. In the block, VGND at every second row boundary became VPWR and the grid check failed with cells' VGND unconnected.
     - high
     - block/pdn.tcl takes the burail_dbl rows out while pdngen runs, so the followpins come from the unithd rows, whose rails the double-height cells share, and block/post_pdn.tcl puts the rows back for placement.
     - ``make block`` (the flow's final grid check) and signoff's routed check.
     - yes
   * - C15
     - The output register samples the DNOR outputs on the same DIS rise that discharges them. In a simulation without delays the testbench passed by event order alone; with a clock buffer on DIS it failed every cycle.
     - medium
     - The testbench compiles with the cells' specify delays, and the STA script reports the capture bound, the hold check of this path with the DNOR's fastest DIS arc, at both corners.
     - ``make sim`` on the RTL and the routed netlist, and ``make sta``. Without a buffer the capture slack was -23.4 ps at tt_025C_1v80 and -26.5 ps at ss_100C_1v60, because the clock tree brings DIS to the output registers 113 ps after it reaches the DNOR and the flow's hold repair did not touch this path. A sky130_fd_sc_hd__buf_1 on each DNOR output gives 52.5 ps and 117.3 ps.
     - yes
   * - C16
     - The paper's text relates delta to Eav, but its Table II does not: with Eav the standard cell's delta would be -230 % where the paper prints -100.05 %. Figures computed from the text could not be set beside the paper's.
     - low
     - delta is (Emax - Emin) over the extreme of larger magnitude, which gives both columns of Table II to their rounding. doc/nsd.rst says so.
     - nsd-paper-table2 in tests/nsd.test prints a delta of 100.05 % and 3.28 % against the paper's 100.05 % and 3.29 %, with the paper's sign turned.
     - yes
   * - C17
     - In the first NSD deck a control-language vector named ``time`` replaced the transient's scale, so every output level was read at the first time point. The energies were right and the figures looked plausible.
     - medium
     - The vector is renamed. The post script checks each cycle's output levels against the state of that cycle and fails the run on any that disagree, which is how this was found.
     - nsd-levels-wrong and nsd-levels-just-right in tests/nsd.test, and every run of the nsd bench.
     - yes
   * - C18
     - The NSD of the NSDDL mux is a difference of about 1 fJ in 78 fJ, so it depends on the time step. At 100 ps the ratio read 0.0147 and the rail imbalance -0.049 fF, against 0.0124 and -0.013 fF at 10 ps.
     - low
     - The bench uses a 20 ps maximum step, within 1.3 % of the 10 ps ratio, at 20 s a run on one core against 36 s, so that 32 runs fit the CI budget.
     - Four runs of the bench at tt_025C_1v80 at 10, 20, 50 and 100 ps, given in doc/nsd.rst.
     - yes
   * - C19
     - The hold buffers written into the block's netlist were gone from the routed block, because global placement removes every buffer left from synthesis. Marked dont_touch before the power grid, they stayed in the netlist but global_connect passed over them, and signoff's routed LVS found their supply pins open.
     - medium
     - block/pre_place.tcl marks the two buffers dont_touch after the grid is connected and before global placement.
     - ``make block`` and ``signoff run signoff/burail.toml --only routed``, and the capture slack of ``make sta``, which falls below zero if the buffers are lost.
     - yes
   * - C20
     - A TSPC register drawn with short devices throughout switches its output early after CLK, while the launch bound needs the register's least CLK-to-Q to outlast the time DIS takes to pull the first DNOR outputs low.
     - medium
     - burail_drtspc_dff_1 has a long clocked nfet in stage 3 (L = 0.5 um) and a long output inverter, so its output stage is slower, as the clocking plan asks, rather than DIS faster.
     - ``make sta`` on the block with burail_drtspc_dff_1 gives a launch slack of 355.0 ps at tt_025C_1v80 and 609.2 ps at ss_100C_1v60, and the sta bench holds it at both corners.
     - yes
   * - C21
     - The kit's ss models stop with "Fatal: Pclm not positive" (bin 45) for a 0.42 um pfet_01v8_hvt at L = 0.6 um, so a register sized that way cannot be characterised at ss_100C_1v60.
     - medium
     - The register's devices use sizes that no fatal bin covers at tt, ss, ff, sf or fs.
     - ``make lib`` at ss_100C_1v60 on burail_drtspc_dff_1.
     - yes
   * - C22
     - With burail_drtspc_dff_1 in the block, the flow put a buffer on each select net of the first two mux levels, and the launch bound stopped because a select pin was not driven straight from a register.
     - medium
     - block/sta.tcl follows the wire and any cells of one input from the register to the select pin, at their least delays, and stops at anything else.
     - ``make sta``, the sta bench and the test sta-script-routed, which run the script on the routed block, whose select nets of the first two levels carry the flow's buffers. The launch slack through a buffer has no second calculation yet.
     - yes; no second calculation of that path
   * - C23
     - The characterised leakage of burail_drtspc_dff_1 at ss_100C_1v60 is negative in 10 of its 16 states, 1 us after each state is set, with the same figures at an abstol of 1e-15. signoff compares none of these states, because the DC operating point loses each of them.
     - low
     - Leakage is now the power of every source at an operating point, with each net that the state stores held at its level by an ideal source whose own power counts, and gmin at 1e-18 S (C31). No state is below zero at either corner. The TSPC register's stored nodes had drooped while the transient averaged its supply current.
     - The tests char-leakage-built-positive, char-leakage-devices-register and char-leakage-devices-dnor, and signoff's arcs check.
     - yes
   * - C24
     - Setup and hold searches cost one ngspice session of 11 or 12 transients for each 3 by 3 table, 43 to 62 s each on one core, and burail_drtspc_dff_1 has 16 tables over both corners. Characterisation of the three cells on 2 cores then runs past its 16-minute stage budget.
     - low
     - Each search runs on one copy of the cell in an ngspice session that loads the models once, walks the copy to its state once and holds every later step there, and starts from an estimate taken from the other rail or the table's earlier points (C33). The stage minutes are printed by CI.
     - The minutes of the characterisation stage in .ci/run.
     - yes
   * - C25
     - The two bits of burail_phasegen_1 name each other in their next states. OpenSTA resolves the names of a next_state as it reads the ff group, so whichever bit came first gave "next_state references unknown port", signoff's liberty check failed on that warning at both corners, and OpenROAD's power report in the flow's floorplan step stopped with a segmentation fault on the same Liberty.
     - high
     - The Liberty writes the ff groups after the pins, and IQ0's next state as !(IQ0 & DIS | !IQ0 & PRE), which names only its own bit and the outputs. The characteriser checks the written form against !IQ1 in every state of the bits and inputs, and stops on a next state that names a bit written after it.
     - The tests char-written-next-counter, char-written-next-wrong, char-written-next-forward, char-written-next-unknown-bit and char-counter-liberty-sta, signoff's liberty check, and ``make block``.
     - yes
   * - C26
     - The planted fault phasegen_tspc, TSPC registers in place of the static flip-flops, is not caught by the glitch row. A TSPC register's held stage-3 node dips by up to 19% of VDD at a CLK rise, but PRE and DIS come through a NAND2 and a NOR2 of those nodes, whose thresholds the dip does not cross. With the fault signoff reads glitch_pct 2.16 at tt_025C_1v80 and 1.85 at ss_100C_1v60, against 1.26 and 1.10 for the clean cell. The fault's first reset pfet fought the register's D nfet, so the counter counted under reset and the bench's analysis stopped, which signoff counts as no catch. Its reset now also cuts that nfet.
     - low
     - None in the design, which is not made weaker so that the fault shows. The fault entry stays in and its miss is listed in signoff/pending.
     - The fault phasegen_tspc in ``signoff run``, listed as a miss.
     - yes, as a listed miss
   * - C27
     - The extracted phase generator is some 1.6 times slower than its schematic, because its clock, RESET_B and slave nodes run on long poly and li1 between the rows. At the middle of the Liberty table CLK to PRE rising took 0.368 ns on the schematic and 0.604 ns extracted at tt_025C_1v80.
     - low
     - None in this release. PRE and DIS are clock roots, so their delay from CLK enters only the block's clock latency, and the block's bounds are met at both corners. Wider output gates and clock inverters would shorten it.
     - ``make sta`` and the sta bench on the routed block, and the delays of the bench phasegen beside the kit counter.
     - yes
   * - C28
     - Leakage of burail_phasegen_1 taken 1 us after its state was set still held the transient of the nodes inside its stacks: state 00 with CLK low drew twice its settled supply current at tt_025C_1v80, and signoff's arcs check failed that state.
     - medium
     - The phase generator's leakage was first taken at 100 us, where those nodes had settled. Leakage is now taken at an operating point with both latches of each bit held at their levels (C31), so no transient is left in it.
     - signoff's arcs check, whose leakage items for burail_phasegen_1 pass at both corners, and the test char-leakage-held-counter.
     - yes
   * - C29
     - Walks to a flip-flop's state held each clock level for one step of 0.3 ns at tt_025C_1v80, which is at the phase generator's least CLK pulse, so a walk could miss a count.
     - medium
     - Walks hold each clock level for two steps.
     - The characterisation of burail_phasegen_1 and signoff's logic and arcs checks at both corners.
     - yes
   * - C30
     - Every deck loaded the corner section of the kit's combined model library, which also loads the legacy discrete models (RF, SONOS, ESD and special devices) that no burail cell uses, some 6 s of every ngspice start. The transients also printed every 1 ps under a 10 ps maximum step.
     - low
     - Decks load the corner's switch parameters, the FET files of the combined continuous models and the special_nfet_01v8 and special_pfet_01v8_hvt model and mismatch files, each named where it is missing. A netlist with another device stops on its unknown model. The print step equals the 10 ps maximum step. On the multiplexer's A_T table at tt_025C_1v80, all 294 measures were equal to every printed digit, in 19.7 to 30.1 s against 35.0 to 43.2 s on one core of a loaded machine.
     - The tests char-models-list, char-models-missing, char-models-outside, char-models-special and char-models-process, and ``make kit``.
     - yes
   * - C31
     - Leakage of a state with a held node was a transient's average of the supply current while held nodes still moved, with ngspice's default gmin of 1e-12 S. That gmin alone draws about 1.8 pA at a node at 1.8 V, more than an off 0.42 um nfet_01v8 leaks at tt_025C_1v80, and a DNOR node held at VDD read 6.39 pA from its holding source against 0.054 pA at a gmin of 1e-18 S. Burail_drtspc_dff_1 read negative at ss_100C_1v60 (C23).
     - medium
     - Leakage is the power of every source at an operating point, VPWR, the inputs and an ideal source on each net the state stores, at gmin 1e-18 S. A deck stops where a holding source delivers more than 10 nA or an output stands more than a tenth of VDD from its level. Leakage decks take four states each, because ngspice's set-up time grows faster than the copies in a deck: all four cells at both corners took 109.4 s of ngspice with 16 states a deck and 78.6 s with 4. The largest table change of the leakage change is in leakage itself, by design. Energies, which subtract the mean leakage, moved by at most 1.8% apart from C34.
     - The tests char-leakage-devices-dnor and char-leakage-devices-register (1.007 and 1.0007 of the sum of each off device's current from single-device runs), char-leakage-built-positive, char-leakage-fight-limit, char-leakage-wrong-dnor and char-leakage-wrong-latch, and signoff's arcs check.
     - yes
   * - C32
     - Eight leakage states are lower at ss_100C_1v60 than at tt_025C_1v80, for example burail_dnor_1 with both DNOR nodes low, 0.0055 nW against 0.0081 nW. An off pfet_01v8_hvt with its gate at VDD and its drain at 0 draws gate-induced drain leakage that falls from 2.25 pA at 1.8 V to 1.71 pA at 1.6 V and 100 C, and in those states it outweighs the rise of the nfets' subthreshold current.
     - low
     - None in the design. The figure is the models' own, and the test that holds every state above at ss_100C_1v60 stays in as a listed miss.
     - The test char-leakage-built-corners, listed in tests/misses.tcl and signoff/pending.
     - yes, as a listed miss
   * - C33
     - Flip-flop searches and arc decks walked each copy from the operating point at every step and point, and each search step ran every candidate as a copy in one transient. The two flip-flops' searches took 1320.8 s of ngspice and their arc decks 238.8 s, both corners, on 2 workers (cores 2 and 3).
     - medium
     - Each search runs on one copy, walked once to its state, and every later step starts there with each node held for the operating point only. A search starts from the other rail's result at the same point or from the table's earlier points, and one still open after 40 steps fails. Sessions are grouped by check and edge, longest first. Arc decks walk once for each load. In one sitting on cores 2 and 3 the searches fell to 285.1 s and the arc decks to 176.6 s. The largest table changes are a constraint of 11.0 ps (4.6%, removal of RESET_B at the least slews, tt_025C_1v80), which main's own search also gives on one copy, and an energy of 1.8% (CLK to Q_T internal power at 0.01 ns, burail_drtspc_dff_1).
     - The tests char-search-converges, char-search-step-limit, char-search-unequal, char-search-other-rail, char-search-walk-once, char-session-order, char-arc-held-same and char-search-deck-holds, ``make kit``, and signoff's liberty and arcs checks.
     - yes
   * - C34
     - Against the Liberty before C30 to C33, 34 energy values at tt_025C_1v80 and 76 at ss_100C_1v60 moved by more than 5%. Every one is the internal power of burail_dnor_1 at DIS falling, an edge that switches no output, whose value is below 0.07 fJ and changed sign from point to point before. The largest move is 0.051 fJ.
     - low
     - None. These values are the gate charge of an edge that moves nothing, at the limit of the measurement, and every other table value stays within 5% or 2 ps (delay 1.35%, slew 0.12%, capacitance 0, other energy 1.8%, constraint 11.0 ps or 4.6%).
     - ``tclsh char/compare.tcl`` of the committed Liberty against that of the commit before C30, listed in signoff/pending.
     - yes, as a listed miss
   * - C35
     - The precharged cells' table decks ran every side-state copy through all 49 points, although only the slowest, and for the DIS arcs also the fastest, reach the Liberty, and each point walked some 3.3 ns of phases before an edge measured over about 1 ns.
     - medium
     - A screen at the middle slew and load picks the slowest copy of each output edge, and for DIS also the fastest, and only those run the table. The walk runs once for each load and every slew starts from the voltages it left on each node. A run that simulated every state kept the middle point's choice at all 49 points of every table at both corners, the nearest other state within 0.11% (0.8 ps). Together with C30 and C31, burail_nsddl_mux2_1 fell from 1421.7 s to 349.7 s of ngspice and burail_dnor_1 from 194.0 s to 46.8 s, both corners, in one sitting on cores 0 and 1. The largest table changes of the two cells are a delay of 1.35% and a slew of 0.12%.
     - The tests char-screen-both-orders, char-screen-unequal-middle, char-screen-tie, char-screen-missing, char-start-state and char-table-deck-start, and signoff's liberty and arcs checks.
     - yes
   * - C36
     - The hand estimate of the evaluation hold of burail_dnor_1, node capacitance times the allowed droop over the node's leakage, is 56.5 us against the 29.4 us that the margins bench measures at ss_100C_1v60, outside the factor of 1.5. The node between M2 and M3 starts each evaluation at ground, because DIS discharged it, and takes 94 mV of Y's 160 mV in the first microsecond.
     - low
     - None in the design. The charge sharing happens every cycle, so it belongs in the figure, and the row eval_hold passes by 58 times.
     - The test margins-hand-calculation, listed in tests/misses.tcl and signoff/pending, and the bench margins.
     - yes, as a listed miss
   * - C37
     - A unit test that fails on a known miss of the design could only be skipped, under tcltest's knownBug constraint, so it never ran in CI.
     - low
     - tests/misses.tcl lists each such test with its row of signoff/pending. It runs in full, its failure is printed as a listed miss and does not fail the suite, and a listed test that passes, or a listing whose row pending does not hold, fails the suite.
     - The tests listing-miss, listing-passes, listing-unlisted, listing-no-row, listing-not-run, listing-no-pending, listing-other-suite and listing-own-variables.
     - yes
   * - C38
     - burail_phasegen_1's clear tables took the state slowest at the middle point. At 1.5 ns, the CLK-high state is up to 11% slower.
     - medium
     - A second screen at 1.5 ns; each point takes its slowest kept state.
     - char-counter-clear-states
     - yes
