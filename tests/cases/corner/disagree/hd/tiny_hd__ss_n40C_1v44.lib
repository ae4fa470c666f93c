/* Tiny header-only Liberty fixture for olclocktree corner tests */
library ("tiny_hd__ss_n40C_1v44") {
    delay_model : "table_lookup";
    /* a comment over lines that must be skipped:
       nom_voltage : 9.99;
    */
    wire_load("Small") {
        slope : 8.3631;
        nom_temperature : 999.0;
    }
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_n40C_1v44";
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.4400000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    voltage_map("VPWR", 1.4400000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.4400000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("tiny_hd__dummy_1") {
        area : 1.0;
    }
}
