/* Garbled on purpose: the string on line 5 has no closing quote. */
library (garbled) {
    cell (a1) {
        area : 1.0;
        cell_footprint : "a1;
        pin (A) {
            direction : "input";
        }
    }
}
