/* Garbled statetables: each cell's statetable fails with its FILE:LINE */
library ("statetables") {
    cell ("two_fields") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : H,H - : - : N";
        }
    }
    cell ("four_fields") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L : H,L H : - : H,H - : - : N";
        }
    }
    cell ("input_symbol") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L R : - : H,H - : - : N";
        }
    }
    cell ("current_symbol") {
        statetable ("CLK GATE","M0") {
            table : "L L : N : L,L H : - : H,H - : - : N";
        }
    }
    cell ("next_symbol") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : X,L H : - : H,H - : - : N";
        }
    }
    cell ("lower_case") {
        statetable ("CLK GATE","M0") {
            table : "l L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("three_levels") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H H : - : H,H - : - : N";
        }
    }
    cell ("one_level") {
        statetable ("CLK GATE SCE","M0") {
            table : "L L L : - : L,L : - : H,H - - : - : N";
        }
    }
    cell ("two_next") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L H,L H : - : H,H - : - : N";
        }
    }
    cell ("no_table") {
        statetable ("CLK GATE","M0") {
            tables : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("empty_table") {
        statetable ("CLK GATE","M0") {
            table : " ";
        }
    }
    cell ("trailing_comma") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N,";
        }
    }
    cell ("complex_table") {
        statetable ("CLK GATE","M0") {
            table ("L L : - : L", "L H : - : H");
        }
    }
    cell ("two_nodes") {
        statetable ("CLK GATE","M0 M1") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("repeated_input") {
        statetable ("CLK CLK","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("one_name") {
        statetable ("CLK GATE") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("no_inputs") {
        statetable (" ","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
}
