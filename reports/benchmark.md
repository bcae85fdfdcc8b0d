# DECOR benchmark: run table, 2-core runs and projection (design review R8)

Benchmark run `2026-12-20T18:02:10Z-f99261cf240e-8cores` (UTC time, commit, the machine's core count), written by `python3 bench/benchmark.py --repeat 3`.
Machine: 8 cores; the 2-core runs are pinned with `taskset -c 0,1`. Load average before / after: 0.07 0.81 1.31 / 1.79 1.51 1.42 (other work on the machine was not stopped, so it may share cores 0,1). Thread siblings of the pinned cores as the system shows them: 0; 1 (no shared physical core visible; how the virtual cores map to the host is not). Benchmark wall time 12.3 min.
The work tree differed from the commit in 7 path(s) outside bench/ and reports/ (doc/design_review.rst, src/bench/characterise.cpp, tests/cases/hand/min_pulse_width.sp, tests/unit/test_bench.cpp, ...); the binary is `build/cmake/decor` as built (modified 2026-12-20T17:31:36Z).

Measured cell: sky130_fd_sc_hd__dlxtp_1. Counted runs (stored by `make`): tt_025C_1v80 run `2026-12-20T17:16:41Z-c52595b34215-8cores`; tt_085C_1v50 run `2026-12-20T17:19:04Z-c52595b34215-8cores`; ss_125C_1v60 run `2026-12-20T17:19:04Z-c52595b34215-8cores`.

## 1. Counted run table

Points (transient runs) and simulator seconds per bench kind, from each corner's results.sqlite (rows of the counted run only). Seconds are the wall time of each `tran` as the worker measured it under `make` (unpinned, beside the other corners' workers).

| bench kind | tt_025C_1v80 n | tt_085C_1v50 n | ss_125C_1v60 n | tt_025C_1v80 sum s | tt_085C_1v50 sum s | ss_125C_1v60 sum s | tt_025C_1v80 mean s | tt_085C_1v50 mean s | ss_125C_1v60 mean s |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 58 | 56 | 58 | 7.59 | 11.28 | 13.35 | 0.131 | 0.201 | 0.230 |
| gate_delay | 59 | 59 | 57 | 9.89 | 15.49 | 14.04 | 0.168 | 0.263 | 0.246 |
| setup_reference | 18 | 18 | 18 | 6.13 | 7.07 | 7.30 | 0.340 | 0.393 | 0.405 |
| setup | 280 | 280 | 280 | 25.56 | 33.87 | 35.82 | 0.091 | 0.121 | 0.128 |
| hold | 280 | 280 | 280 | 33.20 | 38.41 | 42.65 | 0.119 | 0.137 | 0.152 |
| pulse_reference | 6 | 6 | 6 | 2.89 | 2.26 | 2.18 | 0.481 | 0.376 | 0.364 |
| pulse | 36 | 36 | 36 | 7.24 | 5.88 | 4.99 | 0.201 | 0.163 | 0.139 |
| capacitance | 2 | 2 | 2 | 0.08 | 0.06 | 0.06 | 0.042 | 0.028 | 0.032 |
| **all** | 739 | 737 | 737 | 92.58 | 114.32 | 120.38 | 0.125 | 0.155 | 0.163 |

| corner | simulated | cache hits | load s | worker wall s | peak RSS MB | not converged | rows of older runs (not counted) |
|:---|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 0 (rerun) | 757 | - (cached rerun) | 0.1 | - (cached rerun) | 0 | 727 |
| tt_085C_1v50 | 737 | 18 | 8.19 | 123.0 | 110 | 0 | 0 |
| ss_125C_1v60 | 737 | 18 | 7.47 | 128.3 | 110 | 0 | 0 |

At tt_025C_1v80 the latest stats.json (`2026-12-20T17:19:04Z-c52595b34215-8cores`) is a fully cached rerun: its load seconds and RSS are not a simulating worker's; the counted rows are run `2026-12-20T17:16:41Z-c52595b34215-8cores`.
Mean simulator seconds a run over all kinds: 0.125 s at tt_025C_1v80, 0.155 s at tt_085C_1v50, 0.163 s at ss_125C_1v60; the architecture's cost model (section 7) set about 0.12 s a run as the target.
Cache hits inside a fresh run are repeated points: the hold tables read the setup tables' reference points.

