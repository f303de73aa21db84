/* A constructed latch, open while GATE_N is low, with both outputs, for the audit's structural tests; every number is made up. */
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
    cell ("sky130_fd_sc_hd__dlxbn_2") {
        area : 21.3;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.12, 0.25", "0.05, 0.19");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.20, 0.43", "0.13, 0.36");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.07, -0.20", "-0.01, -0.14");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.11, -0.33", "-0.04, -0.25");
                }
            }
        }
        pin ("GATE_N") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                fall_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.26, 1.05");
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
                    index_2 ("0.0005, 0.29");
                    values ("0.30, 1.40", "0.50, 1.60");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.33, 1.03", "0.53, 1.23");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 1.40", "0.05, 1.40");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 0.60", "0.05, 0.60");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.28, 1.38", "0.48, 1.58");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.31, 1.01", "0.51, 1.21");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 1.40", "0.05, 1.40");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 0.60", "0.05, 0.60");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.36, 1.46", "0.56, 1.66");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.34, 1.04", "0.54, 1.24");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.04, 1.40", "0.06, 1.40");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 0.60", "0.05, 0.60");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.35, 1.45", "0.55, 1.65");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.39, 1.09", "0.59, 1.29");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.04, 1.40", "0.06, 1.40");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.29");
                    values ("0.03, 0.60", "0.05, 0.60");
                }
            }
        }
    }
}
