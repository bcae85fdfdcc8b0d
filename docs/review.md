# DECOR: the project's review table

Each finding of the design review of the architecture (R1-R12) with the test or run that covers it
today, or the part of a later step that will. Test names are GoogleTest names (`Suite.Test`) under
`tests/unit/`; runs are the steps of `.ci/run`.

| finding | what covers it now | still to come |
|---|---|---|
| R1 constraint pass rules (watched outputs) | `src/bench/characterise.cpp`: latch setup against GATE's closing edge (Q takes D within 1.10x the far-data delay and keeps it after the close), hold (Q keeps its value, no excursion above 10% of the swing), GATE pulse width (Q takes D within 1.10x the wide-pulse delay). Second simulations timed by hand (plain `ngspice -b` decks in `tests/cases/hand/`, ±10 ps around the written value): `HandSetup.SetupFallingRiseAgainstTheClosingEdge`, `HandHold.HoldFallingRiseKeepsTheOldValue`, `HandPulse.MinPulseWidthOfGate`, `HandCapacitance.*`. The planted fault `latch_setup_opening_edge` is caught by signoff's arcs check on every CI run. | the flop, recovery/removal and clock-gating rules with their cells (issue 4, later issues); the per-edge rule of the second review's case 1 is in their pending rows |
| R2 cache key and complete state | every point re-applies every source's PWL, every load and the tran command (`bench::Point::alters`); the key hashes deck, state, request, option set, ngspice version, kit record and the keyed sources (`CacheKey.*`, `HashSources.*`); point B after a cached point A equals point B after a fresh load (`RunnerCache.PointAfterCachedPointEqualsPointAfterFreshLoad`: difference exactly 0); another corner or option set is another key and a miss (`RunnerKey.AnotherCornerOrOptionSetGivesAnotherKey`, `RunnerCache.FastAnswerIsAMissForTheGoldenRunner`); one byte of measure/ changes the key (`SourceHash.*`); a point made not to converge is an error (`SessionConvergence.*`, `RunnerCache.FailedPointIsReadBackAsAnError`); a worker restarted after a fixed count resumes with equal values (`WorkerRestart.*`) | |
| R3 brackets that cannot bracket | brackets after a table's first point are seeded ±100 ps around the neighbouring value; bisection checks both ends, widens a failing end by doubling at most 4 times within a window, probes 5 ps to the passing side (`Bisect.*`: widening, limit just past, non-monotonic, iteration count just past); the pulse-width ramp bound is the value where it passes (`Bisect.FailEndIsBoundPassingIsTheValue`; the GATE tables at 1.5 ns are 2.5 ns) | |
| R4 own accuracy check independent of declarations | not built | `decor verify` (issue 3) reads the written Liberty; the SCE fault with its 8 ps test (scan cells) |
| R5 kit corners name no process | `ScanShipped.*`, `ResolveCorners.*` (ss 1.60 V 100 C is ss_100C_1v60; tt 1.65 V 100 C does not match ff_100C_1v65; targets just past each tolerance; the ccsnoise twins; extrapolation; nokit) | |
| R6 leakage by transient-written state | not built (pending: `arc/leakage_power`) | the leakage bench |
| R7 internal power and C*V^2 | not built (pending: `arc/internal_power`) | the power bench with its hand figure |
| R8 CI in 60 minutes on 2 cores | `reports/benchmark.md`: the counted run table per corner and the 2-core projection; `.ci/run` prints each section's time | refinement, verify and ring runs in the table (issue 3) |
| R9 refinement cap | not built | grid refinement (issue 3), at most 2 rounds and 9 points an axis |
| R10 one cell per fault build | the fault's build is `make cell CELL=... CORNER=tt_025C_1v80`; keys hold no absolute path (the deck keeps `{PDK_ROOT}`); a CMake folder configured elsewhere is configured afresh | |
| R11 combinational set, ring, path benches | not built (pending rows) | steps 5 and 6 |
| R12 memory | only measured nets saved (`.save` in `templates/cell_tran.sp`), `destroy all` after each point, a worker restarts after a fixed count (`--restart-after`, `WorkerRestart.*`), `-j` from memory over the measured peak RSS (Makefile) | |

The second review's cases are answered in `doc/design_review.rst`.
