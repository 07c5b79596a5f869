# burail

burail is a Tcl package for Magic 8.3 that paints SKY130 devices and builds double-height dual-rail precharge standard cells in the No Short-circuit current Dynamic Differential Logic (NSDDL) style. On a fresh machine you build and check the library with two commands:

    make
    make check

`make` builds every cell and its layout views under build/, extracts them, characterises them into Liberty and Verilog, and writes their datasheets. `make check` runs the unit tests and then `signoff run signoff/burail.toml` on what was just built.

## Tools

You need Magic 8.3, netgen, ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) and the sky130A PDK under `PDK_ROOT` (default /opt/pdk). The project also needs `signoff`, the sign-off tool that judges the library. It runs DRC, abutment, LVS, extraction, LEF, logic, the Liberty checks and their re-simulation in ngspice, the comparison of committed views with rebuilt ones, and the project's planted faults. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and such a library is not signed off.

## The package

Add tcl/ to `TCLLIBPATH` and start Magic with the kit's rc file:

    export TCLLIBPATH=$PWD/tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require burail
    % burail::fet pfet_01v8_hvt -w 0.42 -l 0.15 -nf 2 -name mp1
    % burail::fet nfet_01v8 -w 0.36 -l 0.15 -nf 2 -name mn3 -at {0 -3}
    % burail::tap ptap -w 0.48 -at {0 -5}
    % burail::ring ntap -around pfets
    % burail::via li1 met2 -at {1.2 2.4}
    % burail::cell dnor -drive 1
    % burail::views dnor

Every procedure paints and labels its own geometry with `box`, `paint`, `label` and `port`. Coordinates and sizes are in um on the 0.005 um grid. A device is placed with its diffusion's lower left corner at `-at`, or at the corner of Magic's box.

| Procedure | Paints | Returns |
|---|---|---|
| `burail::fet DEVICE -w W -l L ?-nf N? ?-name NAME? ?-at {x y}? ?-gate s\|n\|none? ?-gx DX? ?-gy DY? ?-bare COLUMNS?` | Diffusion, gates, and a licon with li1 on every source, drain and gate. Fingers share their diffusion and the gate contacts of a multi-finger device are strapped. | A dict of terminals g0 s0 d0 (and g1 s1 d1 and so on) and body, each `{layer L rect {x1 y1 x2 y2}}` |
| `burail::tap ptap\|ntap -w W ?-at {x y}?` | A contacted substrate or well tap | Its li1 terminal |
| `burail::ring ntap\|ptap -around GROUP ?-gap G?` | A tap ring around named devices, closed in li1 | Its li1 terminals |
| `burail::via FROM TO -at {x y} ?-turn LAYERS? ?-pad {LAYER {W H} ...}?` | The contacts and pads from FROM up to TO | TO's terminal |
| `burail::cell FAMILY ?-drive N?` | burail_FAMILY_N from cells/FAMILY.tcl, in a fresh cell | The cell name |
| `burail::layouts FAMILY ?-to DIR?` | DIR/mag, DIR/gds and DIR/lef for the built cells of FAMILY (DIR defaults to build) | The files written |
| `burail::views FAMILY ?-jobs N?` | Every view of the built cells of FAMILY, as described under Building | The files written |
| `burail::uses FAMILY` | Nothing. It loads cells/FAMILY.tcl for a generator that draws with another family's procedures. | |

DEVICE is nfet_01v8, pfet_01v8 or pfet_01v8_hvt. Devices are drawn as Magic's standard-cell types, so areaid.standardc (81/4) covers the cell. `-gate` puts the gate contacts south or north of the diffusion, and `-gx` and `-gy` move them sideways and further out. With `-gate none` every gate gets an endcap on both sides and no contact, and its terminal is the gate's poly, which you then wire yourself. `-bare` names source and drain columns, 0 at the left end up to N at the right, that get neither contact nor li1. Use it where devices drawn one by one share a diffusion and one contact serves both, and the bare column's terminal is left out of the dict. GROUP is a list of device names or glob patterns, and the words `nfets` and `pfets` stand for every device of that kind in the edit cell. Via layers are poly, li1 and met1 to met5, and `-turn` turns the pads on the layers it names by 90 degrees. A poly contact with `-turn li1` keeps its li1 to the contact's own height, so li1 on the tracks above and below stays clear. `-pad` sets the size of a pad after any turn, for example `-pad {met1 {0.29 0.23}}` for the least met1 around an mcon where met1 runs on from it, since a lone pad that small is below met1's least area.

Bad input raises a Tcl error that names the argument and its limit, and nothing is painted. The limits are in tcl/burail/rules.tcl.

| Argument | Limit |
|---|---|
| `-w` of nfet_01v8 | at least 0.36 um |
| `-w` of pfet_01v8 and pfet_01v8_hvt | at least 0.42 um |
| `-l` | at least 0.15 um |
| `-nf` | an integer from 1 to 64 |
| `-bare` | integers from 0 to N |
| `-w` of a tap | at least 0.25 um |
| `-gap` of a ring | at least 0.27 um |
| every length | on the 0.005 um grid |
| via | TO above FROM in the stack, and `-turn` and `-pad` only on its own layers |
| `-pad` size | at least the cut the pad holds, the larger one where two cuts meet |
| `-drive` | an integer the generator offers |

Note that the SKY130 models have no nfet_01v8 below W = 0.42 um, and Magic extracts a narrower standard-cell nfet as sky130_fd_pr__special_nfet_01v8. The cells therefore use W of at least 0.42 um on every device.

## The template

Every cell is two hd rows tall. The true block is drawn in the upper row and the false block is the same drawing mirrored about the centre rail, so both rails see equal wiring.

| Item | Value |
|---|---|
| Height | 5.44 um, two 2.72 um rows |
| Width | a multiple of the 0.46 um site |
| Site | `burail_dbl`, 0.46 by 5.44 um, CLASS CORE, SYMMETRY Y (lef/burail_site.lef) |
| Rails | VGND on met1 at y = 0 and 5.44, VPWR at y = 2.72, 0.48 um wide, over li1 rails |
| Wells | one n-well across the centre rail holds the PMOS of both rows |
| Bodies | VPB on the n-well and VNB on the p-wells |
| Implants | nsdm, psdm, hvtp and npc bands across the whole width, as in sky130_fd_sc_hd |
| Signal pins | li1, each covering an hd track crossing (x = 0.23 + 0.46k, y = 0.17 + 0.34k) |
| Taps | none; the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 stands in both rows |

