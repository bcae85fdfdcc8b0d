/* Garbled on purpose: two values after one ':' on line 4. */
library (garbled) {
    cell (a1) {
        area : 1.0 2.0;
    }
}
