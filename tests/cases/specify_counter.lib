/* Test input written for tests/specify.test: the phase generator's counter, small tables */
library (specify_counter) {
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
    cell (burail_phasegen_1) {
        area : 50.0;
        ff (IQ0, IQ0_N) {
            clocked_on : "CLK";
            next_state : "!IQ1";
            clear : "!RESET_B";
        }
        ff (IQ1, IQ1_N) {
            clocked_on : "CLK";
            next_state : "IQ0";
            clear : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.001;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.173");
                }
                fall_constraint (scalar) {
                    values ("0.223");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.004;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint (constraint_3x3) {
                    values ("-0.07, 0.03, 0.22", "-0.18, -0.091, 0.05", "-0.23, -0.14, -0.02");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint (constraint_3x3) {
                    values ("0.1, 0.03, -0.01", "0.2, 0.127, 0.09", "0.25, 0.17, 0.13");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint (scalar) {
                    values ("0.272");
                }
            }
        }
        pin (PRE) {
            direction : output;
            function : "IQ0 | IQ1";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.30, 0.32, 0.50", "0.34, 0.368, 0.55", "0.50, 0.52, 0.70");
                }
                rise_transition (delay_3x3) {
                    values ("0.05, 0.07, 0.40", "0.06, 0.08, 0.41", "0.08, 0.10, 0.43");
                }
                cell_fall (delay_3x3) {
                    values ("0.25, 0.27, 0.40", "0.29, 0.307, 0.45", "0.45, 0.47, 0.60");
                }
                fall_transition (delay_3x3) {
                    values ("0.04, 0.06, 0.30", "0.05, 0.07, 0.31", "0.07, 0.09, 0.33");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall (delay_3x3) {
                    values ("0.40, 0.42, 0.60", "0.43, 0.448, 0.63", "0.60, 0.62, 0.80");
                }
                fall_transition (delay_3x3) {
                    values ("0.04, 0.06, 0.30", "0.05, 0.07, 0.31", "0.07, 0.09, 0.33");
                }
            }
        }
        pin (DIS) {
            direction : output;
            function : "IQ0 & IQ1";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.40, 0.42, 0.70", "0.42, 0.435, 0.75", "0.60, 0.62, 0.90");
                }
                rise_transition (delay_3x3) {
                    values ("0.08, 0.12, 0.80", "0.09, 0.13, 0.81", "0.11, 0.15, 0.83");
                }
                cell_fall (delay_3x3) {
                    values ("0.30, 0.33, 0.40", "0.33, 0.350, 0.45", "0.50, 0.53, 0.60");
                }
                fall_transition (delay_3x3) {
                    values ("0.03, 0.05, 0.20", "0.04, 0.06, 0.21", "0.06, 0.08, 0.23");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall (delay_3x3) {
                    values ("0.30, 0.32, 0.50", "0.33, 0.345, 0.53", "0.50, 0.52, 0.70");
                }
                fall_transition (delay_3x3) {
                    values ("0.03, 0.05, 0.20", "0.04, 0.06, 0.21", "0.06, 0.08, 0.23");
                }
            }
        }
    }
}