The two VGND rails are joined by the level above, not inside the cell.

## Cells

### burail_dnor_1

A pair of dynamic NOR gates, the true rail in the upper row and the false rail in the lower. Each holds M1 (pfet_01v8_hvt, gate PRE) that precharges Y, M2 and M3 in series (gates PRE and A) that evaluate, and M4 (gate DIS) that discharges. Every device is 0.42 by 0.15 um. The cell is 4 sites wide (1.84 by 5.44 um).

| Port | Direction | Function |
|---|---|---|
| A_T, A_F | input | data, true and false rail |
| PRE | input | precharge while low |
| DIS | input | discharge while high |
| Y_T, Y_F | output | !A_T and !A_F in evaluation |
| VPWR, VGND | supply | power and ground rails |
| VPB, VNB | body | n-well and p-well |

The control phases come from PRE and DIS.

| Phase | PRE | DIS | Y |
|---|---|---|---|
| Precharge | 0 | 0 | 1 |
| Evaluation | 1 | 0 | falls if A = 1, otherwise holds |
| Discharge | 1 | 1 | 0 |
| Gap | 1 | 0 | holds 0 |

PRE = 0 with DIS = 1 is illegal. Each output is a stored node, which the Verilog model keeps in a reg: it is set while PRE is low, cleared by DIS or by PRE with its input, and held otherwise. An input must be low at the start of evaluation and may only rise during it.

### burail_nsddl_mux2_1

The NSDDL 2:1 multiplexer. Each block holds two DNORs, drawn by the same code as burail_dnor_1, and an AOI22 between them that forms the inverting mux. The true block is in the upper row. The false block is the same devices mirrored about the centre rail, with its select rails exchanged and A and B permuted, so that it computes the complement from the other rails.

| Block | Left DNOR | Right DNOR | AOI22 |
|---|---|---|---|
| True | A_T | B_T | Y_T = !(S_F & nA_T \| S_T & nB_T) |
| False | B_F | A_F | Y_F = !(S_T & nB_F \| S_F & nA_F) |

Here nA_T is the output of the DNOR on A_T, and so on. Every device is 0.42 by 0.15 um and the pfets are pfet_01v8_hvt. The cell is 14 sites wide (6.44 by 5.44 um). `signoff run` reports burail_nsddl_mux2_1.area_um2 = 35.034 against the limit of 35.04, 3.5 times sky130_fd_sc_hd__mux2i_1.

| Port | Direction | Function |
|---|---|---|
| A_T, A_F | input | data A, true and false rail |
| B_T, B_F | input | data B, true and false rail |
| S_T, S_F | input | select, true and false rail; S = 1 picks B |
| PRE | input | precharge while low |
| DIS | input | discharge while high |
| Y_T, Y_F | output | S ? B : A and its complement in evaluation |
| VPWR, VGND | supply | power and ground rails |
| VPB, VNB | body | n-well and p-well |

| Phase | PRE | DIS | Y_T, Y_F |
|---|---|---|---|
| Precharge | 0 | 0 | 0, 0 |
| Evaluation | 1 | 0 | the selected input, complementary |
| Discharge | 1 | 1 | 1, 1 |
| Gap | 1 | 0 | hold 1, 1 |

The legal inputs are `(S_T ^ S_F) & (PRE | !DIS)`. Data inputs take static or return-to-zero pairs and, like the DNOR's input, may only rise during evaluation. The selects must be static and should change only while the DNOR outputs are low, in discharge or the gap, because they drive the AOI22 directly. A select change in precharge or evaluation glitches the output and costs energy that depends on the data. The Verilog model keeps each DNOR output in a reg, as burail_dnor_1 does, and forms the outputs from them.

Inside the cell, PRE and DIS of the two DNORs in each row are joined by met1 buses, which the LEF gives as part of the PRE and DIS pins. S_T crosses from one row to the other on a poly line beside the left DNOR, and S_F as a poly jog under the centre rail between the two select gates. The inner node of each pull-up is joined on met1 over the pfets.

### burail_drtspc_dff_1

A pair of positive-edge true single-phase clock (TSPC) registers on one CLK, the true rail in the upper row and the false rail in the lower. In a datapath CLK is DIS, so each register captures its rail at the end of evaluation, and its output changes during discharge. The cell is 11 sites wide (5.06 by 5.44 um, 27.5 um2).

| Port | Direction | Function |
|---|---|---|
| D_T, D_F | input | data, true and false rail |
| CLK | input | captures on the rising edge |
| Q_T, Q_F | output | D_T and D_F at the last CLK rise |
| VPWR, VGND | supply | power and ground rails |
| VPB, VNB | body | n-well and p-well |

Each register has four stages. While CLK is low, stage 1 (P1, P2, N1) drives X to !D and stage 2 precharges Y through P3. When CLK rises, stage 2 evaluates Y = !X through N2 and N3, and stage 3 (P4, N5, N4) drives QB = !Y. The output inverter (P6, N6) gives Q = !QB. Once Y has evaluated, D may change, because with CLK high stage 1 can only pull X low, which leaves Y as it is. While CLK is low, QB is held on its own capacitance.

| Device | W (um) | L (um) |
|---|---|---|
| P1, P2, P3, N1, N2, N3 | 0.42 | 0.15 |
| P4, N5 | 0.42 | 0.3 |
| N4, N6 | 0.42 | 0.5 |
| P6 | 0.6 | 0.5 |

N4 and the output inverter are long, so that the least CLK-to-Q stays longer than the time DIS takes to pull the first DNOR outputs low. N4 sits at the ground side of stage 3, where it keeps the pulse of a held 0 small. Note that a held 0 still pulses at every CLK rise, because QB sags while Y discharges. The figures below come from the extracted cell with a 10 ps CLK edge and 0.5 fF on each output, with CLK high for 2.5 ns of each 10 ns.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK-to-Q rise | 0.260 ns | 0.443 ns |
| CLK-to-Q fall | 0.315 to 0.323 ns | 0.513 to 0.543 ns |
| CLK-to-Q rise, 15 fF | 0.826 ns | 1.32 ns |
| Pulse of a held 0 | 12 mV | 13 mV |

