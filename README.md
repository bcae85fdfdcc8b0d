# DECOR

DECOR re-characterises sky130_fd_sc_hd cells at PVT corners that the kit does not ship, from its
own ngspice runs (libngspice's shared API), and writes Liberty (NLDM) that OpenSTA and Yosys read.
It follows the Memory Characterization Flow of the report on SRAM memory characterisation (cell
list, PVT list, measure scripts, deck templates, a work folder a worker, a result database).

Today it characterises `sky130_fd_sc_hd__dlxtp_1` (the register file's read-side latch), the
per-row clock gates `sky130_fd_sc_hd__dlclkp_1` and `sky130_fd_sc_hd__sdlclkp_2`, and the
flip-flops of the rows and the scan chain, `sky130_fd_sc_hd__sdfxtp_1` (scan) and
`sky130_fd_sc_hd__edfxtp_1` (data enable), at the three corners that the locked sign-off limits name: `tt_025C_1v80` (shipped by the kit, run for
correlation), `tt_085C_1v50` and `ss_125C_1v60` (not shipped). What is not built yet is listed, with
its reason, in `signoff/pending`.

The kit's SPICE netlists carry no wiring parasitics, so every delay and setup here is smaller than
the drawn cell's. The kit's own tables include them, and the specification bounds the median
difference at tt_025C_1v80 by 25%.

## Two commands

On a fresh machine of this kind (Debian 13 with the machine's ngspice 45, OpenSTA, Yosys, the
sky130A kit in the folder `$PDK_ROOT` names, which must be set, and `signoff`), from the project's root:

    make          # the main job: the library at every corner, in build/lib/<corner>.lib (489
                  # simulator-minutes in all; make run 2026-12-22T17:27:45Z took 95 minutes with 8
                  # workers on 8 cores; `make SET=ci` builds CI's set alone)
    make test     # builds and passes the GoogleTest suite (ctest)

Each installs the Debian packages it needs first (`tools/install-deps.sh`, apt-get as root).
`make` runs `decor corners` (resolves `config/corners.toml` against the kit's shipped corners and
writes `build/corners.toml` and `reports/corners.md`), then one worker a (cell, corner) under
`make -j N`, each in its own run folder `build/run/<corner>/<cell>/` with its own result file and
cache, then merges each corner into `build/lib/<corner>.lib`. A rerun of an unchanged point reads
the cache. A cell whose arc fails is left out at that corner, with `build/cells/<corner>/<cell>.missing`
naming the arc and the reason.

`decor corners` refuses, with the file and line of `config/corners.toml`, a kit that `$PDK_ROOT`
does not hold, a library the kit does not ship, a voltage of zero or below, and a process that is
no section of the kit's model library (`libs.tech/combined/sky130.lib.spice`), listing what there
is. A worker whose models or netlist do not load ends at once with ngspice's own error line and a
non-zero status; it is not restarted, and no second load follows a fatal error in one process.

`make` prints, for each worker, a progress line on stderr every 50 points: the cell, the corner,
the points so far and how many came from the cache, and the table entries done against those
planned per bench kind. Each worker also writes `entries.json` in its run folder: the points each
searched entry and each checked point asked for, which `reports/benchmark.md` counts.

One table, or one entry, can be characterised alone:

    build/cmake/decor char --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_025C_1v80 --arc D/GATE/setup_falling \
        --out-root build/partial      # build/partial/<corner>/<cell>.partial.lib
    build/cmake/decor point --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_025C_1v80 \
        --entry D/GATE/setup_falling@0.01,0.5 --entry Q/D/combinational@0.2,0.01   # index values in ns, pF

A point's state depends on its own edges only, so a table run alone gives the keys and values it
has inside the whole cell.

## Accuracy between grid points

While a table is characterised, `decor char` checks it at its refinement points (grid-cell centres
and edge middles) against fresh entries and grows its grid where it misses, up to 9 points an axis
with no round limit below that; then it checks the finished table once at its held-out points (a
third of each interval on every grid line, (1/3, 2/3) inside each cell), which refinement never
uses. The last two rows of the method's table and the sentences below it say how
(`doc/method.md`). An arc whose table misses a held-out point, or still misses its refinement
points at 9 points an axis, is left out of the written library and named with its error in `build/cells/<corner>/<cell>.left-out`; it must
then stand on `signoff/pending` as `missed:arc:CELL/CORNER/PIN/RELATED/TYPE` (with `/WHEN` for a
group that has a when, as `SCE/CLK/setup_rising/D&!SCD`).

    make verify      # decor verify: every written library against ngspice runs at its held-out points
    make accuracy    # reports/accuracy.md and reports/accuracy.png

`decor verify` reads the written Liberty with the kit reader and builds each bench from the written
group (related_pin, timing_type, `when`, the latch group; a clock gate's pin roles and statetable),
never from `config/cells/`, and checks each written table at its held-out points, in run folders of its own, one process a (cell, corner) under `make
verify` (`--cell`); each cell's bench load comes from its own part of the merged header comment. A
point whose cache key (the rendered deck, the point's whole state, the measurement request, options,
ngspice and kit versions, the source hash) `decor char` already stored is read from char's result
file, opened read only (`--char-run-root`); a bench that differs from char's, such as a written
`when` that disagrees with what was characterised, has another key and is simulated. It draws 2
random points a table besides (seed 1), searched to 1 ps: a score, never a gate. It fails on a table
that misses its bound, on an arc left out that the pending list does not hold, and on a
`missed:arc:` row whose arc was written. `make verify-cell CELL=... CORNER=...` runs one. `decor accuracy` gives the errors of
char's refinement rounds (which prove nothing, since the grid is fitted to their points), of char's
held-out points and of verify's runs apart, per arc class and corner, with their histograms; a
point checked by a bracket counts in a bin as wide as its bracket. It also counts each written
cell's timing groups (`make accuracy` passes `build/lib/<corner>.lib` of every corner) against
the kit's cell of the same name at the corner, or at a target corner's index corner, with the
arcs left out.

A run of `--arc` writes the selected groups through the writer as a partial cell: the ff or latch
group, the pins and the selected timing groups with their `when`, in its own file whose header
comment opens with "Partial cell:". `decor lib` refuses to merge such a file, and `decor verify
--cell CELL --arc ARC` checks the selected arcs alone (each must be written or left out, and only
their rows of `signoff/pending` are compared).

CI runs `.ci/run`: installs, `make test`, `make stamps`, `make SET=ci` afresh, `make structure`, `make verify
SET=ci`, `make accuracy`, `signoff run signoff/decor.toml`, the planted faults' compile-cache
summary and `signoff/pending`. It fails on a FAIL or ERROR verdict or when a pending row names an
accuracy check. CI's set (`config/cells.toml`) holds the cell of every planted fault and every
bench kind, made afresh at tt_025C_1v80 (list `ci_corners`): dlxtp_1 and dlclkp_1 whole (list
`ci`), and as partial cells (list `ci_arcs`, `make arcs`, `make verify-arcs`) sdfxtp_1's two SCE
setup groups, which the SCE fault's build replays from the cache of CI's own run, and edfxtp_1's
CLK->Q, CLK pulse widths and D hold (the flop delay, pulse and hold kinds). At the other corners
CI's libraries take the committed samples of dlxtp_1 and dlclkp_1 (`make` copies
`lib/<corner>/<cell>.lib`), which signoff checks but nothing rebuilds in CI. The rest of the
library is made by `make` and signed off after `make` and `make verify` by

    signoff run signoff/decor-release.toml   # all five cells, the three planted faults, every sample

The build uses ccache when it is
installed (`tools/install-deps.sh` installs it), with the cache in ccache's own folder outside the
tree, so that a planted fault's copy of the project recompiles only the patched file and the
source hash.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`); it is the project's sign-off and
its checks are not re-implemented here. `signoff run signoff/decor.toml` judges the written Liberty:
OpenSTA and Yosys read it with no warning, delays and slews agree with fresh ngspice runs, the
correlation corner's median against the kit's tables, the committed samples equal the rebuilt ones,
and each planted fault is caught: the latch's setup measured against the opening edge (at
tt_085C_1v50, where the product writes the setup table), the clock gate's hold searched as a setup,
and the scan flop's SCE `when` written inverted on one arc
(`sce_when_inverted`: signoff's arcs check cannot see a select pin's state, so its entry runs `decor
verify` on the written groups, `make verify-arcs SET=ci` in CI and `make verify-cell` in the release
sign-off, and the test `SceStates.*` first shows the two SCE states more than 8 ps apart). **Only
`SIGNOFF PASS` on its last line is signed off**; `SIGNOFF OPEN` means that everything that failed
stands on `signoff/pending`.
`signoff/decor.limits.toml` is the specification's locked part and is kept equal to the lock.

## Stamps

Every Liberty file that `decor char` writes names in its header comment the stamp of the tree that
made it: the cache's source hash (the keyed folders) and a hash of the writer (`src/liberty/`), as in
`Stamp: source 0123...cdef, writer 4567...89ab.` (`decor stamp` prints the tree's own). A writer
change moves a written file without moving any cached point, so it moves the writer hash alone. A
merged library gives the line once when its cells share it. CI characterises only its own set, so the
other committed samples and the whole library's sign-off are remade outside CI, in this order:

    make && make verify
    make samples                              # each build/cells/<corner>/<cell>.lib over its lib/ sample
    make release-signoff                      # signoff run signoff/decor-release.toml, its output kept
    make release-record                       # reports/release-signoff.md from that run's report.json

`make samples` copies nothing when a sample's fresh cell is missing. `make release-record` writes the
stamp, the run, signoff's verdict line (the last line it printed, which must name report.json's
verdict and configuration) and each check's item counts; it refuses a run whose input
files have changed since (their sha256 in report.json) or whose Liberty files do not carry the tree's
stamp, which is why the samples are copied before the sign-off. `make stamps`, which CI runs after the
unit tests, fails with one line a fault when a committed sample or the record does not carry the
tree's stamp, or when the record's verdict is not `SIGNOFF PASS` or `SIGNOFF OPEN`; each line names
the commands that remake the file.

## Layout

| folder | holds |
|---|---|
| `src/kit/` | Liberty reader, statetable, Liberty functions and `when`s, shipped-corner scan, LEF size |
| `src/config/` | cell list, PVT list and cell declarations (TOML) |
| `src/spice/` | the ngspice session: load once, alter, tran, vectors, convergence |
| `src/bench/` | deck rendering, stimuli, cached point runner; one file a bench kind (`delay`, `constraint`, `pulse`, `capacitance`, `gating`, `flop`) beside the shared `common` part; `characterise` runs a cell |
| `src/measure/`, `src/search/` | crossings, delay, slew, glitch, charge; the bracketed search for constraints |
| `src/resultdb/` | SQLite result files, cache key |
| `src/liberty/` | the Liberty writer and merge |
| `src/report/`, `src/app/` | reports; the `decor` command |
| `templates/` | SPICE deck templates |
| `sta/` | OpenSTA Tcl: `clock_gating.tcl` finds the gating checks of a written clock gate driving a flop's clock |
| `config/` | `cells.toml`, `corners.toml`, `cells/<cell>.toml` |
| `signoff/` | sign-off configuration, the locked limits' copy, `pending` |
| `tests/` | unit tests; `cases/` own inputs; `fixtures/` files from elsewhere; `faults/` planted patches |
| `bench/` | the benchmark (not a test); `reports/benchmark.md` |
| `lib/` | small committed Liberty samples, compared with the rebuilt ones by signoff |
| `reports/` | short reports (corners, benchmark, the release sign-off's record) |
| `doc/` | `method.md`, the measurement method, and `design_review.rst`, the review table (every finding, its severity, fix and covering test or run) |

## Method

The measurement method follows the architecture's section 4 and is written once, in
`doc/method.md`: what every bench shares (thresholds, ramps, the search and its resolution, the
pushout and glitch rules), a table with the edge, watched output, pass rule and reference of every
check, and the few exceptions. The Liberty header comment of each written file states the criteria
of its own cells.

OpenSTA reads a written clock gate as one: `sta/clock_gating.tcl` (run by the test
`StaGating.*`) times a gate driving a flop's clock and finds "clock gating-check end-point" setup
and hold checks at the written table's values. When the project's file and the kit's library both
hold the gate, OpenSTA 3.1.0 links the cell of the library read first but took the checks' values
from the cell of the one read last (seen on a made-up gate cell); the script reads the kit's library
first and the project's file last, moves the gate instance onto the project's cell and checks
which file the instance's cell came from.
