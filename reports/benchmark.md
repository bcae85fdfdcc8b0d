# DECOR benchmark: run table, 2-core runs and projection (design review R8)

Benchmark run `2026-12-20T18:34:43Z-f1937bb1c1e1-8cores` (UTC time, commit, the machine's core count), written by `python3 bench/benchmark.py`.
Machine: 8 cores; the 2-core runs are pinned with `taskset -c 0,1`. Load average before / after: 0.25 0.57 0.87 / 3.43 2.01 1.39 (other work on the machine was not stopped, so it may share cores 0,1). Thread siblings of the pinned cores as the system shows them: 0; 1 (no shared physical core visible; how the virtual cores map to the host is not). Benchmark wall time 4.1 min.

Measured cell: sky130_fd_sc_hd__dlxtp_1. Counted runs (stored by `make`): tt_025C_1v80 run `2026-12-20T18:18:45Z-f99261cf240e-8cores`; tt_085C_1v50 run `2026-12-20T18:18:45Z-f99261cf240e-8cores`; ss_125C_1v60 run `2026-12-20T18:18:45Z-f99261cf240e-8cores`.

## 1. Counted run table

Points (transient runs) and simulator seconds per bench kind, from each corner's results.sqlite (rows of the counted run only). Seconds are the wall time of each `tran` as the worker measured it under `make` (unpinned, beside the other corners' workers).

| bench kind | tt_025C_1v80 n | tt_085C_1v50 n | ss_125C_1v60 n | tt_025C_1v80 sum s | tt_085C_1v50 sum s | ss_125C_1v60 sum s | tt_025C_1v80 mean s | tt_085C_1v50 mean s | ss_125C_1v60 mean s |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 58 | 56 | 58 | 8.68 | 9.61 | 10.28 | 0.150 | 0.172 | 0.177 |
| gate_delay | 59 | 59 | 57 | 12.12 | 13.87 | 11.89 | 0.205 | 0.235 | 0.209 |
| setup_reference | 18 | 18 | 18 | 7.28 | 6.49 | 6.11 | 0.404 | 0.360 | 0.339 |
| setup | 214 | 214 | 216 | 22.46 | 21.27 | 23.19 | 0.105 | 0.099 | 0.107 |
| hold | 214 | 217 | 217 | 25.46 | 25.12 | 26.02 | 0.119 | 0.116 | 0.120 |
| pulse_reference | 6 | 6 | 6 | 2.57 | 1.66 | 2.05 | 0.428 | 0.277 | 0.341 |
| pulse | 36 | 36 | 36 | 5.79 | 4.44 | 5.18 | 0.161 | 0.123 | 0.144 |
| capacitance | 2 | 2 | 2 | 0.08 | 0.04 | 0.09 | 0.040 | 0.022 | 0.043 |
| **all** | 607 | 608 | 610 | 84.44 | 82.51 | 84.80 | 0.139 | 0.136 | 0.139 |

| corner | simulated | cache hits | load s | worker wall s | peak RSS MB | not converged | rows of older runs (not counted) |
|:---|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 607 | 18 | 7.09 | 91.9 | 110 | 0 | 1466 |
| tt_085C_1v50 | 608 | 18 | 6.31 | 89.1 | 110 | 0 | 737 |
| ss_125C_1v60 | 610 | 18 | 6.03 | 91.1 | 110 | 0 | 737 |

Mean simulator seconds a run over all kinds: 0.139 s at tt_025C_1v80, 0.136 s at tt_085C_1v50, 0.139 s at ss_125C_1v60; the architecture's cost model (section 7) set about 0.12 s a run as the target.
Cache hits inside a fresh run are repeated points: the hold tables read the setup tables' reference points.

## 2. Slowest point of each bench kind at ss_125C_1v60, 2 cores

Each kind's row with the largest stored sim_seconds, re-run by `decor replay` (fresh process and session, no cache) under `taskset -c 0,1`: two at a time (both cores busy) and once alone. RSS is the process's peak (ru_maxrss).

| bench kind | stored s | sim s (pair) | sim s (alone) | load s (pair) | load s (alone) | process wall s (pair) | process wall s (alone) | peak RSS MB | time points | converged |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 1.601 | 1.406 | 1.180 | 4.14 | 5.33 | 5.6 | 6.5 | 83 | 14023 | yes |
| gate_delay | 1.508 | 1.446 | 1.253 | 5.72 | 7.18 | 7.2 | 8.4 | 83 | 14287 | yes |
| setup_reference | 0.537 | 0.284 | 0.352 | 5.46 | 4.89 | 5.8 | 5.3 | 82 | 3253 | yes |
| setup | 0.291 | 0.160 | 0.155 | 5.21 | 5.23 | 5.4 | 5.4 | 82 | 1548 | yes |
| hold | 0.356 | 0.262 | 0.160 | 4.80 | 5.77 | 5.1 | 5.9 | 82 | 1782 | yes |
| pulse_reference | 0.474 | 0.396 | 0.282 | 4.73 | 4.62 | 5.1 | 4.9 | 82 | 3051 | yes |
| pulse | 0.393 | 0.225 | 0.248 | 4.93 | 7.06 | 5.2 | 7.3 | 82 | 2623 | yes |
| capacitance | 0.046 | 0.027 | 0.041 | 5.05 | 5.57 | 5.1 | 5.6 | 82 | 217 | yes |

