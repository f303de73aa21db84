/* Library header only, for building jobs without the kit. */
library (engine_header) {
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
    slew_derate_from_library : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    operating_conditions (engine_tt) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : engine_tt;
}
