# Corners

Written by `decor corners` (run 2026-12-21T13:16:06Z-53655eb44fa5-6cores) from config/corners.toml and the headers of the kit's files in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.

## Corners run

A temperature outside -40 to 125 C is an extrapolation of the kit's characterised range; the column extrapolation says whether a corner is one.

| corner | process | V | C | role | grid indices from | extrapolation |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | correlation (the kit ships it) | tt_025C_1v80 | no |
| tt_085C_1v50 | tt | 1.50 | 85 | target (not shipped) | tt_025C_1v80 | no |
| ss_125C_1v60 | ss | 1.60 | 125 | target (not shipped) | tt_025C_1v80 | no |

## Shipped corners found

| corner | process | V | C | files |
|---|---|---|---|---|
| ff_100C_1v65 | ff | 1.65 | 100 | sky130_fd_sc_hd__ff_100C_1v65.lib |
| ff_100C_1v95 | ff | 1.95 | 100 | sky130_fd_sc_hd__ff_100C_1v95.lib |
| ff_n40C_1v56 | ff | 1.56 | -40 | sky130_fd_sc_hd__ff_n40C_1v56.lib |
| ff_n40C_1v65 | ff | 1.65 | -40 | sky130_fd_sc_hd__ff_n40C_1v65.lib |
| ff_n40C_1v76 | ff | 1.76 | -40 | sky130_fd_sc_hd__ff_n40C_1v76.lib |
| ff_n40C_1v95 | ff | 1.95 | -40 | sky130_fd_sc_hd__ff_n40C_1v95.lib, sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib |
| ss_100C_1v40 | ss | 1.40 | 100 | sky130_fd_sc_hd__ss_100C_1v40.lib |
| ss_100C_1v60 | ss | 1.60 | 100 | sky130_fd_sc_hd__ss_100C_1v60.lib |
| ss_n40C_1v28 | ss | 1.28 | -40 | sky130_fd_sc_hd__ss_n40C_1v28.lib |
| ss_n40C_1v35 | ss | 1.35 | -40 | sky130_fd_sc_hd__ss_n40C_1v35.lib |
| ss_n40C_1v40 | ss | 1.40 | -40 | sky130_fd_sc_hd__ss_n40C_1v40.lib |
| ss_n40C_1v44 | ss | 1.44 | -40 | sky130_fd_sc_hd__ss_n40C_1v44.lib |
| ss_n40C_1v60 | ss | 1.60 | -40 | sky130_fd_sc_hd__ss_n40C_1v60.lib, sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib |
| ss_n40C_1v76 | ss | 1.76 | -40 | sky130_fd_sc_hd__ss_n40C_1v76.lib |
| tt_025C_1v80 | tt | 1.80 | 25 | sky130_fd_sc_hd__tt_025C_1v80.lib |
| tt_100C_1v80 | tt | 1.80 | 100 | sky130_fd_sc_hd__tt_100C_1v80.lib |

Process is the prefix of each file's operating_conditions name, checked against the file name (every shipped file says `process : 1.0`); a `_ccsnoise` file is the same corner as its plain twin. A target matches a shipped corner at the same process, |dV| < 1 mV and |dT| < 0.5 C.
