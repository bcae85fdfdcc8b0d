# DECOR benchmark: run table, 2-core runs and projection (design review R8)

Benchmark run `2026-12-20T22:42:23Z-54524947cbce-8cores` (UTC time, commit, the machine's core count), written by `python3 bench/benchmark.py --cores 2,3`.
Machine: 8 cores; the 2-core runs are pinned with `taskset -c 2,3`. Load average before / after: 2.55 2.75 2.65 / 3.97 3.83 3.28 (other work on the machine was not stopped, so it may share cores 2,3). Thread siblings of the pinned cores as the system shows them: 2; 3 (no shared physical core visible; how the virtual cores map to the host is not). Benchmark wall time 7.9 min.

Measured cell: sky130_fd_sc_hd__dlxtp_1. Counted runs (stored by `make`): tt_025C_1v80 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`; tt_085C_1v50 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`; ss_125C_1v60 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`.

## 1. Counted run table

Points (transient runs) and simulator seconds per bench kind, from each corner's results.sqlite (rows of the counted run only). Seconds are the wall time of each `tran` as the worker measured it under `make` (unpinned, beside the other corners' workers). The constraint and pulse kinds hold the grid refinement's entries and unseen-point checks; the row verify is `decor verify`'s own run folder (tt_025C_1v80 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`, tt_085C_1v50 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`, ss_125C_1v60 run `2026-12-20T22:30:37Z-b8b735544f17-6cores`), counted apart from the all row.

| bench kind | tt_025C_1v80 n | tt_085C_1v50 n | ss_125C_1v60 n | tt_025C_1v80 sum s | tt_085C_1v50 sum s | ss_125C_1v60 sum s | tt_025C_1v80 mean s | tt_085C_1v50 mean s | ss_125C_1v60 mean s |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 83 | 80 | 82 | 9.80 | 10.39 | 10.34 | 0.118 | 0.130 | 0.126 |
| gate_delay | 84 | 83 | 81 | 15.35 | 13.94 | 12.92 | 0.183 | 0.168 | 0.159 |
| setup_reference | 225 | 116 | 103 | 28.86 | 14.31 | 13.83 | 0.128 | 0.123 | 0.134 |
| setup | 1370 | 1182 | 1041 | 70.40 | 53.63 | 50.12 | 0.051 | 0.045 | 0.048 |
| hold | 1084 | 1042 | 899 | 69.46 | 62.07 | 61.60 | 0.064 | 0.060 | 0.069 |
| pulse_reference | 29 | 23 | 23 | 3.04 | 3.45 | 2.99 | 0.105 | 0.150 | 0.130 |
| pulse | 68 | 68 | 92 | 4.52 | 6.95 | 6.04 | 0.066 | 0.102 | 0.066 |
| capacitance | 2 | 2 | 2 | 0.05 | 0.04 | 0.05 | 0.023 | 0.022 | 0.024 |
| verify | 1215 | 1061 | 958 | 56.33 | 35.91 | 38.29 | 0.046 | 0.034 | 0.040 |
| **all of char** | 2945 | 2596 | 2323 | 201.47 | 164.79 | 157.88 | 0.068 | 0.063 | 0.068 |

| corner | simulated | cache hits | load s | worker wall s | peak RSS MB | not converged | rows of older runs (not counted) |
|:---|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 2945 | 175 | 6.10 | 208.8 | 110 | 0 | 2945 |
| tt_085C_1v50 | 2596 | 99 | 5.69 | 171.7 | 110 | 0 | 2596 |
| ss_125C_1v60 | 2323 | 86 | 5.33 | 164.3 | 110 | 0 | 2323 |

Mean simulator seconds a run over all kinds: 0.088 s at tt_025C_1v80, 0.077 s at tt_085C_1v50, 0.084 s at ss_125C_1v60; the architecture's cost model (section 7) set about 0.12 s a run as the target.
Cache hits inside a fresh run are repeated points: the hold tables read the setup tables' reference points.

## 2. Slowest point of each bench kind at ss_125C_1v60, 2 cores

Each kind's row with the largest stored sim_seconds, re-run by `decor replay` (fresh process and session, no cache) under `taskset -c 2,3`: two at a time (both cores busy) and once alone. RSS is the process's peak (ru_maxrss).

| bench kind | stored s | sim s (pair) | sim s (alone) | load s (pair) | load s (alone) | process wall s (pair) | process wall s (alone) | peak RSS MB | time points | converged |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| delay | 1.307 | 1.838 | 1.886 | 7.07 | 7.19 | 8.9 | 9.1 | 83 | 14023 | yes |
| gate_delay | 1.353 | 1.302 | 2.095 | 6.63 | 6.97 | 8.0 | 9.1 | 83 | 14287 | yes |
| setup_reference | 0.545 | 0.526 | 0.574 | 8.35 | 7.73 | 8.9 | 8.3 | 83 | 3253 | yes |
| setup | 0.253 | 0.225 | 0.126 | 8.35 | 6.04 | 8.6 | 6.2 | 83 | 1247 | yes |
| hold | 0.355 | 0.293 | 0.242 | 8.62 | 6.89 | 8.9 | 7.2 | 83 | 1885 | yes |
| pulse_reference | 0.351 | 0.399 | 0.354 | 8.17 | 10.02 | 8.6 | 10.4 | 83 | 2207 | yes |
| pulse | 0.225 | 0.223 | 0.133 | 7.07 | 7.06 | 7.3 | 7.2 | 83 | 1392 | yes |
| capacitance | 0.025 | 0.033 | 0.038 | 7.79 | 5.94 | 7.9 | 6.0 | 83 | 217 | yes |

Pairs run together: capacitance + pulse; delay + gate_delay; hold + pulse_reference; setup + setup_reference. One sample each, on a machine that was not quiet: pair against alone ranged from -38% to +78%, both signs, so single points do not resolve a 2-core effect; section 3 does, over whole workers.

## 3. Fresh run of the whole cell, 2 cores, empty cache

`taskset -c 2,3 build/cmake/decor char --cell sky130_fd_sc_hd__dlxtp_1 --corner ...` into a temporary run folder (removed afterwards), run id `2026-12-20T22:42:23Z-54524947cbce-8cores`. Alone: one worker; both cores busy: ss_125C_1v60 and tt_085C_1v50 started together on the same two cores.

| run | corner | simulated | sim s | load s | loop wall s | process wall s | process CPU s | worker peak RSS MB | process tree peak RSS MB | Liberty |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| alone | ss_125C_1v60 | 2323 | 186.9 | 5.91 | 194.1 | 194.3 | 189.6 | 110 | 110 | written |
| both cores busy | ss_125C_1v60 | 2323 | 173.2 | 8.13 | 182.5 | 182.7 | 179.7 | 110 | 110 | written |
| both cores busy | tt_085C_1v50 | 2596 | 173.9 | 8.14 | 183.2 | 183.5 | 183.4 | 110 | 110 | written |

Stored run at ss_125C_1v60: 2323 points, 157.9 s simulator. Process wall minus the characterisation loop (model load plus start-up: reading the kit's Liberty, LEF and netlist) is 8.4 s a worker; other loop overhead 0.5 ms a point.
The fresh run simulated the same number of points per kind as the stored run.
Both cores busy against alone at ss_125C_1v60, simulator seconds: 0.93x. CPU seconds over wall seconds of the busy workers: 98% to 100% (the rest is waiting: result-file writes, or other work on the two cores).
Fresh with both cores busy against stored, the same points at ss_125C_1v60 and tt_085C_1v50: 1.08x the simulator seconds.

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
| delay | 7x7 group (combinational) | 83.0 | 80.0 | 82.0 | 0.118 | 0.130 | 0.126 |
| gate_delay | 7x7 group (edge, clear, preset) | 84.0 | 83.0 | 81.0 | 0.183 | 0.168 | 0.159 |
| setup_reference | reference table set | 112.5 | 58.0 | 51.5 | 0.128 | 0.123 | 0.134 |
| setup | 3x3 setup/recovery table | 685.0 | 591.0 | 520.5 | 0.051 | 0.045 | 0.048 |
| hold | 3x3 hold/removal table | 542.0 | 521.0 | 449.5 | 0.064 | 0.060 | 0.069 |
| pulse_reference | pulse-width table | 29.0 | 23.0 | 23.0 | 0.105 | 0.150 | 0.130 |
| pulse | pulse-width table | 68.0 | 68.0 | 92.0 | 0.066 | 0.102 | 0.066 |
| capacitance | input pin | 1.0 | 1.0 | 1.0 | 0.023 | 0.022 | 0.024 |
| verify | table group checked by decor verify (7x7 group, constraint table, pulse table) | 173.6 | 151.6 | 136.9 | 0.046 | 0.034 | 0.040 |

| cell | runs tt_025C_1v80 | runs tt_085C_1v50 | runs ss_125C_1v60 | worker min tt_025C_1v80 | worker min tt_085C_1v50 | worker min ss_125C_1v60 |
|:---|---:|---:|---:|---:|---:|---:|
| dlclkp_1 | 3902 | 3422 | 3063 | 4.1 | 3.2 | 3.1 |
| sdlclkp_2 | 7277 | 6370 | 5655 | 7.6 | 5.9 | 5.7 |
| dlxtp_1 | 4160 | 3657 | 3281 | 4.6 | 3.5 | 3.4 |
| sdfxtp_1 | 10923 | 9563 | 8497 | 11.5 | 8.9 | 8.7 |
| edfxtp_1 | 7548 | 6615 | 5905 | 8.0 | 6.2 | 6.0 |
| dfrtp_4 | 6390 | 5619 | 5080 | 6.9 | 5.5 | 5.3 |
| **all** | 40200 | 35246 | 31481 | 42.6 | 33.1 | 32.3 |

A worker's minutes are its runs times the corner's mean seconds per kind, plus 0.5 ms a run of loop overhead, plus 8.4 s a session (fresh 2-core runs with both cores busy: process wall minus the loop, the larger); a session restarts after 4000 points.

| bench kind | runs (18 workers) | simulator min | share |
|:---|---:|---:|---:|
| delay | 735 | 1.5 | 1% |
| gate_delay | 1240 | 3.5 | 3% |
| setup_reference | 4662 | 10.0 | 10% |
| setup | 37726 | 30.5 | 30% |
| hold | 31762 | 33.8 | 33% |
| pulse_reference | 750 | 1.6 | 2% |
| pulse | 2280 | 2.9 | 3% |
| capacitance | 51 | 0.0 | 0% |
| verify | 27720 | 18.6 | 18% |

**Total: 106927 runs, 108.1 worker-minutes; on 2 cores 54.1 min if perfectly shared, 54.1 min as 18 workers under `make -j 2` (longest first). Budget 25 min: does NOT fit, over by 29.1 min (116%).**
The architecture's count (section 7) was about 19,000 runs before unseen points; this count is 106927.
The costliest kinds: hold (33% of simulator time) and setup (30%).
Runs per entry of the kit's 3x3 grid (one edge), refinement entries and unseen-point checks included: 57.8 for setup and 49.9 for hold at ss_125C_1v60; one search is bisection to 1 ps with bracket checks and a probe.
With the simulator seconds scaled by the fresh-versus-stored factor of section 3 (1.08x to 1.08x, both cores busy): 58.0 to 58.0 min on 2 cores: over the budget in every repetition.

CI context (architecture section 7): all of `.ci/run` (packages, build, GoogleTest, `make`, `decor verify`, the ring's CI sample, macro and paths, signoff with its planted faults at 2-3 minutes each) must finish in 45 min on 2 cores, under the 60 the specification allows; the 25 min here is the library's share, leaving 20 min for the rest. The macro's combinational set (R11) is not in this projection.

## 5. What was run and what was not; where the projection is weakest

Run: the counted table from the stored results of `make`; the replays of section 2; the fresh runs of section 3 (1 alone, 1 with both cores busy); the kit's Liberty read for arc structure; `decor verify`'s stored runs and the refinement entries in the counted table. Not run: the five other cells (no declarations or benches exist for them yet), the ring's sample, signoff, the compile. Refinement and verify are projected from the measured cell's own rates: a cell whose tables curve more refines more.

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
| issues 3 and 13 (5452494) | `2026-12-20T22:48:51Z-54524947cbce-2cores` | 1313 | 390 | 306 | 507 |

| run | fault | total s | copy s | patch s | build s | of which compile s | of which cell and merge s | runs of the cell | compile cache hits | misses | check s |
|:---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| before (ef09fee) | latch_setup_opening_edge | 281 | 0 | 0 | 276 | 121 (derived) | 156 | 631 | no compile cache | - | 5 |
| after (b4465ce) | latch_setup_opening_edge | 189 | 1 | 0 | 183 | 14 | 169 | 643 | 26 of 28 | 2 of 28 | 5 |
| issues 3 and 13 (5452494) | latch_setup_opening_edge | 498 | 1 | 0 | 493 | 12 | 480 | 2646 | 30 of 32 | 2 of 32 | 5 |

(derived): that build printed no compile time; it is the build span less the cell's simulator and load seconds from its `decor char` line, so it also holds the worker's start-up and the merge.
