# OpenSTA: reads the Liberty file named by the environment variable DECOR_LIB and prints one
# "cell NAME" line for each cell it read.
read_liberty $::env(DECOR_LIB)
foreach lib_cell [get_lib_cells */*] {
  puts "cell [get_name $lib_cell]"
}
