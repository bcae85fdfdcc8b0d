/* Garbled on purpose: the comment opened on line 4 never closes. */
library (garbled) {
    cell (a1) {
        /* area : 1.0;
        pin (A) {
            direction : "input";
        }
    }
}
