/* The two flops as DECOR writes them: constraint groups per when, the states in which each pin decides the next state. */
library ("writtenflops") {
  cell ("sdf") {
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        when : "!SCE";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("SCD") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        when : "SCE";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("SCE") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        when : "D&!SCD";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        when : "!D&SCD";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        cell_fall ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell ("edf") {
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE) | (IQ&!DE)";
    }
    pin ("CLK") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "DE";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("DE") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "D&!Q";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!D&Q";
        rise_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        fall_constraint ("vio") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        cell_fall ("del") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
