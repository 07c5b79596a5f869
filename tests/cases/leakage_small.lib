/* Test input written for tests/char.test: two cells with leakage in each state */
library (leakage_small) {
    leakage_power_unit : "1nW";
    cell (nokit_inv) {
        area : 1.0;
        cell_leakage_power : 0.015;
        leakage_power () {
            value : 0.01;
            when : "!A";
        }
        leakage_power () {
            value : 0.02;
            when : "A";
        }
        pin (A) { direction : input; capacitance : 0.001; }
        pin (Y) { direction : output; function : "!A"; }
    }
    cell (nokit_buf) {
        area : 1.0;
        cell_leakage_power : 0.035;
        leakage_power () {
            value : 0.03;
            when : "!A";
        }
        leakage_power () {
            value : 0.04;
            when : "A";
        }
        pin (A) { direction : input; capacitance : 0.001; }
        pin (Y) { direction : output; function : "A"; }
    }
}
