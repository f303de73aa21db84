/* A small library built for the Liberty reader tests; not from any kit. */
library (ogrin_small) {
    define (ogrin_note, cell, string);
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns" ;
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_fall : 80 ;
    nom_voltage : 1.8
    nom_temperature : 25
    nom_process : 1 ; // the ';' above is missing on purpose
    voltage_map (VPWR, 1.8);
    lu_table_template (tpl_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001 0.01");
    }
    ogrin_unknown_group (x) {
        foo : 1;
    }
    cell ("ogrin_buf") {
        ogrin_note : "a note that goes on \
over two lines";
        area : 3.75;
        pg_pin (VPWR) { pg_type : primary_power; }
        pin (A, B) {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : output;
            function : "A & B";
            power_down_function : (!VPWR + VGND);
            timing () {
                related_pin : "A B";
                timing_sense : positive_unate;
                cell_rise (tpl_2x2) {
                    values ("0.1, 0.2", \
                            "0.3, 0.45");
                }
                /* a comment
                   over two lines */
                cell_fall (tpl_2x2) {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.11, 0.21", "0.31, 0.41");
                }
            }
            internal_power () {
                rise_power (scalar) { values ("0.5"); }
            }
        }
    }
}
