<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json and build/verify/*/*.json; not edited. -->
# Accuracy of the written tables at unseen points

Each written table is simulated with ngspice at points between its grid points and compared with its bilinear interpolation there; error is table minus simulated, given here as |error| in ps. A table is over its bound when its own check failed (delay and slew: 5% or the absolute bound, whichever is larger; constraints: the absolute bound). A constraint point of the gate may be checked against the bound only: two runs at the table value plus and minus the bound bracket the simulated threshold, which is then within the bound but not searched to 1 ps, so it has no error figure; such points are counted apart. A point whose bracket does not hold is searched to 1 ps and has its error.

Runs:

- ss_125C_1v60, random points, a score (seed 1): run 2026-12-21T09:06:15Z-c82fbb21d448-8cores, library build/lib/ss_125C_1v60.lib
- ss_125C_1v60, refinement round 0: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 1: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 2: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- ss_125C_1v60, verify: run 2026-12-21T09:06:15Z-c82fbb21d448-8cores, library build/lib/ss_125C_1v60.lib
- tt_025C_1v80, random points, a score (seed 1): run 2026-12-21T09:05:23Z-c82fbb21d448-8cores, library build/lib/tt_025C_1v80.lib
- tt_025C_1v80, refinement round 0: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 1: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 2: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_025C_1v80, verify: run 2026-12-21T09:05:23Z-c82fbb21d448-8cores, library build/lib/tt_025C_1v80.lib
- tt_085C_1v50, random points, a score (seed 1): run 2026-12-21T09:05:50Z-c82fbb21d448-8cores, library build/lib/tt_085C_1v50.lib
- tt_085C_1v50, refinement round 0: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 1: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 2: run 2026-12-21T07:50:32Z-70e4fb631ded-8cores, library (during characterisation)
- tt_085C_1v50, verify: run 2026-12-21T09:05:50Z-c82fbb21d448-8cores, library build/lib/tt_085C_1v50.lib

![|error| histograms per arc class and corner](accuracy.png)

## Summary

### ss_125C_1v60, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 28.16 | 3.98 | 0 |
| slew | 12 | 24 | 4.43 | 0.59 | 0 |
| setup | 18 | 36 | 9.82 | 2.03 | 1 |
| hold | 10 | 20 | 11.07 | 1.56 | 1 |
| min_pulse_width | 7 | 14 | 9.55 | 0.00 | 1 |

### ss_125C_1v60, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 67.11 | 2.58 | 0 |
| slew | 12 | 108 | 4.46 | 0.22 | 0 |
| setup | 22 | 32 | 24.50 | 13.10 | 20 |
| hold | 22 | 25 | 14.34 | 10.00 | 17 |
| min_pulse_width | 9 | 18 | 159.18 | 32.96 | 9 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 56, hold 63.

### ss_125C_1v60, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 20 | 71 | 16.00 | 10.00 | 20 |
| hold | 17 | 39 | 16.55 | 10.26 | 14 |
| min_pulse_width | 9 | 27 | 16.11 | 3.42 | 3 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 146, hold 150.

### ss_125C_1v60, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 20 | 10 | 12.00 | 9.43 | 3 |
| hold | 14 | 10 | 14.33 | 10.25 | 6 |
| min_pulse_width | 3 | 13 | 16.11 | 1.95 | 1 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 658, hold 407.

### ss_125C_1v60, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 67.11 | 2.58 | 0 |
| slew | 12 | 108 | 4.46 | 0.22 | 0 |
| setup | 18 | 0 | - | - | 0 |
| hold | 10 | 0 | - | - | 0 |
| min_pulse_width | 7 | 22 | 7.32 | 2.20 | 0 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 540, hold 189.

### tt_025C_1v80, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 20.15 | 3.54 | 0 |
| slew | 12 | 24 | 2.92 | 0.41 | 0 |
| setup | 16 | 32 | 10.16 | 1.55 | 1 |
| hold | 20 | 40 | 12.50 | 1.56 | 2 |
| min_pulse_width | 9 | 18 | 11.28 | 0.00 | 3 |

### tt_025C_1v80, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 12.03 | 1.92 | 0 |
| slew | 12 | 108 | 3.49 | 0.15 | 0 |
| setup | 22 | 25 | 16.00 | 10.97 | 18 |
| hold | 22 | 21 | 14.00 | 10.00 | 17 |
| min_pulse_width | 9 | 18 | 87.42 | 18.80 | 9 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 63, hold 67.

### tt_025C_1v80, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 18 | 45 | 14.01 | 9.72 | 18 |
| hold | 17 | 20 | 12.00 | 8.95 | 11 |
| min_pulse_width | 9 | 27 | 9.77 | 0.98 | 1 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 151, hold 153.

### tt_025C_1v80, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 18 | 8 | 9.48 | 8.72 | 3 |
| hold | 11 | 1 | 8.00 | 8.00 | 1 |
| min_pulse_width | 1 | 4 | 2.93 | 1.46 | 0 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 487, hold 244.

### tt_025C_1v80, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 12.03 | 1.92 | 0 |
| slew | 12 | 108 | 3.49 | 0.15 | 0 |
| setup | 16 | 0 | - | - | 0 |
| hold | 20 | 0 | - | - | 0 |
| min_pulse_width | 9 | 28 | 7.81 | 0.98 | 0 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 373, hold 312.

### tt_085C_1v50, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 36.81 | 0.99 | 0 |
| slew | 12 | 24 | 3.84 | 0.34 | 0 |
| setup | 16 | 32 | 9.25 | 2.36 | 1 |
| hold | 16 | 32 | 9.75 | 1.86 | 3 |
| min_pulse_width | 9 | 18 | 10.41 | 0.00 | 3 |

### tt_085C_1v50, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 25.53 | 2.46 | 0 |
| slew | 12 | 108 | 4.69 | 0.20 | 0 |
| setup | 22 | 29 | 25.05 | 12.74 | 19 |
| hold | 22 | 28 | 16.00 | 10.00 | 18 |
| min_pulse_width | 9 | 18 | 133.61 | 28.32 | 9 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 59, hold 60.

### tt_085C_1v50, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 19 | 68 | 16.00 | 9.33 | 19 |
| hold | 18 | 40 | 16.00 | 9.86 | 15 |
| min_pulse_width | 9 | 27 | 12.87 | 2.81 | 2 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 134, hold 161.

### tt_085C_1v50, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 19 | 11 | 11.05 | 9.00 | 4 |
| hold | 15 | 3 | 12.95 | 12.00 | 3 |
| min_pulse_width | 2 | 8 | 4.39 | 1.46 | 0 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 639, hold 432.

### tt_085C_1v50, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 12 | 108 | 25.53 | 2.46 | 0 |
| slew | 12 | 108 | 4.69 | 0.20 | 0 |
| setup | 16 | 0 | - | - | 0 |
| hold | 16 | 0 | - | - | 0 |
| min_pulse_width | 9 | 29 | 7.26 | 2.44 | 0 |

Points checked against the bound only (within it, no error figure; not in the counts above): setup 492, hold 319.

## Histograms of |error|

Points per |error| bin in ps; a value on an edge counts in the upper bin. Each bar is scaled to the largest count of its class. Refinement rounds after the first are in the summary and the table list only.

### ss_125C_1v60, random points, a score (seed 1)

```text
delay: 12 tables, 24 points, worst 28.16 ps, median 3.98 ps
  [0,1)          5  #################################
  [1,2)          4  ###########################
  [2,4)          3  ####################
  [4,8)          3  ####################
  [8,16)         6  ########################################
  [16,inf)       3  ####################

slew: 12 tables, 24 points, worst 4.43 ps, median 0.59 ps
  [0,1)         13  ########################################
  [1,2)          8  #########################
  [2,4)          2  ######
  [4,8)          1  ###
  [8,16)         0
  [16,inf)       0

setup: 18 tables, 36 points, worst 9.82 ps, median 2.03 ps
  [0,1)         10  ########################################
  [1,2)          8  ################################
  [2,4)          9  ####################################
  [4,8)          8  ################################
  [8,16)         1  ####
  [16,inf)       0

hold: 10 tables, 20 points, worst 11.07 ps, median 1.56 ps
  [0,1)          6  ########################################
  [1,2)          6  ########################################
  [2,4)          2  #############
  [4,8)          5  #################################
  [8,16)         1  #######
  [16,inf)       0

min_pulse_width: 7 tables, 14 points, worst 9.55 ps, median 0.00 ps
  [0,1)         11  ########################################
  [1,2)          0
  [2,4)          1  ####
  [4,8)          1  ####
  [8,16)         1  ####
  [16,inf)       0
```

### ss_125C_1v60, refinement round 0

```text
delay: 12 tables, 108 points, worst 67.11 ps, median 2.58 ps
  [0,1)         32  ########################################
  [1,2)         15  ###################
  [2,4)         16  ####################
  [4,8)         26  #################################
  [8,16)        14  ##################
  [16,inf)       5  ######

slew: 12 tables, 108 points, worst 4.46 ps, median 0.22 ps
  [0,1)         92  ########################################
  [1,2)         10  ####
  [2,4)          3  #
  [4,8)          3  #
  [8,16)         0
  [16,inf)       0

setup: 22 tables, 32 points, worst 24.50 ps, median 13.10 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)        26  ########################################
  [16,inf)       6  #########

hold: 22 tables, 25 points, worst 14.34 ps, median 10.00 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          2  ###
  [8,16)        23  ########################################
  [16,inf)       0

min_pulse_width: 9 tables, 18 points, worst 159.18 ps, median 32.96 ps
  [0,1)          9  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       9  ########################################
```

### ss_125C_1v60, verify

```text
delay: 12 tables, 108 points, worst 67.11 ps, median 2.58 ps
  [0,1)         32  ########################################
  [1,2)         15  ###################
  [2,4)         16  ####################
  [4,8)         26  #################################
  [8,16)        14  ##################
  [16,inf)       5  ######

slew: 12 tables, 108 points, worst 4.46 ps, median 0.22 ps
  [0,1)         92  ########################################
  [1,2)         10  ####
  [2,4)          3  #
  [4,8)          3  #
  [8,16)         0
  [16,inf)       0

setup: 18 tables, every point checked against the bound only (540)

hold: 10 tables, every point checked against the bound only (189)

min_pulse_width: 7 tables, 22 points, worst 7.32 ps, median 2.20 ps
  [0,1)         10  ########################################
  [1,2)          1  ####
  [2,4)          6  ########################
  [4,8)          5  ####################
  [8,16)         0
  [16,inf)       0
```

### tt_025C_1v80, random points, a score (seed 1)

```text
delay: 12 tables, 24 points, worst 20.15 ps, median 3.54 ps
  [0,1)          4  ###########################
  [1,2)          3  ####################
  [2,4)          6  ########################################
  [4,8)          5  #################################
  [8,16)         5  #################################
  [16,inf)       1  #######

slew: 12 tables, 24 points, worst 2.92 ps, median 0.41 ps
  [0,1)         18  ########################################
  [1,2)          5  ###########
  [2,4)          1  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 16 tables, 32 points, worst 10.16 ps, median 1.55 ps
  [0,1)         11  ########################################
  [1,2)          7  #########################
  [2,4)          8  #############################
  [4,8)          5  ##################
  [8,16)         1  ####
  [16,inf)       0

hold: 20 tables, 40 points, worst 12.50 ps, median 1.56 ps
  [0,1)         15  ########################################
  [1,2)         10  ###########################
  [2,4)          7  ###################
  [4,8)          6  ################
  [8,16)         2  #####
  [16,inf)       0

min_pulse_width: 9 tables, 18 points, worst 11.28 ps, median 0.00 ps
  [0,1)         14  ########################################
  [1,2)          0
  [2,4)          1  ###
  [4,8)          0
  [8,16)         3  #########
  [16,inf)       0
```

### tt_025C_1v80, refinement round 0

```text
delay: 12 tables, 108 points, worst 12.03 ps, median 1.92 ps
  [0,1)         37  ########################################
  [1,2)         22  ########################
  [2,4)         15  ################
  [4,8)         28  ##############################
  [8,16)         6  ######
  [16,inf)       0

slew: 12 tables, 108 points, worst 3.49 ps, median 0.15 ps
  [0,1)         95  ########################################
  [1,2)          8  ###
  [2,4)          5  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 22 tables, 25 points, worst 16.00 ps, median 10.97 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          1  ##
  [8,16)        24  ########################################
  [16,inf)       0

hold: 22 tables, 21 points, worst 14.00 ps, median 10.00 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)        21  ########################################
  [16,inf)       0

min_pulse_width: 9 tables, 18 points, worst 87.42 ps, median 18.80 ps
  [0,1)          9  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       9  ########################################
```

### tt_025C_1v80, verify

```text
delay: 12 tables, 108 points, worst 12.03 ps, median 1.92 ps
  [0,1)         37  ########################################
  [1,2)         22  ########################
  [2,4)         15  ################
  [4,8)         28  ##############################
  [8,16)         6  ######
  [16,inf)       0

slew: 12 tables, 108 points, worst 3.49 ps, median 0.15 ps
  [0,1)         95  ########################################
  [1,2)          8  ###
  [2,4)          5  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 16 tables, every point checked against the bound only (373)

hold: 20 tables, every point checked against the bound only (312)

min_pulse_width: 9 tables, 28 points, worst 7.81 ps, median 0.98 ps
  [0,1)         15  ########################################
  [1,2)          3  ########
  [2,4)          3  ########
  [4,8)          7  ###################
  [8,16)         0
  [16,inf)       0
```

### tt_085C_1v50, random points, a score (seed 1)

```text
delay: 12 tables, 24 points, worst 36.81 ps, median 0.99 ps
  [0,1)         12  ########################################
  [1,2)          3  ##########
  [2,4)          0
  [4,8)          3  ##########
  [8,16)         3  ##########
  [16,inf)       3  ##########

slew: 12 tables, 24 points, worst 3.84 ps, median 0.34 ps
  [0,1)         19  ########################################
  [1,2)          1  ##
  [2,4)          4  ########
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 16 tables, 32 points, worst 9.25 ps, median 2.36 ps
  [0,1)          7  ############################
  [1,2)          6  ########################
  [2,4)         10  ########################################
  [4,8)          8  ################################
  [8,16)         1  ####
  [16,inf)       0

hold: 16 tables, 32 points, worst 9.75 ps, median 1.86 ps
  [0,1)         10  ########################################
  [1,2)          7  ############################
  [2,4)          8  ################################
  [4,8)          4  ################
  [8,16)         3  ############
  [16,inf)       0

min_pulse_width: 9 tables, 18 points, worst 10.41 ps, median 0.00 ps
  [0,1)         14  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          1  ###
  [8,16)         3  #########
  [16,inf)       0
```

### tt_085C_1v50, refinement round 0

```text
delay: 12 tables, 108 points, worst 25.53 ps, median 2.46 ps
  [0,1)         32  ########################################
  [1,2)         15  ###################
  [2,4)         18  #######################
  [4,8)         27  ##################################
  [8,16)        13  ################
  [16,inf)       3  ####

slew: 12 tables, 108 points, worst 4.69 ps, median 0.20 ps
  [0,1)         94  ########################################
  [1,2)          8  ###
  [2,4)          5  ##
  [4,8)          1  #
  [8,16)         0
  [16,inf)       0

setup: 22 tables, 29 points, worst 25.05 ps, median 12.74 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)        24  ########################################
  [16,inf)       5  ########

hold: 22 tables, 28 points, worst 16.00 ps, median 10.00 ps
  [0,1)          0
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)        28  ########################################
  [16,inf)       0

min_pulse_width: 9 tables, 18 points, worst 133.61 ps, median 28.32 ps
  [0,1)          9  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       9  ########################################
```

### tt_085C_1v50, verify

```text
delay: 12 tables, 108 points, worst 25.53 ps, median 2.46 ps
  [0,1)         32  ########################################
  [1,2)         15  ###################
  [2,4)         18  #######################
  [4,8)         27  ##################################
  [8,16)        13  ################
  [16,inf)       3  ####

slew: 12 tables, 108 points, worst 4.69 ps, median 0.20 ps
  [0,1)         94  ########################################
  [1,2)          8  ###
  [2,4)          5  ##
  [4,8)          1  #
  [8,16)         0
  [16,inf)       0

setup: 16 tables, every point checked against the bound only (492)

hold: 16 tables, every point checked against the bound only (319)

min_pulse_width: 9 tables, 29 points, worst 7.26 ps, median 2.44 ps
  [0,1)         13  ########################################
  [1,2)          1  ###
  [2,4)          7  ######################
  [4,8)          8  #########################
  [8,16)         0
  [16,inf)       0
```

## Tables

### ss_125C_1v60, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.38 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 2.11 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 3.37 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.02 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 13.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.07 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 7.73 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 12.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.54 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 17.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 18.12 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.45 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.54 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 9.82 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 5.27 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x7 | 3.83 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 7x6 | 1.76 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 1.37 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 1.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 28.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.55 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 3.04 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 5.52 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 5.04 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 1.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 6.64 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 1.84 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 1.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 1.83 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x7 | 2.51 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 11.07 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 5.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 4.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.85 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.87 | 5% or 2 ps | pass |

### ss_125C_1v60, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 17.76 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 65.92 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 109.86 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 18.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 36.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 3.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.20 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 32.01 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 6.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 14.77 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 92.04 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 67.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 24.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.34 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.31 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.29 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 159.18 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 117.27 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 7.65 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.60 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.55 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 10.21 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 11.42 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.82 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.40 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 77.65 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 107.09 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 14.19 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 10.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 77.15 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 95.70 | 8 ps | MISS |

### ss_125C_1v60, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.25 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.34 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.27 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x4 | 14.62 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 16.55 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x4 | 10.37 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 12.25 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 10.45 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.44 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x4 | 13.42 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 4x4 | 12.85 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x5 | 14.60 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 10.74 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 12.58 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.38 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.31 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 16.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 16.11 | 8 ps | MISS |

### ss_125C_1v60, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x7 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 7x7 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x7 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x7 | 10.90 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 7x7 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x7 | 14.33 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 4.88 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 6 | 16.11 | 8 ps | MISS |

### ss_125C_1v60, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.27 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 18.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 36.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 3.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.20 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 32.01 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 6.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.44 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.60 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 67.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.38 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.31 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 7.65 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.60 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.02 | 5% or 2 ps | pass |

### tt_025C_1v80, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.70 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 2.07 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 7.20 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 5.30 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 9.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 0.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 1.17 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 7x6 | 2.17 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.71 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 11.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 10.98 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 5.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 0.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.46 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 1.42 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.04 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 7x7 | 0.62 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 5.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 4.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.92 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.17 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 11.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 7x6 | 4.17 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 6x5 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 2.17 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 6.31 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 3.14 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 2.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 20.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 3.33 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.32 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.90 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x4 | 1.66 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.12 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.35 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 8.13 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 5.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.12 | 5% or 2 ps | pass |

### tt_025C_1v80, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 8.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 6.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 37.60 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 69.34 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 4.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 6.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 0.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 7.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 10.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 11.53 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 9.82 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 52.84 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 8.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 3.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 12.01 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 87.42 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 70.31 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 8.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 10.97 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 10.58 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 9.86 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 9.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 41.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 63.08 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 12.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.96 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 41.45 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 54.69 | 8 ps | MISS |

### tt_025C_1v80, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.46 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.77 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 4x4 | 13.35 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.62 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 4x4 | 14.01 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x4 | 13.70 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.27 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.73 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 4x4 | 12.08 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.93 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x4 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x4 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.27 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.26 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.06 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.35 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |

### tt_025C_1v80, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 9.48 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x6 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |

### tt_025C_1v80, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.46 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 8.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 6.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.62 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 4.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 6.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 0.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 7.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 10.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.27 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.73 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 8.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 3.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.06 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 8.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 12.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.96 | 5% or 2 ps | pass |

### tt_085C_1v50, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.13 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.99 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 3.70 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.97 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 0.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 5.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.24 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 6.94 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 14.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 33.35 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 2.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 36.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 0.92 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.93 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 9.25 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 5.68 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 2.74 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 2.18 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 5.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 10.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 3.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.41 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.99 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 5.53 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 1.94 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 7x6 | 9.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 1.40 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.37 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 1.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.04 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.89 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 2.54 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 3.45 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x6 | 6.66 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 9.38 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.33 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.40 | 5% or 2 ps | pass |

### tt_085C_1v50, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 56.64 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 103.03 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 25.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 2.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 17.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 81.18 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 21.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 11.03 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.01 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 133.61 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 110.66 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 7.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 8.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.52 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.19 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 10.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.26 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.54 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 12.74 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.45 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.25 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 9.53 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 66.30 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 102.76 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 14.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 14.23 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.36 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 62.99 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 88.38 | 8 ps | MISS |

### tt_085C_1v50, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.93 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.70 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.74 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.13 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.05 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x4 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.43 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 13.89 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 10.37 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.14 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.57 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x4 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x4 | 14.21 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.14 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 10.87 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.71 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.68 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.09 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x4 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 14.98 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 11.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x4 | 10.61 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.38 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.26 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 12.87 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.35 | 8 ps | pass |

### tt_085C_1v50, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x7 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 9x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x7 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 7x7 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 7x7 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x7 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |

### tt_085C_1v50, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.05 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 25.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 2.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 17.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.14 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.57 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 8x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 21.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.26 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 7.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 8.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 1.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.35 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 9x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 14.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.25 | 5% or 2 ps | pass |

## Left out

| corner | stage | cell | arc | worst (ps) | reason |
|---|---|---|---|---:|---|
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 14.00 | worst unseen error 14.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/!D&Q | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 12.95 | worst unseen error 13.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 10.90 | worst unseen error 10.9 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 12.00 | worst unseen error 12.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/D&!SCD | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 14.33 | worst unseen error 14.3 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 16.11 | worst unseen error 16.1 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 14.00 | worst unseen error 14.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/!D&Q | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 13.00 | worst unseen error 13.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 10.90 | worst unseen error 10.9 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 12.00 | worst unseen error 12.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/D&!SCD | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 14.30 | worst unseen error 14.3 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 16.10 | worst unseen error 16.1 ps after 2 rounds of refinement |
| tt_025C_1v80 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising/DE | 9.48 | worst unseen error 9.5 ps after 2 rounds of refinement |
| tt_025C_1v80 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/D&!Q | 8.95 | worst unseen error 8.9 ps after 2 rounds of refinement |
| tt_025C_1v80 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| tt_025C_1v80 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 8.95 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising/DE | 9.50 | worst unseen error 9.5 ps after 2 rounds of refinement |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/D&!Q | 8.90 | worst unseen error 8.9 ps after 2 rounds of refinement |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 12.95 | worst unseen error 13.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/D&!Q | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/!D&Q | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 11.05 | worst unseen error 11.1 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 12.00 | worst unseen error 12.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 13.00 | worst unseen error 13.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/D&!Q | 8.00 | worst unseen error 8.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising/!D&Q | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising/D&!SCD | 11.10 | worst unseen error 11.1 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/D&!SCD | 9.00 | worst unseen error 9.0 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 12.00 | worst unseen error 12.0 ps after 2 rounds of refinement |
