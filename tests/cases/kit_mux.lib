/* Small Liberty for the kit_mux tests */
library (burail__tt_025C_1v80) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (burail_nsddl_mux2_1) {
        area : 35.034;
        cell_leakage_power : 1.5;
        leakage_power () {
            value : 1.0;
            when : "PRE";
        }
        leakage_power () {
            value : 3.5;
            when : "!PRE&DIS";
        }
        leakage_power () {
            value : 0.2;
            when : "!PRE&!DIS";
        }
        pin (A_T) {
            direction : input;
            capacitance : 0.0008;
        }
        pin (B_T) {
            direction : input;
        }
        pin (Y_T) {
            direction : output;
            timing () {
                related_pin : "A_T";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.2, 0.2", "0.4, 0.4");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B_T";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.3, 0.3");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "DIS";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.3, 0.3", "0.35, 0.35");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "DIS";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "PRE&A_T";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.25, 0.25");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "DIS";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "PRE&!A_T";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.2, 0.2");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
        pin (Y_F) {
            direction : output;
            timing () {
                related_pin : "A_F";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.2, 0.2", "0.3, 0.3");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B_F";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.2, 0.2", "0.5, 0.5");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.15");
                    index_2 ("0.004, 0.008");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
}
