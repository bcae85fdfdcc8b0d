# A PVT list that names the library nokit, which the kit does not ship.
pdk = "sky130A"
library = "nokit"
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
