library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T07:50:32Z-70e4fb631ded-8cores.
{STAMP}
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     */
    technology("cmos");
    delay_model : "table_lookup";
}
