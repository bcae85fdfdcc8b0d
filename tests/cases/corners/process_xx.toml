# A PVT list whose target names the process xx, which is no section of the kit's model library.
pdk = "sky130A"
library = "sky130_fd_sc_hd"
# Always run for correlation with the kit's own tables.
correlation = ["tt_025C_1v80"]

[[target]]
process = "xx"
vdd = 1.50
temp = 85

[[target]]
process = "ss"
vdd = 1.60
temp = 125
