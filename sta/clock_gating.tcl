# OpenSTA: clock-gating setup and hold checks of a gate cell driving a flop's clock.
#   GATE_LIB=gate.lib FLOP_LIB=flop.lib NETLIST=gated_flop.v sta -no_init -exit sta/clock_gating.tcl
# GATE_LIB: Liberty of the gate cell under test; FLOP_LIB: Liberty of the other cells.
# NETLIST: top module named as the file (gated_flop.v -> gated_flop), ports clk, en, d, q, and
#   exactly one instance of a cell that GATE_LIB holds, with its enable pin GATE.
# Optional: PERIOD (ns, 10), SLEW (ns, 0.01: clk and en transitions, a table grid point).
# Prints both reports, then one line per check:
#   gating setup|hold SLACK LIBRARY_TIME DATA_EDGE CLOCK_SLEW DATA_SLEW
# LIBRARY_TIME has the sign of the Liberty table (setup positive when it takes time away);
# DATA_EDGE is rise or fall at GATE. Exits 1 with "no gating check" when OpenSTA does not
# time the GATE pin as a clock gating-check end-point, and 1 on any other failure.

proc fail {msg} {
  puts "clock_gating.tcl: $msg"
  exit 1
}

proc env_value {name {dflt ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$dflt ne ""} { return $dflt }
  fail "environment variable $name is not set"
}

proc lib_file {lib_cell} { return [file normalize [get_property $lib_cell filename]] }

set gate_lib [env_value GATE_LIB]
set flop_lib [env_value FLOP_LIB]
set netlist [env_value NETLIST]
set period [env_value PERIOD 10]
set slew [env_value SLEW 0.01]
foreach f [list $gate_lib $flop_lib $netlist] {
  if {![file readable $f]} { fail "cannot read $f" }
}
set gate_file [file normalize $gate_lib]

# Hazard: with two libraries holding a cell of one name, link_design takes the cell of the first
# library read, but delays and checks come from the cell of the last library read. The gate's
# library is read last, and the gate instance is moved onto its cell below.
read_liberty $flop_lib
read_liberty $gate_lib

set gate_cells {}
foreach lc [get_lib_cells */*] {
  if {[lib_file $lc] eq $gate_file} { dict set gate_cells [get_name $lc] $lc }
}
if {[dict size $gate_cells] == 0} { fail "$gate_lib holds no cell" }

read_verilog $netlist
link_design [file rootname [file tail $netlist]]

set gate_insts {}
foreach inst [get_cells *] {
  set lc [get_lib_cells -quiet -of_objects $inst]
  if {$lc eq "" || $lc eq "NULL"} {
    fail "instance [get_full_name $inst] ([get_property $inst ref_name]) has no Liberty cell"
  }
  if {[dict exists $gate_cells [get_name $lc]]} { lappend gate_insts $inst }
}
if {[llength $gate_insts] != 1} {
  fail "the netlist has [llength $gate_insts] instances of cells from $gate_lib, not 1"
}
set gate_inst [lindex $gate_insts 0]
set gate [get_full_name $gate_inst]
set cell_name [get_property $gate_inst ref_name]
set want [dict get $gate_cells $cell_name]
if {[lib_file [get_lib_cells -of_objects $gate_inst]] ne $gate_file} {
  replace_cell $gate_inst $want
}
set linked [lib_file [get_lib_cells -of_objects $gate_inst]]
if {$linked ne $gate_file} {
  fail "instance $gate ($cell_name) is linked to $linked, not to $gate_lib\
    (replace_cell refused the move: do the two cells' ports differ?)"
}
puts "gate instance $gate: $cell_name from $gate_lib"

create_clock -name clk -period $period [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [get_ports {clk en d}]
set_input_delay [expr {$period / 5.0}] -clock clk [get_ports {en d}]
set_output_delay [expr {$period / 5.0}] -clock clk [get_ports q]

# one report: printed, then parsed into the fixed line; "" when it is no gating check
proc gating_check {gate path_delay check} {
  sta::redirect_string_begin
  report_checks -path_delay $path_delay -to $gate/GATE -fields {slew} -digits 4
  set text [sta::redirect_string_end]
  puts $text
  if {![regexp -line {^Endpoint: (.*)$} $text -> endpoint]} { set endpoint "no path" }
  if {![string match "*clock gating-check end-point*" $endpoint]} {
    puts "no gating check: $check at $gate/GATE ends at '$endpoint'"
    return ""
  }
  set num {-?[0-9]+\.[0-9]+}
  if {![regexp -line "^\\s*($num)\\s+$num\\s+$num\\s+(\\^|v) $gate/GATE \\(" $text -> data_slew edge]} {
    fail "no $gate/GATE line with a slew in the $check report"
  }
  set clock_slew ""
  foreach {-> s} [regexp -all -line -inline "^\\s*($num)\\s+$num\\s+$num\\s+clock clk \\(" $text] {
    set clock_slew $s
  }
  if {$clock_slew eq ""} { fail "no clock line with a slew in the $check report" }
  if {![regexp -line "^\\s*($num)\\s+$num\\s+library $check time$" $text -> margin]} {
    fail "no 'library $check time' line in the $check report"
  }
  if {![regexp -line "^\\s*($num)\\s+slack \\(" $text -> slack]} {
    fail "no slack line in the $check report"
  }
  # printed as a delay on the required time: -setup, +hold
  set lib_time [expr {$check eq "setup" ? -$margin : $margin}]
  set data_edge [expr {$edge eq "^" ? "rise" : "fall"}]
  return [format "gating %s %s %.4f %s %s %s" $check $slack $lib_time $data_edge $clock_slew $data_slew]
}

set lines {}
set missing 0
foreach {path_delay check} {max setup min hold} {
  set line [gating_check $gate $path_delay $check]
  if {$line eq ""} { incr missing } else { lappend lines $line }
}
foreach line $lines { puts $line }
if {$missing > 0} {
  puts "clock_gating.tcl: no gating check on $gate ($cell_name from $gate_lib)"
  exit 1
}