CLK crosses between the rows on a poly bar under the VPWR rail. In each row Y runs on met1 and the other nodes on li1.

The guide Comparison with the kit cells sets the cell beside the two sky130_fd_sc_hd__dfxtp_1 that it replaces in a dual-rail datapath.

### burail_phasegen_1

The phase generator makes PRE and DIS for the precharged cells from one clock. It is a two-bit Johnson counter of static master-slave flip-flops on CLK, so each phase lasts one CLK period and a datapath cycle takes four. An active-low RESET_B holds the counter in precharge. The cell is 21 sites wide (9.66 by 5.44 um, 52.6 um2).

| Port | Direction | Function |
|---|---|---|
| CLK | input | advances the count on the rising edge |
| RESET_B | input | clears the count to 00 while low |
| PRE | output | Q0 \| Q1 |
| DIS | output | Q0 & Q1 |
| VPWR, VGND | supply | power and ground rails |
| VPB, VNB | body | n-well and p-well |

At each CLK rise Q0 takes !Q1 and Q1 takes Q0.

| State (Q1 Q0) | Phase | PRE | DIS |
|---|---|---|---|
| 00 | Precharge | 0 | 0 |
| 01 | Evaluation | 1 | 0 |
| 11 | Discharge | 1 | 1 |
| 10 | Gap | 1 | 0 |

Only one bit changes at each step and only one of PRE and DIS moves, so neither output has a logic hazard. Each flip-flop takes its input through a clocked inverter while CLK is low, holds it in a latch of a NAND2 with RESET_B and a clocked inverter, and passes it to the slave latch through a transmission gate while CLK is high. The slave latch is an inverter and a clocked NAND2 with RESET_B, so RESET_B clears both latches at either CLK level. PRE is a NAND2 and DIS a NOR2 of the slave nodes, which hold !Q0 and !Q1. The held output of a static latch does not pulse at a clock edge, where a TSPC register's does (finding B1 of the design review). Local inverters make CN and CP from CLK. Every device is 0.42 by 0.15 um, and the pfets are pfet_01v8_hvt.

Bit 0 is drawn in the lower row and bit 1 in the upper row, in opposite column order, so that the clock and RESET_B gates of the two rows meet on poly columns under the VPWR rail. The rows are therefore not mirror images, unlike those of the dual-rail cells.

Liberty describes each bit as an ff group cleared by !RESET_B, with PRE and DIS as functions of the bits, and gives CLK-to-PRE and CLK-to-DIS tables, the clear arcs from RESET_B, RESET_B recovery and removal, and least pulse widths of CLK and RESET_B. The figures below are the middle of each Liberty table (0.15 ns transition, 4 fF) as `make lib` wrote them.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK to PRE, rise and fall | 0.604 and 0.525 ns | 1.028 and 0.911 ns |
| CLK to DIS, rise and fall | 0.683 and 0.558 ns | 1.169 and 0.962 ns |
| RESET_B to PRE and DIS, falling | 0.601 and 0.453 ns | 1.033 and 0.778 ns |
| Recovery and removal of RESET_B | -0.205 and 0.280 ns | -0.363 and 0.460 ns |
| Least CLK pulse, high and low | 0.307 and 0.417 ns | 0.576 and 0.734 ns |
| Least RESET_B low pulse | 0.408 ns | 0.723 ns |
| CLK and RESET_B capacitance | 1.64 and 7.67 fF | 1.60 and 7.58 fF |

The bench phasegen holds the disturbance of the output that must keep its level at each CLK step to at most 10% of VDD, and sets the cell beside the kit counter that it replaces in the routed block. The guide The phase generator bench describes the bench and gives the comparison.

## Building

| Target | Does | Writes |
|---|---|---|
| `make cells` | Magic in batch builds every generator in cells/ at every drive it offers | build/mag, build/gds, build/lef |
| `make cdl` | char/cdl.tcl writes the CDL of every schematic in cells/ | build/cdl/burail.cdl |
| `make extract` | `signoff extract` on every cell and the kit references | build/extracted |
| `make lib` | the characteriser's ngspice runs on the extracted netlists, then the Verilog models with specify blocks | build/lib, build/verilog |
| `make block` | OpenROAD-flow-scripts places and routes the block | build/block |
| `make` | all of the above | |
| `make sim` | the block's testbench on its RTL and on the routed netlist | build/sim |
| `make sta` | capture and launch slacks of the routed block at both corners | |
| `make check` | `make`, the unit tests, the block's testbench and timing bounds, then `signoff run signoff/burail.toml`, which also runs the NSD bench | build/signoff |
| `make doc` | the datasheet of every library cell from its built Liberty and LEF and its section of this README | build/doc/cells |
| `make pictures` | a KLayout picture of each library cell's GDS, beside its datasheet; neither `make` nor CI runs it | build/doc/cells |
| `make views` | copies build/lef, build/lib, build/verilog, build/cdl/burail.cdl and build/doc/cells over lef/, lib/, verilog/, cdl/ and doc/cells/ before a commit | lef, lib, verilog, cdl, doc/cells |
| `make kit` | characterises the extracted sky130_fd_sc_hd__dfxtp_1 and prints it beside the kit's Liberty; neither `make` nor CI runs it | build/kit |
| `make kit_mux` | measures the extracted sky130_fd_sc_hd__mux2i_1 with the project's decks and prints it beside the kit's Liberty and beside burail_nsddl_mux2_1; neither `make` nor CI runs it | build/kit |

