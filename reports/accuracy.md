<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json and build/verify/*.json; not edited. -->
# Accuracy of the written tables at unseen points

Each written table is simulated with ngspice at points between its grid points and compared with its bilinear interpolation there; error is table minus simulated, given here as |error| in ps. A table is over its bound when its own check failed (delay and slew: 5% or the absolute bound, whichever is larger; constraints: the absolute bound).

Runs:

- ss_125C_1v60, random points, a score (seed 1): run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/ss_125C_1v60.lib
- ss_125C_1v60, refinement round 0: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- ss_125C_1v60, refinement round 1: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- ss_125C_1v60, refinement round 2: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- ss_125C_1v60, verify: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/ss_125C_1v60.lib
- tt_025C_1v80, random points, a score (seed 1): run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/tt_025C_1v80.lib
- tt_025C_1v80, refinement round 0: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_025C_1v80, refinement round 1: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_025C_1v80, refinement round 2: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_025C_1v80, verify: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/tt_025C_1v80.lib
- tt_085C_1v50, random points, a score (seed 1): run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/tt_085C_1v50.lib
- tt_085C_1v50, refinement round 0: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_085C_1v50, refinement round 1: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_085C_1v50, refinement round 2: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library (during characterisation)
- tt_085C_1v50, verify: run 2026-12-20T22:30:37Z-b8b735544f17-6cores, library build/lib/tt_085C_1v50.lib

![|error| histograms per arc class and corner](accuracy.png)

## Summary

### ss_125C_1v60, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 8 | 60.99 | 18.29 | 0 |
| slew | 4 | 8 | 3.28 | 0.67 | 0 |
| setup | 2 | 4 | 7.81 | 3.13 | 0 |
| hold | 2 | 4 | 8.59 | 3.12 | 1 |
| min_pulse_width | 1 | 2 | 0.00 | 0.00 | 0 |

### ss_125C_1v60, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 36.41 | 2.44 | 0 |
| slew | 4 | 36 | 3.15 | 0.08 | 0 |
| setup | 2 | 8 | 14.84 | 4.30 | 1 |
| hold | 2 | 8 | 14.84 | 5.08 | 1 |
| min_pulse_width | 1 | 2 | 91.80 | 45.90 | 1 |

### ss_125C_1v60, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 1 | 16 | 9.38 | 1.56 | 1 |
| hold | 1 | 16 | 8.59 | 1.95 | 1 |
| min_pulse_width | 1 | 3 | 3.42 | 1.46 | 0 |

### ss_125C_1v60, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 1 | 30 | 6.25 | 1.56 | 0 |
| hold | 1 | 25 | 7.81 | 1.56 | 0 |
| min_pulse_width | 0 | 0 | - | - | 0 |

### ss_125C_1v60, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 36.41 | 2.44 | 0 |
| slew | 4 | 36 | 3.15 | 0.08 | 0 |
| setup | 2 | 34 | 6.25 | 1.95 | 0 |
| hold | 2 | 29 | 7.81 | 1.56 | 0 |
| min_pulse_width | 1 | 3 | 3.42 | 1.46 | 0 |

### tt_025C_1v80, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 8 | 11.29 | 4.54 | 0 |
| slew | 4 | 8 | 1.10 | 0.53 | 0 |
| setup | 2 | 4 | 3.91 | 1.17 | 0 |
| hold | 2 | 4 | 7.81 | 2.73 | 0 |
| min_pulse_width | 1 | 2 | 0.00 | 0.00 | 0 |

### tt_025C_1v80, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 10.11 | 1.73 | 0 |
| slew | 4 | 36 | 1.30 | 0.05 | 0 |
| setup | 2 | 8 | 11.72 | 5.47 | 2 |
| hold | 2 | 8 | 14.06 | 6.25 | 2 |
| min_pulse_width | 1 | 2 | 52.73 | 26.37 | 1 |

### tt_025C_1v80, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 2 | 25 | 13.28 | 2.34 | 2 |
| hold | 2 | 25 | 14.06 | 3.12 | 1 |
| min_pulse_width | 1 | 3 | 2.93 | 0.00 | 0 |

### tt_025C_1v80, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 2 | 45 | 7.81 | 1.56 | 0 |
| hold | 1 | 20 | 7.81 | 1.95 | 0 |
| min_pulse_width | 0 | 0 | - | - | 0 |

### tt_025C_1v80, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 10.11 | 1.73 | 0 |
| slew | 4 | 36 | 1.30 | 0.05 | 0 |
| setup | 2 | 45 | 7.81 | 1.56 | 0 |
| hold | 2 | 36 | 7.81 | 1.56 | 0 |
| min_pulse_width | 1 | 3 | 2.93 | 0.00 | 0 |

### tt_085C_1v50, random points, a score (seed 1)

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 8 | 36.81 | 7.80 | 0 |
| slew | 4 | 8 | 2.31 | 0.58 | 0 |
| setup | 2 | 4 | 7.03 | 3.52 | 0 |
| hold | 2 | 4 | 8.59 | 3.12 | 1 |
| min_pulse_width | 1 | 2 | 0.00 | 0.00 | 0 |

### tt_085C_1v50, refinement round 0

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 25.53 | 2.42 | 0 |
| slew | 4 | 36 | 2.70 | 0.09 | 0 |
| setup | 2 | 8 | 14.84 | 3.91 | 1 |
| hold | 2 | 8 | 14.84 | 5.47 | 1 |
| min_pulse_width | 1 | 2 | 81.54 | 40.77 | 1 |

### tt_085C_1v50, refinement round 1

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 1 | 16 | 10.16 | 1.95 | 1 |
| hold | 1 | 16 | 8.59 | 1.95 | 1 |
| min_pulse_width | 1 | 3 | 3.42 | 0.00 | 0 |

### tt_085C_1v50, refinement round 2

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 0 | 0 | - | - | 0 |
| slew | 0 | 0 | - | - | 0 |
| setup | 1 | 35 | 6.25 | 2.34 | 0 |
| hold | 1 | 30 | 7.81 | 1.56 | 0 |
| min_pulse_width | 0 | 0 | - | - | 0 |

### tt_085C_1v50, verify

| class | tables | points | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|
| delay | 4 | 36 | 25.53 | 2.42 | 0 |
| slew | 4 | 36 | 2.70 | 0.09 | 0 |
| setup | 2 | 39 | 6.25 | 2.34 | 0 |
| hold | 2 | 34 | 7.81 | 1.56 | 0 |
| min_pulse_width | 1 | 3 | 3.42 | 0.00 | 0 |

## Histograms of |error|

Points per |error| bin in ps; a value on an edge counts in the upper bin. Each bar is scaled to the largest count of its class. Refinement rounds after the first are in the summary and the table list only.

### ss_125C_1v60, random points, a score (seed 1)

```text
delay: 4 tables, 8 points, worst 60.99 ps, median 18.29 ps
  [0,1)          2  ####################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         2  ####################
  [16,inf)       4  ########################################

slew: 4 tables, 8 points, worst 3.28 ps, median 0.67 ps
  [0,1)          4  ########################################
  [1,2)          2  ####################
  [2,4)          2  ####################
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 4 points, worst 7.81 ps, median 3.13 ps
  [0,1)          1  ####################
  [1,2)          1  ####################
  [2,4)          0
  [4,8)          2  ########################################
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 4 points, worst 8.59 ps, median 3.12 ps
  [0,1)          1  ####################
  [1,2)          0
  [2,4)          2  ########################################
  [4,8)          0
  [8,16)         1  ####################
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 0.00 ps, median 0.00 ps
  [0,1)          2  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### ss_125C_1v60, refinement round 0

```text
delay: 4 tables, 36 points, worst 36.41 ps, median 2.44 ps
  [0,1)         11  ########################################
  [1,2)          3  ###########
  [2,4)          8  #############################
  [4,8)         10  ####################################
  [8,16)         1  ####
  [16,inf)       3  ###########

slew: 4 tables, 36 points, worst 3.15 ps, median 0.08 ps
  [0,1)         34  ########################################
  [1,2)          1  #
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 8 points, worst 14.84 ps, median 4.30 ps
  [0,1)          1  #############
  [1,2)          0
  [2,4)          3  ########################################
  [4,8)          1  #############
  [8,16)         3  ########################################
  [16,inf)       0

hold: 2 tables, 8 points, worst 14.84 ps, median 5.08 ps
  [0,1)          0
  [1,2)          1  #############
  [2,4)          2  ###########################
  [4,8)          3  ########################################
  [8,16)         2  ###########################
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 91.80 ps, median 45.90 ps
  [0,1)          1  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       1  ########################################
```

### ss_125C_1v60, verify

```text
delay: 4 tables, 36 points, worst 36.41 ps, median 2.44 ps
  [0,1)         11  ########################################
  [1,2)          3  ###########
  [2,4)          8  #############################
  [4,8)         10  ####################################
  [8,16)         1  ####
  [16,inf)       3  ###########

slew: 4 tables, 36 points, worst 3.15 ps, median 0.08 ps
  [0,1)         34  ########################################
  [1,2)          1  #
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 34 points, worst 6.25 ps, median 1.95 ps
  [0,1)          9  ##############################
  [1,2)          8  ###########################
  [2,4)         12  ########################################
  [4,8)          5  #################
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 29 points, worst 7.81 ps, median 1.56 ps
  [0,1)          9  ########################################
  [1,2)          9  ########################################
  [2,4)          5  ######################
  [4,8)          6  ###########################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 1 table, 3 points, worst 3.42 ps, median 1.46 ps
  [0,1)          1  ########################################
  [1,2)          1  ########################################
  [2,4)          1  ########################################
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### tt_025C_1v80, random points, a score (seed 1)

```text
delay: 4 tables, 8 points, worst 11.29 ps, median 4.54 ps
  [0,1)          1  #############
  [1,2)          1  #############
  [2,4)          2  ###########################
  [4,8)          1  #############
  [8,16)         3  ########################################
  [16,inf)       0

slew: 4 tables, 8 points, worst 1.10 ps, median 0.53 ps
  [0,1)          7  ########################################
  [1,2)          1  ######
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 4 points, worst 3.91 ps, median 1.17 ps
  [0,1)          2  ########################################
  [1,2)          1  ####################
  [2,4)          1  ####################
  [4,8)          0
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 4 points, worst 7.81 ps, median 2.73 ps
  [0,1)          1  ########################################
  [1,2)          1  ########################################
  [2,4)          1  ########################################
  [4,8)          1  ########################################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 0.00 ps, median 0.00 ps
  [0,1)          2  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### tt_025C_1v80, refinement round 0

```text
delay: 4 tables, 36 points, worst 10.11 ps, median 1.73 ps
  [0,1)         13  ########################################
  [1,2)         10  ###############################
  [2,4)          4  ############
  [4,8)          8  #########################
  [8,16)         1  ###
  [16,inf)       0

slew: 4 tables, 36 points, worst 1.30 ps, median 0.05 ps
  [0,1)         35  ########################################
  [1,2)          1  #
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 8 points, worst 11.72 ps, median 5.47 ps
  [0,1)          1  #############
  [1,2)          1  #############
  [2,4)          2  ###########################
  [4,8)          1  #############
  [8,16)         3  ########################################
  [16,inf)       0

hold: 2 tables, 8 points, worst 14.06 ps, median 6.25 ps
  [0,1)          1  #############
  [1,2)          2  ###########################
  [2,4)          0
  [4,8)          2  ###########################
  [8,16)         3  ########################################
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 52.73 ps, median 26.37 ps
  [0,1)          1  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       1  ########################################
```

### tt_025C_1v80, verify

```text
delay: 4 tables, 36 points, worst 10.11 ps, median 1.73 ps
  [0,1)         13  ########################################
  [1,2)         10  ###############################
  [2,4)          4  ############
  [4,8)          8  #########################
  [8,16)         1  ###
  [16,inf)       0

slew: 4 tables, 36 points, worst 1.30 ps, median 0.05 ps
  [0,1)         35  ########################################
  [1,2)          1  #
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 45 points, worst 7.81 ps, median 1.56 ps
  [0,1)         17  ########################################
  [1,2)         10  ########################
  [2,4)          7  ################
  [4,8)         11  ##########################
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 36 points, worst 7.81 ps, median 1.56 ps
  [0,1)         12  #####################################
  [1,2)          8  #########################
  [2,4)          3  #########
  [4,8)         13  ########################################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 1 table, 3 points, worst 2.93 ps, median 0.00 ps
  [0,1)          2  ########################################
  [1,2)          0
  [2,4)          1  ####################
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### tt_085C_1v50, random points, a score (seed 1)

```text
delay: 4 tables, 8 points, worst 36.81 ps, median 7.80 ps
  [0,1)          3  ########################################
  [1,2)          1  #############
  [2,4)          0
  [4,8)          0
  [8,16)         1  #############
  [16,inf)       3  ########################################

slew: 4 tables, 8 points, worst 2.31 ps, median 0.58 ps
  [0,1)          7  ########################################
  [1,2)          0
  [2,4)          1  ######
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 4 points, worst 7.03 ps, median 3.52 ps
  [0,1)          1  ####################
  [1,2)          1  ####################
  [2,4)          0
  [4,8)          2  ########################################
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 4 points, worst 8.59 ps, median 3.12 ps
  [0,1)          1  ####################
  [1,2)          0
  [2,4)          2  ########################################
  [4,8)          0
  [8,16)         1  ####################
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 0.00 ps, median 0.00 ps
  [0,1)          2  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

### tt_085C_1v50, refinement round 0

```text
delay: 4 tables, 36 points, worst 25.53 ps, median 2.42 ps
  [0,1)         12  ########################################
  [1,2)          3  ##########
  [2,4)          8  ###########################
  [4,8)          9  ##############################
  [8,16)         2  #######
  [16,inf)       2  #######

slew: 4 tables, 36 points, worst 2.70 ps, median 0.09 ps
  [0,1)         33  ########################################
  [1,2)          2  ##
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 8 points, worst 14.84 ps, median 3.91 ps
  [0,1)          1  #############
  [1,2)          0
  [2,4)          3  ########################################
  [4,8)          1  #############
  [8,16)         3  ########################################
  [16,inf)       0

hold: 2 tables, 8 points, worst 14.84 ps, median 5.47 ps
  [0,1)          0
  [1,2)          1  #############
  [2,4)          2  ###########################
  [4,8)          3  ########################################
  [8,16)         2  ###########################
  [16,inf)       0

min_pulse_width: 1 table, 2 points, worst 81.54 ps, median 40.77 ps
  [0,1)          1  ########################################
  [1,2)          0
  [2,4)          0
  [4,8)          0
  [8,16)         0
  [16,inf)       1  ########################################
```

### tt_085C_1v50, verify

```text
delay: 4 tables, 36 points, worst 25.53 ps, median 2.42 ps
  [0,1)         12  ########################################
  [1,2)          3  ##########
  [2,4)          8  ###########################
  [4,8)          9  ##############################
  [8,16)         2  #######
  [16,inf)       2  #######

slew: 4 tables, 36 points, worst 2.70 ps, median 0.09 ps
  [0,1)         33  ########################################
  [1,2)          2  ##
  [2,4)          1  #
  [4,8)          0
  [8,16)         0
  [16,inf)       0

setup: 2 tables, 39 points, worst 6.25 ps, median 2.34 ps
  [0,1)          9  #####################
  [1,2)          7  ################
  [2,4)         17  ########################################
  [4,8)          6  ##############
  [8,16)         0
  [16,inf)       0

hold: 2 tables, 34 points, worst 7.81 ps, median 1.56 ps
  [0,1)         12  ########################################
  [1,2)          9  ##############################
  [2,4)          7  #######################
  [4,8)          6  ####################
  [8,16)         0
  [16,inf)       0

min_pulse_width: 1 table, 3 points, worst 3.42 ps, median 0.00 ps
  [0,1)          2  ########################################
  [1,2)          0
  [2,4)          1  ####################
  [4,8)          0
  [8,16)         0
  [16,inf)       0
```

## Tables

### ss_125C_1v60, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### ss_125C_1v60, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### ss_125C_1v60, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.38 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |

### ss_125C_1v60, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x6 | 7.81 | 8 ps | pass |

### ss_125C_1v60, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### tt_025C_1v80, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 6x5 | 3.91 | 8 ps | pass |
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

### tt_025C_1v80, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### tt_025C_1v80, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 4x4 | 13.28 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 4x4 | 14.06 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.93 | 8 ps | pass |

### tt_025C_1v80, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x6 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 6x5 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 6x5 | 7.81 | 8 ps | pass |

### tt_025C_1v80, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### tt_085C_1v50, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x7 | 2.34 | 8 ps | pass |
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

### tt_085C_1v50, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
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

### tt_085C_1v50, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 8.59 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.42 | 8 ps | pass |

### tt_085C_1v50, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x7 | 7.81 | 8 ps | pass |

### tt_085C_1v50, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 6x7 | 7.81 | 8 ps | pass |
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

## Left out

No arc was left out.
