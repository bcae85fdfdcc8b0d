/* Garbled on purpose: the file ends inside the timing group opened on line 7. */
library (garbled) {
    cell (a1) {
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    values ("0.1");
                }