CI never runs `make views`, so the `[[rebuilt]]` checks compare a fresh build with what was committed. LEF, Liberty, CDL and the specify blocks of the Verilog models are generated and say so. The schematics in cells/*.spice and the bodies of the Verilog models in verilog/ are source files, written apart from the layout. `make lib` uses as many ngspice workers as the machine has cores; set `JOBS=2` to use fewer.

### CDL

cdl/burail.cdl holds every cell in the kit's own CDL form, as in sky130_fd_sc_hd. It is written from the schematic in cells/, never from the layout. The `.SUBCKT` line gives the ports in the order of the cell's LEF, and `*.PININFO` gives each port's direction. Inputs, supply and body pins are `I`, outputs `O` and bidirectional signals `B`, so VPWR, VGND, VPB and VNB are `I` as in the kit. Each schematic device `XNAME` becomes `MNAME` with the kit's model name (nfet_01v8, pfet_01v8 or pfet_01v8_hvt) and its w, l and m. A schematic with another model, another element, a parameter other than w, l and m, or a port that the LEF does not have (or the reverse) stops char/cdl.tcl with the cell and the device or port, and no file is written. tests/cdl.test reads the committed file back and compares every port and device with the schematics and the LEF.

### Views of one family

In a Magic session, `burail::views FAMILY` writes every view of the family's built cells. It runs the steps below in order from the project folder, prints each step and the output of its tools as they run, and ends with a list of the files by view. An error in any step stops the call with a message that begins `burail::views: step NAME failed` and ends with the last lines the tool printed.

| Step | Tool | Writes |
|---|---|---|
| layout | Magic, through `burail::layouts` | build/mag/CELL.mag, build/gds/CELL.gds, build/lef/CELL.lef |
| cdl | char/cdl.tcl | build/cdl/CELL.cdl |
| extraction | `signoff extract` on build/gds/CELL.gds | build/views/FAMILY/extracted/CELL.spice |
| liberty | char/char.tcl for the family's cells alone, both corners | build/views/FAMILY/lib/burail__CORNER.lib |
| verilog | char/specify.tcl from the tt_025C_1v80 Liberty | build/views/FAMILY/verilog/CELL.v |
| datasheet | char/datasheet.tcl from the family's Liberty | build/views/FAMILY/doc/CELL.rst |

The layout views overwrite those of `make cells` for the same cells, and build/views/FAMILY is emptied first. The Liberty, Verilog and netlists of `make` in build/lib, build/verilog and build/extracted are left alone, so the family's Liberty never stands in for the library's. `-jobs N` sets the ngspice workers and the extraction's cores, by default one for each core. A newcomer's session on a fresh clone, after `make`, is:

    export TCLLIBPATH=$PWD/tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require burail
    % burail::cell nsddl_mux2 -drive 1
    % burail::views nsddl_mux2

That session, with `-jobs 1` on one core (`taskset -c 2`) of a clean clone after `make`, took 5.6 minutes (338 s) and wrote all seven views. The characteriser spent 154.9 s of ngspice time at tt_025C_1v80 and 171.0 s at ss_100C_1v60, in 39 starts at each corner.

## Characterisation

char/char.tcl characterises every cell at tt_025C_1v80 and ss_100C_1v60 from build/extracted/CELL.spice, the netlist that `signoff extract` writes, with the models of libs.tech/combined. It writes one Liberty file for each corner, build/lib/burail__CORNER.lib. char/specify.tcl then writes build/verilog/CELL.v, the committed model with a specify block taken from the middle point of each table of the typical corner. A register output is a posedge path whose data is the next state of its bit, or the clock itself where the output shows a function of bits that take each other's state, as PRE and DIS do. A clear path is `(negedge RESET_B => (PRE +: RESET_B))`, and recovery with removal is one `$recrem`.

| Item | Value |
|---|---|
| Delay and slew tables | 7 by 7, input transition 0.01 to 1.5 ns by output load |
| Loads | burail_dnor_1 0.5 to 64 fF, burail_nsddl_mux2_1, burail_drtspc_dff_1 and burail_phasegen_1 0.5 to 32 fF |
| Thresholds | 50% for delay, 20% to 80% for slew |
| Input waveform | a straight ramp, 0% to 100% in the slew divided by 0.6 |
| Time step | at most 10 ps |
| max_capacitance | the load at which the slowest transition of the output at 1.5 ns input reaches 1.5 ns |
| Energy | from the supply, less the load's CV2 where an output rises and the cell's mean leakage |
| Leakage | every legal input state, the power of every source at an operating point with each stored net held at its level |

A deck loads only the models that the cells use, from the kit's own files: the switch parameters of the corner's section of libs.tech/combined/sky130.lib.spice with its FET files (parameters_fet of the corner's process, parameters_res_nom, parameters_cap_nom, models_global and models_fet in libs.tech/combined/continuous), and the process's sky130_fd_pr__special_nfet_01v8 and sky130_fd_pr__special_pfet_01v8_hvt model and mismatch files from libs.ref/sky130_fd_pr/spice. The special devices are there because Magic extracts the kit's 0.36 um nfets as sky130_fd_pr__special_nfet_01v8, four of them in sky130_fd_sc_hd__dfxtp_1. The rest of the corner section loads the legacy discrete models, which no cell uses and which cost several seconds of every ngspice start. A netlist with any other device fails at once on its unknown subcircuit, and the run stops with the device named. A missing model file stops the run with its name.

At its end the characteriser prints the ngspice seconds and starts of each cell and corner, summed over every deck and search session, and the total of the run. The seconds are each ngspice process's wall time, so they move with the load on the machine, and two runs should be compared only on the same cores in one sitting.

The table below sets the characteriser beside the one it replaced, in ngspice seconds summed over every deck and session of `make lib JOBS=2` pinned to cores 0 and 1 (`taskset -c 0,1`) and timed by a wrapper around ngspice. The first two columns come from one sitting in which other runs used some of the other six cores: the replaced characteriser at the commit before the change, then this one before its leakage decks took four states each. The last column is this characteriser as committed, run with the other cores idle, which made it faster on its own.

| Cell | Corner | Before, s (starts) | After, s (starts) | As committed, other cores idle, s (starts) |
|---|---|---|---|---|
| burail_dnor_1 | tt_025C_1v80 | 106.5 (8) | 21.8 (8) | 15.1 (10) |
| burail_dnor_1 | ss_100C_1v60 | 87.5 (8) | 25.0 (8) | 25.0 (10) |
| burail_nsddl_mux2_1 | tt_025C_1v80 | 693.1 (15) | 155.3 (21) | 130.0 (39) |
| burail_nsddl_mux2_1 | ss_100C_1v60 | 728.6 (15) | 194.4 (21) | 159.4 (39) |
| burail_drtspc_dff_1 | tt_025C_1v80 | 359.9 (12) | 69.7 (8) | 47.5 (11) |
| burail_drtspc_dff_1 | ss_100C_1v60 | 508.8 (12) | 102.1 (8) | 71.0 (11) |
| burail_phasegen_1 | tt_025C_1v80 | 642.1 (9) | 159.1 (9) | 128.9 (11) |
| burail_phasegen_1 | ss_100C_1v60 | 1025.8 (9) | 238.2 (9) | 175.3 (11) |
| total | | 4152.4 (88) | 965.7 (92) | 752.2 (142) |

The run took 36.0 minutes before and 8.5 minutes after, and 6.7 minutes as committed with the other cores idle. Alone, the leakage decks of all four cells at both corners took 109.4 s of ngspice with 16 states a deck and 78.6 s with 4 (`tclsh char/char.tcl -only leakage -jobs 1` on one core).

Each arc is first screened in every legal side state of its output's inputs at once, as copies of the cell in one transient, at the middle slew and load of the table. Only the slowest state of each output edge runs the whole table, and for the DIS arcs also the fastest, which gets a timing group of its own under its `when`, so STA can take the fastest for capture and hold. An output edge that only one state makes needs no screen. A run of the characteriser from before the screens, which simulated every state through the whole table, showed that at both corners the state slowest at the middle point, and for the DIS arcs the fastest, keeps that place at all 49 points of every table. The nearest another state came was 0.11% (0.8 ps), in the multiplexer's PRE fall at 0.01 ns and 32 fF. The other inputs of each copy are held as a valid dual-rail input holds them, each rail at the complement of its partner. A deck walks each copy from discharge through the phases to the measured edge, as a cycle does, because the DNOR's inner node keeps the charge that the last cycle left, and that moves the delay by up to 10%. A phase in which an output moves lasts 2.5 ns, as at the datapath's 100 MHz, or longer where the load needs it to settle. The walk runs once for each load, and every input slew then starts from the voltage that the walk left on each node (an `.ic` on every node that no source drives), with its edge 0.1 ns in, so the held charges are the walk's own. One deck sweeps a whole table in one ngspice start: the walks first, with the loads altered in place, then `alterparam` and `reset` for each load with its walk's state, and `alter` on the sources for each input slew. A measure that ngspice prints as failed, or that is missing or cannot be read, stops the run with the cell, arc and point.

Note that an event that switches both outputs, such as PRE falling, draws its energy once from the supply, but each output's internal power carries all of it. A power tool that adds both outputs counts such an event twice.

Each DNOR output is a stored node of a Liberty statetable, set while PRE is low, cleared by DIS or by PRE with its input, and held otherwise. The multiplexer's outputs are `state_function`s of the four nodes. The selects have no arc, because they may change only while the DNOR outputs are low, where both outputs are 1 whatever S.

The leakage of a state is the power that every source delivers while the cell stands in it: VPWR, each input, and an ideal source on each net that the state stores, each at its level, summed as voltage times current at one operating point. A net is stored where it keeps its level on its own charge or in a latch. For a DNOR node that is PRE high, DIS low and its input low, and the node is taken at 1, as in evaluation after precharge. The nets of each cell, with the states in which they are stored and their levels, are listed under `stored` in char/cells.tcl beside the cell's description. Without its source, a stored node would settle at the operating point where its own leakage balances, and a static latch could take either level. The holding source's power counts, because the charge that a precharged node loses through its pull-down comes from VPWR at the next precharge, and a node held at 0 adds nothing. A deck stops the run where a holding source delivers more than 10 nA or an output stands more than a tenth of VDD from its level, because either means a stored net that is described at the wrong level or not at all.

The leakage decks set ngspice's gmin to 1e-18 S. The default of 1e-12 S across every junction draws about 1.8 pA at 1.8 V, which is more than an off 0.42 um nfet_01v8 leaks at tt_025C_1v80 (0.03 pA) and does not change with temperature. With the default, a held DNOR node of burail_dnor_1 with A low draws 6.39 pA from its holding source at tt_025C_1v80, against 0.054 pA at 1e-18 S.

Note that some states leak less at ss_100C_1v60 than at tt_025C_1v80. An off pfet_01v8_hvt with its gate at VDD and its drain at 0 draws gate-induced drain leakage (GIDL) from its n-well, which falls faster with the drain-gate voltage than it rises with temperature. A 0.42 by 0.15 um device run alone at an operating point, with its gate, source and n-well at VDD and its drain at 0, draws 2.25 pA at tt_025C_1v80 and 1.71 pA at ss_100C_1v60. With the tt models it falls to 0.52 pA when VDD drops to 1.6 V at 25 C, and rises to 4.88 pA when the temperature rises to 100 C at 1.8 V. Where both DNOR nodes of burail_dnor_1 are low, the two precharge pfets' GIDL is nearly all of the leakage, so those states leak 0.0081 nW at tt_025C_1v80 and 0.0055 nW at ss_100C_1v60.

`tclsh char/char.tcl -only leakage` runs the leakage decks alone, which takes some 90 s for the four cells at both corners on one core. It writes burail_leakage__CORNER.lib beside the full Liberty, holding only the area and leakage groups of each cell, and prints each cell's cell_leakage_power with its least and greatest state. The full Liberty is written only by a full run.

### Flip-flops

A flip-flop is described in char/cells.tcl by its clock pin, its inputs, its stored bits with the next state that each takes at a clock rise, the function of the bits that each output shows, an optional clear and its dual-rail pairs. Next states, functions and the clear are Liberty expressions. burail_drtspc_dff_1 stores IQ_T from D_T and IQ_F from D_F, and Q_T and Q_F show them. burail_phasegen_1 stores IQ0 from !IQ1 and IQ1 from IQ0, is cleared while RESET_B is low, and shows PRE = IQ0 | IQ1 and DIS = IQ0 & IQ1. sky130_fd_sc_hd__dfxtp_1 is described the same way with one bit, so that you can check the flip-flop figures against the kit. Only the cells listed in `char::library_cells` go into the burail Liberty.

The characteriser reads each description as a state machine of its bits. A deck sets a state as a cycle sets it, by a walk of clock rises from the operating point with the inputs at the levels that lead there, because an operating point cannot find the level that a static latch holds. The walk to state 10 (Q1 Q0) of burail_phasegen_1 is a reset and three CLK rises. Every input edge that switches an output gets tables, measured in each state and level of the other inputs in which it does so: the CLK rise, and the edge of each clear pin that asserts the clear. Where one output edge starts from more than one state, as PRE falls under RESET_B from three states at either CLK level, two transients screen them: one at the middle slew and load, and one at the slowest slew (1.5 ns) at the middle load. Every state that is the slowest of an output edge at either point runs the whole table, and each point of the table is that of the slowest of them there, with its own transition and energy. The slowest state of the clear changes between the two points. One run of the clear's arc deck with all six states through the whole table, at both corners, on the extracted cell of the commit that added the second screen, found the slowest state at each of the 49 points to be state 11 with CLK low or with CLK high, the two that the screens keep. With CLK high it is the slower at the 1.5 ns slew, by up to 11% (DIS at 0.5 fF, tt_025C_1v80), and with CLK low at the fast slews. Copies whose states follow one another are one instance of the cell that makes their edges in turn, so the four CLK steps of burail_phasegen_1 need no walk beyond the reset. Each such chain is a deck of its own, because ngspice's time grows faster than the number of instances in one deck. A deck walks once at each load, up to an edge before the clock leaves its last level, and every point at that load starts from the state the walk leaves, held on each node for the operating point as a search step holds it (see below). A screen, with one point, walks in its own transient.

The Liberty of a flip-flop has an ff group for each stored bit, clocked on CLK with its next_state and clear, a function on each output, and the groups below. The ff groups come after the pins, because OpenSTA resolves the names of a next_state as it reads the group. The two bits of burail_phasegen_1 name each other, so IQ0's next state is written by its own bit and the outputs, !(IQ0 & DIS | !IQ0 & PRE), and the characteriser checks that it equals !IQ1 in every state before it writes the file.

| Figure | Liberty | Measured |
|---|---|---|
| CLK to Q | rising_edge, cell_rise, cell_fall and transitions, 7 by 7 over CLK transition and load | in each state and data level in which a CLK rise switches the output, the slowest |
| Clear | clear, cell_fall and fall_transition, 7 by 7 over the clear pin's transition and load | in each state and CLK level in which the clear switches the output, the slowest at each point of those the screens keep |
| Setup and hold | setup_rising and hold_rising, rise and fall constraints, 3 by 3 over CLK transition (index_1) and data transition (index_2) of 0.01, 0.5 and 1.5 ns | by bisection, times at 50% of each swing |
| Recovery and removal | recovery_rising and removal_rising of each clear pin, at the edge that releases the clear, 3 by 3 as setup and hold | by bisection, recovery as a setup after which the CLK rise counts, removal as a hold through which the outputs stand |
| Pulse width | min_pulse_width, rise_constraint for CLK high and fall_constraint for CLK low, and the active level of each clear pin | by bisection at a 0.01 ns transition, the greatest over the states in which the pulse switches an output |
| Pin capacitance and energy | capacitance and scalar rise_power and fall_power on every input | CLK rises and falls in a state that its rise keeps (its data captured, or the cell cleared), and each other pin moves with CLK low |
| Output energy | internal_power related to each pin that switches the output, 7 by 7 | the supply energy of the transient from the edge, less the load's CV2 and leakage |
| Leakage | leakage_power in every state of the inputs and the stored bits, with the bits of a pair complementary, and a clear only where it holds every bit at 0 | each state at an operating point, with the nets that it stores held at their levels, as for the precharged cells |

A leakage condition names each bit by the output that shows that bit alone, and by its own name where none does, as IQ0 and IQ1 of burail_phasegen_1.

A capture works when Q has crossed 50% of its swing toward the captured level within 1.1 times the CLK-to-Q delay of the same point with settled data, stays past 50% until the transient ends, and ends within 10% of the rail. This is the 10% delay degradation of the kit's own Liberty. An output that must keep its level, as PRE does when RESET_B still holds the counter at a CLK rise, works while it stays within 10% of the swing of its rail from the first measured edge on. The setup, hold and pulse width written are the working end of each search plus 2 ps, because a capture at the working end itself failed once when it was simulated again with other edge times. A leakage state takes no walk. Each latch node and each dynamic node of the state is held at its level, and the nodes between off devices of a stack take their settled levels at the operating point.

The searches of one check and edge at one corner run in one ngspice session (`ngspice -p`), over every data pin of the cell, on a single copy of the cell and one search after another, so the models load once and each step is one short transient. Each pin's pulse widths have a session of their own. The sessions share the worker pool, one thread each, and those with the most searches at the slowest corner start first. A search first walks the copy to its state, up to one edge before its first measured edge, and reads the level of every node inside the cell and of each output there. Every later step starts from that state: a source on each of those nodes holds it for the operating point and lets go 1 fs later, so a step's transient covers only the measured edges. A search that needs the state an earlier one left does not walk again. The test char-arc-held-same runs points of the CLK arc of burail_phasegen_1 both ways in ngspice, and their delays agree within 0.05 ps and their charges within 0.1%.

Each search has a range of -1.25 to 1.25 ns for setup, hold, recovery and removal, and 0 to 1.25 ns for a pulse width, times 2 at ss_100C_1v60. Its first step measures the reference delay at the working end of the range. A search with no first estimate then checks that the far end fails, and halves its bracket until it is at most 2 ps wide. A search with an estimate probes below it until the capture fails, widening the probe fourfold each time it works, then above it until the capture works, and then halves the bracket. A data pin's estimate is the bracket that an earlier pin found at the same point, so each point of the false rail of burail_drtspc_dff_1 takes three steps. Otherwise the estimate comes from the points of its own table found so far, with a spread of 8 ps for the plane through three neighbours, 64 ps for the line through two and 128 ps for one neighbour, each times the corner's slowness. A pulse of a level that an earlier state already needs is tried first at the greatest such width, because the Liberty takes the greatest over the states, and it ends there when the capture works. Otherwise it probes 64 ps above that width, times the slowness, and then halves its bracket. A reference that fails, a far end that works, a failure above a working value, a search still open after 40 steps, or a measure that is missing or cannot be read stops the run with the cell, arc and point.

### The kit register as a second measurement

`make kit` extracts sky130_fd_sc_hd__dfxtp_1 with `signoff extract` into build/kit, characterises it with the same decks at both corners, and prints every figure beside the kit's own Liberty (libs.ref/sky130_fd_sc_hd/lib). Delay and slew are compared at CLK transitions of 0.01 and 1.5 ns, which both grids hold, and at three loads. Where the kit's table has no such load, its value is taken on a straight line between its neighbours and the row is marked. The Liberty that it writes, build/kit/dfxtp_check__CORNER.lib, is used by no view. `make kit` then simulates every setup, hold and pulse width again, at its value and 30% short of it, and prints whether the capture works and whether Q still ends at the captured level.

The differences below come from `make kit JOBS=2` at the commit that added it, each the characteriser's figure less the kit's. CLK-to-Q is compared at CLK transitions of 0.01 and 1.5 ns and loads of 0.5, 9.0 and 162 fF, setup and hold at all 9 points of each table, and pulse widths at a 0.01 ns CLK transition.

| Figure | tt_025C_1v80, median size and largest difference | ss_100C_1v60, median size and largest difference |
|---|---|---|
| CLK to Q delay, Q rising | 25 ps, +156 ps at 162 fF | 162 ps, -211 ps |
| CLK to Q delay, Q falling | 17 ps, -24 ps | 125 ps, -338 ps |
| CLK to Q transition, Q rising | 15 ps, +223 ps at 162 fF | 3 ps, -16 ps |
| CLK to Q transition, Q falling | 3 ps, -37 ps | 19 ps, -320 ps at 162 fF |
| Setup, rise and fall | 26 ps, +73 ps | 32 ps, +94 ps |
| Hold, rise and fall | 12 ps, -29 ps | 28 ps, -88 ps |
| Least CLK pulse, high and low | -4 ps and +28 ps | -89 ps and -47 ps |
| Pin capacitance, CLK and D | +10% and +9% | +15% and +13% |
| Cell leakage | 0.015 nW against 0.0084 nW | 0.028 nW against 14.6 nW |

At ss_100C_1v60 the characteriser's CLK-to-Q is 6% to 20% faster than the kit's Liberty at every point compared. At tt_025C_1v80 it agrees within 30 ps except for Q rising into 162 fF, where its delay is some 10% and its transition 15% longer. The kit's leakage rises some 1700 times from tt_025C_1v80 to ss_100C_1v60, while the characteriser's does not double. The cell leakage row comes from the leakage decks alone, run on the same netlist after leakage became the power of every source. Of the 80 setup, hold and pulse width values, every one works when simulated again, and 78 are disturbed 30% short of it. The two that are not are setups of 2.0 ps and -4.1 ps, where 30% is less than 1.3 ps.

On 2 cores the run took 7.3 minutes: 5.5 minutes to characterise both corners and 1.8 minutes to simulate the constraints again.

## The routed block

block/burail_block.v is a small NSDDL datapath that uses every cell of the library. Eight data bits and three select bits are held as static dual-rail pairs in burail_drtspc_dff_1 registers clocked by DIS, a tree of seven burail_nsddl_mux2_1 selects one data bit, a burail_dnor_1 pair inverts it, and an output burail_drtspc_dff_1 captures the result on the next DIS rise. A sky130_fd_sc_hd__buf_1 on each DNOR output holds the discharge off the output register's D until its hold time has passed, because the clock tree brings DIS to the output register later than to the DNOR. burail_phasegen_1 makes PRE and DIS from CLK, and its RESET_B is the block's.

| Port | Direction | Function |
|---|---|---|
| CLK | input | four times the datapath rate, 400 MHz in the SDC |
| RESET_B | input | holds the phase counter in precharge while low |
| D[7:0] | input | data, loaded at a DIS rise |
| S[2:0] | input | selects data bit number S, loaded with D |
| Q_F, Q_T | output | the selected bit and its complement, one datapath cycle after D and S are loaded |

`make block` copies the block's sources and the cells' LEF, Liberty and GDS into build/block/inputs and runs OpenROAD-flow-scripts on the sky130hd platform there, with ADDITIONAL_SITES = burail_dbl so that `initialize_floorplan -additional_sites` makes double-height rows over the unithd rows. The kit's tap cells stand in every row, and PRE and DIS are generated clocks for clock tree synthesis. The flow's seed is fixed (OR_SEED = 1). Note that pdngen gives a double-height row the rails of a single row, so block/pdn.tcl takes the burail_dbl rows out while the grid is made and block/post_pdn.tcl puts them back. Global placement removes every buffer left from synthesis, so block/pre_place.tcl marks the two hold buffers dont_touch after the grid is connected. `make block` stops with the file's name if a view is missing, and leaves 6_final.odb, .gds, .v, .spef and .sdc in build/block, which the routed check of `signoff` reads.

block/burail_block_tb.v runs the datapath for 200 cycles from a fixed seed and checks each output pair against the selected bit. `make sim` runs it with block/sim.tcl on the RTL and on the routed netlist, and each run ends with a line "N passed, N failed". It compiles with the cells' specify delays, because the output register samples the DNOR outputs on the DIS rise that discharges them, which is the capture bound of the clocking plan.

`make sta` runs block/sta.tcl, OpenSTA on the routed netlist with the flow's SPEF, at each corner's Liberty. It prints three slacks in ps, one for each bound of the clocking plan, with every path it measured.

| Slack | Earlier event | Later event |
|---|---|---|
| capture_slack_ps | DIS arrival at each output register plus its hold time | DIS arrival at the DNOR plus its fastest DIS arc and the hold buffer to D |
| launch_slack_ps | DIS arrival at each multiplexer plus its slowest DIS arc | DIS arrival at the select register plus its least clock-to-Q and the path to the select pin |
| evaluation_slack_ps | PRE arrival at a first-level multiplexer plus the slowest path through the tree and the DNOR to D, plus setup | DIS arrival at the output register, one CLK period after the PRE rise |

Each slack is the later event less the earlier one, taken over every path of its kind. The flow puts a buffer on a select net that drives several multiplexers, so the launch path follows the wire and any such buffers from the register to the select pin, at their least delays. The evaluation path starts at PRE of a multiplexer whose data inputs come from registers, because those inputs have settled before PRE rises, and follows each data input that a precharged cell drives. Every arc on it is read in its slowest legal state. The script stops with a non-zero status and prints no slack when a view is missing, the SPEF leaves a net out, OpenSTA fails or a line of its report cannot be read.

`signoff` runs the same script at both corners as the bench sta, and the locked rows sta_capture, sta_launch and sta_evaluation hold each slack at or above zero. You can run it alone with `signoff sim signoff/burail.toml sta` after `make block`. Under signoff the script also compares the netlist that signoff extracted for burail_dnor_1 with build/extracted/burail_dnor_1.spice, from which `make lib` characterised the Liberty, and fails if they differ.

| Corner | capture_slack_ps | launch_slack_ps | evaluation_slack_ps |
|---|---|---|---|
| tt_025C_1v80 | 131.499 | 354.987 | 1382.481 |
| ss_100C_1v60 | 272.168 | 609.206 | 474.798 |

These figures come from `make sta` on the block routed by `make block` at the commit that put burail_drtspc_dff_1 in place of the kit registers. The SPEF is the flow's single extraction, used at both corners. With pairs of sky130_fd_sc_hd__dfxtp_1 as registers the same script gave a capture slack of -23.370 ps at tt_025C_1v80 and -26.456 ps at ss_100C_1v60 before the hold buffers, and 52.500 ps and 117.288 ps with them.

The register cell and its clock, data and output pins are named once, near the top of block/sta.tcl.

## The side-channel study

The study sets the extracted burail_nsddl_mux2_1 beside the extracted sky130_fd_sc_hd__mux2i_1 in one ngspice session for each corner. The inputs visit all 64 ordered pairs of (A, B, S) states, one 10 ns cycle each, and benches/nsd.tcl prints the energy of every cycle and, for each cell, Emax, Emin, Eav, delta, sigma and NSD as the paper defines them. `signoff run` holds the ratio of the two NSDs below 1 at both corners and in 30 mismatch samples, and the rail imbalance of the NSDDL mux within 0.15 fF. The guide The side-channel study describes the method and gives the results.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| NSD of burail_nsddl_mux2_1 | 1.41 % | 1.31 % |
| NSD of sky130_fd_sc_hd__mux2i_1 | 112.1 % | 109.9 % |
| nsd_ratio | 0.0126 | 0.0119 |
| Mean cycle energy, NSDDL mux and mux2i_1 | 78.1 fJ and 9.2 fJ | 62.1 fJ and 7.5 fJ |
| rail_imbalance_ff | -0.0148 | -0.0146 |

These figures come from `signoff sim signoff/burail.toml nsd --samples 0` on the cells of the commit that added the study. Over 30 mismatch samples at tt_025C_1v80 the ratio ran from 0.0119 to 0.0133.

## Dynamic margins

The DNOR nodes and the register's inner nodes float for part of every cycle, so the cells work only within a range of phase lengths. The bench `margins` measures that range on the extracted cells at ss_100C_1v60, and doc/margins.rst describes it. `signoff sim signoff/burail.toml margins --corner ss_100C_1v60` gave these figures on the cells of the commit that added the bench, and the bench took 161 s of one core within `signoff run signoff/burail.toml --only spec`.

| Figure | Measured | Row |
|---|---|---|
| eval_hold_ns, burail_dnor_1 | 29371 | at least 500 |
| min_gap_ps | 0, the end of the search, which passes | at most 250 |
| tspc_min_clock_mhz | 0.001, the end of the list, which passes | at most 0.5 |
| tspc_min_pulse_ps, high CLK pulse | 372.5 | at most 400 |

Evaluation lasts one CLK period. At ss_100C_1v60, with an inv_1 on each DNOR output as in the bench, CLK must therefore run at 34 kHz or faster (a datapath clock of 8.5 kHz). A lighter load or a fast hot corner holds the node for less, and the bench measures neither (doc/margins.rst, Choosing a clock). DIS must stay high for at least 372.5 ps.

## Tests

`make test` runs the tcltest suites, tests/all.tcl in tclsh and tests/magic.tcl inside Magic. The tclsh suite includes the characteriser, the specify generator, the CDL writer, the steps of `burail::views`, the datasheet generator, the NSD analysis, the phase generator analysis and the margin analysis. Run it after `make`, because some of its tests read the built views. One runs ngspice on the built netlist of burail_dnor_1 at its Liberty's max_capacitance, and another runs a copy of the NSD bench with known capacitors. Two set the leakage of one state of burail_dnor_1 and of burail_drtspc_dff_1 beside VDD times the summed current of the state's off devices, each run alone in ngspice at its terminals' voltages, within 20%. Two read the built Liberty and hold every leakage state at or above zero, and above at ss_100C_1v60 than at tt_025C_1v80. One compares the margin bench's evaluation hold with a hand calculation. The phase generator's own deck with known capacitors needs no build. Inputs written for the tests are in tests/cases, files taken from elsewhere in tests/fixtures, and the planted faults in tests/faults.

A test that fails on a known miss of the design is listed in tests/misses.tcl with the row of signoff/pending that describes it. It runs in full like every other test, and its failure is printed as a listed miss and does not fail the suite. A listed test that passes fails the suite, so that its row leaves pending, and so does a listed row that pending does not hold. Each suite prints its cases as they run and ends with a line "N passed, N failed, N listed misses".

## Open items

signoff/pending lists every figure not yet met and every cell, view, study and fault of the brief not built yet, one row each with its reason. CI prints it at the end of every run.
