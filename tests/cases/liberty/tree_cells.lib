/* ---------------------------------------------------------------------- */
/* tree_cells.lib: pin groups of the cells in the tree tests               */
/* ---------------------------------------------------------------------- */
/* Pin groups and bare timing groups (related pin and sense, no tables),
   with round capacitances rather than measured ones. */

library ("olct_tree_cells") {
    capacitive_load_unit(1.0, "pf");

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_2") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_8") {
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkinv_4") {
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
            }
        }
    }
}
