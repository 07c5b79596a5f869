/* Small Liberty for the datasheet tests */
library (burail__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.004, 0.016");
    }
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    cell (burail_test_1) {
        area : 5.0048;
        cell_leakage_power : 0.5;
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        leakage_power () {
            value : 0.4;
            when : "!A&!CLK";
        }
        leakage_power () {
            value : 0.25;
            when : "A&!CLK";
        }
        leakage_power () {
            value : 0.85;
            when : "!A&CLK";
        }
        leakage_power () {
            value : 0.5;
            when : "A&CLK";
        }
        pin (A) {
            direction : input;
            capacitance : 0.0021;
            internal_power () {
                rise_power (scalar) {
                    values ("0.0015");
                }
                fall_power (scalar) {
                    values ("0.0025");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                fall_constraint (constraint_3x3) {
                    values ("0.14, 0.15, 0.16", "0.24, 0.25, 0.26", "0.34, 0.35, 0.36");
                }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0032;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.3");
                }
            }
        }
        pin (Y) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.016;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.101, 0.102, 0.103", "0.111, 0.122, 0.133", "0.201, 0.202, 0.403");
                }
                rise_transition (delay_3x3) {
                    values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
                }
                cell_fall (delay_3x3) {
                    values ("0.091, 0.092, 0.093", "0.094, 0.095, 0.096", "0.097, 0.098, 0.099");
                }
                fall_transition (delay_3x3) {
                    values ("0.011, 0.021, 0.031", "0.041, 0.051, 0.061", "0.071, 0.081, 0.091");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (delay_3x3) {
                    values ("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.009");
                }
            }
        }
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "A";
        }
    }
}
