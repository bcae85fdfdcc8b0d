* A model library in the kit's layout: three sections, one of them including another file by name.
.lib tt
.param mc_switch=0
.include "corners/tt.spice"
.endl tt

.LIB ss
.lib "sections.lib.spice" tt
.endl ss

* a comment that names .lib ff is not a section
  .lib   ff_mm
.endl ff_mm
