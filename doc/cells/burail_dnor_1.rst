.. Written by char/datasheet.tcl from the burail Liberty of each corner, the cell's LEF
   and its README section. make writes it under build/doc/cells, and make views copies it
   to doc/cells.

burail_dnor_1
=============

A pair of dynamic NOR gates, the true rail in the upper row and the false rail in the lower. Each holds M1 (pfet_01v8_hvt, gate PRE) that precharges Y, M2 and M3 in series (gates PRE and A) that evaluate, and M4 (gate DIS) that discharges. Every device is 0.42 by 0.15 um. The cell is 4 sites wide (1.84 by 5.44 um).

Function
--------

The nodes N_T, N_F are stored in a Liberty statetable over PRE, DIS, A_T, A_F.

.. list-table::
   :header-rows: 1

   * - Phase
     - PRE
     - DIS
     - Y
   * - Precharge
     - 0
     - 0
     - 1
   * - Evaluation
     - 1
     - 0
     - falls if A = 1, otherwise holds
   * - Discharge
     - 1
     - 1
     - 0
   * - Gap
     - 1
     - 0
     - holds 0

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
     - 0.778
     - 0.753
     - data, true and false rail
   * - A_F
     - input
     - 0.778
     - 0.753
     - data, true and false rail
   * - PRE
     - input
     - 2.33
     - 2.30
     - precharge while low
   * - DIS
     - input
     - 2.16
     - 2.11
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
     - load up to 58.6
     - load up to 37.1
     - !A_T and !A_F in evaluation
   * - Y_F
     - output
     - load up to 58.6
     - load up to 37.1
     - !A_T and !A_F in evaluation

Size
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area (Liberty)
     - 10.010 um2
   * - Width
     - 1.840 um, 4 sites of burail_dbl (0.460 um)
   * - Height
     - 5.440 um

``make pictures`` draws the layout, build/doc/cells/burail_dnor_1.png, from build/gds/burail_dnor_1.gds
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
     - Delay (ns), 0.15 ns, 7.5 fF
     - Delay (ns), 1.5 ns, 64 fF
     - Transition (ns), 0.15 ns, 7.5 fF
   * - A_T rise
     - Y_T fall
     - any
     - 0.0214
     - 0.126
     - 1.00
     - 0.106
   * - PRE fall
     - Y_T rise
     - any
     - 0.0494
     - 0.246
     - 1.88
     - 0.213
   * - PRE rise
     - Y_T fall
     - any
     - 0.0221
     - 0.133
     - 1.10
     - 0.108
   * - DIS rise
     - Y_T fall
     - any
     - 0.0128
     - 0.101
     - 0.853
     - 0.0802
   * - DIS rise
     - Y_T fall
     - ``PRE&!A_T``
     - 0.0128
     - 0.101
     - 0.853
     - 0.0802
   * - A_F rise
     - Y_F fall
     - any
     - 0.0214
     - 0.126
     - 1.00
     - 0.106
   * - PRE fall
     - Y_F rise
     - any
     - 0.0494
     - 0.246
     - 1.88
     - 0.213
   * - PRE rise
     - Y_F fall
     - any
     - 0.0221
     - 0.133
     - 1.10
     - 0.108
   * - DIS rise
     - Y_F fall
     - any
     - 0.0128
     - 0.101
     - 0.853
     - 0.0802
   * - DIS rise
     - Y_F fall
     - ``PRE&!A_F``
     - 0.0128
     - 0.101
     - 0.853
     - 0.0802

Delay at ss_100C_1v60
---------------------

Delay is from 50% of the input to 50% of the output, and transition is 20% to 80% of the output, at an input transition (ns) and an output load (fF) of each column heading.

.. list-table::
   :header-rows: 1

   * - From
     - Output
     - Condition
     - Delay (ns), 0.01 ns, 0.5 fF
     - Delay (ns), 0.15 ns, 7.5 fF
     - Delay (ns), 1.5 ns, 64 fF
     - Transition (ns), 0.15 ns, 7.5 fF
   * - A_T rise
     - Y_T fall
     - any
     - 0.0356
     - 0.202
     - 1.58
     - 0.182
   * - PRE fall
     - Y_T rise
     - any
     - 0.0777
     - 0.358
     - 2.65
     - 0.337
   * - PRE rise
     - Y_T fall
     - any
     - 0.0383
     - 0.205
     - 1.64
     - 0.182
   * - DIS rise
     - Y_T fall
     - any
     - 0.0190
     - 0.142
     - 1.22
     - 0.111
   * - DIS rise
     - Y_T fall
     - ``PRE&!A_T``
     - 0.0190
     - 0.142
     - 1.22
     - 0.111
   * - A_F rise
     - Y_F fall
     - any
     - 0.0356
     - 0.202
     - 1.58
     - 0.182
   * - PRE fall
     - Y_F rise
     - any
     - 0.0777
     - 0.358
     - 2.65
     - 0.337
   * - PRE rise
     - Y_F fall
     - any
     - 0.0383
     - 0.205
     - 1.64
     - 0.182
   * - DIS rise
     - Y_F fall
     - any
     - 0.0190
     - 0.142
     - 1.22
     - 0.111
   * - DIS rise
     - Y_F fall
     - ``PRE&!A_F``
     - 0.0190
     - 0.142
     - 1.22
     - 0.111

Energy per event
----------------

Each figure is the cell's internal energy in fJ, without the charge of the load. An output event is read at 0.15 ns, 7.5 fF, and an input event that switches no output is a single value.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - tt_025C_1v80 (fJ)
     - ss_100C_1v60 (fJ)
   * - A_T to Y_T fall
     - any
     - 0.804
     - 0.688
   * - PRE to Y_T rise
     - any
     - 12.9
     - 10.1
   * - PRE to Y_T fall
     - any
     - -1.97
     - -1.38
   * - DIS to Y_T fall
     - any
     - -0.0369
     - 0.0207
   * - A_F to Y_F fall
     - any
     - 0.804
     - 0.688
   * - PRE to Y_F rise
     - any
     - 12.9
     - 10.1
   * - PRE to Y_F fall
     - any
     - -1.97
     - -1.38
   * - DIS to Y_F fall
     - any
     - -0.0369
     - 0.0207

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
     - 0.000119
     - ``!PRE&!DIS&!A_T&!A_F``
     - 0.00810
     - ``PRE&!DIS&A_T&A_F``
     - 0.00414
   * - ss_100C_1v60
     - 0.00287
     - ``!PRE&!DIS&!A_T&!A_F``
     - 0.00549
     - ``PRE&!DIS&A_T&A_F``
     - 0.00457
