/* A constructed written library for the fixed-case and table tests, with every table its cell derives
   but the one its list names; every number is made up. */
library (ogrin__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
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
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        /* measured by run ci-aaaaaaa-2026-12-20-1 */
        clock_gating_integrated_cell : "latch_posedge";
        area : 17.5;
        cell_leakage_power : 0.21;
        leakage_power () {
            value : 0.18;
            when : "!CLK&!GATE";
        }
        leakage_power () {
            value : 0.24;
            when : "CLK&GATE";
        }
        pin ("CLK") {
            clock_gate_clock_pin : "true";
            clock : "true";
            direction : "input";
            capacitance : 0.004;
            rise_capacitance : 0.0038;
            fall_capacitance : 0.004;
            timing () {
                fall_constraint ("mpw_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.14, 2.4");
                }
                related_output_pin : "GCLK";
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
            }
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.0019;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.11, 0.33", "0.09, 0.28");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.12, 0.47", "-0.05, 0.30");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.05, -0.27", "-0.02, -0.19");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.12, -0.47", "0.05, -0.30");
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
                    values ("0.15, 1.2", "0.35, 1.4");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.16, 0.9", "0.30, 1.1");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.02, 1.5", "0.2, 1.6");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.02, 1.0", "0.15, 1.1");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
    }
}
