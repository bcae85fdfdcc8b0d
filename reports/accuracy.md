<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json, build/verify/*/*.json and build/lib/*.lib; not edited. -->
# Accuracy of the written tables between grid points

Every table is simulated with ngspice at points between its grid points and compared with its bilinear interpolation there. The error is table minus simulated, given here as |error| in ps, and each table's bound is given with it in the table list.

Two kinds of check are reported apart. While `decor char` builds a table, each refinement round checks it at its refinement points (the centres of the grid cells and, for a constraint, the middles of the cell edges; for a delay table, picked middles crossed and on the outer grid lines) against its aim, the bound or a share of it (each run's aim), and the grid grows where a point misses the aim. The table is fitted to these points, so they prove nothing. The finished table is then checked once at its held-out points (a third of each interval on every grid line and (1/3, 2/3) inside every grid cell) at the whole bound, which is the gate. `decor verify` checks the written library at the same held-out points, and its random points (fixed seed) are a score, never a gate.

A constraint point may be checked by a bracket only. Two runs at the table value plus and minus the aim times the bound then bracket the simulated threshold, so the point is within its aim but has no error figure of its own. Such a point counts in a bin [0, bracket] beside the searched bins. A point whose bracket does not hold is searched to 1 ps and has its error. A table is over its bound when one of its points is outside the bound.

Runs:

- ss_125C_1v60, refinement round 0: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 1: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- ss_125C_1v60, refinement round 2: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- ss_125C_1v60, held-out points: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- ss_125C_1v60, verify: run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/ss_125C_1v60.lib
- ss_125C_1v60, random points, a score (seed 1): run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/ss_125C_1v60.lib
- tt_025C_1v80, refinement round 0: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 1: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 2: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_025C_1v80, refinement round 3: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_025C_1v80, held-out points: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_025C_1v80, verify: run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/tt_025C_1v80.lib
- tt_025C_1v80, random points, a score (seed 1): run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/tt_025C_1v80.lib
- tt_085C_1v50, refinement round 0: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 1: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_085C_1v50, refinement round 2: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_085C_1v50, held-out points: run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores, library (during characterisation)
- tt_085C_1v50, verify: run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/tt_085C_1v50.lib
- tt_085C_1v50, random points, a score (seed 1): run 2026-12-22T19:04:17Z-af19d4e1cc4f-8cores, library build/lib/tt_085C_1v50.lib

![|error| histograms per arc class and corner](accuracy.png)

## Worst held-out error per arc class and corner

The worst |error| over the held-out points searched to 1 ps, from char's check of each finished table and from verify's check of the written library. The points checked by a bracket are counted beside it with the bracket's width.

| corner | class | char: worst (ps) | char: checked by a bracket | verify: worst (ps) | verify: checked by a bracket |
|---|---|---:|---:|---:|---:|
| ss_125C_1v60 | delay | 55.10 | 0 | 55.10 | 0 |
| ss_125C_1v60 | slew | 5.38 | 0 | 5.38 | 0 |
| ss_125C_1v60 | setup | - | 2012 (<= 8 ps) | - | 2012 (<= 8 ps) |
| ss_125C_1v60 | hold | 9.00, 2 tables over | 1354 (<= 8 ps) | - | 1072 (<= 8 ps) |
| ss_125C_1v60 | min_pulse_width | 5.47 | 0 | 5.47 | 0 |
| tt_025C_1v80 | delay | 29.81 | 0 | 29.81 | 0 |
| tt_025C_1v80 | slew | 4.24 | 0 | 4.24 | 0 |
| tt_025C_1v80 | setup | 9.00, 2 tables over | 1877 (<= 8 ps) | - | 1575 (<= 8 ps) |
| tt_025C_1v80 | hold | - | 1328 (<= 8 ps) | - | 1328 (<= 8 ps) |
| tt_025C_1v80 | min_pulse_width | 6.34 | 0 | 6.34 | 0 |
| tt_085C_1v50 | delay | 66.75 | 0 | 66.75 | 0 |
| tt_085C_1v50 | slew | 7.39 | 0 | 7.39 | 0 |
| tt_085C_1v50 | setup | - | 2140 (<= 8 ps) | - | 2140 (<= 8 ps) |
| tt_085C_1v50 | hold | 9.00, 1 table over | 1433 (<= 8 ps) | - | 1293 (<= 8 ps) |
| tt_085C_1v50 | min_pulse_width | 5.64 | 0 | 5.64 | 0 |

## Summary

Per corner, the refinement rounds together (a table checked in several rounds counts once a round), char's held-out points, verify and the random points. The worst and median |error| are over the points searched to 1 ps.

### ss_125C_1v60

#### Refinement, rounds 0 to 2 together (3 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 14 | 388 | 0 | 78.20 | 1.41 | 1 |
| slew | 14 | 388 | 0 | 8.23 | 0.12 | 0 |
| setup | 65 | 364 | 3124 | 27.05 | 11.05 | 43 |
| hold | 53 | 246 | 1941 | 22.00 | 11.30 | 31 |
| min_pulse_width | 11 | 35 | 0 | 20.35 | 0.39 | 2 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1478 | 0 | 55.10 | 0.69 | 0 |
| slew | 12 | 1478 | 0 | 5.38 | 0.13 | 0 |
| setup | 22 | 0 | 2012 | - | - | 0 |
| hold | 22 | 3 | 1354 | 9.00 | 9.00 | 2 |
| min_pulse_width | 9 | 29 | 0 | 5.47 | 0.52 | 0 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1478 | 0 | 55.10 | 0.69 | 0 |
| slew | 12 | 1478 | 0 | 5.38 | 0.13 | 0 |
| setup | 22 | 0 | 2012 | - | - | 0 |
| hold | 18 | 0 | 1072 | - | - | 0 |
| min_pulse_width | 9 | 29 | 0 | 5.47 | 0.52 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 35.63 | 2.93 | 0 |
| slew | 12 | 24 | 0 | 7.15 | 0.45 | 0 |
| setup | 22 | 44 | 0 | 5.22 | 1.56 | 0 |
| hold | 18 | 36 | 0 | 7.21 | 1.67 | 0 |
| min_pulse_width | 9 | 18 | 0 | 0.69 | 0.00 | 0 |

### tt_025C_1v80

#### Refinement, rounds 0 to 3 together (4 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 252 | 0 | 22.44 | 1.38 | 0 |
| slew | 12 | 252 | 0 | 4.89 | 0.09 | 0 |
| setup | 63 | 316 | 2920 | 25.05 | 11.05 | 41 |
| hold | 54 | 212 | 1989 | 17.37 | 10.23 | 32 |
| min_pulse_width | 10 | 31 | 0 | 9.04 | 0.39 | 1 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 29.81 | 0.64 | 0 |
| slew | 12 | 1440 | 0 | 4.24 | 0.10 | 0 |
| setup | 22 | 5 | 1877 | 9.00 | 8.00 | 2 |
| hold | 22 | 0 | 1328 | - | - | 0 |
| min_pulse_width | 9 | 28 | 0 | 6.34 | 0.52 | 0 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 29.81 | 0.64 | 0 |
| slew | 12 | 1440 | 0 | 4.24 | 0.10 | 0 |
| setup | 18 | 0 | 1575 | - | - | 0 |
| hold | 22 | 0 | 1328 | - | - | 0 |
| min_pulse_width | 9 | 28 | 0 | 6.34 | 0.52 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 28.79 | 3.83 | 0 |
| slew | 12 | 24 | 0 | 3.40 | 0.26 | 0 |
| setup | 18 | 36 | 0 | 5.23 | 1.01 | 0 |
| hold | 22 | 44 | 0 | 5.45 | 1.36 | 0 |
| min_pulse_width | 9 | 18 | 0 | 0.60 | 0.00 | 0 |

### tt_085C_1v50

#### Refinement, rounds 0 to 2 together (3 rounds, aim 1 of the bound)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 252 | 0 | 46.41 | 1.63 | 0 |
| slew | 12 | 252 | 0 | 5.43 | 0.12 | 0 |
| setup | 65 | 385 | 3244 | 26.99 | 11.02 | 43 |
| hold | 54 | 251 | 2069 | 23.00 | 11.05 | 32 |
| min_pulse_width | 11 | 35 | 0 | 20.64 | 0.39 | 2 |

#### Held-out points, char

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 66.75 | 0.63 | 0 |
| slew | 12 | 1440 | 0 | 7.39 | 0.11 | 0 |
| setup | 22 | 0 | 2140 | - | - | 0 |
| hold | 22 | 1 | 1433 | 9.00 | 9.00 | 1 |
| min_pulse_width | 9 | 29 | 0 | 5.64 | 0.52 | 0 |

#### Held-out points, verify

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 1440 | 0 | 66.75 | 0.63 | 0 |
| slew | 12 | 1440 | 0 | 7.39 | 0.11 | 0 |
| setup | 22 | 0 | 2140 | - | - | 0 |
| hold | 20 | 0 | 1293 | - | - | 0 |
| min_pulse_width | 9 | 29 | 0 | 5.64 | 0.52 | 0 |

#### Random points, a score (seed 1)

| class | tables | points searched | points checked by a bracket | worst \|error\| (ps) | median \|error\| (ps) | tables over their bound |
|---|---:|---:|---:|---:|---:|---:|
| delay | 12 | 24 | 0 | 36.81 | 0.99 | 0 |
| slew | 12 | 24 | 0 | 2.54 | 0.32 | 0 |
| setup | 22 | 44 | 0 | 5.49 | 1.53 | 0 |
| hold | 20 | 40 | 0 | 5.83 | 1.56 | 0 |
| min_pulse_width | 9 | 18 | 0 | 0.68 | 0.00 | 0 |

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

setup: 22 tables, 227 points searched, worst 27.05 ps, median 13.77 ps, 125 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    3  #
  [8,16)                 139  ########################################
  [16,inf)                85  ########################
  <= 8 ps (bracket)      125  ####################################

hold: 22 tables, 204 points searched, worst 22.00 ps, median 12.00 ps, 148 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    1  #
  [8,16)                 165  ########################################
  [16,inf)                38  #########
  <= 8 ps (bracket)      148  ####################################

min_pulse_width: 9 tables, 27 points searched, worst 20.35 ps, median 0.39 ps
  [0,1)                   18  ########################################
  [1,2)                    0
  [2,4)                    2  ####
  [4,8)                    5  ###########
  [8,16)                   1  ##
  [16,inf)                 1  ##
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

setup: 22 tables, 0 points searched, 2012 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2012  ########################################

hold: 22 tables, 3 points searched, worst 9.00 ps, median 9.00 ps, 1354 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   3  #
  [16,inf)                 0
  <= 8 ps (bracket)     1354  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 5.47 ps, median 0.52 ps
  [0,1)                   19  ########################################
  [1,2)                    0
  [2,4)                    6  #############
  [4,8)                    4  ########
  [8,16)                   0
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

setup: 22 tables, 0 points searched, 2012 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2012  ########################################

hold: 18 tables, 0 points searched, 1072 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1072  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 5.47 ps, median 0.52 ps
  [0,1)                   19  ########################################
  [1,2)                    0
  [2,4)                    6  #############
  [4,8)                    4  ########
  [8,16)                   0
  [16,inf)                 0
```

### ss_125C_1v60, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 35.63 ps, median 2.93 ps
  [0,1)                    9  ########################################
  [1,2)                    2  #########
  [2,4)                    3  #############
  [4,8)                    2  #########
  [8,16)                   5  ######################
  [16,inf)                 3  #############

slew: 12 tables, 24 points searched, worst 7.15 ps, median 0.45 ps
  [0,1)                   16  ########################################
  [1,2)                    3  ########
  [2,4)                    3  ########
  [4,8)                    2  #####
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 44 points searched, worst 5.22 ps, median 1.56 ps
  [0,1)                   17  ########################################
  [1,2)                   13  ###############################
  [2,4)                    9  #####################
  [4,8)                    5  ############
  [8,16)                   0
  [16,inf)                 0

hold: 18 tables, 36 points searched, worst 7.21 ps, median 1.67 ps
  [0,1)                   13  ########################################
  [1,2)                    7  ######################
  [2,4)                   12  #####################################
  [4,8)                    4  ############
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 9 tables, 18 points searched, worst 0.69 ps, median 0.00 ps
  [0,1)                   18  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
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

setup: 22 tables, 194 points searched, worst 25.05 ps, median 12.81 ps, 158 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    3  #
  [8,16)                 155  #######################################
  [16,inf)                36  #########
  <= 8 ps (bracket)      158  ########################################

hold: 22 tables, 175 points searched, worst 17.37 ps, median 11.17 ps, 177 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    8  ##
  [8,16)                 149  ##################################
  [16,inf)                18  ####
  <= 8 ps (bracket)      177  ########################################

min_pulse_width: 9 tables, 27 points searched, worst 9.04 ps, median 0.39 ps
  [0,1)                   21  ########################################
  [1,2)                    1  ##
  [2,4)                    2  ####
  [4,8)                    2  ####
  [8,16)                   1  ##
  [16,inf)                 0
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

setup: 22 tables, 5 points searched, worst 9.00 ps, median 8.00 ps, 1877 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   5  #
  [16,inf)                 0
  <= 8 ps (bracket)     1877  ########################################

hold: 22 tables, 0 points searched, 1328 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1328  ########################################

min_pulse_width: 9 tables, 28 points searched, worst 6.34 ps, median 0.52 ps
  [0,1)                   23  ########################################
  [1,2)                    0
  [2,4)                    2  ###
  [4,8)                    3  #####
  [8,16)                   0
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

setup: 18 tables, 0 points searched, 1575 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1575  ########################################

hold: 22 tables, 0 points searched, 1328 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1328  ########################################

min_pulse_width: 9 tables, 28 points searched, worst 6.34 ps, median 0.52 ps
  [0,1)                   23  ########################################
  [1,2)                    0
  [2,4)                    2  ###
  [4,8)                    3  #####
  [8,16)                   0
  [16,inf)                 0
```

### tt_025C_1v80, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 28.79 ps, median 3.83 ps
  [0,1)                    5  #################################
  [1,2)                    4  ###########################
  [2,4)                    3  ####################
  [4,8)                    6  ########################################
  [8,16)                   5  #################################
  [16,inf)                 1  #######

slew: 12 tables, 24 points searched, worst 3.40 ps, median 0.26 ps
  [0,1)                   20  ########################################
  [1,2)                    1  ##
  [2,4)                    3  ######
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0

setup: 18 tables, 36 points searched, worst 5.23 ps, median 1.01 ps
  [0,1)                   18  ########################################
  [1,2)                    8  ##################
  [2,4)                    7  ################
  [4,8)                    3  #######
  [8,16)                   0
  [16,inf)                 0

hold: 22 tables, 44 points searched, worst 5.45 ps, median 1.36 ps
  [0,1)                   19  ########################################
  [1,2)                   12  #########################
  [2,4)                    9  ###################
  [4,8)                    4  ########
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 9 tables, 18 points searched, worst 0.60 ps, median 0.00 ps
  [0,1)                   18  ########################################
  [1,2)                    0
  [2,4)                    0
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

setup: 22 tables, 235 points searched, worst 26.99 ps, median 14.00 ps, 117 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                 154  ########################################
  [16,inf)                81  #####################
  <= 8 ps (bracket)      117  ##############################

hold: 22 tables, 208 points searched, worst 23.00 ps, median 12.00 ps, 144 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    2  #
  [8,16)                 171  ########################################
  [16,inf)                35  ########
  <= 8 ps (bracket)      144  ##################################

min_pulse_width: 9 tables, 27 points searched, worst 20.64 ps, median 0.39 ps
  [0,1)                   18  ########################################
  [1,2)                    1  ##
  [2,4)                    3  #######
  [4,8)                    3  #######
  [8,16)                   1  ##
  [16,inf)                 1  ##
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

setup: 22 tables, 0 points searched, 2140 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2140  ########################################

hold: 22 tables, 1 point searched, worst 9.00 ps, median 9.00 ps, 1433 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   1  #
  [16,inf)                 0
  <= 8 ps (bracket)     1433  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 5.64 ps, median 0.52 ps
  [0,1)                   19  ########################################
  [1,2)                    2  ####
  [2,4)                    5  ###########
  [4,8)                    3  ######
  [8,16)                   0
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

setup: 22 tables, 0 points searched, 2140 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     2140  ########################################

hold: 20 tables, 0 points searched, 1293 checked by a bracket
  [0,1)                    0
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
  <= 8 ps (bracket)     1293  ########################################

min_pulse_width: 9 tables, 29 points searched, worst 5.64 ps, median 0.52 ps
  [0,1)                   19  ########################################
  [1,2)                    2  ####
  [2,4)                    5  ###########
  [4,8)                    3  ######
  [8,16)                   0
  [16,inf)                 0
```

### tt_085C_1v50, random points, a score (seed 1)

```text
delay: 12 tables, 24 points searched, worst 36.81 ps, median 0.99 ps
  [0,1)                   12  ########################################
  [1,2)                    2  #######
  [2,4)                    1  ###
  [4,8)                    4  #############
  [8,16)                   2  #######
  [16,inf)                 3  ##########

slew: 12 tables, 24 points searched, worst 2.54 ps, median 0.32 ps
  [0,1)                   19  ########################################
  [1,2)                    2  ####
  [2,4)                    3  ######
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0

setup: 22 tables, 44 points searched, worst 5.49 ps, median 1.53 ps
  [0,1)                   16  ########################################
  [1,2)                   16  ########################################
  [2,4)                    7  ##################
  [4,8)                    5  #############
  [8,16)                   0
  [16,inf)                 0

hold: 20 tables, 40 points searched, worst 5.83 ps, median 1.56 ps
  [0,1)                   15  ########################################
  [1,2)                    8  #####################
  [2,4)                   14  #####################################
  [4,8)                    3  ########
  [8,16)                   0
  [16,inf)                 0

min_pulse_width: 9 tables, 18 points searched, worst 0.68 ps, median 0.00 ps
  [0,1)                   18  ########################################
  [1,2)                    0
  [2,4)                    0
  [4,8)                    0
  [8,16)                   0
  [16,inf)                 0
```

## Arcs written against the kit's groups

Each written cell's timing groups against those of the kit's cell of the same name, by pin, related pin, timing type and when, in the kit's library of the corner (at a target corner, of its index corner). A kit group without a when counts the written groups and the arcs left out of its pin, related pin and type whatever their whens; whether those cover every state is the check of `make structure`. A kit group is written in part when some of its arcs are written and others were left out.

- ss_125C_1v60: build/lib/ss_125C_1v60.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib
- tt_025C_1v80: build/lib/tt_025C_1v80.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib
- tt_085C_1v50: build/lib/tt_085C_1v50.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80.lib

| corner | cell | kit's groups | written groups | kit's groups written | written in part | left out | neither written nor left out | written groups the kit lacks | arcs left out |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_125C_1v60 | sky130_fd_sc_hd__dlclkp_1 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | - |
| ss_125C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 5 | 5 | 5 | 0 | 0 | 0 | 0 | - |
| ss_125C_1v60 | sky130_fd_sc_hd__edfxtp_1 | 6 | 6 | 4 | 1 | 1 | 0 | 0 | D/CLK/hold_rising/DE, DE/CLK/hold_rising/!D&Q |
| ss_125C_1v60 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 10 | 8 | 0 | 0 | 0 | 0 | - |
| ss_125C_1v60 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 6 | 6 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__dlclkp_1 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 5 | 4 | 4 | 0 | 1 | 0 | 0 | D/GATE/setup_falling |
| tt_025C_1v80 | sky130_fd_sc_hd__edfxtp_1 | 6 | 8 | 6 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 10 | 8 | 0 | 0 | 0 | 0 | - |
| tt_025C_1v80 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 5 | 5 | 0 | 1 | 0 | 0 | SCE/CLK/setup_rising |
| tt_085C_1v50 | sky130_fd_sc_hd__dlclkp_1 | 4 | 4 | 4 | 0 | 0 | 0 | 0 | - |
| tt_085C_1v50 | sky130_fd_sc_hd__dlxtp_1 | 5 | 5 | 5 | 0 | 0 | 0 | 0 | - |
| tt_085C_1v50 | sky130_fd_sc_hd__edfxtp_1 | 6 | 7 | 5 | 0 | 1 | 0 | 0 | D/CLK/hold_rising/DE |
| tt_085C_1v50 | sky130_fd_sc_hd__sdfxtp_1 | 8 | 10 | 8 | 0 | 0 | 0 | 0 | - |
| tt_085C_1v50 | sky130_fd_sc_hd__sdlclkp_2 | 6 | 6 | 6 | 0 | 0 | 0 | 0 | - |

Kit groups not written whole, written groups the kit lacks, and arcs both written and left out:

- ss_125C_1v60 sky130_fd_sc_hd__edfxtp_1, kit's groups written in part: DE/CLK/hold_rising (left out: DE/CLK/hold_rising/!D&Q)
- ss_125C_1v60 sky130_fd_sc_hd__edfxtp_1, kit's groups left out: D/CLK/hold_rising
- tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1, kit's groups left out: D/GATE/setup_falling
- tt_025C_1v80 sky130_fd_sc_hd__sdlclkp_2, kit's groups left out: SCE/CLK/setup_rising
- tt_085C_1v50 sky130_fd_sc_hd__edfxtp_1, kit's groups left out: D/CLK/hold_rising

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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.47 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.54 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 18.87 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.27 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 24.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.61 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.41 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.18 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.38 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 19.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.41 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.71 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.19 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 14.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 8.23 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.49 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.63 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.75 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.25 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.60 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 19.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.08 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.49 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.53 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 8.11 | 8 ps | MISS |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 6.25 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 20.35 | 8 ps | MISS |

### ss_125C_1v60, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 14.15 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 4x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 30.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 37.04 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 2.93 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 0.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 11.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.10 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.19 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 12.27 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 4x5 | 12.65 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.02 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.25 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 5.86 | 8 ps | pass |

### ss_125C_1v60, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |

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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.16 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 26.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 4x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.57 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.03 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 21.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 55.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.90 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.27 | 8 ps | pass |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.93 | 8 ps | pass |

### ss_125C_1v60, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.39 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.16 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 8x7 | 42.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 8x7 | 30.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 8x7 | 3.09 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 8x7 | 1.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 37.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 29.83 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.08 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.57 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 4.03 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 11.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 26.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.70 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.90 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.27 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 21.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 55.10 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.93 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.68 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 1.73 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 2.85 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 5.47 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.82 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 13.19 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.07 | 5% or 2 ps | pass |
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
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.68 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x6 | 1.83 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 5.22 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 5.07 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 1.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 1.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.44 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 0.66 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.27 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 4.64 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 1.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 5.18 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x6 | 1.82 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x4 | 7.21 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.44 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x8 | 1.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 3.19 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 5.30 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x8 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 2.05 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 4x5 | 4.23 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.28 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 9.31 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 3.86 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.92 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.80 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 0.69 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 3.71 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 12.25 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 16.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.89 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.71 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 17.60 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.87 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 13.86 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 14.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.08 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.47 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.63 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.85 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.45 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.38 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.11 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.37 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.27 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.95 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 14.83 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 19.99 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 16.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 17.09 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 12.91 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 7.08 | 8 ps | pass |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.04 | 8 ps | MISS |

### tt_025C_1v80, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 14.62 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 9.58 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.74 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 14.01 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.48 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x4 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 11.40 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 4x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x4 | 9.48 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.23 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 9.19 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 4x5 | 13.39 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 4x4 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.59 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.15 | 8 ps | pass |

### tt_025C_1v80, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 8x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x8 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 3.04 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 17.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.52 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.18 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 29.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 11.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.32 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.34 | 8 ps | pass |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.78 | 8 ps | pass |

### tt_025C_1v80, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 3.04 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 26.94 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 13.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 1.34 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 0.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 19.37 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 11.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 0.72 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.52 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.18 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 17.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 17.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.24 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 29.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 11.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.32 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.51 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.78 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.60 | 8 ps | pass |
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
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.59 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x6 | 1.36 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x8 | 3.68 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x4 | 1.72 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.69 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 4x4 | 4.47 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x9 | 5.23 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x4 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x5 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 4.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 2.62 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.49 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.27 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.58 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x6 | 3.50 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x6 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x7 | 4.52 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x8 | 1.32 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 5x5 | 5.45 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 4x5 | 1.68 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 4.23 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x4 | 0.88 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.94 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 4.71 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x7 | 1.17 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x6 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.24 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 5.22 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 12.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 2.12 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.21 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 0.59 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.37 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 1.75 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x6 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 4x5 | 2.14 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 4.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 5.90 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 3.40 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.92 | 5% or 2 ps | pass |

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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.68 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 10.91 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 22.26 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 5.43 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 25.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.98 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.81 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 18.93 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.50 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 3x3 | 17.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.05 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.08 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 6.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 28.68 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 32.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 4.57 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.77 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.98 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 3x3 | 15.40 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.10 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.54 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 3x3 | 21.71 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 3x3 | 12.13 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 3x3 | 15.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 21.07 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 18.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 18.09 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 17.66 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 3x3 | 22.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 3x3 | 20.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 3x3 | 13.84 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 3x3 | 14.47 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.82 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 9.80 | 8 ps | MISS |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 20.64 | 8 ps | MISS |

### tt_085C_1v50, refinement round 1

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 13.63 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 5x5 | 12.00 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | fall_constraint | setup | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 5x5 | 10.95 | 8 ps | MISS |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.48 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.57 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 5x5 | 10.89 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 4x5 | 10.80 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 4x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.34 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 5x5 | 8.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.19 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.87 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 4x5 | 10.71 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 4x5 | 11.28 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.35 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 10.89 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 11.12 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 11.05 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.82 | 8 ps | MISS |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.61 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.53 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 5x5 | 13.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 5x5 | 8.50 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 5x5 | 12.38 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 5x5 | 10.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 7.05 | 8 ps | pass |

### tt_085C_1v50, refinement round 2

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | rise_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | rise_constraint | hold | 7x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.00 | 8 ps | pass |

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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.12 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.25 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.84 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 9.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 19.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 9.00 | 8 ps | MISS |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.89 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.64 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 25.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.74 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.48 | 8 ps | pass |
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
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.69 | 8 ps | pass |

### tt_085C_1v50, verify

| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |
|---|---|---|---|---|---:|---|---|
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.25 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.84 | 8 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_fall | delay | 7x7 | 41.99 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | cell_rise | delay | 7x7 | 53.95 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | fall_transition | slew | 7x7 | 4.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/D/combinational | rise_transition | slew | 7x7 | 1.58 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_fall | delay | 7x7 | 52.11 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | cell_rise | delay | 7x7 | 66.75 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | fall_transition | slew | 7x7 | 2.78 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__dlxtp_1 | Q/GATE/rising_edge | rise_transition | slew | 7x7 | 1.56 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 1.89 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 5.64 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 9.46 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 19.48 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.22 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.84 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 2.74 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 3.48 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 25.36 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 12.69 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 7.39 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 1.16 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 3.91 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 4.69 | 8 ps | pass |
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
| sky130_fd_sc_hd__dlclkp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.67 | 8 ps | pass |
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
| sky130_fd_sc_hd__edfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 4 | 0.67 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 5x8 | 2.55 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 5.20 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 5x8 | 5.30 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 5x5 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | rise_constraint | setup | 6x8 | 2.30 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/setup_rising | fall_constraint | setup | 6x5 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | rise_constraint | hold | 6x6 | 2.34 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising | fall_constraint | hold | 5x5 | 1.30 | 8 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 0.89 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 2.18 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 2.54 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__edfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.03 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 0.66 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.55 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/setup_rising | fall_constraint | setup | 6x7 | 5.49 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | rise_constraint | hold | 5x5 | 0.95 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D/CLK/hold_rising | fall_constraint | hold | 6x6 | 2.07 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | rise_constraint | setup | 5x9 | 5.30 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | rise_constraint | hold | 4x5 | 5.83 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD/CLK/hold_rising | fall_constraint | hold | 5x4 | 2.49 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x9 | 1.59 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.36 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 7x6 | 3.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 5x5 | 4.60 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | rise_constraint | setup | 6x8 | 1.05 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.97 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | rise_constraint | hold | 5x5 | 1.35 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE/CLK/hold_rising | fall_constraint | hold | 4x4 | 3.80 | 8 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_fall | delay | 7x7 | 7.63 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | cell_rise | delay | 7x7 | 4.61 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | fall_transition | slew | 7x7 | 0.28 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q/CLK/rising_edge | rise_transition | slew | 7x7 | 0.35 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | rise_constraint | min_pulse_width | 4 | 0.00 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | CLK/CLK/min_pulse_width | fall_constraint | min_pulse_width | 5 | 0.68 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | rise_constraint | setup | 6x6 | 2.44 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/setup_rising | fall_constraint | setup | 6x7 | 4.69 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | rise_constraint | hold | 6x5 | 0.78 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GATE/CLK/hold_rising | fall_constraint | hold | 6x6 | 2.87 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | rise_constraint | setup | 6x6 | 3.11 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | fall_constraint | setup | 6x7 | 1.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | rise_constraint | hold | 6x5 | 3.13 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/hold_rising | fall_constraint | hold | 5x4 | 3.56 | 8 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_fall | delay | 7x7 | 10.79 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | cell_rise | delay | 7x7 | 7.33 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | fall_transition | slew | 7x7 | 1.81 | 5% or 2 ps | pass |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK/CLK/combinational | rise_transition | slew | 7x7 | 0.40 | 5% or 2 ps | pass |

## Left out

| corner | stage | cell | arc | worst (ps) | reason |
|---|---|---|---|---:|---|
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 4x5 points |
| ss_125C_1v60 | held-out points | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising/!D&Q | 8.50 | misses a held-out point by 8.5 ps at 5x5 points |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 4x5 points |
| ss_125C_1v60 | verify | sky130_fd_sc_hd__edfxtp_1 | DE/CLK/hold_rising/!D&Q | 8.50 | misses a held-out point by 8.5 ps at 5x5 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | 9.00 | misses a held-out point by 9.0 ps at 6x7 points |
| tt_025C_1v80 | held-out points | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.00 | misses a held-out point by 8.0 ps at 4x4 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling | 9.00 | misses a held-out point by 9.0 ps at 6x7 points |
| tt_025C_1v80 | verify | sky130_fd_sc_hd__sdlclkp_2 | SCE/CLK/setup_rising | 8.00 | misses a held-out point by 8.0 ps at 4x4 points |
| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
| tt_085C_1v50 | verify | sky130_fd_sc_hd__edfxtp_1 | D/CLK/hold_rising/DE | 9.00 | misses a held-out point by 9.0 ps at 5x5 points |
