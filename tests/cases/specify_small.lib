/* Test input written for tests/specify.test: one cell, two outputs, small tables */
library (specify_small) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell (specify_small) {
        area : 1.5;
        statetable ("PRE DIS A", "N") {
            table : "L - - : - : H, \
                     H H - : - : L, \
                     H L H : - : L, \
                     H L L : - : N";
        }
        pin (A) { direction : input; capacitance : 0.001; }
        pin (PRE) { direction : input; capacitance : 0.002; }
        pin (DIS) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            internal_node : "N";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.14, 0.1504, 0.16", \
                            "0.17, 0.18, 0.19");
                }
            }
            timing () {
                related_pin : "PRE";
                timing_sense : negative_unate;
                timing_type : combinational;
                /* indices from the template */
                cell_rise (delay_3x3) {
                    values ("0.21, 0.22, 0.23", \
                            "0.24, 0.2496, 0.26", \
                            "0.27, 0.28, 0.29");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.05, 0.06, 0.07", \
                            "0.08, 0.0881, 0.09", \
                            "0.1, 0.11, 0.12");
                }
            }
            timing () {
                related_pin : "DIS";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.02, 0.031, 0.04", \
                            "0.03, 0.04, 0.05");
                }
            }
            timing () {
                related_pin : "DIS";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "PRE&!A";
                sdf_cond : "PRE&!A";
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.009, 0.012, 0.015", \
                            "0.014, 0.019, 0.024", \
                            "0.02, 0.026, 0.032");
                }
            }
        }
        pin (Z) {
            direction : output;
            function : "!N";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.002, 0.01, 0.05, 0.1");
                    values ("0.3, 0.35, 0.4, 0.45, 0.5", \
                            "0.36, 0.39, 0.412, 0.44, 0.47", \
                            "0.5, 0.55, 0.6, 0.65, 0.7");
                }
            }
        }
    }
}
