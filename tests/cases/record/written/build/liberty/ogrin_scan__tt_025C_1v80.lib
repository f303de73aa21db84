/* A constructed written library for the record tests; every number is made up. */
library (ogrin_scan__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        /* measured by run scan-aaaaaaa-2026-12-21-1 */
        area : 21.3;
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        /* measured by run scan-aaaaaaa-2026-12-21-1 */
        area : 26.3;
    }
}
