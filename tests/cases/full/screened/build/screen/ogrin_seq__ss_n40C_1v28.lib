/* A constructed screening library for the full configuration tests; every number is made up. */
library (ogrin_seq__ss_n40C_1v28) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* measured by run full-eeeeeee-2026-12-21-1 */
        area : 15.0;
    }
    cell ("sky130_fd_sc_hd__dlxbn_2") {
        /* measured by run full-eeeeeee-2026-12-21-1 */
        area : 21.3;
    }
}
