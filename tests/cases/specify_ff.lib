/* Test input written for tests/specify.test: a dual-rail register, small tables */
library (specify_ff) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.01, 0.1, 1");
    }
    cell (specify_ff) {
        area : 30.0;
        ff (IQ_T, IQN_T) {
            next_state : "D_T";
            clocked_on : "CLK";
        }
        ff (IQ_F, IQN_F) {
            next_state : "D_F";
            clocked_on : "CLK";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            min_pulse_width_high : 0.21;
            min_pulse_width_low : 0.18;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.227");
                }
                fall_constraint (scalar) {
                    values ("0.126");
                }
            }
        }
        pin (D_T) {
            direction : input;
            capacitance : 0.001;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    values ("0.05, 0.06, 0.07", "0.08, 0.091, 0.10", "0.11, 0.12, 0.13");
                }
                fall_constraint (constraint_3x3) {
                    values ("0.06, 0.07, 0.08", "0.09, 0.102, 0.11", "0.12, 0.13, 0.14");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    values ("-0.03, -0.02, -0.01", "-0.04, -0.031, -0.02", "-0.05, -0.04, -0.03");
                }
                fall_constraint (constraint_3x3) {
                    values ("-0.02, -0.01, 0.0", "-0.03, -0.024, -0.01", "-0.04, -0.03, -0.02");
                }
            }
        }
        pin (D_F) {
            direction : input;
            capacitance : 0.001;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    values ("0.05, 0.06, 0.07", "0.08, 0.093, 0.10", "0.11, 0.12, 0.13");
                }
            }
        }
        pin (Q_T) {
            direction : output;
            function : "IQ_T";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.21, 0.22, 0.23", "0.24, 0.251, 0.26", "0.27, 0.28, 0.29");
                }
                cell_fall (delay_3x3) {
                    values ("0.11, 0.12, 0.13", "0.14, 0.152, 0.16", "0.17, 0.18, 0.19");
                }
            }
        }
        pin (Q_F) {
            direction : output;
            function : "IQN_F";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.21, 0.22, 0.23", "0.24, 0.253, 0.26", "0.27, 0.28, 0.29");
                }
            }
        }
    }
}
