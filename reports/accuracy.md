<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json and build/verify/*/*.json; not edited. -->
# Accuracy of the written tables at unseen points

Each written table is simulated with ngspice at points between its grid points and compared with its bilinear interpolation there; error is table minus simulated, given here as |error| in ps. A table is over its bound when its own check failed (delay and slew: 5% or the absolute bound, whichever is larger; constraints: the absolute bound).

Runs:

- ss_125C_1v60, random points, a score (seed 1): run 2026-12-21T01:41:38Z-97fe2f329048-8cores, library build/lib/ss_125C_1v60.lib
- ss_125C_1v60, refinement round 0: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- ss_125C_1v60, refinement round 1: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- ss_125C_1v60, refinement round 2: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- ss_125C_1v60, verify: run 2026-12-21T01:41:38Z-97fe2f329048-8cores, library build/lib/ss_125C_1v60.lib
- tt_025C_1v80, random points, a score (seed 1): run 2026-12-21T01:38:15Z-97fe2f329048-8cores, library build/lib/tt_025C_1v80.lib
- tt_025C_1v80, refinement round 0: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_025C_1v80, refinement round 1: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_025C_1v80, refinement round 2: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_025C_1v80, verify: run 2026-12-21T01:38:15Z-97fe2f329048-8cores, library build/lib/tt_025C_1v80.lib
- tt_085C_1v50, random points, a score (seed 1): run 2026-12-21T01:38:56Z-97fe2f329048-8cores, library build/lib/tt_085C_1v50.lib
- tt_085C_1v50, refinement round 0: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_085C_1v50, refinement round 1: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_085C_1v50, refinement round 2: run 2026-12-21T01:27:50Z-97fe2f329048-6cores, library (during characterisation)
- tt_085C_1v50, verify: run 2026-12-21T01:38:56Z-97fe2f329048-8cores, library build/lib/tt_085C_1v50.lib

![|error| histograms per arc class and corner](accuracy.png)

## Summary

### ss_125C_1v60, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 16 | 60.99 | 8.38 | 0 |
| slew | 8 | 16 | 3.94 | 1.06 | 0 |
| setup | 6 | 12 | 8.59 | 3.13 | 1 |
| hold | 8 | 16 | 8.59 | 2.34 | 2 |
| min_pulse_width | 3 | 6 | 3.38 | 0.00 | 0 |

### ss_125C_1v60, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 36.41 | 2.27 | 0 |
| slew | 8 | 72 | 3.15 | 0.16 | 0 |
| setup | 8 | 32 | 18.75 | 5.86 | 6 |
| hold | 8 | 32 | 14.84 | 4.69 | 5 |
| min_pulse_width | 5 | 10 | 109.86 | 32.96 | 5 |

### ss_125C_1v60, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 6 | 70 | 13.28 | 5.08 | 6 |
| hold | 5 | 59 | 10.94 | 3.91 | 4 |
| min_pulse_width | 5 | 15 | 16.11 | 3.42 | 3 |

### ss_125C_1v60, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 6 | 157 | 9.37 | 2.34 | 1 |
| hold | 4 | 105 | 7.81 | 1.56 | 0 |
| min_pulse_width | 3 | 13 | 16.11 | 1.95 | 1 |

### ss_125C_1v60, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 36.41 | 2.27 | 0 |
| slew | 8 | 72 | 3.15 | 0.16 | 0 |
| setup | 6 | 116 | 7.81 | 2.34 | 0 |
| hold | 8 | 126 | 7.81 | 2.34 | 0 |
| min_pulse_width | 3 | 10 | 7.32 | 1.71 | 0 |

### tt_025C_1v80, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 16 | 11.29 | 4.54 | 0 |
| slew | 8 | 16 | 1.80 | 0.41 | 0 |
| setup | 8 | 16 | 10.16 | 1.95 | 1 |
| hold | 8 | 16 | 7.81 | 1.56 | 0 |
| min_pulse_width | 5 | 10 | 10.32 | 0.00 | 1 |

### tt_025C_1v80, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 12.03 | 1.89 | 0 |
| slew | 8 | 72 | 2.31 | 0.15 | 0 |
| setup | 8 | 32 | 16.41 | 5.47 | 5 |
| hold | 8 | 32 | 14.06 | 4.69 | 6 |
| min_pulse_width | 5 | 10 | 69.34 | 18.80 | 5 |

### tt_025C_1v80, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 5 | 65 | 13.28 | 3.13 | 5 |
| hold | 6 | 61 | 14.06 | 3.91 | 3 |
| min_pulse_width | 5 | 15 | 9.77 | 0.98 | 1 |

### tt_025C_1v80, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 5 | 136 | 7.81 | 1.56 | 0 |
| hold | 3 | 52 | 7.81 | 1.95 | 0 |
| min_pulse_width | 1 | 4 | 2.93 | 1.46 | 0 |

### tt_025C_1v80, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 12.03 | 1.89 | 0 |
| slew | 8 | 72 | 2.31 | 0.15 | 0 |
| setup | 8 | 148 | 7.81 | 1.56 | 0 |
| hold | 8 | 94 | 7.81 | 2.34 | 0 |
| min_pulse_width | 5 | 16 | 7.32 | 0.73 | 0 |

### tt_085C_1v50, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 16 | 36.81 | 2.17 | 0 |
| slew | 8 | 16 | 2.63 | 0.37 | 0 |
| setup | 6 | 12 | 7.03 | 2.73 | 0 |
| hold | 8 | 16 | 8.59 | 1.95 | 1 |
| min_pulse_width | 5 | 10 | 9.89 | 0.00 | 1 |

### tt_085C_1v50, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 25.53 | 2.08 | 0 |
| slew | 8 | 72 | 2.80 | 0.20 | 0 |
| setup | 8 | 32 | 18.75 | 6.64 | 7 |
| hold | 8 | 32 | 14.84 | 5.08 | 5 |
| min_pulse_width | 5 | 10 | 103.03 | 28.32 | 5 |

### tt_085C_1v50, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 7 | 79 | 14.84 | 5.47 | 6 |
| hold | 5 | 62 | 10.94 | 3.13 | 4 |
| min_pulse_width | 5 | 15 | 13.18 | 2.93 | 2 |

### tt_085C_1v50, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 6 | 164 | 8.59 | 2.34 | 1 |
| hold | 4 | 105 | 7.81 | 1.56 | 0 |
| min_pulse_width | 2 | 8 | 4.39 | 1.46 | 0 |

### tt_085C_1v50, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 8 | 72 | 25.53 | 2.08 | 0 |
| slew | 8 | 72 | 2.80 | 0.20 | 0 |
| setup | 6 | 130 | 7.81 | 2.34 | 0 |
| hold | 8 | 129 | 7.81 | 2.34 | 0 |
| min_pulse_width | 5 | 17 | 6.35 | 2.44 | 0 |

## Histograms of |error|

Points per |error| bin in ps; a value on an edge counts in the upper bin. Each bar is scaled to the largest count of its class. Refinement rounds after the first are in the summary and the table list only.

### ss_125C_1v60, random points, a score (seed 1)

```text
delay: 8 tables, 16 points, worst 60.99 ps, median 8.38 ps
  [0,1)          4  ################################
  [1,2)          0
  [2,4)          1  ########
  [4,8)          2  ################
  [8,16)         5  ########################################
  [16,inf)       4  ################################

slew: 8 tables, 16 points, worst 3.94 ps, median 1.06 ps
  [0,1)          8  ########################################
  [1,2)          4  ####################
  [2,4)          4  ####################
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 6 tables, 12 points, worst 8.59 ps, median 3.13 ps
  [0,1)          3  ##############################
  [1,2)          2  ####################
  [2,4)          2  ####################
  [4,8)          4  ########################################
  [8,16)         1  ##########
  [16,inf)       0

hold: 8 tables, 16 points, worst 8.59 ps, median 2.34 ps
  [0,1)          4  ################################
  [1,2)          3  ########################
  [2,4)          5  ########################################
  [4,8)          2  ################
  [8,16)         2  ################
  [16,inf)       0

min_pulse_width: 3 tables, 6 points, worst 3.38 ps, median 0.00 ps
  [0,1)          5  ########################################
  [1,2)          0
  [2,4)          1  ########
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### ss_125C_1v60, refinement round 0

```text
delay: 8 tables, 72 points, worst 36.41 ps, median 2.27 ps
  [0,1)         23  ########################################
  [1,2)         11  ###################
  [2,4)          9  ################
  [4,8)         15  ##########################
  [8,16)        11  ###################
  [16,inf)       3  #####

slew: 8 tables, 72 points, worst 3.15 ps, median 0.16 ps
  [0,1)         63  ########################################
  [1,2)          6  ####
  [2,4)          3  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 8 tables, 32 points, worst 18.75 ps, median 5.86 ps
  [0,1)          2  #########
  [1,2)          2  #########
  [2,4)          9  ########################################
  [4,8)          8  ####################################
  [8,16)         9  ########################################
  [16,inf)       2  #########

hold: 8 tables, 32 points, worst 14.84 ps, median 4.69 ps
  [0,1)          0
  [1,2)          4  ############
  [2,4)          8  #########################
  [4,8)         13  ########################################
  [8,16)         7  ######################
  [16,inf)       0

min_pulse_width: 5 tables, 10 points, worst 109.86 ps, median 32.96 ps
  [0,1)          5  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       5  ########################################
```

### ss_125C_1v60, verify

```text
delay: 8 tables, 72 points, worst 36.41 ps, median 2.27 ps
  [0,1)         23  ########################################
  [1,2)         11  ###################
  [2,4)          9  ################
  [4,8)         15  ##########################
  [8,16)        11  ###################
  [16,inf)       3  #####

slew: 8 tables, 72 points, worst 3.15 ps, median 0.16 ps
  [0,1)         63  ########################################
  [1,2)          6  ####
  [2,4)          3  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 6 tables, 116 points, worst 7.81 ps, median 2.34 ps
  [0,1)         27  #########################
  [1,2)         22  ####################
  [2,4)         43  ########################################
  [4,8)         24  ######################
  [8,16)         0
  [16,inf)       0

hold: 8 tables, 126 points, worst 7.81 ps, median 2.34 ps
  [0,1)         37  ########################################
  [1,2)         24  ##########################
  [2,4)         34  #####################################
  [4,8)         31  ##################################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 3 tables, 10 points, worst 7.32 ps, median 1.71 ps
  [0,1)          4  ########################################
  [1,2)          2  ####################
  [2,4)          3  ##############################
  [4,8)          1  ##########
  [8,16)         0
  [16,inf)       0
```

### tt_025C_1v80, random points, a score (seed 1)

```text
delay: 8 tables, 16 points, worst 11.29 ps, median 4.54 ps
  [0,1)          3  ########################
  [1,2)          2  ################
  [2,4)          3  ########################
  [4,8)          3  ########################
  [8,16)         5  ########################################
  [16,inf)       0

slew: 8 tables, 16 points, worst 1.80 ps, median 0.41 ps
  [0,1)         14  ########################################
  [1,2)          2  ######
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 8 tables, 16 points, worst 10.16 ps, median 1.95 ps
  [0,1)          7  ########################################
  [1,2)          1  ######
  [2,4)          5  #############################
  [4,8)          2  ###########
  [8,16)         1  ######
  [16,inf)       0

hold: 8 tables, 16 points, worst 7.81 ps, median 1.56 ps
  [0,1)          6  ########################################
  [1,2)          3  ####################
  [2,4)          1  #######
  [4,8)          6  ########################################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 5 tables, 10 points, worst 10.32 ps, median 0.00 ps
  [0,1)          8  ########################################
  [1,2)          0
  [2,4)          1  #####
  [4,8)          0
  [8,16)         1  #####
  [16,inf)       0
```

### tt_025C_1v80, refinement round 0

```text
delay: 8 tables, 72 points, worst 12.03 ps, median 1.89 ps
  [0,1)         25  ########################################
  [1,2)         18  #############################
  [2,4)          8  #############
  [4,8)         17  ###########################
  [8,16)         4  ######
  [16,inf)       0

slew: 8 tables, 72 points, worst 2.31 ps, median 0.15 ps
  [0,1)         63  ########################################
  [1,2)          8  #####
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 8 tables, 32 points, worst 16.41 ps, median 5.47 ps
  [0,1)          6  ########################
  [1,2)          2  ########
  [2,4)          5  ####################
  [4,8)         10  ########################################
  [8,16)         8  ################################
  [16,inf)       1  ####

hold: 8 tables, 32 points, worst 14.06 ps, median 4.69 ps
  [0,1)          6  ########################
  [1,2)          1  ####
  [2,4)          8  ################################
  [4,8)         10  ########################################
  [8,16)         7  ############################
  [16,inf)       0

min_pulse_width: 5 tables, 10 points, worst 69.34 ps, median 18.80 ps
  [0,1)          5  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       5  ########################################
```

### tt_025C_1v80, verify

```text
delay: 8 tables, 72 points, worst 12.03 ps, median 1.89 ps
  [0,1)         25  ########################################
  [1,2)         18  #############################
  [2,4)          8  #############
  [4,8)         17  ###########################
  [8,16)         4  ######
  [16,inf)       0

slew: 8 tables, 72 points, worst 2.31 ps, median 0.15 ps
  [0,1)         63  ########################################
  [1,2)          8  #####
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 8 tables, 148 points, worst 7.81 ps, median 1.56 ps
  [0,1)         41  ########################################
  [1,2)         36  ###################################
  [2,4)         39  ######################################
  [4,8)         32  ###############################
  [8,16)         0
  [16,inf)       0

hold: 8 tables, 94 points, worst 7.81 ps, median 2.34 ps
  [0,1)         31  ##################################
  [1,2)         13  ##############
  [2,4)         14  ################
  [4,8)         36  ########################################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 5 tables, 16 points, worst 7.32 ps, median 0.73 ps
  [0,1)          9  ########################################
  [1,2)          2  #########
  [2,4)          3  #############
  [4,8)          2  #########
  [8,16)         0
  [16,inf)       0
```

### tt_085C_1v50, random points, a score (seed 1)

```text
delay: 8 tables, 16 points, worst 36.81 ps, median 2.17 ps
  [0,1)          7  ########################################
  [1,2)          1  ######
  [2,4)          1  ######
  [4,8)          2  ###########
  [8,16)         2  ###########
  [16,inf)       3  #################

slew: 8 tables, 16 points, worst 2.63 ps, median 0.37 ps
  [0,1)         13  ########################################
  [1,2)          0
  [2,4)          3  #########
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 6 tables, 12 points, worst 7.03 ps, median 2.73 ps
  [0,1)          3  ########################################
  [1,2)          3  ########################################
  [2,4)          3  ########################################
  [4,8)          3  ########################################
  [8,16)         0
  [16,inf)       0

hold: 8 tables, 16 points, worst 8.59 ps, median 1.95 ps
  [0,1)          3  ########################
  [1,2)          5  ########################################
  [2,4)          4  ################################
  [4,8)          3  ########################
  [8,16)         1  ########
  [16,inf)       0

min_pulse_width: 5 tables, 10 points, worst 9.89 ps, median 0.00 ps
  [0,1)          8  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          1  #####
  [8,16)         1  #####
  [16,inf)       0
```

### tt_085C_1v50, refinement round 0

```text
delay: 8 tables, 72 points, worst 25.53 ps, median 2.08 ps
  [0,1)         23  ########################################
  [1,2)         12  #####################
  [2,4)         10  #################
  [4,8)         14  ########################
  [8,16)        11  ###################
  [16,inf)       2  ###

slew: 8 tables, 72 points, worst 2.80 ps, median 0.20 ps
  [0,1)         63  ########################################
  [1,2)          6  ####
  [2,4)          3  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 8 tables, 32 points, worst 18.75 ps, median 6.64 ps
  [0,1)          4  ################
  [1,2)          0
  [2,4)          8  ################################
  [4,8)          8  ################################
  [8,16)        10  ########################################
  [16,inf)       2  ########

hold: 8 tables, 32 points, worst 14.84 ps, median 5.08 ps
  [0,1)          0
  [1,2)          2  #######
  [2,4)         10  ####################################
  [4,8)         11  ########################################
  [8,16)         9  #################################
  [16,inf)       0

min_pulse_width: 5 tables, 10 points, worst 103.03 ps, median 28.32 ps
  [0,1)          5  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       5  ########################################
```

### tt_085C_1v50, verify

```text
delay: 8 tables, 72 points, worst 25.53 ps, median 2.08 ps
  [0,1)         23  ########################################
  [1,2)         12  #####################
  [2,4)         10  #################
  [4,8)         14  ########################
  [8,16)        11  ###################
  [16,inf)       2  ###

slew: 8 tables, 72 points, worst 2.80 ps, median 0.20 ps
  [0,1)         63  ########################################
  [1,2)          6  ####
  [2,4)          3  ##
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 6 tables, 130 points, worst 7.81 ps, median 2.34 ps
  [0,1)         35  ###################################
  [1,2)         27  ###########################
  [2,4)         40  ########################################
  [4,8)         28  ############################
  [8,16)         0
  [16,inf)       0

hold: 8 tables, 129 points, worst 7.81 ps, median 2.34 ps
  [0,1)         41  ########################################
  [1,2)         23  ######################
  [2,4)         35  ##################################
  [4,8)         30  #############################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 5 tables, 17 points, worst 6.35 ps, median 2.44 ps
  [0,1)          8  ########################################
  [1,2)          0
  [2,4)          6  ##############################
  [4,8)          3  ###############
  [8,16)         0
  [16,inf)       0
```

## Tables

### ss_125C_1v60, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.38 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 13.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.07 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 28.18 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 60.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 3.28 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 35.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 8.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.64 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 2.42 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.07 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 6.97 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.21 | 5% or 2 ps | pass |

### ss_125C_1v60, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 17.19 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 6.25 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 91.80 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 11.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 77.15 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 95.70 | 8 ps | MISS |

### ss_125C_1v60, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.25 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.38 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 9.38 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 16.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 16.11 | 8 ps | MISS |

### ss_125C_1v60, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 4.88 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 6 | 16.11 | 8 ps | MISS |

### ss_125C_1v60, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 18.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 36.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 3.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.20 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 32.01 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 6.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.02 | 5% or 2 ps | pass |

### tt_025C_1v80, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.70 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 9.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 0.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 6x5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.71 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 11.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 10.98 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 5.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 0.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.32 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.25 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 15.62 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 11.72 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 52.73 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 12.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.96 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.41 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 11.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 41.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 54.69 | 8 ps | MISS |

### tt_025C_1v80, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.46 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.77 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 4x4 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 4x4 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |

### tt_025C_1v80, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x6 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |

### tt_025C_1v80, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.46 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 8.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 6.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x6 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.93 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 4.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 6.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 0.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 7.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 10.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.32 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 12.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.96 | 5% or 2 ps | pass |

### tt_085C_1v50, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.13 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x6 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 0.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 5.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.89 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.20 | 5% or 2 ps | pass |

### tt_085C_1v50, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.41 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 9.37 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 81.54 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 14.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 62.99 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 88.38 | 8 ps | MISS |

### tt_085C_1v50, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.74 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 14.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 4x4 | 10.94 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 13.18 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.35 | 8 ps | pass |

### tt_085C_1v50, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x6 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |

### tt_085C_1v50, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x7 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.47 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 25.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 2.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 17.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.35 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 7x6 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 14.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.25 | 5% or 2 ps | pass |

## Left out

| corner | stage | cell | arc | worst (ps) | reason |
|---|---|---|---|---:|---|
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 9.37 | worst unseen error 9.4 ps after 2 rounds of refinement |
| ss_125C_1v60 | refinement round 2 | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 16.11 | worst unseen error 16.1 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 9.40 | worst unseen error 9.4 ps after 2 rounds of refinement |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 16.10 | worst unseen error 16.1 ps after 2 rounds of refinement |
| tt_085C_1v50 | refinement round 2 | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.59 | worst unseen error 8.6 ps after 2 rounds of refinement |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.60 | worst unseen error 8.6 ps after 2 rounds of refinement |
