# A resolved corner list, as `decor corners` writes it, edited by hand to name the process xx, which
# is no section of the kit's model library: what a worker meets when the list was not checked.

[[corner]]
name = "tt_085C_1v50"
process = "xx"
vdd = 1.5
temp = 85
role = "target"
index_corner = "tt_025C_1v80"
extrapolated = false
