/* Syntax cases for the reader: every construct it accepts.
 * A comment over
 * several lines. */
library (syntax_lib) {
    define(my_attr, cell, string);
    define_group(my_group, cell);
    time_unit : "1ns"
    voltage_unit : 1V ;
    bus_naming_style : "%s[%d]";
    capacitive_load_unit (1, pf);
    fanout_length( 1, 23.2746);
    revision : 1.0 /* a trailing comment */ ;
    nom_temperature : \
        25.0;
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.1");
    }
    cell (and2) {
        my_attr : "x";
        area : 6.25
        pin (A) { direction : input; capacitance : 0.0017; }
        pin (X) {
            direction : output;
            function : "(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (del_2_2) {
                    index_1 ("0.01, \
0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
        bus (D) { pin (D[3:0]) { direction : input; } }
    }
}
