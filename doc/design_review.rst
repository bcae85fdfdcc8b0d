DECOR design review table
=========================

Every finding of the reviews of the plan, in one table: the architecture review (R1-R12), the
earlier second review (cases 1-5), the review of the cache key and planted-fault builds (F1-F5),
the review of grid-line checks, held-out points and CI's sample (G1-G5) and the third review, of
the old value first, the aim, searches, listed misses and CI's corners (G6-G14). One row (I37) is
a repair that no review found. Each row gives the failing case, its severity, the fix (or the
reason for none) and the test or run that covers it. Tests are GoogleTest names (``Suite.Test``)
under ``tests/unit/``; runs are steps of ``.ci/run``. A row whose part is not built names its row
of ``signoff/pending``.

Severity: **high**, a wrong value could be written or a check could pass wrongly; **medium**, the
flow stops, slows or costs beyond its budget, or a value is less accurate than it could be;
**low**, a report or message is wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - dlxtp_1 setup at slews 0.01/0.01: Q follows D before GATE falls, so the closing edge launches
       no Q edge and "CLK->Q pushout" has nothing to measure; hold and removal pass only when Q does
       not move.
     - high
     - Each check names its watched output: latch setup by D->Q pushout (at most 1.10x the far-data
       delay) with Q kept after GATE falls; hold by Q keeping its old value with no glitch above 10%
       of the swing; GATE pulse width by Q taking D within 1.10x the wide-pulse delay
       (``src/bench/constraint.cpp``, ``src/bench/pulse.cpp``).
     - ``HandSetup.SetupFallingRiseAgainstTheClosingEdge``, ``HandHold.HoldFallingRiseKeepsTheOldValue``,
       ``HandPulse.MinPulseWidthOfGate`` (plain ``ngspice -b`` decks, ±10 ps around the value);
       planted fault ``latch_setup_opening_edge`` in every ``signoff run``, at tt_085C_1v50 since
       the held-out points (at tt_025C_1v80 the product's own setup table misses a held-out point
       and is listed, so signoff has none to judge there; the patch keeps the hold's reference on
       the closing edge). Clock gates: GCLK
       watched (``src/bench/gating.cpp``), ``HandGate.*`` (dlclkp_1's setup, hold and CLK pulse
       widths against hand-timed decks), ``GatingRule.*`` (a runt fails; each limit just inside
       and just past), ``GatingPoint.*`` (an enable changing while CLK is high is no setup),
       planted fault ``gating_hold_as_setup``. Flip-flops (``src/bench/flop.cpp``): every point
       starts with an init edge that stores Q0; setup and hold by CLK->Q pushout (at most 1.10x
       the reference with the data 2 ns from CLK on the check's side) where the sampled value
       differs from Q0, else Q still. Q0 is the when's Q, else what the levels that the check does
       not sample store, so a hold starts from the new value and Q must take the old one: a hold
       that started from the old value only had to stay, and signoff's arcs check found 15 such
       flop holds 12-20 ps short of a cell that still failed from the new value (release sign-off
       run on commit c82fbb2); the rule changed, and the flops were made again; ``HandFlopSetup.DRiseAgainstClockRise``, ``HandFlopHold.DFallStoresTheOldOne``,
       ``HandFlopHold.EnableFallingJustAfterClockLetsQRise``, ``HandFlopDelay.ClockToQSlowestSideState``
       (plain ``ngspice -b`` decks at the value ±3 ps and at half or twice it), ``FlopRule.*``,
       ``FlopCase.*``, ``FlopPoint.*``. Recovery and removal: pending (``notbuilt:arc:recovery_removal``).
   * - R2
     - A worker resumes from its cache and the next point sends only its own alters, running at the
       previous slew or side state; a fault copy replays clean cached values.
     - high
     - Every point re-applies its complete state (every PWL, every load, the tran command); the key
       hashes deck, state, request, option set, ngspice version, kit record and the keyed sources,
       with no absolute path.
     - ``RunnerCache.PointAfterCachedPointEqualsPointAfterFreshLoad``, ``RunnerKey.*``,
       ``CacheKey.*``, ``HashSources.*``, ``SourceHash.*``, ``WorkerRestart.*``
   * - R3
     - CLK or GATE pulse width at slew 1.5 ns: no full-swing pulse is narrower than the 2.5 ns ramp,
       so the fail end never fails; seeded brackets miss jumps between grid points.
     - high
     - The ramp bound is the value where it passes, and the pass end must pass too; a failing end
       widens by doubling at most 4 times within a window; a probe 5 ps to the passing side must
       pass. A bound that passes while a wider pulse fails is an error, not a value.
     - ``Bisect.*`` (widening just past the limit, the window edge, the bound with the pass end
       failing, passing after one widening and at the limit, both orientations, the probe, the
       iteration count just past); ``Interpolate.*`` (steps placed by Brent's method on the
       measured margins stay within one step of halving, a misleading or garbled margin);
       ``CheckOnly.*`` (a check against the bound: the threshold between the ends stops after two
       runs, just past either end is searched to 1 ps);
       ``Bisect.FailEndWidenedOntoTheBoundThatPassesIsTheValue`` (a seeded pulse bracket above the
       bound widens onto it; a threshold 1.5 ps above it is searched); ``SeededBisect.*`` (a seed
       out of reach of its doublings starts again from the whole window); ``GreatestPulse.*`` (a
       later data edge that passes at the value and 5 ps beyond is not searched, one that fails
       there is; not monotonic or erring fails); GATE pulse width at 1.5 ns is 2.5 ns in
       ``HandPulse.MinPulseWidthOfGate``
   * - R4
     - The SCE ``when`` fault changes bench and label together, so a check built from the
       declaration agrees with it.
     - high
     - ``decor verify`` reads the written Liberty with the kit reader and builds each bench from
       the written group (related_pin, timing_type, ``when``, the latch group; for a clock gate
       the roles of its pins and its statetable, which give the side states of CLK->GCLK and the
       side pins under which each enable decides), never from the declarations, in run folders of
       its own (``src/app/verify.cpp``, ``src/kit/statetable.cpp``). A merged library holds several
       cells: each cell's bench load comes from its own part of the header comment (the first
       cell's was read for all before), and ``make verify`` runs one process a (cell, corner), since
       a runner whose circuit is not the one loaded in the process now loads its own.
     - ``WrittenArcs.*``, ``Statetable.*``, ``Verify.*``, ``VerifyComment.*``,
       ``RunnerCells.EachRunnerLoadsItsOwnCircuit``; ``make verify`` in ``.ci/run``. Flip-flops:
       verify derives CLK->Q's side states and a ``when``'s levels from the written ff group
       (``WrittenArcs.TheScanFlopsGroupsGiveTheBenchesOfItsDeclaration``, ``WrittenArcs.TheEnableFlopsGroupsGiveTheBenchesOfItsDeclaration``, ``WrittenArcs.FlopsThatCannotBeBuiltFailWithFileLine``). Verify reads a point that ``decor
       char`` stored under the same key from char's result file, opened read only; a bench that
       differs, such as a written ``when`` that disagrees with what was measured, has another key
       and is simulated (``RunnerReadOnly.*``, ``Verify.ReadsTheCharacterisationsResultsAndSimulatesNoPointTheyHold``). The SCE fault ``sce_when_inverted``: the
       writer labels SCE's setup group measured under ``!D&SCD`` as ``D&!SCD`` (the group of ``D&!SCD`` is left out at tt_025C_1v80, so the label is the only one of its name); in CI its
       entry runs ``make verify-arcs SET=ci`` on the partial cell of sdfxtp_1's SCE groups at
       tt_025C_1v80 (G3), in the release sign-off ``make verify-cell`` on the whole cell, and ``SceStates.TheTwoStatesOfSceSetupDifferByMoreThanTheVerifyBound``
       first shows the two states apart (17.6 ps in fall_constraint at 0.5/0.5 ns, 3.9 ps in
       rise_constraint, one ``decor point`` run of the test)
   * - R5
     - Every shipped hd file says ``process : 1.0``; ss 1.60 V 100 C would miss ss_100C_1v60 and
       tt 1.65 V 100 C would match ff_100C_1v65; the ``_ccsnoise`` files repeat corners.
     - medium
     - Process from the name prefix, checked against the file name; twins merged; a target matches
       at the same process within 1 mV and 0.5 C. The corner report states the -40..125 C range
       rule and marks each corner.
     - ``ScanShipped.*``, ``ResolveCorners.*``, ``CornerName.*``, ``CornersReport.*`` (the sentence
       with all corners inside; -41/126 C yes, -40/125 C no)
   * - R6
     - Leakage by ``.op`` cannot choose the stored state (dfrtp_4, Q and !Q with equal inputs).
     - medium
     - Write the state by a transient, then measure; refuse the value unless Q matches.
     - not built: ``notbuilt:arc:leakage_power``
   * - R7
     - Internal power subtracted C*V^2 on every output edge: 3.6x low for sdfxtp_1.
     - medium
     - Half of C*V^2 on each output edge; a hand figure.
     - not built: ``notbuilt:arc:internal_power``
   * - R8
     - About 19,000 runs at 0.4 s on 2 cores: CI over 60 minutes.
     - high
     - Counted run table and 2-core benchmark; 45-minute budget; CI's set a fixed named list.
       Every search after a table's first starts from a seed: on the kit's grid the plane through
       the three neighbours before it (2 ps half width), along the first row or column the line
       through the entries before it (50 ps); on a refined grid the table before the round,
       interpolated, plus the neighbours' residuals (1 ps); a seed out of reach of its 4 doublings
       starts again from the whole window. A pulse width's later data edge is tried at the value so
       far and 5 ps beyond, and searched only where it fails there. Make run
       ``2026-12-21T18:22:08Z-d8d3ba665e86-7cores`` against make run
       ``2026-12-21T17:27:47Z-07b167bbf7b0-6cores`` (the searches before): 44,556 runs against
       58,513; the median runs a setup or hold entry 5 to 6 at every corner against 8 to 11
       (clock-gate hold at tt_025C_1v80: 7), pulse widths 7 to 11 against 7 to 15; every
       constraint value at a common index point within 0.99 ps.
       Points between grid points: a setup or hold point is checked by two runs at the table's value
       plus and minus 8 ps and searched only where that fails; steps inside a bracket by halving or
       Brent's method on the measured margins; a flop's reference CLK->Q is one a CLK slew (its data
       edge at the auxiliary slew). CI's set is a fixed sample chosen by count (G2): in make run
       ``2026-12-21T07:50:32Z-70e4fb631ded-8cores`` (7 workers on 8 cores) the flip-flops took 83.9
       (sdfxtp_1) and 56.5 (edfxtp_1) simulator minutes over the three corners against 29.4 for
       the other three cells together, so the whole library does not fit ``.ci/run``.
     - ``reports/benchmark.md`` (run table, runs per constraint entry before and after,
       projection, sign-off section before and after); ``GridSeed.*``, ``RefinedSeed.*``,
       ``ColumnSeed.*``, ``SeededBisect.*``, ``GreatestPulse.*``, ``PulseRequest.*``,
       ``EntryMeter.*``, ``BenchmarkCounts`` (the percentile and counts of the report);
       ``SearchValues.*`` (one arc of each searched bench kind at tt_025C_1v80 on the kit's grid
       within 1 ps of the searches before); ``CheckOnly.*``, ``Interpolate.*``;
       ``.ci/run`` prints each section's start time. With the refinement and held-out points of G1
       and ``decor verify`` the six-cell projection is 225.5 min on 2 cores against the library's
       25 min (make run ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores``, 103,366 runs; 119.8 min and
       44,556 runs on make run ``2026-12-21T18:22:08Z-d8d3ba665e86-7cores`` before): pending as
       ``unmet:budget:library-projection``
   * - R9
     - Refinement had no cap (27 ps misses at constraint midpoints, 112 ps on pulse tables).
     - medium
     - Every table is checked while it is characterised at its refinement points (setup and hold:
       the centre of every grid cell and the middle of every cell edge; pulse widths: the middle
       of every interval; delay and slew: the middles of the first, central and last intervals,
       crossed and on the first and last grid line of the other axis). A miss at an edge's middle
       adds that interval's middle on its own axis, a miss at a centre adds both (a pulse width's
       interval that ends on the ramp bound gains the bound's knee), the worst misses first; the
       grown table is measured and checked again with no round limit, up to 9 points an axis. An
       arc whose refinement points still miss there, or whose finished table misses a held-out
       point (G1), is left out, listed in ``build/cells/<corner>/<cell>.left-out`` and required on
       ``signoff/pending`` as ``missed:arc:...`` by ``decor verify`` (``src/bench/unseen.cpp``,
       ``src/bench/characterise.cpp``). A setup or hold point is first judged by two runs at the
       table's value plus and minus 8 ps; where they bracket the threshold it is within the bound
       and not searched further (counted in a bin as wide as its bracket in
       ``reports/accuracy.md``), else it is searched to 1 ps and has its error.
     - ``RefineGrid.*`` (an edge miss grows its own axis only, the worse miss first at the cap),
       ``RoundOutcome.*`` (a table at 9 points that still misses is left out), ``JudgePoint.*``,
       ``TableCheckPoints.*``, ``RefineCase.*``, ``Verify.LeftOutArcsAndThePendingListAgreeBothWays``,
       ``Structure.MissedArcRowOfTheCornerListsTheMissingGroup``, ``CheckOnly.*``,
       ``Accuracy*``; make run ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores``; ``reports/accuracy.md``
   * - R10
     - Each planted fault rebuilt the whole library in signoff's copy.
     - medium
     - A fault's build is ``make cell CELL=... CORNER=tt_025C_1v80``; keys hold no absolute path.
     - ``signoff/decor.toml`` ``[[fault]]`` build lines (``latch_setup_opening_edge`` remakes
       dlxtp_1 at tt_085C_1v50, ``gating_hold_as_setup`` remakes dlclkp_1 at tt_025C_1v80;
       ``sce_when_inverted`` remakes CI's partial cells, replayed from the cache);
       ``DeckRender.RenderedDeckHoldsNoAbsolutePath``
   * - R11
     - abc maps to any cell of the library; the full ring about 2 hours; a whole-macro transient
       about 10 minutes.
     - medium
     - Named combinational set; ring outside CI with a named sample; path benches of the path's
       cells only.
     - not built: ``notbuilt:cell:combinational-set``, ``notbuilt:step:second-ring``,
       ``notbuilt:gate:whole-paths``
   * - R12
     - ngspice keeps every transient: about 20 GB for 8 workers.
     - medium
     - Only measured nets saved, ``destroy all`` after each point, a restart after a fixed count,
       ``-j`` from measured peak memory.
     - ``SessionVectors.OnlySavedNetsComeBack``, ``WorkerRestart.*``; Makefile ``JOBS``
   * - case 1
     - Clock-gate and DE constraints: one pass rule cannot serve both data edges (GATE falling after
       CLK must keep the pulse GATE = 1 chose; DE falling after CLK with D unlike Q must let Q
       change).
     - high
     - The rule is set per data edge: the sampled value appears within 10% pushout, or the output
       stays still with no glitch above 10%. The latch has its own rule per edge already.
     - latch: the hand tests of R1; clock gates: ``HandGate.*``, ``GatingRule.*``,
       ``GatingPoint.*`` (an enable rising must give a whole GCLK pulse, falling no GCLK above 10%;
       hold keeps the pulse the old enable chose); flip-flops: the sampled value against the stored
       start value Q0 sets the rule per data edge (``FlopCase.*`` on every arc of both flops);
       edfxtp_1's DE falling just after CLK with D unlike Q must let Q rise:
       ``HandFlopHold.EnableFallingJustAfterClockLetsQRise``
   * - case 2
     - After refinement, checking only the first, middle and last intervals can skip the half of a
       refined interval that still misses.
     - medium
     - After each refinement the middle of every interval on both axes, crossed, is checked; on
       the kit's grid the middles of the first, central and last intervals, crossed. ``decor
       verify`` takes every interval for a table whose grid differs from its template's.
     - ``Verify.UnrefinedPulseTableMissesAndTheRefinedOneMeetsTheGate``; the refinement rounds in
       ``reports/accuracy.md``
   * - case 3
     - An arc left out of the declaration gives a Liberty file that every check reads cleanly.
     - high
     - ``decor structure`` compares the written timing groups and tables with the kit's cell and
       fails on one that is missing and not pending. A kit group without a ``when`` (the flops'
       constraints) is covered by written groups whose ``when`` states together hold every state in
       which the pin decides the next state; an uncovered state is named.
     - ``Structure.*``, ``StructureFlops.*``; ``make structure`` in ``.ci/run``
   * - case 4
     - The key hashed ``measure/`` and ``search/`` but not ``spice/``, where convergence is judged.
     - high
     - The key hashes every source that can change a value (see F3) and the request text.
     - ``SourceHash.EveryValueChangingFolderIsKeyedAndTheWriterIsNot``, ``CacheKey.*``
   * - case 5
     - The CI budget counted characterisation runs only.
     - medium
     - ``.ci/run`` prints each section's start time; ``reports/benchmark.md`` budgets the library,
       the planted faults' parts and the sign-off section; parts not built are named as not
       measured.
     - every CI log; ``reports/benchmark.md``
   * - F1
     - A per-kind key could not bring the latch fault under 2 minutes: the latch patch changes the
       setup plan that setup and hold share, so most runs re-simulate anyway.
     - medium
     - Per-kind key dropped; each fault budgeted from its measured parts (copy, build, simulation,
       signoff's check).
     - ``reports/benchmark.md`` section 6 (named runs)
   * - F2
     - A shared compile cache gave no hits in signoff's copy: another folder, ``-g``, ``nproc``
       reads 1 there.
     - medium
     - ccache as the launcher in CMake, ``CCACHE_BASEDIR`` each tree's own root,
       ``-ffile-prefix-map`` and ``CCACHE_NOHASHDIR``, the cache outside the tree, ccache installed
       by ``tools/install-deps.sh``, the source hash in one generated file.
     - each fault's ``build.log`` (printed by ``.ci/run``): the compile cache's hits and misses
       and ``make cell``'s compile seconds
   * - F3
     - Helpers shared by two bench kinds, and the kit reader's thresholds, fell outside every
       per-kind hash.
     - high
     - One hash of every source that can change a value: all of ``src/`` but the writer, the
       reports and the command line, plus the templates.
     - ``SourceHash.EveryValueChangingFolderIsKeyedAndTheWriterIsNot``,
       ``SourceHash.OneByteOfMeasureOrKitChangesTheHash``, ``SourceHash.BuiltCodeHashIsTheHashOfTheSourceTree``
   * - F4
     - Pulse-width points were measured by the setup bench's measurement: a change there would
       re-key setup and hold only.
     - high
     - Dropped with the per-kind key. One file a bench kind (``delay``, ``constraint``, ``pulse``,
       ``capacitance``, ``gating``, ``flop``); what two kinds share (the output-takes measurement, the reference step,
       the search request) is in ``src/bench/common.*``; a kind never includes another kind's file.
     - the source layout; the one hash of F3
   * - F5
     - The fastest output slew of the delay tables set the first step of constraint and pulse
       references, so a table's values and keys depended on run order.
     - medium
     - A reference's first step is a fifth of its own fastest input edge, capped at a fifth of the
       declaration's auxiliary slew, then made finer from its own output slew. At the three locked
       corners this moved one row of the setup rise table by 0.78 ps (within the 1 ps bisection
       resolution) and nothing else.
     - ``TableAlone.SetupAndPulseTablesAloneEqualTheSameTablesAfterTheDelayTable`` (equal keys and
       values)
   * - G1
     - A gate on the points that refinement used can never fail: char refines until every check
       point passes, and ``decor verify`` read 792 of sdfxtp_1's points at tt_025C_1v80 from char's
       file, while the fixed-seed random draw found 16 tables over 8 ps.
     - high
     - Refinement points (cell centres and edge middles) and held-out points (a third of each
       interval on every grid line, (1/3, 2/3) inside each cell; a pulse width: a third of each
       interval) are disjoint; char checks each finished table once at its held-out points
       against the whole bound, a miss leaves the arc out with its error and never grows the grid;
       ``decor verify`` builds its benches from the written Liberty and checks the same held-out
       points; the random draw stays a score (``src/bench/unseen.cpp``, ``src/app/verify.cpp``).
       Refinement aims at the whole bound (the architecture allows aiming inside it): dlclkp_1 at
       tt_025C_1v80 passed every held-out point aiming at 0.75 or at 1, in 3670 and 2717 runs.
     - ``HeldOutPoints.DisjointFromGridAndRefinementPoints``, ``TableCheckPoints.HeldOutThirds``,
       ``JudgePoint.JustInsideAndJustPastTheBound``, ``RefineCase.GridLinePointsCatchWhatTheCentresPass``
       (the dlxtp_1 case at tt_085C_1v50 from ``tests/cases/refine/``: the centres pass it, worst
       5.1 ps; the edge middles miss by up to 16.8 ps); make run ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores`` and verify run
       ``2026-12-22T00:25:48Z-06b7359eed4e-8cores`` (``reports/accuracy.md``: refinement and held-out errors apart)
   * - G2
     - The denser checks and the flops do not fit 60 minutes on 2 cores: build and tests 1064 s,
       CI's set 1491 s and sign-off 610 s at commit 9440e96 before any flop table.
     - medium
     - Answered by the repair of CI's sample: CI's set (``config/cells.toml``) holds the cell of
       every planted fault and every bench kind; the unit tests link into one executable. With the
       refinement and held-out points of G1, dlxtp_1 took 4401 runs at tt_025C_1v80 against 1691
       (make run ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores``; the library 103,366 runs and 350
       simulator-minutes against 44,556 and 175), so the sample was chosen
       again by count: dlxtp_1 and dlclkp_1 whole at tt_025C_1v80 (``ci_corners``), and as partial
       cells there (``ci_arcs``) sdfxtp_1's two SCE setup groups and edfxtp_1's CLK->Q, CLK pulse
       widths and D hold (the last two left out there at 8.2 and 9.0 ps, and listed). At tt_085C_1v50 and ss_125C_1v60 CI's libraries take the committed,
       stamped samples of dlxtp_1 and dlclkp_1, which signoff checks but nothing rebuilds in CI;
       the architecture's "afresh at every locked corner" is not met there.
     - ``.ci/run`` (each section's start time, the whole time at its end): commit 58415a7 took
       2270 s on 2 cores (``reports/benchmark.md`` section 6); this sample's ``make SET=ci`` took
       829 s on 2 cores (``taskset -c 4,5``, other work on the machine, commit 2a2e323). Build and
       tests stay over their 480 s: pending as ``unmet:budget:build-and-tests``
   * - G3
     - The SCE fault cannot act in an ``--arc`` build: ``decor char --arc`` wrote only JSON and never
       called the writer, and ``make verify-cell`` read the committed sdfxtp_1 sample.
     - high
     - Answered by the repair of CI's sample. ``decor char --arc`` writes its groups through the writer as a partial cell
       (``<cell>.partial.lib``, its comment opening with "Partial cell:", which ``decor lib``
       refuses to merge); ``decor verify --arc`` checks the selected arcs alone, each written or
       left out; CI's own run characterises the SCE groups first (``make SET=ci``), so the fault's
       build (``make arcs SET=ci``) replays them from the cache and its command (``make verify-arcs
       SET=ci``) prints the arc's MISS line.
     - ``TableAlone.SetupAndPulseTablesAloneEqualTheSameTablesAfterTheDelayTable``,
       ``LibertyWriter.PartialCellWithoutItsEnableArcIsWrittenWithItsMark``,
       ``LibertyMerge.PartialCellIsNeverMergedInEitherOrder``,
       ``Verify.SelectedArcsAloneMeetThePendingList``; planted fault ``sce_when_inverted`` in
       ``signoff/decor.toml``
   * - G4
     - An arc left out at one corner removes a check without a word: OpenSTA's hold report at the
       macro's write pins simply has no check at a flop's D pin.
     - medium
     - The datasheet names every flop or latch data pin without a setup or hold check, with its
       pending row.
     - not built: ``notbuilt:step:macro-datasheet``
   * - G5
     - A stamp of the cache's source hash misses the writer: a writer change moves no point, so
       committed samples would still match the tree while ``make`` writes another file.
     - high
     - Answered by the repair of CI's sample. Every written Liberty file names its stamp (the keyed source hash and a hash of
       ``src/liberty/``); ``make release-record`` records the last ``signoff run
       signoff/decor-release.toml`` (its verdict line and checks from report.json, with the stamp);
       ``make stamps`` in ``.ci/run`` fails, naming the file and the command that remakes it, on a
       sample or record without the tree's stamp or a record whose verdict is not PASS or OPEN.
     - ``WriterHash.*``, ``StampLine.*``, ``SampleStamps.*``, ``Record.*``, ``ReleaseRecord.*``,
       ``Stamps.*``; ``make stamps`` in ``.ci/run``
   * - G6
     - Measured edges began 0.25 ns after a flop point's levels moved, so holds were judged on a
       runt of the old value.
     - high
     - Setup, hold and pulse-width points, references included, hold those levels 2 ns before their
       first measured ramp (``src/bench/flop.cpp``).
     - ``HandSamples.EnableSetupUnderNotDAndQKeepsQ``,
       ``HandSamples.DataHoldUnderEnableStoresTheOldZero`` (written samples against plain decks
       with the old levels held 4 ns)
   * - G7
     - A flop whose clock arc misses a held-out point is left out whole (``.left-out`` and
       ``.missing`` written, no cell). Verify's loop runs over the library's cells only, so the arc
       need not stand on the pending list, a stale row of the cell is never flagged, and verify
       exits 0.
     - high
     - Not built. ``decor verify`` compares a ``.left-out`` file with ``signoff/pending`` only for a
       cell that the library holds (``src/app/verify.cpp``). ``make verify`` runs it with
       ``--cell`` for each (cell, corner), and a cell with a ``.missing`` file gets a note, with
       neither its ``.left-out`` file nor the pending list read. The fix compares every (cell,
       corner) of verify's set, a cell left out whole included.
     - not built: ``notbuilt:step:verify-cells-left-out``.
       ``Verify.OneCellByNameAndACellLeftOutAtTheCorner`` requires today's exit status 0 for a cell
       with a ``.missing`` file and an empty pending list.
   * - G8
     - A refinement point whose bracket missed is searched and its value stored. In the next round,
       with the axis at its cap, the point is read from the memo with no bracket flag and judged
       within 8 ps, so the table can end as done where it should be left out.
     - medium
     - Not built. ``check_points`` (``src/bench/unseen.cpp``) stores only the searched values in
       the memo and judges a memo hit as a point whose bracket did not miss. The held-out points
       still judge the finished table.
     - not built: ``notbuilt:step:memo-bracket-miss``
   * - G9
     - sdfxtp_1's SCD hold under SCE at tt_085C_1v50 came back with its pass end failing and its
       fail end passing. A grid entry's error leaves the whole cell out, and a restart from the
       whole window would forget the offsets or widths seen to fail, so it could write an
       optimistic hold, or a ramp bound although a wider pulse failed.
     - high
     - Built in part. A refinement or held-out point that cannot be measured, an inverted bracket
       included, leaves its arc out with the reason (``refine_set`` in
       ``src/bench/characterise.cpp``). The restart between the greatest offset or width seen to
       fail and the window's passing end is not built. An inverted bracket still ends the search
       (``search::bisect``), and ``seeded_bisect`` (``src/bench/common.cpp``) restarts from the
       whole window, keeping nothing it saw, only when a bracket stays unbracketed, so a pulse's
       restart can still take a passing ramp bound after a wider pulse failed. A grid entry that
       cannot be measured still leaves the cell out (G12).
     - make run ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores`` left out the case's arc and wrote the
       cell (the committed sample at tt_085C_1v50), the arc's row
       ``missed:arc:sky130_fd_sc_hd__sdfxtp_1/tt_085C_1v50/SCD/CLK/hold_rising/SCE`` naming the
       inverted bracket at a refinement point; ``Bisect.InvertedBracketFails``,
       ``Bisect.InvertedBracketWithoutBoundFailsInBothOrientations`` (an inverted bracket ends the
       search); ``AccuracyInputs.FailedTableWithoutPointsCountsAsOver`` (a check that could not
       run counts as over its bound). The restart: not built, ``notbuilt:step:restart-from-seen-fail``
   * - G10
     - ``decor verify``'s fixed draw (seed 1) finds written pulse-width tables over 8 ps. A score
       keeps them written, nothing grows a grid for a random point, the cache replays the same
       miss, and no release could be cut.
     - high
     - Not built. Char checks no fixed-seed point. ``decor verify`` draws two points a table from
       seed 1 as a score that never fails (``src/app/verify.cpp``).
     - not built: ``notbuilt:step:seeded-points-in-char``
   * - G11
     - With its constraint tables at 9x9, written to ten decimals, and the power groups,
       sdfxtp_1 at tt_025C_1v80 would pass the 50 KB that a cell file may hold.
     - medium
     - Not built. ``format_number`` (``src/liberty/printer.cpp``) writes ten decimals. Refinement
       aims at the whole bound (``kRefineAim`` is 1), so no growth aims inside it and none is
       stopped at a projected size. The writer refuses a cell file past 50 KB.
     - not built: ``notbuilt:step:values-to-1e-5-ns``
   * - G12
     - The architecture's section 8 left a cell out where its section 4 leaves an arc out (the
       SCD hold of G9), so verify cannot agree with both. A clock gate's GATE or SCE check left out
       goes unnamed in the datasheet, which named only flop and latch data pins.
     - medium
     - Built in part. A check point that cannot be measured leaves its arc out (G9). A flip-flop or
       latch whose ``rising_edge`` arc is left out is not written, and its ``.missing`` file names
       the arc (``clock_arcs_left_out`` in ``src/app/app.cpp``). An arc whose grid entry cannot be
       measured is still a failure, and any failure leaves the whole cell out.
       ``clock_arcs_left_out`` looks at flip-flops and latches only, so a clock gate whose
       CLK->GCLK is left out is still written. The datasheet is not built.
     - ``ClockArcLeftOut.SequentialCellWithoutItsClockArcFails``. The grid entry and the clock
       gate's CLK->GCLK: not built, ``notbuilt:step:arc-out-not-cell``. The datasheet: not built,
       ``notbuilt:step:macro-datasheet``, whose text names flop and latch data pins only
   * - G13
     - A new ngspice or kit moves every key, but the stamp (source and writer hashes) still
       matches the committed samples that each target corner's library takes, so CI passes on
       stale samples.
     - high
     - Not built. The stamp holds the source and writer hashes only (``tree_stamp`` in
       ``src/app/stamp.cpp``), although the cache key holds ngspice's version line and the kit's
       record (R2). CI characterises at tt_025C_1v80 alone (``ci_corners``, ``ci_arcs``), so it
       has no fresh group at a target corner to compare.
     - not built: ``notbuilt:step:stamp-simulator-kit``
   * - G14
     - A knee placed as if the width were flat sat above its ramp bound, overstating the segment
       beyond it.
     - medium
     - Every pulse-width table gains its knee as an index, searched until its entry lies within
       1 ps of its own bound (``search_knee``, ``src/bench/common.cpp``).
     - ``KneeSearch.*`` (a width rising or falling with slew ends within 1 ps of its bound in at
       most 4 entries, a jump onto the bound is found by halving, the entry count, a failed entry
       and a garbled bracket fail, a column gains its knee, none at the cap, both sides of a jump),
       ``HandSamples.ScanFlopLowPulseNearItsRampBound``
   * - I37
     - GCLK failed only by a 10% rise after CLK fell or ending high, so sdlclkp_2's ss_125C_1v60
       low pulse at 0.1245 ns was written 22 ps short.
     - high
     - GCLK above 10% as CLK's rise ends fails (``low_zero_measure``).
     - ``HandSamples.ClockGateLowPulseAtItsEntry``,
       ``HandSamples.ClockGateLowPulseBetweenEntries``; runs ``2026-12-21T23:19:27Z-cec6ec7e7c57-8cores``,
       ``2026-12-22T17:01:07Z-5bc4b9d20eb2-8cores``

Limits named in the code
------------------------

- A per-(cell, corner) Liberty file of at most 50 KB (architecture step 4), refused by the writer
  past it.
- A temperature outside -40 to 125 C is an extrapolation of the kit's characterised range
  (architecture step 1); ``decor corners`` warns and the corner report marks it.
- The criteria (10% pushout, 10% of the swing, a 1 ps bracket, 4 doublings, a 5 ps probe) are
  those of architecture section 4, restated in each written library's header comment. The bracket
  is narrowed by halving or by Brent's method on the measured margins (at most one step more than
  halving); architecture section 4 says bisection.
