/* ---------------------------------------------------------------------- */
/* arc_tables.lib: small arcs with round values for the arc tests          */
/* ---------------------------------------------------------------------- */
/* Times in ps and loads in fF, so the reader's unit scaling is exercised.
   Every table corner differs from the others. */

library ("olct_arc_tables") {
    delay_model : table_lookup;
    time_unit : "1ps";
    capacitive_load_unit(1.0, "ff");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.5;

    lu_table_template ("slew_by_load_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("10, 50, 200");
        index_2("1, 10, 100");
    }
    lu_table_template ("load_by_slew_2x3") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("1, 2");
        index_2("1, 2, 3");
    }

    cell ("nokit_buf") {
        pin ("A") {
            direction : input;
            capacitance : 2.0;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("slew_by_load_3x3") {
                    values("20, 40, 200", \
                           "30, 52, 230", \
                           "60, 90, 290");
                }
                cell_fall ("slew_by_load_3x3") {
                    values("25, 45, 210", \
                           "35, 58, 245", \
                           "70, 104, 310");
                }
                rise_transition ("slew_by_load_3x3") {
                    index_1("10, 50, 200");
                    index_2("1, 10, 100");
                    values("30, 80, 700", \
                           "34, 86, 712", \
                           "50, 100, 740");
                }
                fall_transition ("slew_by_load_3x3") {
                    values("6, 24, 200", \
                           "10, 28, 206", \
                           "30, 50, 230");
                }
            }
        }
    }

    /* Load is index_1 here, and every table gives its own indices */
    cell ("nokit_inv") {
        pin ("A") {
            direction : input;
            capacitance : 2.0;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("load_by_slew_2x3") {
                    index_1("4, 8");
                    index_2("20, 40, 80");
                    values("11, 12, 13", \
                           "21, 22, 23");
                }
                cell_fall ("load_by_slew_2x3") {
                    index_1("4, 8");
                    index_2("20, 40, 80");
                    values("14, 15, 16", \
                           "24, 25, 26");
                }
                rise_transition ("load_by_slew_2x3") {
                    index_1("4, 8");
                    index_2("20, 40, 80");
                    values("31, 32, 33", \
                           "41, 42, 43");
                }
                fall_transition ("load_by_slew_2x3") {
                    index_1("4, 8");
                    index_2("20, 40, 80");
                    values("34, 35, 36", \
                           "44, 45, 46");
                }
            }
        }
    }

    /* Faulty arcs */
    cell ("nokit_no_arc") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
        }
    }

    cell ("nokit_no_fall_transition") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("slew_by_load_3x3") {
                    values("20, 40, 200", "30, 52, 230", "60, 90, 290");
                }
                cell_fall ("slew_by_load_3x3") {
                    values("25, 45, 210", "35, 58, 245", "70, 104, 310");
                }
                rise_transition ("slew_by_load_3x3") {
                    values("30, 80, 700", "34, 86, 712", "50, 100, 740");
                }
            }
        }
    }

    cell ("nokit_garbled") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("slew_by_load_3x3") {
                    values("20, 40, 200", "30, 5x2, 230", "60, 90, 290");
                }
                cell_fall ("slew_by_load_3x3") {
                    values("25, 45, 210", "35, 58, 245", "70, 104, 310");
                }
                rise_transition ("slew_by_load_3x3") {
                    values("30, 80, 700", "34, 86, 712", "50, 100, 740");
                }
                fall_transition ("slew_by_load_3x3") {
                    values("6, 24, 200", "10, 28, 206", "30, 50, 230");
                }
            }
        }
    }

    cell ("nokit_short_table") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("slew_by_load_3x3") {
                    values("20, 40, 200", "30, 52, 230", "60, 90, 290");
                }
                cell_fall ("slew_by_load_3x3") {
                    values("25, 45, 210", "35, 58, 245", "70, 104, 310");
                }
                rise_transition ("slew_by_load_3x3") {
                    values("30, 80, 700", "34, 86, 712", "50, 100, 740");
                }
                fall_transition ("slew_by_load_3x3") {
                    values("6, 24, 200", "10, 28, 206");
                }
            }
        }
    }
}
