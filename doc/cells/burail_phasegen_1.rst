.. Written by char/datasheet.tcl from the burail Liberty of each corner, the cell's LEF
   and its README section. make writes it under build/doc/cells, and make views copies it
   to doc/cells.

burail_phasegen_1
=================

The phase generator makes PRE and DIS for the precharged cells from one clock. It is a two-bit Johnson counter of static master-slave flip-flops on CLK, so each phase lasts one CLK period and a datapath cycle takes four. An active-low RESET_B holds the counter in precharge. The cell is 21 sites wide (9.66 by 5.44 um, 52.6 um2).

Function
--------

The Liberty gives each output as a function of the inputs and the stored state.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - PRE
     - ``IQ0 | IQ1``
   * - DIS
     - ``IQ0 & IQ1``

Each stored bit takes its next state at the rising edge of its clock.

.. list-table::
   :header-rows: 1

   * - Bit
     - Clock
     - Next state
     - Clear
   * - IQ0
     - ``CLK``
     - ``!(IQ0 & DIS | !IQ0 & PRE)``
     - ``!RESET_B``
   * - IQ1
     - ``CLK``
     - ``IQ0``
     - ``!RESET_B``

.. list-table::
   :header-rows: 1

   * - State (Q1 Q0)
     - Phase
     - PRE
     - DIS
   * - 00
     - Precharge
     - 0
     - 0
   * - 01
     - Evaluation
     - 1
     - 0
   * - 11
     - Discharge
     - 1
     - 1
   * - 10
     - Gap
     - 1
     - 0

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
   * - CLK
     - input
     - 1.64
     - 1.60
     - advances the count on the rising edge
   * - RESET_B
     - input
     - 7.67
     - 7.58
     - clears the count to 00 while low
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
   * - PRE
     - output
     - load up to 32.0
     - load up to 32.0
     - Q0 \| Q1
   * - DIS
     - output
     - load up to 28.3
     - load up to 16.6
     - Q0 & Q1

Size
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Area (Liberty)
     - 52.550 um2
   * - Width
     - 9.660 um, 21 sites of burail_dbl (0.460 um)
   * - Height
     - 5.440 um

``make pictures`` draws the layout, build/doc/cells/burail_phasegen_1.png, from build/gds/burail_phasegen_1.gds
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
     - PRE rise
     - any
     - 0.470
     - 0.604
     - 1.33
     - 0.161
   * - CLK rise
     - PRE fall
     - any
     - 0.392
     - 0.525
     - 1.06
     - 0.125
   * - RESET_B (clear)
     - PRE fall
     - any
     - 0.471
     - 0.601
     - 1.43
     - 0.120
   * - CLK rise
     - DIS rise
     - any
     - 0.487
     - 0.683
     - 1.94
     - 0.290
   * - CLK rise
     - DIS fall
     - any
     - 0.446
     - 0.558
     - 1.00
     - 0.116
   * - RESET_B (clear)
     - DIS fall
     - any
     - 0.347
     - 0.453
     - 1.16
     - 0.0908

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
     - PRE rise
     - any
     - 0.833
     - 1.03
     - 2.27
     - 0.260
   * - CLK rise
     - PRE fall
     - any
     - 0.712
     - 0.911
     - 1.88
     - 0.216
   * - RESET_B (clear)
     - PRE fall
     - any
     - 0.845
     - 1.03
     - 2.15
     - 0.204
   * - CLK rise
     - DIS rise
     - any
     - 0.867
     - 1.17
     - 3.33
     - 0.483
   * - CLK rise
     - DIS fall
     - any
     - 0.803
     - 0.962
     - 1.76
     - 0.191
   * - RESET_B (clear)
     - DIS fall
     - any
     - 0.632
     - 0.778
     - 1.67
     - 0.150

Energy per event
----------------

Each figure is the cell's internal energy in fJ, without the charge of the load. An output event is read at 0.15 ns, 4 fF, and an input event that switches no output is a single value.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - tt_025C_1v80 (fJ)
     - ss_100C_1v60 (fJ)
   * - CLK rise
     - any
     - 34.0
     - 25.0
   * - CLK fall
     - any
     - 39.5
     - 31.5
   * - RESET_B rise
     - any
     - -3.66
     - -2.32
   * - RESET_B fall
     - any
     - 20.4
     - 16.1
   * - CLK to PRE rise
     - any
     - 52.1
     - 36.7
   * - CLK to PRE fall
     - any
     - 47.5
     - 36.9
   * - RESET_B to PRE fall
     - any
     - 80.3
     - 62.6
   * - CLK to DIS rise
     - any
     - 56.2
     - 40.1
   * - CLK to DIS fall
     - any
     - 45.3
     - 35.4
   * - RESET_B to DIS fall
     - any
     - 80.3
     - 62.6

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
     - 0.0213
     - ``!CLK&RESET_B&!IQ0&IQ1``
     - 0.0411
     - ``!CLK&RESET_B&IQ0&!IQ1``
     - 0.0310
   * - ss_100C_1v60
     - 0.0273
     - ``CLK&!RESET_B&!IQ0&!IQ1``
     - 0.0416
     - ``!CLK&RESET_B&IQ0&!IQ1``
     - 0.0355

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
   * - width
     - CLK
     - high
     - CLK
     - 0.307
     - \
   * - width
     - CLK
     - low
     - CLK
     - 0.417
     - \
   * - recovery
     - RESET_B
     - rise
     - CLK
     - -0.179
     - -0.205
   * - removal
     - RESET_B
     - rise
     - CLK
     - 0.228
     - 0.280
   * - width
     - RESET_B
     - low
     - RESET_B
     - 0.409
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
   * - width
     - CLK
     - high
     - CLK
     - 0.576
     - \
   * - width
     - CLK
     - low
     - CLK
     - 0.734
     - \
   * - recovery
     - RESET_B
     - rise
     - CLK
     - -0.309
     - -0.363
   * - removal
     - RESET_B
     - rise
     - CLK
     - 0.407
     - 0.460
   * - width
     - RESET_B
     - low
     - RESET_B
     - 0.723
     - \
