.. Written by char/datasheet.tcl from the burail Liberty of each corner, the cell's LEF
   and its README section. make writes it under build/doc/cells, and make views copies it
   to doc/cells.

burail_nsddl_mux2_1
===================

The NSDDL 2:1 multiplexer. Each block holds two DNORs, drawn by the same code as burail_dnor_1, and an AOI22 between them that forms the inverting mux. The true block is in the upper row. The false block is the same devices mirrored about the centre rail, with its select rails exchanged and A and B permuted, so that it computes the complement from the other rails.

Function
--------

The Liberty gives each output as a function of the inputs and the stored state.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - Y_T
     - ``!(NL_T & S_F | S_T & NR_T)``
   * - Y_F
     - ``!(NL_F & S_T | S_F & NR_F)``

The nodes NL_T, NR_T, NL_F, NR_F are stored in a Liberty statetable over PRE, DIS, A_T, A_F, B_T, B_F.

.. list-table::
   :header-rows: 1

   * - Phase
     - PRE
     - DIS
     - Y_T, Y_F
   * - Precharge
     - 0
     - 0
     - 0, 0
   * - Evaluation
     - 1
     - 0
     - the selected input, complementary
   * - Discharge
     - 1
     - 1
     - 1, 1
   * - Gap
     - 1
     - 0
     - hold 1, 1

Ports
-----

Input capacitance and the greatest load of each output are given at each corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Capacitance, tt_025C_1v80 (fF)
     - Capacitance, ss_100C_1v60 (fF)
     - Function
   * - A_T
     - input
     - 0.784
     - 0.756
     - data A, true and false rail
   * - A_F
     - input
     - 0.785
     - 0.756
     - data A, true and false rail
   * - B_T
     - input
     - 0.784
     - 0.756
     - data B, true and false rail
   * - B_F
     - input
     - 0.784
     - 0.756
     - data B, true and false rail
   * - S_T
     - input
     - 3.67
     - 3.61
     - select, true and false rail; S = 1 picks B
   * - S_F
     - input
     - 2.80
     - 2.74
     - select, true and false rail; S = 1 picks B
   * - PRE
     - input
     - 6.27
     - 6.21
     - precharge while low
   * - DIS
     - input
     - 6.42
     - 6.30
     - discharge while high
   * - VGND
     - ground
     - \
     - \
     - power and ground rails
   * - VNB
     - body
     - \
     - \
     - n-well and p-well
   * - VPB
     - body
     - \
     - \
     - n-well and p-well
   * - VPWR
     - power
     - \
     - \
     - power and ground rails
   * - Y_T
     - output
     - load up to 27.7
     - load up to 16.1
     - S ? B : A and its complement in evaluation
   * - Y_F
     - output
     - load up to 27.7
     - load up to 16.1
     - S ? B : A and its complement in evaluation

Size
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area (Liberty)
     - 35.034 um2
   * - Width
     - 6.440 um, 14 sites of burail_dbl (0.460 um)
   * - Height
     - 5.440 um

``make pictures`` draws the layout, build/doc/cells/burail_nsddl_mux2_1.png, from build/gds/burail_nsddl_mux2_1.gds
with KLayout.

Delay at tt_025C_1v80
---------------------

Delay is from 50% of the input to 50% of the output, and transition is 20% to 80% of the output, at an input transition (ns) and an output load (fF) of each column heading.

.. list-table::
   :header-rows: 1

   * - From
     - Output
     - Condition
     - Delay (ns), 0.01 ns, 0.5 fF
     - Delay (ns), 0.15 ns, 4 fF
     - Delay (ns), 1.5 ns, 32 fF
     - Transition (ns), 0.15 ns, 4 fF
   * - A_T rise
     - Y_T rise
     - any
     - 0.196
     - 0.365
     - 1.46
     - 0.305
   * - B_T rise
     - Y_T rise
     - any
     - 0.162
     - 0.330
     - 1.42
     - 0.306
   * - PRE rise
     - Y_T rise
     - any
     - 0.191
     - 0.364
     - 1.46
     - 0.305
   * - PRE fall
     - Y_T fall
     - any
     - 0.134
     - 0.241
     - 0.905
     - 0.0780
   * - DIS rise
     - Y_T rise
     - any
     - 0.163
     - 0.307
     - 1.17
     - 0.244
   * - DIS rise
     - Y_T rise
     - ``PRE&A_T&!B_T&!S_F&S_T``
     - 0.120
     - 0.257
     - 1.06
     - 0.223
   * - A_F rise
     - Y_F rise
     - any
     - 0.161
     - 0.330
     - 1.42
     - 0.306
   * - B_F rise
     - Y_F rise
     - any
     - 0.195
     - 0.365
     - 1.46
     - 0.305
   * - PRE rise
     - Y_F rise
     - any
     - 0.191
     - 0.363
     - 1.46
     - 0.305
   * - PRE fall
     - Y_F fall
     - any
     - 0.134
     - 0.241
     - 0.906
     - 0.0778
   * - DIS rise
     - Y_F rise
     - any
     - 0.163
     - 0.307
     - 1.17
     - 0.244
   * - DIS rise
     - Y_F rise
     - ``PRE&!A_F&B_F&S_F&!S_T``
     - 0.120
     - 0.257
     - 1.06
     - 0.223

