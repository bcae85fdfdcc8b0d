# build/corners.toml as decor corners writes it, one target corner
[[corner]]
name = "tt_085C_1v50"
process = "tt"
vdd = 1.5
temp = 85
role = "target"
index_corner = "tt_025C_1v80"
extrapolated = false
