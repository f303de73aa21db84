/* A constructed written library for the record tests, with every table its cells derive but the one
   its list names; every number is made up. */
library (ogrin_scan__tt_025C_1v80) {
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
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        /* measured by run scan-aaaaaaa-2026-12-21-1 */
        area : 21.3;
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        cell_leakage_power : 0.52;
        leakage_power () {
            value : 0.47;
            when : "!CLK";
        }
        leakage_power () {
            value : 0.57;
            when : "CLK";
        }
        pin ("CLK") {
            clock : "true";
            clock_gate_clock_pin : "true";
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                rise_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.22, 0.32");
                }
                fall_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.23, 0.33");
                }
            }
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.11, 0.21", "0.31, 0.41");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.12, 0.22", "0.32, 0.42");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.13, 0.23", "0.33, 0.43");
                }
            }
        }
        pin ("SCE") {
            clock_gate_test_pin : "true";
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.15, 0.25", "0.35, 0.45");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.16, 0.26", "0.36, 0.46");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.17, 0.27", "0.37, 0.47");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.18, 0.28", "0.38, 0.48");
                }
            }
        }
        pin ("GCLK") {
            clock_gate_out_pin : "true";
            direction : "output";
            state_function : "(CLK*M0)";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.34, 0.44", "0.54, 0.64");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.35, 0.45", "0.55, 0.65");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.36, 0.46", "0.56, 0.66");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.37, 0.47", "0.57, 0.67");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        /* measured by run scan-aaaaaaa-2026-12-21-1 */
        area : 26.3;
        cell_leakage_power : 0.61;
        leakage_power () {
            value : 0.56;
            when : "!CLK";
        }
        leakage_power () {
            value : 0.66;
            when : "CLK";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0019;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.39, 0.49");
                }
                fall_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.4, 0.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.27, 0.37", "0.47, 0.57");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.28, 0.38", "0.48, 0.58");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.29, 0.39", "0.49, 0.59");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.31, 0.41", "0.51, 0.61");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.32, 0.42", "0.52, 0.62");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.33, 0.43", "0.53, 0.63");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.34, 0.44", "0.54, 0.64");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.0016;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.36, 0.46", "0.56, 0.66");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.37, 0.47", "0.57, 0.67");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.38, 0.48", "0.58, 0.68");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.39, 0.49", "0.59, 0.69");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.55, 0.65", "0.75, 0.85");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.56, 0.66", "0.76, 0.86");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.57, 0.67", "0.77, 0.87");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.58, 0.68", "0.78, 0.88");
                }
            }
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
    }
}
