# Cells and corners

namespace eval char {
    # Input transitions of every table in ns (20% to 80%)
    variable slews {0.01 0.025 0.06 0.15 0.35 0.8 1.5}

    # Outputs may not be slower than this, which sets max_capacitance
    variable max_transition 1.5

    # Edge of the input at every other step of a deck, and the slew of pin capacitance runs, in ns
    variable edge 0.05
    variable pin_slew 0.15

    # States in one leakage deck, because ngspice's set-up time grows faster than the number
    # of devices
    variable leakage_copies 4

    # Longest time step of a transient, in ns
    variable step 0.01

    # A corner's slowness scales each cell's settling time
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25 slowness 1}
        ss_100C_1v60 {process ss vdd 1.6 temp 100 slowness 2}
    }

    # Every output of these cells is a DNOR node or a function of DNOR nodes. A node is set
    # while PRE is low and cleared by DIS, or by PRE with its input. Loads are in pF, up to
    # a little over max_capacitance, and a table's transient lasts 1 ns past the input ramp
    # plus settle ns for each pF of load, at the typical corner.
    #
    # stored lists the nets that a cell holds on their own charge or in a latch, each with the
    # states in which it does and its level there, as Liberty expressions of the inputs and
    # bits. A leakage deck holds each at its level. A DNOR node floats with PRE high, DIS low
    # and its input low, and leakage takes it in evaluation, at 1 as precharge left it.
    variable cells {
        burail_dnor_1 {
            inputs {A_T A_F PRE DIS}
            nodes {N_T A_T N_F A_F}
            outputs {Y_T N_T Y_F N_F}
            legal {PRE | !DIS}
            rails {A_T A_F}
            stored {
                Y_T {PRE & !DIS & !A_T} 1
                Y_F {PRE & !DIS & !A_F} 1
            }
            loads {0.0005 0.0013 0.0032 0.0075 0.016 0.032 0.064}
            settle 100
        }
        burail_nsddl_mux2_1 {
            inputs {A_T A_F B_T B_F S_T S_F PRE DIS}
            nodes {NL_T A_T NR_T B_T NL_F B_F NR_F A_F}
            outputs {
                Y_T {!(NL_T & S_F | S_T & NR_T)}
                Y_F {!(NL_F & S_T | S_F & NR_F)}
            }
            legal {(S_T ^ S_F) & (PRE | !DIS)}
            pairs {S_T S_F}
            rails {A_T A_F B_T B_F}
            stored {
                nl_t {PRE & !DIS & !A_T} 1
                nr_t {PRE & !DIS & !B_T} 1
                nl_f {PRE & !DIS & !B_F} 1
                nr_f {PRE & !DIS & !A_F} 1
            }
            loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}
            settle 100
        }
    }

    # Positive-edge flip-flops. At a clock rise each stored bit takes its next state, a function
    # of the inputs and the bits, and while a clear is true every bit is held at 0. Each output
    # is a function of the bits. Data pins named in rails are one dual-rail pair, so the bits
    # they store are complementary in every state that is characterised.
    #
    # Each rail of the TSPC register stores QB = !IQ while CLK is low. With CLK high it stores
    # X = !IQ while D is low, because P2 and N1 are then both off, and Y = IQ, except where a
    # captured 0 and a low D leave X high, so that N2 and N3 hold Y low.
    dict set cells burail_drtspc_dff_1 {
        kind flop
        clock CLK
        inputs {D_T D_F CLK}
        bits {IQ_T D_T IQ_F D_F}
        outputs {Q_T IQ_T Q_F IQ_F}
        rails {D_T D_F}
        stored {
            qb_t {!CLK} {!IQ_T}
            y_t {CLK & (IQ_T | D_T)} IQ_T
            x_t {CLK & !D_T} {!IQ_T}
            qb_f {!CLK} {!IQ_F}
            y_f {CLK & (IQ_F | D_F)} IQ_F
            x_f {CLK & !D_F} {!IQ_F}
        }
        loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}
        settle 200
    }

    # The kit register's master (a_466_413 and its inverse a_634_159) holds while CLK is high
    # and its slave (a_891_413 and its inverse a_1059_315, which drives Q) while CLK is low.
    # The nets are named as Magic extracts the kit's layout.
    dict set cells sky130_fd_sc_hd__dfxtp_1 {
        kind flop
        clock CLK
        inputs {CLK D}
        bits {IQ D}
        outputs {Q IQ}
        stored {
            a_466_413 CLK {!IQ}
            a_634_159 CLK IQ
            a_891_413 {!CLK} IQ
            a_1059_315 {!CLK} {!IQ}
        }
        loads {0.0005 0.0013104 0.0034346 0.0090016 0.023592 0.061833 0.16206}
        settle 20
    }

    # The phase generator: a two-bit Johnson counter on CLK, cleared while RESET_B is low,
    # whose outputs drive clock trees. Each bit's master (M1 = Q, M2 = !Q) holds while CLK is
    # high and its slave (S1 = !Q, S2 = Q) while CLK is low. With RESET_B low the NANDs set
    # both, so nothing is stored.
    #
    # OpenSTA resolves the names of a next_state as it reads the ff group, so no bit may name a
    # bit written after it, and the two bits name each other. written gives IQ0's next state in
    # the Liberty by its own bit and the outputs (IQ1 is DIS where IQ0 is 1, else PRE).
    dict set cells burail_phasegen_1 {
        kind flop
        clock CLK
        clear !RESET_B
        inputs {CLK RESET_B}
        bits {IQ0 !IQ1 IQ1 IQ0}
        written {IQ0 {!(IQ0 & DIS | !IQ0 & PRE)}}
        outputs {PRE {IQ0 | IQ1} DIS {IQ0 & IQ1}}
        stored {
            m1_0 {CLK & RESET_B} IQ0
            m2_0 {CLK & RESET_B} {!IQ0}
            m1_1 {CLK & RESET_B} IQ1
            m2_1 {CLK & RESET_B} {!IQ1}
            s1_0 {!CLK & RESET_B} {!IQ0}
            s2_0 {!CLK & RESET_B} IQ0
            s1_1 {!CLK & RESET_B} {!IQ1}
            s2_1 {!CLK & RESET_B} IQ1
        }
        loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}
        settle 200
    }

    # A static kit cell, measured by char/kit_mux.tcl for the comparison with
    # burail_nsddl_mux2_1 and never written into a Liberty. Loads are in pF.
    dict set cells sky130_fd_sc_hd__mux2i_1 {
        kind static
        inputs {A0 A1 S}
        outputs {Y {!A0 & !S | !A1 & S}}
        loads {0.0005 0.004 0.032}
        settle 20
    }

    # Cells of the burail Liberty. The kit register is described only for the second
    # measurement of the flip-flop figures.
    variable library_cells {burail_dnor_1 burail_nsddl_mux2_1 burail_drtspc_dff_1 burail_phasegen_1}
}
