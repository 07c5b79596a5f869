.. Written by char/datasheet.tcl from the burail Liberty of each corner, the cell's LEF
   and its README section. make writes it under build/doc/cells, and make views copies it
   to doc/cells.

burail_drtspc_dff_1
===================

A pair of positive-edge true single-phase clock (TSPC) registers on one CLK, the true rail in the upper row and the false rail in the lower. In a datapath CLK is DIS, so each register captures its rail at the end of evaluation, and its output changes during discharge. The cell is 11 sites wide (5.06 by 5.44 um, 27.5 um2).

Function
--------

The Liberty gives each output as a function of the inputs and the stored state.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - Q_T
     - ``IQ_T``
   * - Q_F
     - ``IQ_F``

Each stored bit takes its next state at the rising edge of its clock.

.. list-table::
   :header-rows: 1

   * - Bit
     - Clock
     - Next state
     - Clear
   * - IQ_T
     - ``CLK``
     - ``D_T``
     - none
   * - IQ_F
     - ``CLK``
     - ``D_F``
     - none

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
   * - D_T
     - input
     - 1.45
     - 1.40
     - data, true and false rail
   * - D_F
     - input
     - 1.45
     - 1.40
     - data, true and false rail
   * - CLK
     - input
     - 7.18
     - 7.01
     - captures on the rising edge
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
   * - Q_T
     - output
     - load up to 30.7
     - load up to 19.3
     - D_T and D_F at the last CLK rise
   * - Q_F
     - output
     - load up to 30.7
     - load up to 19.3
     - D_T and D_F at the last CLK rise

Size
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area (Liberty)
     - 27.526 um2
   * - Width
     - 5.060 um, 11 sites of burail_dbl (0.460 um)
   * - Height
     - 5.440 um

``make pictures`` draws the layout, build/doc/cells/burail_drtspc_dff_1.png, from build/gds/burail_drtspc_dff_1.gds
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
   * - CLK rise
     - Q_T rise
     - any
     - 0.265
     - 0.471
     - 1.73
     - 0.245
   * - CLK rise
     - Q_T fall
     - any
     - 0.320
     - 0.424
     - 0.835
     - 0.0923
   * - CLK rise
     - Q_F rise
     - any
     - 0.265
     - 0.471
     - 1.73
     - 0.245
   * - CLK rise
     - Q_F fall
     - any
     - 0.313
     - 0.419
     - 0.833
     - 0.0925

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
   * - CLK rise
     - Q_T rise
     - any
     - 0.449
     - 0.752
     - 2.72
     - 0.388
   * - CLK rise
     - Q_T fall
     - any
     - 0.538
     - 0.697
     - 1.52
     - 0.160
   * - CLK rise
     - Q_F rise
     - any
     - 0.449
     - 0.752
     - 2.72
     - 0.388
   * - CLK rise
     - Q_F fall
     - any
     - 0.527
     - 0.688
     - 1.52
     - 0.160

Energy per event
----------------

Each figure is the cell's internal energy in fJ, without the charge of the load. An output event is read at 0.15 ns, 4 fF, and an input event that switches no output is a single value.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - tt_025C_1v80 (fJ)
     - ss_100C_1v60 (fJ)
   * - D_T rise
     - any
     - 0.983
     - 0.949
   * - D_T fall
     - any
     - 5.68
     - 4.55
   * - D_F rise
     - any
     - 0.983
     - 0.949
   * - D_F fall
     - any
     - 5.68
     - 4.55
   * - CLK rise
     - any
     - -1.49
     - -0.821
   * - CLK fall
     - any
     - 13.8
     - 11.1
   * - CLK to Q_T rise
     - any
     - 20.9
     - 16.7
   * - CLK to Q_T fall
     - any
     - 20.7
     - 16.5
   * - CLK to Q_F rise
     - any
     - 20.7
     - 16.5
   * - CLK to Q_F fall
     - any
     - 20.9
     - 16.7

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
     - 0.00431
     - ``!D_T&!D_F&!CLK&!Q_T&Q_F``
     - 0.0165
     - ``D_T&!D_F&CLK&!Q_T&Q_F``
     - 0.00944
   * - ss_100C_1v60
     - 0.0279
     - ``D_T&D_F&!CLK&Q_T&!Q_F``
     - 0.0301
     - ``!D_T&D_F&CLK&Q_T&!Q_F``
     - 0.0287

Timing checks at tt_025C_1v80
-----------------------------

A setup, hold, recovery or removal time is read at a related pin transition and a constrained pin transition (ns) of each column heading. A pulse width is a single value.

.. list-table::
   :header-rows: 1

   * - Check
     - Pin
     - Edge
     - Related
     - Value (ns), 0.01 and 0.01 ns
     - Value (ns), 0.5 and 0.5 ns
   * - setup
     - D_T
     - rise
     - CLK
     - 0.00444
     - 0.000331
   * - setup
     - D_T
     - fall
     - CLK
     - 0.127
     - 0.456
   * - hold
     - D_T
     - rise
     - CLK
     - 0.0630
     - 0.178
   * - hold
     - D_T
     - fall
     - CLK
     - -0.0786
     - -0.386
   * - setup
     - D_F
     - rise
     - CLK
     - 0.00444
     - 0.000331
   * - setup
     - D_F
     - fall
     - CLK
     - 0.127
     - 0.456
   * - hold
     - D_F
     - rise
     - CLK
     - 0.0630
     - 0.178
   * - hold
     - D_F
     - fall
     - CLK
     - -0.0786
     - -0.386
   * - width
     - CLK
     - high
     - CLK
     - 0.229
     - \
   * - width
     - CLK
     - low
     - CLK
     - 0.127
     - \

Timing checks at ss_100C_1v60
-----------------------------

A setup, hold, recovery or removal time is read at a related pin transition and a constrained pin transition (ns) of each column heading. A pulse width is a single value.

.. list-table::
   :header-rows: 1

   * - Check
     - Pin
     - Edge
     - Related
     - Value (ns), 0.01 and 0.01 ns
     - Value (ns), 0.5 and 0.5 ns
   * - setup
     - D_T
     - rise
     - CLK
     - 0.00444
     - 0.00383
   * - setup
     - D_T
     - fall
     - CLK
     - 0.224
     - 0.626
   * - hold
     - D_T
     - rise
     - CLK
     - 0.114
     - 0.243
   * - hold
     - D_T
     - fall
     - CLK
     - -0.143
     - -0.545
   * - setup
     - D_F
     - rise
     - CLK
     - 0.00444
     - 0.00383
   * - setup
     - D_F
     - fall
     - CLK
     - 0.224
     - 0.626
   * - hold
     - D_F
     - rise
     - CLK
     - 0.114
     - 0.243
   * - hold
     - D_F
     - fall
     - CLK
     - -0.143
     - -0.545
   * - width
     - CLK
     - high
     - CLK
     - 0.388
     - \
   * - width
     - CLK
     - low
     - CLK
     - 0.212
     - \