Pairs run together: capacitance + pulse; delay + gate_delay; hold + pulse_reference; setup + setup_reference. One sample each, on a machine that was not quiet: pair against alone ranged from -36% to +64%, both signs, so single points do not resolve a 2-core effect; section 3 does, over whole workers.

## 3. Fresh run of the whole cell, 2 cores, empty cache

`taskset -c 0,1 build/cmake/decor char --cell sky130_fd_sc_hd__dlxtp_1 --corner ...` into a temporary run folder (removed afterwards), run id `2026-12-20T18:34:43Z-f1937bb1c1e1-8cores`. Alone: one worker; both cores busy: ss_125C_1v60 and tt_085C_1v50 started together on the same two cores.

| run | corner | simulated | sim s | load s | loop wall s | process wall s | process CPU s | worker peak RSS MB | process tree peak RSS MB | Liberty |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| alone | ss_125C_1v60 | 610 | 81.8 | 5.66 | 87.7 | 87.9 | 87.1 | 110 | 110 | written |
| both cores busy | ss_125C_1v60 | 610 | 79.0 | 4.71 | 84.0 | 84.2 | 83.3 | 110 | 110 | written |
| both cores busy | tt_085C_1v50 | 608 | 78.1 | 5.41 | 83.8 | 84.1 | 84.0 | 110 | 110 | written |