Delay at ss_100C_1v60
---------------------

Delay is from 50% of the input to 50% of the output, and transition is 20% to 80% of the output, at an input transition (ns) and an output load (fF) of each column heading.

.. list-table::
   :header-rows: 1

   * - From
     - Output
     - Condition
     - Delay (ns), 0.01 ns, 0.5 fF
     - Delay (ns), 0.15 ns, 4 fF
     - Delay (ns), 1.5 ns, 32 fF
     - Transition (ns), 0.15 ns, 4 fF
   * - A_T rise
     - Y_T rise
     - any
     - 0.337
     - 0.610
     - 2.61
     - 0.501
   * - B_T rise
     - Y_T rise
     - any
     - 0.283
     - 0.556
     - 2.54
     - 0.502
   * - PRE rise
     - Y_T rise
     - any
     - 0.331
     - 0.606
     - 2.60
     - 0.501
   * - PRE fall
     - Y_T fall
     - any
     - 0.231
     - 0.373
     - 1.41
     - 0.139
   * - DIS rise
     - Y_T rise
     - any
     - 0.275
     - 0.505
     - 2.11
     - 0.396
   * - DIS rise
     - Y_T rise
     - ``PRE&A_T&!B_T&!S_F&S_T``
     - 0.204
     - 0.422
     - 1.92
     - 0.365
   * - A_F rise
     - Y_F rise
     - any
     - 0.283
     - 0.556
     - 2.54
     - 0.501
   * - B_F rise
     - Y_F rise
     - any
     - 0.336
     - 0.610
     - 2.61
     - 0.500
   * - PRE rise
     - Y_F rise
     - any
     - 0.331
     - 0.605
     - 2.59
     - 0.500
   * - PRE fall
     - Y_F fall
     - any
     - 0.232
     - 0.373
     - 1.41
     - 0.138
   * - DIS rise
     - Y_F rise
     - any
     - 0.274
     - 0.505
     - 2.11
     - 0.396
   * - DIS rise
     - Y_F rise
     - ``PRE&!A_F&B_F&S_F&!S_T``
     - 0.203
     - 0.422
     - 1.92
     - 0.364

Energy per event
----------------

Each figure is the cell's internal energy in fJ, without the charge of the load. An output event is read at 0.15 ns, 4 fF, and an input event that switches no output is a single value.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - tt_025C_1v80 (fJ)
     - ss_100C_1v60 (fJ)
   * - S_T rise
     - any
     - 1.48
     - 1.07
   * - S_T fall
     - any
     - 4.80
     - 3.73
   * - S_F rise
     - any
     - 4.80
     - 3.73
   * - S_F fall
     - any
     - 1.48
     - 1.07
   * - A_T to Y_T rise
     - any
     - 9.40
     - 7.45
   * - B_T to Y_T rise
     - any
     - 8.40
     - 6.84
   * - PRE to Y_T rise
     - any
     - 3.08
     - 2.82
   * - PRE to Y_T fall
     - any
     - 49.4
     - 38.6
   * - DIS to Y_T rise
     - any
     - 10.6
     - 8.38
   * - A_F to Y_F rise
     - any
     - 8.36
     - 6.81
   * - B_F to Y_F rise
     - any
     - 9.35
     - 7.42
   * - PRE to Y_F rise
     - any
     - 3.04
     - 2.78
   * - PRE to Y_F fall
     - any
     - 49.3
     - 38.6
   * - DIS to Y_F rise
     - any
     - 10.5
     - 8.35

Leakage
-------

The range covers every state that the Liberty lists, and cell_leakage_power is its figure for the whole cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (nW)
     - State
     - Greatest (nW)
     - State
     - cell_leakage_power (nW)
   * - tt_025C_1v80
     - 0.00849
     - ``PRE&!DIS&!A_T&!A_F&B_T&B_F&S_T&!S_F``
     - 0.0204
     - ``PRE&!DIS&A_T&A_F&!B_T&B_F&S_T&!S_F``
     - 0.0142
   * - ss_100C_1v60
     - 0.0163
     - ``!PRE&!DIS&!A_T&!A_F&!B_T&!B_F&S_T&!S_F``
     - 0.0217
     - ``PRE&!DIS&A_T&!A_F&B_T&!B_F&S_T&!S_F``
     - 0.0180
