/* A constructed screening library for the full configuration tests, written before dlxbn_2 joined
   the library; every number is made up. */
library (ogrin_seq__ff_n40C_1v95) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* measured by run full-ddddddd-2026-12-20-3 */
        area : 15.0;
    }
}