Stored run at ss_125C_1v60: 610 points, 84.8 s simulator. Process wall minus the characterisation loop (model load plus start-up: reading the kit's Liberty, LEF and netlist) is 5.6 s a worker; other loop overhead 0.5 ms a point.
The fresh run simulated the same number of points per kind as the stored run.
Both cores busy against alone at ss_125C_1v60, simulator seconds: 0.97x. CPU seconds over wall seconds of the busy workers: 99% to 100% (the rest is waiting: result-file writes, or other work on the two cores).
Fresh with both cores busy against stored, the same points at ss_125C_1v60 and tt_085C_1v50: 0.94x the simulator seconds.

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
| delay | 7x7 group (combinational) | 58.0 | 56.0 | 58.0 | 0.150 | 0.172 | 0.177 |
| gate_delay | 7x7 group (edge, clear, preset) | 59.0 | 59.0 | 57.0 | 0.205 | 0.235 | 0.209 |
| setup_reference | reference table set | 9.0 | 9.0 | 9.0 | 0.404 | 0.360 | 0.339 |
| setup | 3x3 setup/recovery table | 107.0 | 107.0 | 108.0 | 0.105 | 0.099 | 0.107 |
| hold | 3x3 hold/removal table | 107.0 | 108.5 | 108.5 | 0.119 | 0.116 | 0.120 |
| pulse_reference | pulse-width table | 6.0 | 6.0 | 6.0 | 0.428 | 0.277 | 0.341 |
| pulse | pulse-width table | 36.0 | 36.0 | 36.0 | 0.161 | 0.123 | 0.144 |
| capacitance | input pin | 1.0 | 1.0 | 1.0 | 0.040 | 0.022 | 0.043 |

| cell | runs tt_025C_1v80 | runs tt_085C_1v50 | runs ss_125C_1v60 | worker min tt_025C_1v80 | worker min tt_085C_1v50 | worker min ss_125C_1v60 |
|:---|---:|---:|---:|---:|---:|---:|
| dlclkp_1 | 548 | 549 | 553 | 1.3 | 1.2 | 1.3 |
| sdlclkp_2 | 995 | 999 | 1005 | 2.2 | 2.1 | 2.2 |
| dlxtp_1 | 607 | 608 | 610 | 1.5 | 1.5 | 1.5 |
| sdfxtp_1 | 1485 | 1494 | 1498 | 3.3 | 3.2 | 3.3 |
| edfxtp_1 | 1038 | 1044 | 1046 | 2.4 | 2.3 | 2.4 |
| dfrtp_4 | 916 | 920 | 920 | 2.3 | 2.2 | 2.2 |
| **all** | 5589 | 5614 | 5632 | 13.1 | 12.5 | 13.0 |

A worker's minutes are its runs times the corner's mean seconds per kind, plus 0.5 ms a run of loop overhead, plus 5.6 s a session (fresh 2-core runs with both cores busy: process wall minus the loop, the larger); a session restarts after 4000 points.

| bench kind | runs (18 workers) | simulator min | share |
|:---|---:|---:|---:|
| delay | 516 | 1.4 | 4% |
| gate_delay | 875 | 3.2 | 9% |
| setup_reference | 567 | 3.5 | 9% |
| setup | 6762 | 11.7 | 32% |
| hold | 6804 | 13.4 | 36% |
| pulse_reference | 180 | 1.0 | 3% |
| pulse | 1080 | 2.6 | 7% |
| capacitance | 51 | 0.0 | 0% |

**Total: 16835 runs, 38.7 worker-minutes; on 2 cores 19.3 min if perfectly shared, 19.5 min as 18 workers under `make -j 2` (longest first). Budget 25 min: fits, 5.5 min to spare.**
The architecture's count (section 7) was about 19,000 runs before unseen points; this count is 16835.
The costliest kinds: hold (36% of simulator time) and setup (32%).
A constraint search (one point of a 3x3 table, one edge) took 12.0 runs for setup and 12.1 for hold at ss_125C_1v60 (bisection to 1 ps with bracket checks and a probe).
With the simulator seconds scaled by the fresh-versus-stored factor of section 3 (0.94x to 0.94x, both cores busy): 18.3 to 18.3 min on 2 cores: within the budget in every repetition.

CI context (architecture section 7): all of `.ci/run` (packages, build, GoogleTest, `make`, `decor verify`, the ring's CI sample, macro and paths, signoff with its planted faults at 2-3 minutes each) must finish in 45 min on 2 cores, under the 60 the specification allows; the 25 min here is the library's share, leaving 20 min for the rest. The macro's combinational set (R11) is not in this projection.

## 5. What was run and what was not; where the projection is weakest

Run: the counted table from the stored results of `make`; the replays of section 2; the fresh runs of section 3 (1 alone, 1 with both cores busy); the kit's Liberty read for arc structure. Not run: the five other cells (no declarations or benches exist for them yet), `decor verify`'s unseen points (about 9 a delay table and 2 a constraint table), grid refinement (R9), the ring's sample, signoff, the compile.

- Flop, clock-gate and reset benches do not exist yet; their runs per table and seconds per run are the latch's. A flop's CLK->Q point needs a full clock cycle before the measured edge and its setup search watches CLK->Q pushout, so windows are longer than the latch's.
- The clear arc (RESET_B->Q) has one output edge but is costed as a two-edge 7x7 table; recovery/removal tables (one edge) are costed as one constraint table each.
- Constraint searches dominate: runs per 3x3 table are bisection steps to 1 ps with bracket widening; a cell whose brackets widen more (R3: dfrtp_4 recovery jumps) will take more.
- Per-run seconds were stored by workers under `make` on the 8-core machine, unpinned, beside other work; the fresh-versus-stored factor of section 3 is 1 sample(s) of one cell.

## 6. CI on 2 cores: the sign-off section and each planted fault's parts

Each run is a clean clone's `.ci/run` with an empty HOME, pinned with `taskset -c 0,1` on this 8-core machine while other work used the other cores. Section times are the spans between the section lines `.ci/run` prints. A fault's parts come from signoff's folder in the clone (`build/signoff/decor/faults/NAME/`): copy is from the start of the faults check (report.json's time less its seconds) to the patch command; build is `make cell` (compile, then the cell at tt_025C_1v80 and the merge); check is signoff's own run in the copy. File times have a 1 s resolution. Recorded by `python3 bench/benchmark.py --ci-run LABEL=CLONE:LOG`, kept in reports/ci-runs.json.

| run | commit run id | .ci/run s | build and tests s | library s | sign-off s |
|:---|---:|---:|---:|---:|---:|
| before (ef09fee) | `2026-12-20T21:34:26Z-ef09fee432ef-2cores` | 700 | 205 | 199 | 290 |
| after (b4465ce) | `2026-12-20T22:01:52Z-b4465ceaa85a-2cores` | 654 | 278 | 178 | 198 |

| run | fault | total s | copy s | patch s | build s | of which compile s | of which cell and merge s | runs of the cell | compile cache hits | misses | check s |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| before (ef09fee) | latch_setup_opening_edge | 281 | 0 | 0 | 276 | 121 (derived) | 156 | 631 | no compile cache | - | 5 |
| after (b4465ce) | latch_setup_opening_edge | 189 | 1 | 0 | 183 | 14 | 169 | 643 | 26 of 28 | 2 of 28 | 5 |

(derived): that build printed no compile time; it is the build span less the cell's simulator and load seconds from its `decor char` line, so it also holds the worker's start-up and the merge.
