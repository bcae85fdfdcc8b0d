# A PVT list that names the kit nokit, which $PDK_ROOT does not hold.
pdk = "nokit"
library = "sky130_fd_sc_hd"
# Always run for correlation with the kit's own tables.
correlation = ["tt_025C_1v80"]

[[target]]
process = "tt"
vdd = 1.50
temp = 85

[[target]]
process = "ss"
vdd = 1.60
temp = 125
