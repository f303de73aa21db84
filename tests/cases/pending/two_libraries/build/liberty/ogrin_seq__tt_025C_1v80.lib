/* A constructed written library for the left-out list and table tests, with every table its cell
   derives but the one its list names; every number is made up. */
library (ogrin_seq__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (vio_2_2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (mpw_2) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* measured by run ci-aaaaaaa-2026-12-20-1 */
        /* measured by run ci-bbbbbbb-2026-12-20-2 */
        area : 15.0;
        cell_leakage_power : 0.16;
        leakage_power () {
            value : 0.15;
            when : "!D&!GATE";
        }
        leakage_power () {
            value : 0.17;
            when : "D&GATE";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.08, 0.31", "-0.02, 0.22");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.04, -0.25", "0.03, -0.17");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.06, -0.29", "0.04, -0.2");
                }
            }
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.2, 1.9");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.25, 1.3", "0.4, 1.5");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.27, 1.0", "0.42, 1.2");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.03, 1.5", "0.05, 1.5");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.03, 1.0", "0.05, 1.0");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.3, 1.4", "0.5, 1.6");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.32, 1.1", "0.5, 1.3");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.03, 1.5", "0.05, 1.5");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.03, 1.0", "0.05, 1.0");
                }
            }
        }
    }
}
