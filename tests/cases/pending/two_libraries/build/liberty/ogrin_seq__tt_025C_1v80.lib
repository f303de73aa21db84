/* A constructed written library for the left-out list tests; every number is made up. */
library (ogrin_seq__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* measured by run ci-aaaaaaa-2026-12-20-1 */
        /* measured by run ci-bbbbbbb-2026-12-20-2 */
        area : 15.0;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
