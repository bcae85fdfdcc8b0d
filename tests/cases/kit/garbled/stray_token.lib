/* Garbled on purpose: a stray word on line 6. */
library (garbled) {
    cell (a1) {
        area : 1.0;
        pin (A) {
            input
            direction : "input";
        }
    }
}
