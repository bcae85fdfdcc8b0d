/* Statetables for the statetable reader: the kit's two clock-gate tables, and made-up ones */
library ("statetables") {
    cell ("dlclkp") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("sdlclkp") {
        statetable ("CLK GATE SCE","M0") {
            table : "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";
        }
    }
    /* the current value decides: EN high toggles */
    cell ("toggle") {
        statetable ("EN","Q0") {
            table : "L : - : N,H : L : H,H : H : L";
        }
    }
    /* rows over several lines; rows 1 and 2 overlap at A=L B=H and agree */
    cell ("continued") {
        statetable (" A  B ","X") {
            table : "L - : - : H,\
                     - H : - : H,\
                     H L : - : L";
        }
    }
    /* rows 1 and 2 disagree at A=L B=H */
    cell ("conflict") {
        statetable ("A B","X") {
            table : "L - : - : L,- H : - : H,H L : - : L";
        }
    }
    /* no row for A=H B=H */
    cell ("gap") {
        statetable ("A B","X") {
            table : "L - : - : L,H L : - : H";
        }
    }
    /* next '-': unspecified */
    cell ("unspecified") {
        statetable ("A","X") {
            table : "L : - : -,H : - : H";
        }
    }
}
