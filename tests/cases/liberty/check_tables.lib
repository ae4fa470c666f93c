/* ---------------------------------------------------------------------- */
/* check_tables.lib: timing checks with round values for read_check       */
/* ---------------------------------------------------------------------- */
/* Times in ps, so the reader's unit scaling is exercised. Every table
   corner differs from the others. */

library ("olct_check_tables") {
    delay_model : table_lookup;
    time_unit : "1ps";
    capacitive_load_unit(1.0, "ff");

    lu_table_template ("clock_by_data_2x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("10, 100");
        index_2("10, 100, 1000");
    }
    lu_table_template ("clock_3") {
        variable_1 : related_pin_transition;
        index_1("10, 100, 1000");
    }
    lu_table_template ("data_by_clock_2x2") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("10, 100");
        index_2("10, 100");
    }

    cell ("nokit_dff") {
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("clock_3") {
                    values("400, 500, 1300");
                }
                fall_constraint ("clock_3") {
                    index_1("20, 200, 2000");
                    values("700, 900, 2500");
                }
            }
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("clock_by_data_2x3") {
                    values("250, 300, 900", \
                           "150, 210, 820");
                }
                fall_constraint ("clock_by_data_2x3") {
                    index_1("20, 200");
                    index_2("20, 200, 2000");
                    values("520, 610, 1700", \
                           "400, 480, 1550");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("clock_by_data_2x3") {
                    values("-90, -190, -600", \
                           "5, -100, -520");
                }
                fall_constraint ("clock_by_data_2x3") {
                    values("-80, -210, -900", \
                           "15, -110, -800");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }

    cell ("nokit_twice") {
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("clock_by_data_2x3") {
                    values("1, 2, 3", "4, 5, 6");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("clock_by_data_2x3") {
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }

    cell ("nokit_data_first") {
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("data_by_clock_2x2") {
                    values("1, 2", "3, 4");
                }
            }
        }
    }
}
