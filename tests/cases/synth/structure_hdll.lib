/* ----------------------------------------------------------------------- */
/* structure_hdll.lib: structure-only test library with no measured values */
/* ----------------------------------------------------------------------- */
/* It holds the cell names, pins and functions, with areas from the        */
/* kit LEF footprints. There is no timing, capacitance or power. The       */
/* kit has no plain D flip-flop.                                           */

library ("structure_hdll") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");

    cell ("sky130_fd_sc_hdll__clkbuf_2") {
        area : 6.256;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hdll__clkbuf_8") {
        area : 15.0144;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hdll__clkinv_4") {
        area : 10.0096;
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
    }

    cell ("sky130_fd_sc_hdll__buf_4") {
        area : 8.7584;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hdll__nand2_1") {
        area : 5.0048;
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("Y") { direction : output; function : "!(A&B)"; }
    }
}
