/* A constructed written library for the full report tests; every number is made up. */
library (ogrin_seq__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* measured by run full-ccccccc-2026-12-20-1 */
        area : 15.0;
    }
    cell ("sky130_fd_sc_hd__dlxbn_2") {
        /* measured by run full-ccccccc-2026-12-20-1 */
        area : 21.3;
    }
}
