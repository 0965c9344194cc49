Design review findings
======================

These tables hold the project's answer to each finding of the design review, to each case of the second review and to each finding and repair of the fourth review, with the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - no.
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - Yosys ``abc -liberty`` stops with "ABC failed with status B" on a library with no two-input NAND or AND and no buffer.
     - high
     - nand2_1 and buf_1 join every library. They are in the kitref libraries of the CI sample and the full set beside inv_8. The card libraries wait for published cards.
     - ``signoff run signoff/kitref_ci.toml`` in ``.ci/run`` judges the three cells. The mapping itself is not run yet (row ``scope:check:yosys_mapping``).
   * - 2
     - A card 5% low in Idsat and 5% high in Cgg passes every device mark, yet inv_8 is about 10% slow.
     - high
     - signoff judges the card library on the kit's netlists and models, and every card table entry is compared with the kit-model entry at the same slew and load at all four corners, worst 5% or 2 ps.
     - ``tests/test_tables.py`` (5.1% fails, 4.9% passes, both orders). The test of a card with U0 times 0.9 is not written yet (row ``scope:test:u0_scaled_card``).
   * - 3
     - The nmos inequalities judge pmos points in the wrong regions.
     - high
     - Curves, masks and marks work on magnitudes for both types.
     - ``tests/test_validate.py``, a pmos pair 6% low at ``|Vgs|`` = 1.51 V fails the Id mark at that point, as the nmos pair does.
   * - 4
     - ``kicard fit --stages vth,swing,mobility,dits,cv,temp`` is refused at dits on a fresh build.
     - medium
     - An earlier stage with no current result runs first, and the fit report lists every stage that ran.
     - ``tests/test_fit.py``, and ``make check`` runs exactly that line on CI's empty build.
   * - 5
     - Card and kit-model fragments of one cell and corner are written to the same path.
     - medium
     - Libraries go to ``build/lib/CORNER/kicard/`` and ``build/lib/CORNER/kitref/``.
     - The check that inv_8's cell_fall tables differ between the two merged libraries waits for a non-empty card library (row ``kicard_ci:*``).
   * - 6
     - At the hold-out points of pfet_01v8_hvt the kit's current is mostly GIDL, which the card does not model.
     - high
     - Subthreshold points are judged only where the kit's bulk current is under 10% of the drain current. The others are counted and listed in the fit report under the GIDL stage.
     - ``tests/test_validate.py``, a point with a 9% share is judged and one with 10% is not.
   * - 7
     - A pass-mark miss withheld the card and CI passed.
     - high
     - The published set is the committed ``cards/``. A committed card that misses fails CI, and so does its refit. A card left out needs a ``card:FLAVOUR`` row.
     - ``tests/test_validate.py`` (0.051 decade fails, 0.049 passes) and ``tests/test_pending.py``.
   * - 8
     - The vth fault is cancelled by the swing stage's VOFF.
     - high
     - The vth stage's figure, the 10x10 threshold at ``|Vds|`` = 0.05 V within 2 mV at every body bias, is judged when the stage ends.
     - The figure is in every fit report. The planted fault is not built yet (row ``scope:fault:vth_at_saturation``).
   * - 9
     - The Cgg unit fault passes the cv mark.
     - high
     - Written Cgg is read back in its stated unit and compared with Cox W L of the 10x10 device, 0.85 to 1.0.
     - ``tests/test_report.py`` (pF for fF fails, a factor of 2 either way fails). The planted fault is not built yet (row ``scope:fault:cgg_unit``).
   * - 10
     - W and L swapped gives a size with no kit model, so ngspice stops at parse.
     - medium
     - Rendered W and L are compared with the plan before ngspice runs, and ngspice's own W and L are read back.
     - ``tests/test_deck.py`` and ``tests/test_pool.py``. The planted fault is not built yet (row ``scope:fault:swap_w_l``).
   * - 11
     - ngspice runs two threads despite ``OMP_NUM_THREADS=1``.
     - high
     - Every run folder's ``.spiceinit`` and both sign-off configurations set ``num_threads=1``.
     - ``tests/test_pool.py`` counts the threads of a running ngspice child. The timing of two concurrent decks is not tested, since kicard sets no limit in seconds.
   * - 12
     - SciPy's ``max_nfev`` does not count Jacobian calls, and nine printed digits hide a UC step.
     - medium
     - kicard counts ngspice runs inside the residual, Jacobian runs included, and stops a stage at its run limit, a count of runs for each parameter and one more. Output uses ``numdgt=15``, and kicard takes the Jacobian itself with an explicit step.
     - ``tests/test_fit.py``, a stage whose cost never stops falling stops within its run limit and is unconverged, and the UC column against a central difference.
   * - 13
     - The cell budget left out centre checks and gained points.
     - medium
     - Budgets are counted in transients, runs are batched a deck a worker, and ``kicard cells`` prints its counts by kind.
     - The counts of each CI run are in the log of ``kicard cells``.
   * - 14
     - LINT, DVT0 and DVT1 alone miss the threshold shift at L = 0.15 and 0.45 um.
     - high
     - LPE0, LPEB and DVT2 are in the ``short`` stage, whose target holds the 3 Lmin curves at every body bias.
     - The fit report's pass marks at L = 0.15 and 0.45 um. The cards still miss (rows ``card:nfet_01v8`` and ``card:pfet_01v8_hvt``).
   * - 15
     - Caching fit evaluations grows the cache by up to 0.8 GB a flavour.
     - low
     - Only kit and cell decks are cached, as parsed arrays.
     - ``du -sh build/cache`` after ``make check``.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - no.
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 16
     - A disable arc timed on the pulled output takes the pull's RC with the load, 12 to 150 times the shipped entries.
     - high
     - A disable arc ends when the driver's current into the output has fallen to 10% of its on value. Not built yet, since no cell has three-state arcs.
     - None yet. Row ``scope:arc:three_state_disable``.
   * - 17
     - The kit's wrapper sets ``nrs``, ``nrd`` and a width-dependent ``rsh``, whose 1/W squared part the card cannot follow without WR.
     - medium
     - The card wrapper keeps the kit's ``nrs`` and ``nrd`` defaults, and the short stage carries RSH, RDSW, WR and PRWG.
     - ``tests/test_card.py``, where ngspice prints nrs, nrd and rsh of a substituted card device and of the kit's device at W = 0.42 um, L = 0.15 um. Both have 0.3333 squares, the kit 655.64 ohm per square from its wrapper's formula and the card its own RSH.
   * - 18
     - The kit's temperature coefficient is not monotonic in width, so marks judged on the whole W array cannot be met.
     - high
     - The marks are judged on the cell geometries, the 10x10 device and the 3 Lmin device only. The width terms WETA0, WETAB, WKT1 and WKT2 are fitted there, and the linear programme of the reach runs on exactly the judged cell widths. The W array and the score geometries are read by no stage and give the scaling score, which is no mark.
     - The sweep report's reach and the fit report's marks list the same cell widths, ``tests/test_reach.py`` and ``tests/test_card.py`` (WKT1 moves the hot threshold by WKT1/Weff). ``tests/test_fit.py::test_no_stage_reads_a_score_geometry`` builds every stage's plan and finds no score geometry in it.
   * - 19
     - The planned CI sample with both model sets passes the 6,000 core-seconds that 50 minutes on two cores allow.
     - high
     - The sample is sized from a budget before it lands. ``make bench`` measures transients, core-seconds and the kit-load share, and ``doc/cells.rst`` derives the budget of the sample cell by cell from typ25 runs. Only inv_8 is in the sample so far.
     - The pinned ``.ci/run`` time with its worker count, ``make bench`` and the typ25 runs of the budget. Rows ``scope:sample:ci_cells`` and ``scope:cost:cell_runs``.
   * - 20
     - Under ``taskset -c 0,1`` the pool starts a worker for every core of the machine, since ``os.cpu_count()`` ignores the pinning.
     - medium
     - The pool counts the cores that the process may run on, ``len(os.sched_getaffinity(0))``, and ``.ci/run`` prints its worker count beside its time.
     - ``tests/test_pool.py``, where a child pinned to one core starts one worker and one pinned to two cores starts two, each making as many run folders.
   * - 22
     - With WETA0, WETAB, WKT1 and WKT2 as the only size terms the cards miss by 21.7% and 25.7%, and probes with up to 23 size terms plateau near 11.8% and 15.6%.
     - high
     - The card form is a committed list of size terms a flavour in ``forms/``, at most 24, read by the fit. A selection run keeps a group of terms only for a measured gain of at least one point in the worst judged Id error, larger than the spread of repeated refits, with no other mark worse by more than a point and no scaling score worse by more than 5 points. A probe with a run stopped on its run limit, or with a gain within the spread that the spread could lift to a point, is undecided, and a grown form is confirmed by whole fits repeated from a nudged start. The cv stage stays on the 10x10 device, and a cv stage that moves DTOX or NGATE misses its figure when the worst Id error at 27 C grows by more than a point. ``kicard reach`` fits two oracle cards to each judged geometry alone, the staged method with the committed form and a freed one that also fits the large-device groups and the parameters that no stage fits, and the fit report prints their figures from ``reach/`` beside the one card's.
     - ``tests/test_form.py`` (a missing committed term, a term with no base and a 25th term are refused by name, the bound rule by hand, a W term against a + b/W in ngspice, every committed term known to ngspice), ``tests/test_selection.py``, the selection table of ``fitting.rst`` from ``scripts/select_terms.py``, ``tests/test_oracle.py`` (every oracle stage after mobility reads its own geometry alone and cv the 10x10 device alone, an unconverged oracle gives no floor, the worst of unequal errors in both orders, a geometry with no judged point fails), ``tests/test_fit.py`` (the 27 C current after a cv stage, just inside and just past one point), and the oracle table of ``fitting.rst`` from ``make reach``.
   * - 23
     - A card at its marks with opposite current errors on the two flavours moves nand2_1 and inv_8 past 4 ps at slow slews, so without a tighter current ratio near mid-supply neither cell enters the card library and ABC cannot map onto it.
     - high
     - The mid-supply current, ``|Id|`` at ``|Vgs|`` = ``|Vds|`` = 0.9 V at each cell width, is a sweep curve, a target of the short and temp stages at weight 10, and a table of the fit and marks reports at every fit and check temperature. A corner whose library would lack nand2_1 or buf_1 is withheld whole with the name of its row.
     - ``tests/test_validate.py`` (the worst width and temperature in both orders, a missing temperature fails, a hand value of +3.00%), ``tests/test_sweep.py`` (the mid point equals the output sweep at the same bias), ``tests/test_publish.py`` (a corner lacking nand2_1 is withheld with its row), and the per-class card-against-kit lines of ``kicard cells`` for the fitted set.
   * - 26
     - Moving CGSO into CGDO leaves Id and Cgg equal to the kit's at every bias, yet moves the gate to drain charge that the cells' delay feels.
     - medium
     - The card ties CGDO, CGDL and CKAPPAD to CGSO, CGSL and CKAPPAS and writes them from the source side, and the card reader refuses a card whose drain side differs. The sweep measures Cgd in the same 1 MHz analysis as Cgg, the overlap stage fits both, and Cgd carries a mark of 5% judged like Cgg. The split in the mark propagation run waits for that run (row ``scope:run:overlap_split``).
     - ``tests/test_validate.py`` (a card with CGSO moved into CGDO meets the Cgg mark and fails the Cgd mark in ngspice, the 10x10 nfet's Cgd in accumulation against (CGDO + CF) W by hand, the mark just inside and past 5% and the worst in both orders), ``tests/test_sweep.py`` (a plain capacitor from drain to gate reads back within 1%, while twice or half its value and a capacitor from source to gate do not), ``tests/test_card.py`` (a card file with CGDO, CGDL or CKAPPAD unlike its source side is refused with both names).
   * - 27
     - The plan's reach figures mixed two threshold programmes, and one figure belonged to neither.
     - low
     - The sweep and fit reports print both programmes, the drain part with temperature and apart from it, over the cell length and over the judged geometries, each row labelled with its form's terms. The fit report adds the card's own worst error on the same points.
     - ``tests/test_reach.py``, whose synthetic cases include a drain shift that changes with temperature, reached with temperature and missed apart from it by the hand value, and a temperature coefficient in 1/L reached over the judged geometries only with the KT1L column.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - no.
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 28
     - pfet_01v8_hvt misses in every measured form, so it is left out with a row and every corner of the card library is withheld for want of nand2_1 and buf_1. The reviewer held that CI then passes with an accuracy check on the list.
     - high
     - None, since the finding is wrong. A card that misses is left out of the written library and listed by name with its measured error, while the gates stay in CI and fail it when missed: the pass marks of every published card and of its refit, and signoff on the kit-model library of the sample.
     - ``tests/test_pending.py``, where a row that names a reference, arcs, pass-mark or median check fails ``kicard pending``. Every ``.ci/run`` runs ``signoff run signoff/kitref_ci.toml``.
   * - 29
     - With tighter tolerances and three times the run limits the fits grow to 4,417 runs and about 23.5 core-minutes, which with more cells would pass 50 minutes on two cores.
     - high
     - Each stage's run limit is a count of runs a parameter, one for the first pass and one for the second, chosen from the runs of both flavours' refits, in which every stage converged. The section Run counts and wall time of ``fitting.rst`` gives the counts, the measured runs and the budget. At the time a run of the pinned CI the limits of neither flavour fit the budget yet, by row ``scope:cost:fit_limits``.
     - The run counts of ``fitting.rst`` and the pinned ``.ci/run`` at commit 54b005e, 2802 s with fits of 23.1 and 28.9 core-minutes.
   * - 30
     - A nudge of 1e-6 moved pfet_01v8_hvt by 12.7 points, so a CI refit whose stage stopped on its run limit passes or fails by its path.
     - medium
     - ``kicard fit`` exits 3 when a flavour has a published card and a stage of its refit, or its start estimate, stopped unconverged, and ``make fit`` stops on it.
     - ``tests/test_run_limit.py`` applies a patch that holds the oxide stage to two runs to a copy with a committed card and runs ``make fit``, which fails with exit 3. The copy without the patch, and the patched copy without a card, pass.
   * - 31
     - A gain is the difference of two fits that each carry the spread s, so a group with no effect can read 2s, and the spread rule left out the mid-supply current.
     - medium
     - The spread of ``make spread`` includes the mid-supply current. The selection's rule of a gain above 2s + 1 point is not built yet.
     - ``tests/test_spread.py`` for the spread. Row ``scope:run:term_selection``.
   * - 32
     - Ten groups alone and in pairs give 55 candidates, about 7 to 18 core-hours a flavour, and ``make spread`` at the tight stop costs more than planned.
     - medium
     - ``make spread`` measures the spread once, from two nudged whole fits a flavour. The named pairs and the selection's budget are not built yet.
     - The cost of ``make spread`` in the section Spread of ``fitting.rst``. Row ``scope:run:term_selection``.

Repairs of the fourth review
----------------------------

A reading of the commits from 52dbaf4 to 402be78, with small mutations of a copy and a few runs, found the faults below. Each rests a reported figure or a committed decision on something that did not hold.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - fault
     - failing case
     - fix
     - test or run that covers it
   * - BLAS threads
     - kicard set ``OPENBLAS_NUM_THREADS`` when imported, which does nothing once NumPy is loaded. pytest loads NumPy first, so the slow fit tests solved on more than one thread, and the thread test read only the environment.
     - The solve limits every loaded BLAS library to one thread with ``threadpoolctl``.
     - ``tests/test_threads.py`` loads NumPy first with four threads asked for and counts the BLAS threads inside a solve. It fails on the code of 402be78 with 4 threads and passes with 1.
   * - oracle floor
     - The floor took the freed oracle whole, by its largest error as a share of its mark, so on a single figure it could be worse than the staged oracle, as at pfet_01v8_hvt 0.15x0.42 in log10(Id) and Cgd.
     - For each geometry and figure the floor is the smaller error of the converged oracles, with the oracle that gave it. The card rows of ``signoff/pending`` quote it.
     - ``tests/test_oracle.py``, two oracles that each win on another figure in both orders, one of them unconverged, and the worst geometry in both orders.
   * - selection decisions
     - The selection dropped each refit's convergence and each whole fit's missed stages, decided its whole fits with the screen's spread while one whole fit moved by 5.61 points with the BLAS thread count alone, and reused probes made on other curves, since a probe's key named neither the curves nor the start card.
     - A probe with an unconverged stage is undecided. Every whole fit, the committed form's included, is repeated from a nudged start, and their spread is the noise of the whole-fit decision, inside which a gain is undecided. A probe's key holds the digests of the curves and of the start card.
     - ``tests/test_selection.py`` and ``tests/test_select_terms.py``, an unconverged probe, a gain just inside and just outside the whole-fit spread, and a probe file written on other curves.
   * - flat-band start
     - A body sweep of 0 and 0 V gave LK2 as NaN, and the card's thresholds for the start were measured with the sweep's end standing in for a level never crossed.
     - The start needs a reverse body bias and finite results and fails with the names otherwise. The card's thresholds are constant-current thresholds, which stop the start when a level is never crossed.
     - ``tests/test_flatband.py`` (a sweep of 0 and 0 V, a shift that is not finite, and a card that never reaches 100 nA W/L, each of which passed or gave NaN before), and its slow test, which simulates the LK1, LK2 and LVTH0 of the start through a form that carries them on nfet_01v8 and pfet_01v8_hvt at 0.15x0.42 against the hand values.
   * - weak tests
     - Three mutants passed every fast test. They turned the overlap figure's larger share into the smaller, left the moves of the freed oracle unsorted and turned the flat-band median into a mean. The mid-point test also read ``build/`` when it existed, so it could judge stale curves.
     - Each test now gives values that tell the mutant apart, and the mid-point test sweeps into its own folder.
     - ``tests/test_fit.py`` (unequal shares in both orders, one just past 1), ``tests/test_oracle.py`` (the larger cost on a parameter that does not come first), ``tests/test_flatband.py`` (shifts whose median and mean differ) and ``tests/test_sweep.py``. Each mutant was applied to a copy and fails its test.
   * - figures of the fitting manual
     - Rows of the fitting manual were made by a script outside the repository, by a copy of the code with another weight, or from a probe file outside the repository.
     - ``scripts/mid_weight.py`` refits the temp stage alone, or fits the whole card, at another mid-supply weight, and the rows name its command. The selection tables are removed until the selection runs again.
     - The rows of the section Misses in ``fitting.rst``, remade by the script. The temp stage alone gives the figures of the rows that it replaces, and so does the nfet_01v8 whole fit at weight 100. The pfet_01v8_hvt whole fit at weight 100 now has the committed form, where the removed row had the saturation group.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 40

   * - no.
     - case
     - state
     - answer
   * - 1
     - Each model set has its own load grid, so the worst-error comparison hides a weak drive.
     - fixed
     - The kit-model run fixes one grid per arc and corner, points gained by either set are added to both, and entries are compared only at equal slew and load.
   * - 2
     - Later stages undo currents that frozen stages had matched.
     - fixed
     - The stages run in passes, each pass starting from all values of the one before, until every stage's figure holds on the finished card or the count of passes is spent. Discarding a result removes its acceptance and keeps its values.
   * - 3
     - No stage fits the junction capacitance of cell outputs.
     - still open
     - The kit's cell netlists give no AD, AS, PD or PS, so the area and sidewall terms are zero in both model sets. The gate-edge term is not. On the 0.65 um nfet at 27 C the kit's drain node holds 0.30 fF at 0 V. Row ``scope:stage:junction``.
   * - 4
     - CI judges refitted cards, not the committed ones.
     - fixed
     - ``make check`` judges the committed cards in ``cards/`` and characterises cells with them. The refit goes to ``build/`` and must meet the same marks for a published flavour.
   * - 5
     - A class of arcs may pass at twice the bound.
     - fixed
     - No bound is ever wider than 5% or 2 ps. A cell whose card tables miss is left out of the card library and listed with its error.
   * - 6
     - CI cannot fail on fa_1, mux2i_1, nor3_2 or on the planted faults.
     - not built yet
     - Those cells and faults are not built. When they are, each joins the CI sample on a small fixed grid and each fault entry stands in ``kicard_ci.toml`` too. Rows ``scope:cell:*`` and ``scope:fault:*``.
