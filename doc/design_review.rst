Second review of the plan: cases and what became of them
========================================================

The second review read the plan and the specification; nothing was simulated there. Each case
below is stated briefly in this project's words, with its status and where it now lives. A case that
held for the plan stays as a row of the project's own configuration: a test, a check run by CI, or
a row of ``signoff/pending`` whose description carries the rule.

1. Pass rules of clock-gating and DE constraints, per data edge
---------------------------------------------------------------

The plan's hold rule ("the output keeps its old value; no crossing passes") and its gating setup
rule ("a whole GCLK pulse") read as if one rule served both data edges. For a clock gate, GATE
falling just after CLK rises must still give the whole pulse that GATE = 1 chose, and GATE falling
before CLK must give no pulse; on edfxtp_1, DE falling after CLK with D unlike Q must let Q change.

Status: not built yet for the clock gates and edfxtp_1. The rule, the expected output per data edge
(the sampled value appears with at most 10% pushout, or the output stays still with no glitch above
10% of the swing), is written into the pending rows of dlclkp_1, sdlclkp_2 and edfxtp_1. For the
latch that is built (dlxtp_1), each data edge has its own expectation already: setup, rise and fall,
Q takes the new value and keeps it after GATE closes; hold, rise and fall, Q keeps the value stored
at the close. Both edges are searched and written as rise_constraint and fall_constraint.

2. Unseen points after refinement
---------------------------------

Checking only the first, middle and last intervals after a point is added can skip the half of the
refined interval that still misses. Status: not built yet (grid refinement and ``decor verify`` come
with issue 3). The rule, to check the middle of every interval on both axes, crossed, after each
refinement, is in the pending row of the unseen-point gate.

3. A timing arc that was never declared
---------------------------------------

A declaration that leaves out an arc (a removal check, one ``when`` state of a scan hold) gives a
Liberty file that OpenSTA and Yosys read cleanly; signoff's liberty check only notes a missing arc
for a library of kind models, its arcs check judges the groups that are written, and ``decor
verify`` builds its benches from the written groups, so nothing would fail. Status: fixed.
``decor structure`` (``src/report/structure.cpp``, run by ``make structure`` in CI) compares each
written cell's timing groups (pin, related_pin, timing_type, when) and their tables with the kit's
cell of the correlation corner, structure only, and fails on a group or table that is missing and not
listed in ``signoff/pending``, and on a cell of the list that is neither written nor left out with
its reason. Tests: ``Structure.*`` in ``tests/unit/test_report_structure.cpp``.

4. Cached results and a fix to the convergence check
----------------------------------------------------

The key hashed ``measure/`` and ``search/`` but not ``spice/``, where convergence is judged, so a
false "converged" could be replayed after the fix. Status: fixed. The key hashes the sources of
``measure/``, ``search/``, ``spice/``, ``bench/`` and ``templates/`` (generated at build time by
``tools/srchash.cpp``) and the point's request text (bench kind, watched output, edges, criterion).
Tests: ``CacheKey.*``, ``HashSources.*`` and the code-hash test in ``tests/unit/test_bench.cpp``.

5. The CI budget left out work that CI runs
-------------------------------------------

The plan's cost model counted characterisation runs only. Status: fixed for what is built; open for
what is not. ``.ci/run`` prints the time at which each of its sections starts (install, build and
tests, the library, the structure check, sign-off with its planted fault), so every CI log carries
the whole budget as run; ``reports/benchmark.md`` gives the measured seconds per run of each bench
kind, model loads, worker memory and the projection of the library for the six cells. The parts of
the budget that belong to steps not built yet (refinement, verify, the ring sample, path benches,
the other faults, the combinational set) are named there as not measured; each comes with its own
measured cost when it is built.
