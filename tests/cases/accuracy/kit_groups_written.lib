/* A hand-written stand-in for a written library: c1 without its D hold and with a GATE pulse width,
   c2 with whens on its data pins, c3 not written. */
library ("writtenlike") {
  cell ("c1") {
    pin ("D") {
      direction : "input";
      timing () { related_pin : "GATE"; timing_type : "setup_falling"; }
    }
    pin ("GATE") {
      direction : "input";
      timing () { related_pin : "GATE"; timing_type : "min_pulse_width"; }
    }
    pin ("Q") {
      direction : "output";
      timing () { related_pin : "D"; timing_type : "combinational"; }
      timing () { related_pin : "GATE"; timing_type : "rising_edge"; }
    }
  }
  cell ("c2") {
    pin ("CLK") { direction : "input"; }
    pin ("D") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; when : "!SCE"; }
    }
    pin ("SCE") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; when : "D&!SCD"; }
    }
    pin ("Q") {
      direction : "output";
      timing () { related_pin : "CLK"; timing_type : "rising_edge"; }
    }
  }
}
