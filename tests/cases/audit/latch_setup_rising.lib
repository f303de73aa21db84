/* A constructed latch, open while GATE is high, for the audit's structural tests; every number is made up. D setup is taken on the GATE rise, which opens the latch. */
library (audit_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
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
        area : 15.0;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.08, 0.21", "0.15, 0.30");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.14, 0.38", "0.22, 0.45");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.04, -0.17", "0.03, -0.09");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.07, -0.28", "0.01, -0.19");
                }
            }
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.21, 0.95");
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
                    index_2 ("0.0005, 0.16");
                    values ("0.27, 1.3", "0.42, 1.5");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.31, 0.8", "0.52, 1.0");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.04, 1.5", "0.06, 1.5");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.03, 0.6", "0.05, 0.6");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.25, 1.2", "0.33, 1.4");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.30, 0.8", "0.37, 0.9");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.04, 1.5", "0.04, 1.5");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.16");
                    values ("0.03, 0.6", "0.03, 0.6");
                }
            }
        }
    }
}
