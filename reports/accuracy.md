<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json, build/verify/*/*.json and build/lib/*.lib; not edited. -->
# Accuracy of the written tables between grid points

Every table is simulated with ngspice at points between its grid points and compared with its bilinear interpolation there. The error is table minus simulated, given here as |error| in ps, and each table's bound is given with it in the table list.

Two kinds of check are reported apart. While `decor char` builds a table, each refinement round checks it at its refinement points (the centres of the grid cells and, for a constraint, the middles of the cell edges; for a delay table, picked middles crossed and on the outer grid lines) against its aim, the bound or a share of it (each run's aim), and the grid grows where a point misses the aim. The table is fitted to these points, so they prove nothing. The finished table is then checked once at its held-out points (a third of each interval on every grid line and (1/3, 2/3) inside every grid cell) at the whole bound, which is the gate. `decor verify` checks the written library at the same held-out points, and its random points (fixed seed) are a score, never a gate.

A constraint point may be checked by a bracket only. Two runs at the table value plus and minus the aim times the bound then bracket the simulated threshold, so the point is within its aim but has no error figure of its own. Such a point counts in a bin [0, bracket] beside the searched bins. A point whose bracket does not hold is searched to 1 ps and has its error. A table is over its bound when one of its points is outside the bound.

Runs:

- ss_125C_1v60, refinement round 0: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 1: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 2: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 3: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 4: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, held-out points: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- ss_125C_1v60, verify: run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/ss_125C_1v60.lib
- ss_125C_1v60, random points, a score (seed 1): run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/ss_125C_1v60.lib
- tt_025C_1v80, refinement round 0: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 1: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 2: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 3: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_025C_1v80, held-out points: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_025C_1v80, verify: run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/tt_025C_1v80.lib
- tt_025C_1v80, random points, a score (seed 1): run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/tt_025C_1v80.lib
- tt_085C_1v50, refinement round 0: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 1: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 2: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 3: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 4: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 5: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, held-out points: run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores, library (during characterisation)
- tt_085C_1v50, verify: run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/tt_085C_1v50.lib
- tt_085C_1v50, random points, a score (seed 1): run 2026-12-22T00:25:48Z-06b7359eed4e-8cores, library build/lib/tt_085C_1v50.lib

![|error| histograms per arc class and corner](accuracy.png)

## Worst held-out error per arc class and corner

The worst |error| over the held-out points searched to 1 ps, from char's check of each finished table and from verify's check of the written library. The points checked by a bracket are counted beside it with the bracket's width.

| corner | class | char: worst (ps) | char: checked by a bracket | verify: worst (ps) | verify: checked by a bracket |
|---|---|---:|---:|---:|---:|
| ss_125C_1v60 | delay | 55.10 | 0 | 55.10 | 0 |
| ss_125C_1v60 | slew | 5.38 | 0 | 5.38 | 0 |
| ss_125C_1v60 | setup | - | 2076 (<= 8 ps) | - | 2076 (<= 8 ps) |
| ss_125C_1v60 | hold | 10.11, 2 tables over | 1544 (<= 8 ps) | - | 1234 (<= 8 ps) |
| ss_125C_1v60 | min_pulse_width | 9.38, 1 table over | 0 | 7.92 | 0 |
| tt_025C_1v80 | delay | 29.81 | 0 | 29.81 | 0 |
| tt_025C_1v80 | slew | 4.24 | 0 | 4.24 | 0 |
| tt_025C_1v80 | setup | 9.00, 2 tables over | 1890 (<= 8 ps) | - | 1588 (<= 8 ps) |
| tt_025C_1v80 | hold | 9.05, 2 tables over | 1302 (<= 8 ps) | - | 1104 (<= 8 ps) |
| tt_025C_1v80 | min_pulse_width | 10.22, 3 tables over | 0 | 3.13 | 0 |
| tt_085C_1v50 | delay | 66.75 | 0 | 66.75 | 0 |
| tt_085C_1v50 | slew | 7.39 | 0 | 7.39 | 0 |
| tt_085C_1v50 | setup | - | 2156 (<= 8 ps) | - | 2156 (<= 8 ps) |
| tt_085C_1v50 | hold | 9.05, 1 table over | 1435 (<= 8 ps) | - | 1249 (<= 8 ps) |
| tt_085C_1v50 | min_pulse_width | 8.97, 2 tables over | 0 | 7.13 | 0 |

## Summary

Per corner, the refinement rounds together (a table checked in several rounds counts once a round), char's held-out points, verify and the random points. The worst and median |error| are over the points searched to 1 ps.

### ss_125C_1v60

#### Refinement, rounds 0 to 4 together (5 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 14 | 388 | 0 | 78.20 | 1.41 | 1 |
| slew | 14 | 388 | 0 | 8.23 | 0.12 | 0 |
| setup | 65 | 372 | 3193 | 34.00 | 11.09 | 43 |
| hold | 66 | 288 | 3254 | 59.60 | 11.49 | 45 |
| min_pulse_width | 20 | 53 | 0 | 159.32 | 3.38 | 11 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1478 | 0 | 55.10 | 0.69 | 0 |
| slew | 12 | 1478 | 0 | 5.38 | 0.13 | 0 |
| setup | 22 | 0 | 2076 | - | - | 0 |
| hold | 21 | 2 | 1544 | 10.11 | 9.55 | 2 |
| min_pulse_width | 9 | 29 | 0 | 9.38 | 2.61 | 1 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1478 | 0 | 55.10 | 0.69 | 0 |
| slew | 12 | 1478 | 0 | 5.38 | 0.13 | 0 |
| setup | 22 | 0 | 2076 | - | - | 0 |
| hold | 16 | 0 | 1234 | - | - | 0 |
| min_pulse_width | 7 | 22 | 0 | 7.92 | 2.86 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 35.63 | 2.96 | 0 |
| slew | 12 | 24 | 0 | 7.15 | 0.42 | 0 |
| setup | 22 | 44 | 0 | 5.22 | 1.56 | 0 |
| hold | 16 | 32 | 0 | 4.78 | 1.74 | 0 |
| min_pulse_width | 7 | 14 | 0 | 9.83 | 0.00 | 2 |

### tt_025C_1v80

#### Refinement, rounds 0 to 3 together (4 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 252 | 0 | 22.44 | 1.38 | 0 |
| slew | 12 | 252 | 0 | 4.89 | 0.09 | 0 |
| setup | 64 | 318 | 2974 | 25.05 | 11.05 | 42 |
| hold | 55 | 205 | 2016 | 20.78 | 10.68 | 33 |
| min_pulse_width | 19 | 49 | 0 | 87.60 | 0.78 | 10 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 29.81 | 0.64 | 0 |
| slew | 12 | 1440 | 0 | 4.24 | 0.10 | 0 |
| setup | 22 | 5 | 1890 | 9.00 | 8.00 | 2 |
| hold | 22 | 3 | 1302 | 9.05 | 9.00 | 2 |
| min_pulse_width | 9 | 28 | 0 | 10.22 | 1.00 | 3 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 29.81 | 0.64 | 0 |
| slew | 12 | 1440 | 0 | 4.24 | 0.10 | 0 |
| setup | 18 | 0 | 1588 | - | - | 0 |
| hold | 18 | 0 | 1104 | - | - | 0 |
| min_pulse_width | 3 | 10 | 0 | 3.13 | 0.52 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 28.79 | 4.71 | 0 |
| slew | 12 | 24 | 0 | 2.54 | 0.30 | 0 |
| setup | 18 | 36 | 0 | 6.25 | 1.58 | 0 |
| hold | 18 | 36 | 0 | 5.72 | 1.56 | 0 |
| min_pulse_width | 3 | 6 | 0 | 3.55 | 0.00 | 0 |

### tt_085C_1v50

#### Refinement, rounds 0 to 5 together (6 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 252 | 0 | 46.41 | 1.63 | 0 |
| slew | 12 | 252 | 0 | 5.43 | 0.12 | 0 |
| setup | 65 | 386 | 3259 | 29.00 | 11.03 | 43 |
| hold | 61 | 263 | 2748 | 44.70 | 11.71 | 40 |
| min_pulse_width | 20 | 53 | 0 | 133.60 | 2.77 | 11 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 66.75 | 0.63 | 0 |
| slew | 12 | 1440 | 0 | 7.39 | 0.11 | 0 |
| setup | 22 | 0 | 2156 | - | - | 0 |
| hold | 21 | 1 | 1435 | 9.05 | 9.05 | 1 |
| min_pulse_width | 9 | 29 | 0 | 8.97 | 2.34 | 2 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 66.75 | 0.63 | 0 |
| slew | 12 | 1440 | 0 | 7.39 | 0.11 | 0 |
| setup | 22 | 0 | 2156 | - | - | 0 |
| hold | 18 | 0 | 1249 | - | - | 0 |
| min_pulse_width | 5 | 16 | 0 | 7.13 | 0.89 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 36.81 | 1.74 | 0 |
| slew | 12 | 24 | 0 | 6.22 | 0.68 | 0 |
| setup | 22 | 44 | 0 | 5.30 | 1.63 | 0 |
| hold | 18 | 36 | 0 | 5.83 | 0.95 | 0 |
| min_pulse_width | 5 | 10 | 0 | 8.95 | 0.00 | 1 |

## Histograms of |error|

Points per |error| bin in ps; a value on an edge counts in the upper bin. A point checked by a bracket counts in the bin [0, bracket], labelled with the bracket's width. Each bar is scaled to the largest count of its class. Refinement rounds after the first are in the summary and the table list only.

### ss_125C_1v60, refinement round 0

```text
delay: 12 tables, 252 points searched, worst 78.20 ps, median 1.61 ps
  [0,1)                  110  ########################################
  [1,2)                   29  ###########
  [2,4)                   34  ############
  [4,8)                   40  ###############
  [8,16)                  28  ##########
  [16,inf)                11  ####

slew: 12 tables, 252 points searched, worst 8.23 ps, median 0.13 ps
  [0,1)                  214  ########################################
  [1,2)                   21  ####
  [2,4)                    8  #
  [4,8)                    8  #
  [8,16)                   1  #
  [16,inf)                 0

setup: 22 tables, 230 points searched, worst 34.00 ps, median 13.71 ps, 122 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    2  #
  [8,16)                 145  ########################################
  [16,inf)                83  #######################
  <= 8 ps (bracket)      122  ##################################

hold: 22 tables, 205 points searched, worst 59.60 ps, median 12.27 ps, 147 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    4  #
  [8,16)                 160  ########################################
  [16,inf)                41  ##########
  <= 8 ps (bracket)      147  #####################################

min_pulse_width: 9 tables, 18 points searched, worst 159.32 ps, median 32.96 ps
  [0,1)                    9  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 9  ########################################
```

### ss_125C_1v60, held-out points

```text
delay: 12 tables, 1478 points searched, worst 55.10 ps, median 0.69 ps
  [0,1)                  841  ########################################
  [1,2)                  185  #########
  [2,4)                  174  ########
  [4,8)                  193  #########
  [8,16)                  64  ###
  [16,inf)                21  #

slew: 12 tables, 1478 points searched, worst 5.38 ps, median 0.13 ps
  [0,1)                 1360  ########################################
  [1,2)                   81  ##
  [2,4)                   26  #
  [4,8)                   11  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 0 points searched, 2076 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2076  ########################################

hold: 21 tables, 2 points searched, worst 10.11 ps, median 9.55 ps, 1544 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   2  #
  [16,inf)                 0
  <= 8 ps (bracket)     1544  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 9.38 ps, median 2.61 ps
  [0,1)                   12  ########################################
  [1,2)                    1  ###
  [2,4)                    9  ##############################
  [4,8)                    6  ####################
  [8,16)                   1  ###
  [16,inf)                 0
```

### ss_125C_1v60, verify

```text
delay: 12 tables, 1478 points searched, worst 55.10 ps, median 0.69 ps
  [0,1)                  841  ########################################
  [1,2)                  185  #########
  [2,4)                  174  ########
  [4,8)                  193  #########
  [8,16)                  64  ###
  [16,inf)                21  #

slew: 12 tables, 1478 points searched, worst 5.38 ps, median 0.13 ps
  [0,1)                 1360  ########################################
  [1,2)                   81  ##
  [2,4)                   26  #
  [4,8)                   11  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 0 points searched, 2076 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2076  ########################################

hold: 16 tables, 0 points searched, 1234 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1234  ########################################

min_pulse_width: 7 tables, 22 points searched, worst 7.92 ps, median 2.86 ps
  [0,1)                    9  ########################################
  [1,2)                    1  ####
  [2,4)                    6  ###########################
  [4,8)                    6  ###########################
  [8,16)                   0
  [16,inf)                 0
```

### ss_125C_1v60, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 35.63 ps, median 2.96 ps
  [0,1)                    8  ########################################
  [1,2)                    1  #####
  [2,4)                    4  ####################
  [4,8)                    5  #########################
  [8,16)                   3  ###############
  [16,inf)                 3  ###############

slew: 12 tables, 24 points searched, worst 7.15 ps, median 0.42 ps
  [0,1)                   14  ########################################
  [1,2)                    3  #########
  [2,4)                    5  ##############
  [4,8)                    2  ######
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 44 points searched, worst 5.22 ps, median 1.56 ps
  [0,1)                   17  ########################################
  [1,2)                   12  ############################
  [2,4)                   10  ########################
  [4,8)                    5  ############
  [8,16)                   0
  [16,inf)                 0

hold: 16 tables, 32 points searched, worst 4.78 ps, median 1.74 ps
  [0,1)                    6  ##################
  [1,2)                   11  ##################################
  [2,4)                   13  ########################################
  [4,8)                    2  ######
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 7 tables, 14 points searched, worst 9.83 ps, median 0.00 ps
  [0,1)                   11  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    1  ####
  [8,16)                   2  #######
  [16,inf)                 0
```

### tt_025C_1v80, refinement round 0

```text
delay: 12 tables, 252 points searched, worst 22.44 ps, median 1.38 ps
  [0,1)                  116  ########################################
  [1,2)                   40  ##############
  [2,4)                   26  #########
  [4,8)                   48  #################
  [8,16)                  19  #######
  [16,inf)                 3  #

slew: 12 tables, 252 points searched, worst 4.89 ps, median 0.09 ps
  [0,1)                  230  ########################################
  [1,2)                   11  ##
  [2,4)                   10  ##
  [4,8)                    1  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 193 points searched, worst 25.05 ps, median 12.95 ps, 159 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    3  #
  [8,16)                 147  #####################################
  [16,inf)                43  ###########
  <= 8 ps (bracket)      159  ########################################

hold: 22 tables, 167 points searched, worst 20.78 ps, median 12.00 ps, 185 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    4  #
  [8,16)                 139  ##############################
  [16,inf)                24  #####
  <= 8 ps (bracket)      185  ########################################

min_pulse_width: 9 tables, 18 points searched, worst 87.60 ps, median 18.80 ps
  [0,1)                    9  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 9  ########################################
```

### tt_025C_1v80, held-out points

```text
delay: 12 tables, 1440 points searched, worst 29.81 ps, median 0.64 ps
  [0,1)                  808  ########################################
  [1,2)                  189  #########
  [2,4)                  208  ##########
  [4,8)                  176  #########
  [8,16)                  51  ###
  [16,inf)                 8  #

slew: 12 tables, 1440 points searched, worst 4.24 ps, median 0.10 ps
  [0,1)                 1372  ########################################
  [1,2)                   46  #
  [2,4)                   21  #
  [4,8)                    1  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 5 points searched, worst 9.00 ps, median 8.00 ps, 1890 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   5  #
  [16,inf)                 0
  <= 8 ps (bracket)     1890  ########################################

hold: 22 tables, 3 points searched, worst 9.05 ps, median 9.00 ps, 1302 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   3  #
  [16,inf)                 0
  <= 8 ps (bracket)     1302  ########################################

min_pulse_width: 9 tables, 28 points searched, worst 10.22 ps, median 1.00 ps
  [0,1)                   14  ########################################
  [1,2)                    4  ###########
  [2,4)                    5  ##############
  [4,8)                    2  ######
  [8,16)                   3  #########
  [16,inf)                 0
```

### tt_025C_1v80, verify

```text
delay: 12 tables, 1440 points searched, worst 29.81 ps, median 0.64 ps
  [0,1)                  808  ########################################
  [1,2)                  189  #########
  [2,4)                  208  ##########
  [4,8)                  176  #########
  [8,16)                  51  ###
  [16,inf)                 8  #

slew: 12 tables, 1440 points searched, worst 4.24 ps, median 0.10 ps
  [0,1)                 1372  ########################################
  [1,2)                   46  #
  [2,4)                   21  #
  [4,8)                    1  #
  [8,16)                   0
  [16,inf)                 0

setup: 18 tables, 0 points searched, 1588 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1588  ########################################

hold: 18 tables, 0 points searched, 1104 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1104  ########################################

min_pulse_width: 3 tables, 10 points searched, worst 3.13 ps, median 0.52 ps
  [0,1)                    6  ########################################
  [1,2)                    2  #############
  [2,4)                    2  #############
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
```

### tt_025C_1v80, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 28.79 ps, median 4.71 ps
  [0,1)                    1  ######
  [1,2)                    4  #######################
  [2,4)                    6  ##################################
  [4,8)                    7  ########################################
  [8,16)                   5  #############################
  [16,inf)                 1  ######

slew: 12 tables, 24 points searched, worst 2.54 ps, median 0.30 ps
  [0,1)                   20  ########################################
  [1,2)                    3  ######
  [2,4)                    1  ##
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0

setup: 18 tables, 36 points searched, worst 6.25 ps, median 1.58 ps
  [0,1)                   12  ########################################
  [1,2)                   10  #################################
  [2,4)                   10  #################################
  [4,8)                    4  #############
  [8,16)                   0
  [16,inf)                 0

hold: 18 tables, 36 points searched, worst 5.72 ps, median 1.56 ps
  [0,1)                   13  ########################################
  [1,2)                   10  ###############################
  [2,4)                    8  #########################
  [4,8)                    5  ###############
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 3 tables, 6 points searched, worst 3.55 ps, median 0.00 ps
  [0,1)                    5  ########################################
  [1,2)                    0
  [2,4)                    1  ########
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
```

### tt_085C_1v50, refinement round 0

```text
delay: 12 tables, 252 points searched, worst 46.41 ps, median 1.63 ps
  [0,1)                  111  ########################################
  [1,2)                   27  ##########
  [2,4)                   31  ###########
  [4,8)                   50  ##################
  [8,16)                  22  ########
  [16,inf)                11  ####

slew: 12 tables, 252 points searched, worst 5.43 ps, median 0.12 ps
  [0,1)                  221  ########################################
  [1,2)                   16  ###
  [2,4)                    9  ##
  [4,8)                    6  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 235 points searched, worst 29.00 ps, median 13.88 ps, 117 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                 153  ########################################
  [16,inf)                82  #####################
  <= 8 ps (bracket)      117  ###############################

hold: 22 tables, 207 points searched, worst 44.70 ps, median 12.10 ps, 145 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    4  #
  [8,16)                 164  ########################################
  [16,inf)                39  ##########
  <= 8 ps (bracket)      145  ###################################

min_pulse_width: 9 tables, 18 points searched, worst 133.60 ps, median 28.32 ps
  [0,1)                    9  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 9  ########################################
```

### tt_085C_1v50, held-out points

```text
delay: 12 tables, 1440 points searched, worst 66.75 ps, median 0.63 ps
  [0,1)                  854  ########################################
  [1,2)                  137  ######
  [2,4)                  188  #########
  [4,8)                  193  #########
  [8,16)                  54  ###
  [16,inf)                14  #

slew: 12 tables, 1440 points searched, worst 7.39 ps, median 0.11 ps
  [0,1)                 1332  ########################################
  [1,2)                   75  ##
  [2,4)                   27  #
  [4,8)                    6  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 0 points searched, 2156 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2156  ########################################

hold: 21 tables, 1 point searched, worst 9.05 ps, median 9.05 ps, 1435 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   1  #
  [16,inf)                 0
  <= 8 ps (bracket)     1435  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 8.97 ps, median 2.34 ps
  [0,1)                   13  ########################################
  [1,2)                    1  ###
  [2,4)                    6  ##################
  [4,8)                    7  ######################
  [8,16)                   2  ######
  [16,inf)                 0
```

### tt_085C_1v50, verify

```text
delay: 12 tables, 1440 points searched, worst 66.75 ps, median 0.63 ps
  [0,1)                  854  ########################################
  [1,2)                  137  ######
  [2,4)                  188  #########
  [4,8)                  193  #########
  [8,16)                  54  ###
  [16,inf)                14  #

slew: 12 tables, 1440 points searched, worst 7.39 ps, median 0.11 ps
  [0,1)                 1332  ########################################
  [1,2)                   75  ##
  [2,4)                   27  #
  [4,8)                    6  #
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 0 points searched, 2156 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2156  ########################################

hold: 18 tables, 0 points searched, 1249 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1249  ########################################

min_pulse_width: 5 tables, 16 points searched, worst 7.13 ps, median 0.89 ps
  [0,1)                    8  ########################################
  [1,2)                    1  #####
  [2,4)                    3  ###############
  [4,8)                    4  ####################
  [8,16)                   0
  [16,inf)                 0
```

### tt_085C_1v50, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 36.81 ps, median 1.74 ps
  [0,1)                   10  ########################################
  [1,2)                    2  ########
  [2,4)                    3  ############
  [4,8)                    3  ############
  [8,16)                   2  ########
  [16,inf)                 4  ################

slew: 12 tables, 24 points searched, worst 6.22 ps, median 0.68 ps
  [0,1)                   15  ########################################
  [1,2)                    3  ########
  [2,4)                    5  #############
  [4,8)                    1  ###
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 44 points searched, worst 5.30 ps, median 1.63 ps
  [0,1)                   17  ########################################
  [1,2)                   11  ##########################
  [2,4)                   10  ########################
  [4,8)                    6  ##############
  [8,16)                   0
  [16,inf)                 0

hold: 18 tables, 36 points searched, worst 5.83 ps, median 0.95 ps
  [0,1)                   19  ########################################
  [1,2)                    5  ###########
  [2,4)                    9  ###################
  [4,8)                    3  ######
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 5 tables, 10 points searched, worst 8.95 ps, median 0.00 ps
  [0,1)                    8  ########################################
  [1,2)                    0
  [2,4)                    1  #####
  [4,8)                    0
  [8,16)                   1  #####
  [16,inf)                 0
```

## Arcs written against the kit's groups

Each written cell's timing groups against those of the kit's cell of the same name, by pin, related pin, timing type and when, in the kit's library of the corner (at a target corner, of its index corner). A kit group without a when counts the written groups and the arcs left out of its pin, related pin and type whatever their whens; whether those cover every state is the check of `make structure`. A kit group is written in part when some of its arcs are written and others were left out.

- ss_125C_1v60: build/lib/ss_125C_1v60.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib
- tt_025C_1v80: build/lib/tt_025C_1v80.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib
- tt_085C_1v50: build/lib/tt_085C_1v50.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib

| corner | cell | kit's groups | written groups | kit's groups written | written in part | left out | neither written nor left out | written groups the kit lacks | arcs left out |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_125C_1v60 | sky130_fd_sc_hd__dlclkp_1 | 4 | 3 | 3 | 0 | 1 | 0 | 0 | CLK/CLK/min_pulse_width |
| ss_125C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 5 | 5 | 5 | 0 | 0 | 0 | 0 | - |
| ss_125C_1v60 | sky130_fd_sc_hd__edfxtp_1 | 6 | 8 | 6 | 0 | 0 | 0 | 0 | - |
| ss_125C_1v60 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 7 | 5 | 1 | 2 | 0 | 0 | D/CLK/hold_rising/!SCE, SCD/CLK/hold_rising/SCE, SCE/CLK/hold_rising/!D&SCD |
| ss_125C_1v60 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 6 | 6 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__dlclkp_1 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 5 | 4 | 4 | 0 | 1 | 0 | 0 | D/GATE/setup_falling |
| tt_025C_1v80 | sky130_fd_sc_hd__edfxtp_1 | 6 | 5 | 3 | 1 | 2 | 0 | 0 | CLK/CLK/min_pulse_width, D/CLK/hold_rising/DE, DE/CLK/hold_rising/!D&Q |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 9 | 7 | 0 | 1 | 0 | 0 | CLK/CLK/min_pulse_width |
| tt_025C_1v80 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 4 | 4 | 0 | 2 | 0 | 0 | CLK/CLK/min_pulse_width, SCE/CLK/setup_rising |
| tt_085C_1v50 | sky130_fd_sc_hd__dlclkp_1 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | - |
| tt_085C_1v50 | sky130_fd_sc_hd__dlxtp_1 | 5 | 5 | 5 | 0 | 0 | 0 | 0 | - |
| tt_085C_1v50 | sky130_fd_sc_hd__edfxtp_1 | 6 | 7 | 5 | 0 | 1 | 0 | 0 | D/CLK/hold_rising/DE |
| tt_085C_1v50 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 8 | 6 | 0 | 2 | 0 | 0 | CLK/CLK/min_pulse_width, SCD/CLK/hold_rising/SCE |
| tt_085C_1v50 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 5 | 5 | 0 | 1 | 0 | 0 | CLK/CLK/min_pulse_width |

Kit groups not written whole, written groups the kit lacks, and arcs both written and left out:

- ss_125C_1v60 sky130_fd_sc_hd__dlclkp_1, kit's groups left out: CLK/CLK/min_pulse_width
- ss_125C_1v60 sky130_fd_sc_hd__sdfxtp_1, kit's groups written in part: SCE/CLK/hold_rising (left out: SCE/CLK/hold_rising/!D&SCD)
- ss_125C_1v60 sky130_fd_sc_hd__sdfxtp_1, kit's groups left out: D/CLK/hold_rising, SCD/CLK/hold_rising
- tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1, kit's groups left out: D/GATE/setup_falling
- tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1, kit's groups written in part: DE/CLK/hold_rising (left out: DE/CLK/hold_rising/!D&Q)
- tt_025C_1v80 sky130_fd_sc_hd__edfxtp_1, kit's groups left out: CLK/CLK/min_pulse_width, D/CLK/hold_rising
- tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1, kit's groups left out: CLK/CLK/min_pulse_width
- tt_025C_1v80 sky130_fd_sc_hd__sdlclkp_2, kit's groups left out: CLK/CLK/min_pulse_width, SCE/CLK/setup_rising
- tt_085C_1v50 sky130_fd_sc_hd__edfxtp_1, kit's groups left out: D/CLK/hold_rising
- tt_085C_1v50 sky130_fd_sc_hd__sdfxtp_1, kit's groups left out: CLK/CLK/min_pulse_width, SCD/CLK/hold_rising
- tt_085C_1v50 sky130_fd_sc_hd__sdlclkp_2, kit's groups left out: CLK/CLK/min_pulse_width

## Tables

### ss_125C_1v60, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.52 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.67 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 5.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 27.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 65.92 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 110.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 77.21 | 5% or 2 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 78.20 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 5.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 39.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 38.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.34 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 2.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 25.76 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 17.04 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 17.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 92.04 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 18.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.27 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 24.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 24.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.81 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.24 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.92 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 34.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 33.17 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 159.32 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 117.63 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 14.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 8.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 21.14 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.13 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.78 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 59.60 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.90 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.85 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 37.62 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 21.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.77 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 77.65 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 106.82 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 17.29 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.52 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 27.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.10 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 27.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 77.15 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 95.38 | 8 ps | MISS |

### ss_125C_1v60, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 14.15 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 4x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.03 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 30.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 37.04 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 2.93 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 0.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.46 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.13 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.10 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.28 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 12.10 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 19.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 19.55 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.09 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.71 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 12.30 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 48.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 10.63 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 17.64 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.70 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.30 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.25 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 16.02 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.25 | 8 ps | pass |

### ss_125C_1v60, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.92 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x6 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 7x7 | 44.08 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 6x6 | 9.01 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 5.08 | 8 ps | pass |

### ss_125C_1v60, refinement round 3

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 8x8 | 37.08 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |

### ss_125C_1v60, refinement round 4

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 9x9 | 45.66 | 8 ps | MISS |

### ss_125C_1v60, held-out points

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 20.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 9.38 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.81 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 42.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 30.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 3.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 1.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 37.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 29.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.11 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 26.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.61 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.63 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 21.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 55.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.73 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.92 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 24.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.95 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.45 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 6.77 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.00 | 8 ps | pass |

### ss_125C_1v60, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 20.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.11 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 42.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 30.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 3.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 1.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 37.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 29.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.61 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.63 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 26.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.73 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.92 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 21.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 55.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 6.77 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 24.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 9.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.95 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.45 | 5% or 2 ps | pass |

### ss_125C_1v60, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 2.29 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 1.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 3.26 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 4.65 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.50 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.37 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 2.72 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 27.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 27.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 7.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 0.54 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 35.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 8.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.64 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 2.42 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.79 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 5.22 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 7x6 | 2.09 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 1.74 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 4.45 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x5 | 1.75 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 3.09 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.13 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 2.98 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.71 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.93 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 4.64 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 4.75 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 1.61 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 1.43 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 4.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 1.41 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 3.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 0.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 1.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.07 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.01 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.36 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 2.73 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 3.27 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 3.76 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.14 | 5% or 2 ps | pass |

### tt_025C_1v80, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.32 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 6.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.74 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.28 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 37.60 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 69.03 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 11.76 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 22.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 2.17 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 7.92 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 14.97 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.30 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.55 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 18.97 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 17.48 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 16.50 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 52.84 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 12.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 16.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.89 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.71 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 17.60 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.61 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.62 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 17.87 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 87.60 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 70.03 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.85 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.45 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.13 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.21 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.87 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 20.78 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 19.99 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 41.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 63.30 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 12.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.26 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.60 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.20 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.10 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 12.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 41.45 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 54.54 | 8 ps | MISS |

### tt_025C_1v80, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 14.62 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.16 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.58 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.60 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.74 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 14.18 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.48 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x4 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 9.39 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.79 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.11 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 11.17 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x4 | 9.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x4 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 10.02 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.23 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.19 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.67 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 13.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.86 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.21 | 8 ps | pass |

### tt_025C_1v80, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 2.74 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 8x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x8 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |

### tt_025C_1v80, refinement round 3

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |

### tt_025C_1v80, held-out points

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.59 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.04 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 26.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 13.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.34 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 19.37 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 8x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.71 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 17.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.74 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.15 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 29.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 11.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.32 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.04 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.22 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.98 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 7.81 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.61 | 8 ps | MISS |

### tt_025C_1v80, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.04 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.59 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.15 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 8x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.71 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 26.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 13.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.34 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 19.37 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 17.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 29.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 11.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.32 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.98 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.15 | 5% or 2 ps | pass |

### tt_025C_1v80, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.55 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 1.52 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x4 | 2.36 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 4x5 | 2.92 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 9.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 0.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 8x6 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 10.28 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 15.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 28.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 9.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 0.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 1.60 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 2.88 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 4x5 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 4.44 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 2.27 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 2.74 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 1.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.85 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.53 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.66 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 2.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 2.52 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 4.96 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 3.75 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.14 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 5.72 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.50 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 4.07 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.80 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x6 | 4.07 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 2.28 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 1.96 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x6 | 1.01 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 5.06 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 5.34 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 5.00 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.06 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.12 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 1.30 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 2.26 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 8.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 4.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.54 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.50 | 5% or 2 ps | pass |

### tt_085C_1v50, refinement round 0

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 11.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 8.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.96 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 26.99 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.81 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 56.64 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 102.99 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 9.93 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 39.14 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 4.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 17.66 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 46.41 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 3.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 3x3 | 25.77 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 3x3 | 16.95 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 3x3 | 23.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 | 81.18 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 22.26 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.59 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.92 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 29.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 28.81 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 133.60 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 110.61 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 28.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 32.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.98 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.60 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.97 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.72 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 44.70 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.12 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.40 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 30.82 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.70 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 66.30 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 102.61 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 16.96 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 10.65 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 3x3 | 26.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 3x3 | 18.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 26.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 3 | 62.99 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 3 | 88.27 | 8 ps | MISS |

### tt_085C_1v50, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.63 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 10.55 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 10.95 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.70 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.53 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.46 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.76 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.54 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 14.44 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.58 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.22 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.85 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.34 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 34.60 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.89 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 11.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 14.04 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.53 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.53 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.38 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 12.89 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.25 | 8 ps | pass |

### tt_085C_1v50, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.38 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 7x6 | 31.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 6x6 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 3.91 | 8 ps | pass |

### tt_085C_1v50, refinement round 3

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 8x7 | 29.32 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |

### tt_085C_1v50, refinement round 4

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 9x8 | 25.71 | 8 ps | MISS |

### tt_085C_1v50, refinement round 5

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 9x9 | 0.00 | 8 ps | MISS |

### tt_085C_1v50, held-out points

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.55 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.15 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 41.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 53.95 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 4.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 1.58 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 52.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 66.75 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 9.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 19.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.17 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 25.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.93 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.97 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 19.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 12.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.65 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 5 | 5.21 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.33 | 8 ps | MISS |

### tt_085C_1v50, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.15 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 15.55 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.88 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.02 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 41.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 53.95 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 4.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 1.58 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 52.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 66.75 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.17 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.13 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 9.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 19.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 25.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 19.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 12.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 4.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 2.65 | 5% or 2 ps | pass |

### tt_085C_1v50, random points, a score (seed 1)

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.96 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 1.80 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 3.01 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 1.13 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 0.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 5.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.05 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 2.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 3.12 | 8 ps | pass |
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
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.20 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 5.22 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 5.30 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 2.58 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 6x6 | 1.48 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 0.89 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 2.18 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.54 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 2.38 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 4.16 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 3.30 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.58 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.38 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 7x6 | 2.35 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.36 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.73 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 4.71 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.37 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 19.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 6.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.06 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 1.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 5.83 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 5.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 4.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 2.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 1.25 | 5% or 2 ps | pass |

## Left out

| corner | stage | cell | arc | worst (ps) | reason |
|---|---|---|---|---:|---|
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | 9.38 | misses a held-out point by 9.4 ps at 4 points |
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 45.66 | misses its refinement points by 45.7 ps at 9x9 points, the cap of 9 an axis |
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 10.11 | misses a held-out point by 10.1 ps at 5x5 points |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | 9.40 | misses a held-out point by 9.4 ps at 4 points |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising/!SCE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 45.70 | misses its refinement points by 45.7 ps at 9x9 points, the cap of 9 an axis |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising/!D&SCD | 10.10 | misses a held-out point by 10.1 ps at 5x5 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | 9.00 | misses a held-out point by 9.0 ps at 6x7 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising/!D&Q | 9.05 | misses a held-out point by 9.0 ps at 5x5 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | 8.15 | misses a held-out point by 8.2 ps at 4 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | 10.22 | misses a held-out point by 10.2 ps at 4 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.00 | misses a held-out point by 8.0 ps at 4x4 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 9.61 | misses a held-out point by 9.6 ps at 4 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | 9.00 | misses a held-out point by 9.0 ps at 6x7 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising/!D&Q | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | 8.20 | misses a held-out point by 8.2 ps at 4 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | 10.20 | misses a held-out point by 10.2 ps at 4 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.00 | misses a held-out point by 8.0 ps at 4x4 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 9.60 | misses a held-out point by 9.6 ps at 4 points |
| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.05 | misses a held-out point by 9.1 ps at 6x5 points |
| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 0.00 | a refinement point could not be checked at 9x9 points (unseen point 0.0253125 / 0.017656250000000002: bracket inverted: pass end x=-9.37646e-12 fails and fail end x=-2.53765e-11 passes); the worst error is over the 0 points before it |
| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | 8.97 | misses a held-out point by 9.0 ps at 4 points |
| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 8.33 | misses a held-out point by 8.3 ps at 4 points |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.10 | misses a held-out point by 9.1 ps at 6x5 points |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising/SCE | 0.00 | a refinement point could not be checked at 9x9 points (unseen point 0.0253125 / 0.017656250000000002: bracket inverted: pass end x=-9.37646e-12 fails and fail end x=-2.53765e-11 passes); the worst error is over the 0 points before it |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | 9.00 | misses a held-out point by 9.0 ps at 4 points |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | 8.30 | misses a held-out point by 8.3 ps at 4 points |
