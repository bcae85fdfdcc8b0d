/* Garbled on purpose: pin (A) on line 4 has no '{'. */
library (garbled) {
    cell (a1) {
        pin (A)
            direction : input;
        }
    }
}
