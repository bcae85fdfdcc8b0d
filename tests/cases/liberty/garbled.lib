/* A library cut off inside a timing table: the merge must refuse it. */
library ("garbled") {
    technology("cmos");
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000
