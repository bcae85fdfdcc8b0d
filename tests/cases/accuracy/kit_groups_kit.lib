/* A hand-written stand-in for the kit's library: a latch, a scan flop and a flop, timing groups only. */
library ("kitlike") {
  cell ("c1") {
    pin ("D") {
      direction : "input";
      timing () { related_pin : "GATE"; timing_type : "setup_falling"; }
      timing () { related_pin : "GATE"; timing_type : "hold_falling"; }
    }
    pin ("GATE") { direction : "input"; }
    pin ("Q") {
      direction : "output";
      timing () { related_pin : "D"; timing_type : "combinational"; }
      timing () { related_pin : "GATE"; timing_type : "rising_edge"; }
    }
  }
  cell ("c2") {
    pin ("CLK") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "min_pulse_width"; }
    }
    pin ("D") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; }
      timing () { related_pin : "CLK"; timing_type : "hold_rising"; }
    }
    pin ("SCE") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; }
    }
    pin ("Q") {
      direction : "output";
      timing () { related_pin : "CLK"; timing_type : "rising_edge"; }
    }
  }
  cell ("c3") {
    pin ("D") {
      direction : "input";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; }
    }
    pin ("Q") {
      direction : "output";
      timing () { related_pin : "CLK"; timing_type : "rising_edge"; }
    }
  }
}
