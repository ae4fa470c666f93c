/* ---------------------------------------------------------------------- */
/* structure_hd.lib: structure-only test library with no measured values  */
/* ---------------------------------------------------------------------- */
/* It holds the cell names, pins, functions and the ff group, with        */
/* areas from the kit LEF footprints. There is no timing, capacitance     */
/* or power.                                                              */

library ("structure_hd") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");

    cell ("sky130_fd_sc_hd__clkbuf_2") {
        area : 5.0048;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hd__clkinv_4") {
        area : 8.7584;
        pin ("A") { direction : input; }
        pin ("Y") { direction : output; function : "!A"; }
    }

    cell ("sky130_fd_sc_hd__buf_4") {
        area : 7.5072;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("Y") { direction : output; function : "!(A&B)"; }
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : input; clock : true; }
        pin ("D")   { direction : input; }
        pin ("Q")   { direction : output; function : "IQ"; }
    }
}