## 2. Slowest point of each bench kind at ss_125C_1v60, 2 cores

Each kind's row with the largest stored sim_seconds, re-run by `decor replay` (fresh process and session, no cache) under `taskset -c 0,1`: two at a time (both cores busy) and once alone. RSS is the process's peak (ru_maxrss).

| bench kind | stored s | sim s (pair) | sim s (alone) | load s (pair) | load s (alone) | process wall s (pair) | process wall s (alone) | peak RSS MB | time points | converged |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 1.965 | 1.449 | 1.715 | 6.30 | 7.37 | 7.8 | 9.1 | 83 | 14023 | yes |
| gate_delay | 2.118 | 1.310 | 2.036 | 6.48 | 6.28 | 7.8 | 8.3 | 83 | 14287 | yes |
| setup_reference | 0.573 | 0.449 | 0.505 | 5.68 | 7.07 | 6.1 | 7.6 | 82 | 3253 | yes |
| setup | 0.434 | 0.441 | 0.241 | 7.26 | 5.70 | 7.7 | 6.0 | 82 | 2591 | yes |
| hold | 0.565 | 0.370 | 0.316 | 6.44 | 6.24 | 6.8 | 6.6 | 82 | 2790 | yes |
| pulse_reference | 0.460 | 0.347 | 0.274 | 5.49 | 5.46 | 5.9 | 5.8 | 82 | 3051 | yes |
| pulse | 0.312 | 0.228 | 0.175 | 6.70 | 5.69 | 7.0 | 5.9 | 82 | 1972 | yes |
| capacitance | 0.040 | 0.044 | 0.024 | 5.80 | 5.45 | 5.9 | 5.5 | 82 | 217 | yes |

Pairs run together: capacitance + pulse; delay + gate_delay; hold + pulse_reference; setup + setup_reference. One sample each, on a machine that was not quiet: pair against alone ranged from -36% to +83%, both signs, so single points do not resolve a 2-core effect; section 3 does, over whole workers.

## 3. Fresh run of the whole cell, 2 cores, empty cache

`taskset -c 0,1 build/cmake/decor char --cell sky130_fd_sc_hd__dlxtp_1 --corner ...` into a temporary run folder (removed afterwards), run id `2026-12-20T18:02:10Z-f99261cf240e-8cores`. Alone: one worker; both cores busy: ss_125C_1v60 and tt_085C_1v50 started together on the same two cores.

| run | corner | simulated | sim s | load s | loop wall s | process wall s | process CPU s | worker peak RSS MB | process tree peak RSS MB | Liberty |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| alone #1 | ss_125C_1v60 | 737 | 78.9 | 5.27 | 84.5 | 84.8 | 84.0 | 110 | 110 | written |
| both cores busy #1 | ss_125C_1v60 | 737 | 105.2 | 5.81 | 111.4 | 111.7 | 110.4 | 110 | 110 | written |
| both cores busy #1 | tt_085C_1v50 | 737 | 104.6 | 7.29 | 112.3 | 112.6 | 112.4 | 110 | 110 | written |
| alone #2 | ss_125C_1v60 | 737 | 81.7 | 5.82 | 87.8 | 88.0 | 87.3 | 110 | 110 | written |
| both cores busy #2 | ss_125C_1v60 | 737 | 94.2 | 6.15 | 100.7 | 101.0 | 100.1 | 110 | 110 | written |
| both cores busy #2 | tt_085C_1v50 | 737 | 82.9 | 5.09 | 88.3 | 88.5 | 88.4 | 110 | 110 | written |
| alone #3 | ss_125C_1v60 | 737 | 132.9 | 7.09 | 140.4 | 140.7 | 137.5 | 110 | 110 | written |
| both cores busy #3 | ss_125C_1v60 | 737 | 118.9 | 7.38 | 126.7 | 127.0 | 125.4 | 110 | 110 | written |
| both cores busy #3 | tt_085C_1v50 | 737 | 109.4 | 7.29 | 117.1 | 117.4 | 117.2 | 110 | 110 | written |

