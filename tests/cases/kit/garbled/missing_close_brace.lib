/* Garbled on purpose: cell a1 has no closing '}' (line 3 opens it). */
library (garbled) {
    cell (a1) {
        area : 1.0;
        pin (A) {
            direction : input;
        }

    cell (a2) {
        area : 2.0;
    }
}
