/* A hand-written stand-in for a kit file: two timing groups on Q, one constraint on D. */
library ("kitlike") {
  cell ("c1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("Q") {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_type : "combinational";
        cell_rise ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        cell_fall ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "rising_edge";
        when : "SCE";
        cell_rise ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