Stored run at ss_125C_1v60: 737 points, 120.4 s simulator. Process wall minus the characterisation loop (model load plus start-up: reading the kit's Liberty, LEF and netlist) is 7.7 s a worker; other loop overhead 0.6 ms a point.
The fresh run simulated the same number of points per kind as the stored run.
The same fresh worker alone took 78.9 to 132.9 s simulator over 3 repetitions: run-to-run spread on this machine is 68%.
Both cores busy against alone at ss_125C_1v60, simulator seconds: 1.33x, 1.15x, 0.89x. CPU seconds over wall seconds of the busy workers: 99% to 100% (the rest is waiting: result-file writes, or other work on the two cores).
Fresh with both cores busy against stored, the same points at ss_125C_1v60 and tt_085C_1v50: 0.89x, 0.75x, 0.97x the simulator seconds.

## 4. Projection: the specification's six cells at three corners on 2 cores

Arc structure from the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (indices and group kinds only): 7x7 timing groups (combinational -> delay bench; rising_edge, clear and the like -> gate_delay bench), 3x3 constraint tables (setup/recovery, hold/removal; a group holds one table an edge), reference sets (one a setup-side table; a hold table with a setup twin shares it), min_pulse_width tables, input pins (capacitance).

| cell | 7x7 comb. | 7x7 edge | setup/recov. tables | hold/remov. tables | reference sets | pulse tables | input pins |
|:---|---:|---:|---:|---:|---:|---:|---:|
| dlclkp_1 | 1 | 0 | 2 | 2 | 2 | 1 | 2 |
| sdlclkp_2 | 1 | 0 | 4 | 4 | 4 | 1 | 3 |
| dlxtp_1 | 1 | 1 | 2 | 2 | 2 | 1 | 2 |
| sdfxtp_1 | 0 | 1 | 6 | 6 | 6 | 2 | 4 |
| edfxtp_1 | 0 | 1 | 4 | 4 | 4 | 2 | 3 |
| dfrtp_4 | 0 | 2 | 3 | 3 | 3 | 3 | 3 |

Runs per unit, measured on sky130_fd_sc_hd__dlxtp_1 at each corner (count / the cell's units):

| bench kind | unit | runs/unit tt_025C_1v80 | runs/unit tt_085C_1v50 | runs/unit ss_125C_1v60 | mean s tt_025C_1v80 | mean s tt_085C_1v50 | mean s ss_125C_1v60 |
|:---|:---|---:|---:|---:|---:|---:|---:|
| delay | 7x7 group (combinational) | 58.0 | 56.0 | 58.0 | 0.131 | 0.201 | 0.230 |
| gate_delay | 7x7 group (edge, clear, preset) | 59.0 | 59.0 | 57.0 | 0.168 | 0.263 | 0.246 |
| setup_reference | reference table set | 9.0 | 9.0 | 9.0 | 0.340 | 0.393 | 0.405 |
| setup | 3x3 setup/recovery table | 140.0 | 140.0 | 140.0 | 0.091 | 0.121 | 0.128 |
| hold | 3x3 hold/removal table | 140.0 | 140.0 | 140.0 | 0.119 | 0.137 | 0.152 |
| pulse_reference | pulse-width table | 6.0 | 6.0 | 6.0 | 0.481 | 0.376 | 0.364 |
| pulse | pulse-width table | 36.0 | 36.0 | 36.0 | 0.201 | 0.163 | 0.139 |
| capacitance | input pin | 1.0 | 1.0 | 1.0 | 0.042 | 0.028 | 0.032 |

| cell | runs tt_025C_1v80 | runs tt_085C_1v50 | runs ss_125C_1v60 | worker min tt_025C_1v80 | worker min tt_085C_1v50 | worker min ss_125C_1v60 |
|:---|---:|---:|---:|---:|---:|---:|
| dlclkp_1 | 680 | 678 | 680 | 1.5 | 1.8 | 1.9 |
| sdlclkp_2 | 1259 | 1257 | 1259 | 2.6 | 3.1 | 3.3 |
| dlxtp_1 | 739 | 737 | 737 | 1.7 | 2.0 | 2.1 |
| sdfxtp_1 | 1881 | 1881 | 1879 | 3.9 | 4.6 | 4.9 |
| edfxtp_1 | 1302 | 1302 | 1300 | 2.8 | 3.3 | 3.5 |
| dfrtp_4 | 1114 | 1114 | 1110 | 2.6 | 3.0 | 3.1 |
| **all** | 6975 | 6969 | 6965 | 15.1 | 17.9 | 18.9 |

A worker's minutes are its runs times the corner's mean seconds per kind, plus 0.6 ms a run of loop overhead, plus 7.7 s a session (fresh 2-core runs with both cores busy: process wall minus the loop, the larger); a session restarts after 4000 points.

| bench kind | runs (18 workers) | simulator min | share |
|:---|---:|---:|---:|
| delay | 516 | 1.6 | 3% |
| gate_delay | 875 | 3.3 | 7% |
| setup_reference | 567 | 3.6 | 7% |
| setup | 8820 | 16.7 | 34% |
| hold | 8820 | 20.0 | 40% |
| pulse_reference | 180 | 1.2 | 2% |
| pulse | 1080 | 3.0 | 6% |
| capacitance | 51 | 0.0 | 0% |

**Total: 20909 runs, 51.9 worker-minutes; on 2 cores 26.0 min if perfectly shared, 26.0 min as 18 workers under `make -j 2` (longest first). Budget 25 min: does NOT fit, over by 1.0 min (4%).**
The architecture's count (section 7) was about 19,000 runs before unseen points; this count is 20909.
The costliest kinds: hold (40% of simulator time) and setup (34%).
A constraint search (one point of a 3x3 table, one edge) took 15.6 runs for setup and 15.6 for hold at ss_125C_1v60 (bisection to 1 ps with bracket checks and a probe).
With the simulator seconds scaled by the fresh-versus-stored factor of section 3 (0.75x to 0.97x, both cores busy): 19.9 to 25.3 min on 2 cores: fits in some repetitions and not in others, so the projection is within this machine's noise of the budget.

CI context (architecture section 7): all of `.ci/run` (packages, build, GoogleTest, `make`, `decor verify`, the ring's CI sample, macro and paths, signoff with its planted faults at 2-3 minutes each) must finish in 45 min on 2 cores, under the 60 the specification allows; the 25 min here is the library's share, leaving 20 min for the rest. The macro's combinational set (R11) is not in this projection.

## 5. What was run and what was not; where the projection is weakest

Run: the counted table from the stored results of `make`; the replays of section 2; the fresh runs of section 3 (3 alone, 3 with both cores busy); the kit's Liberty read for arc structure. Not run: the five other cells (no declarations or benches exist for them yet), `decor verify`'s unseen points (about 9 a delay table and 2 a constraint table), grid refinement (R9), the ring's sample, signoff, the compile.

- Flop, clock-gate and reset benches do not exist yet; their runs per table and seconds per run are the latch's. A flop's CLK->Q point needs a full clock cycle before the measured edge and its setup search watches CLK->Q pushout, so windows are longer than the latch's.
- The clear arc (RESET_B->Q) has one output edge but is costed as a two-edge 7x7 table; recovery/removal tables (one edge) are costed as one constraint table each.
- Constraint searches dominate: runs per 3x3 table are bisection steps to 1 ps with bracket widening; a cell whose brackets widen more (R3: dfrtp_4 recovery jumps) will take more.
- Per-run seconds were stored by workers under `make` on the 8-core machine, unpinned, beside other work; the fresh-versus-stored factor of section 3 is 3 sample(s) of one cell.
- The tt_025C_1v80 counted run (`2026-12-20T17:16:41Z-c52595b34215-8cores`) is not the one its stats.json names; its worker's load seconds and RSS were not recorded.
