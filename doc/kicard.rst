kicard reference manual
=======================

kicard extracts one compact, unbinned BSIM4 card (level 54, version 4.5) for each sky130 device flavour that the hd standard cells use, proves each card inside those cells, and publishes Liberty for four corners from -40 C to 125 C. The reference is the kit's own binned model library, ``libs.tech/combined/sky130.lib.spice`` at its ``tt`` section, simulated in ngspice. Every number that kicard writes comes from its own ngspice runs.

The fitting stages are described in ``fitting.rst`` and the cell characterisation in ``cells.rst``. This manual covers the flow, the device curves, the pass marks, the list of unmet figures and continuous integration.

Flow
----

==================  ======================================  =====================================================
command             reads                                   writes
==================  ======================================  =====================================================
``kicard sweep``    the kit models                          ``build/curves/FLAVOUR/kit_GRID_TC.npz`` and a report
``kicard fit``      device curves                           ``build/cards/FLAVOUR.spice`` and a fit report
``kicard marks``    device curves and a card file           a pass-mark report of that card
``kicard reach``    device curves and a finished fit        oracle cards of each judged geometry and a report
``kicard spread``   device curves and a finished fit        two nudged whole fits and a spread report
``kicard cells``    cards, cell netlists, Liberty headers   ``build/lib/CORNER/MODELS/CELL.lib``
``kicard publish``  per-cell libraries                      ``build/lib/CORNER/MODELS_sc_hd__CORNER.lib``
``kicard pending``  ``signoff/pending`` and the reports     the list, and its rule breaks
==================  ======================================  =====================================================

``kicard publish --liberty`` merges the per-cell libraries of each corner and model set into one library, and ``make libs`` calls it. A corner whose library would lack nand2_1 or buf_1 is withheld whole, because ABC cannot map a design onto a library without a two-input NAND and a buffer, and the message names its row ``MODELS:liberty:CORNER/present``. With no cell library at any corner it stops with the reason. The other views, ``--specify``, ``--sdf`` and ``--plots``, are not built yet and are refused with the row of ``signoff/pending`` that holds them.

Every subcommand exits 0 when its work is done and its figures hold, and 1 when it measured a miss, such as a card that misses its pass marks. Any error that stops the work, a failed ngspice run or a measurement that cannot be made as much as a fault in kicard itself, exits 2. ``kicard fit`` exits 3 when a flavour has a published card in ``cards/`` and a stage of its refit stopped unconverged, because where such a stage stops depends on its path. ``make`` reads exit 1 of a fit as a measured miss for ``kicard pending`` to judge, and stops on exit 2 or 3.

The flavours to sweep and fit are read from the cell netlists in ``libs.ref/sky130_fd_sc_hd/spice``, never listed by hand. ``kicard flavours inv_8`` prints them. The eight first cells use nfet_01v8 and pfet_01v8_hvt, all at L = 0.15 um, with widths from 0.42 to 1.0 um.

kicard characterises the kit's hd netlists as they stand. They carry no parasitics, neither wiring nor any source or drain area or perimeter, so the libraries leave out a laid-out cell's wiring and the junction capacitance of its diffusion areas and perimeters, and a laid-out design is slower than their tables. The sweep, fit, marks, reach and spread reports say so under their titles, together with the statement on the models' temperature range in the section Device curves.

Decks and the job pool
----------------------

A deck is rendered from a template in ``decks/`` and is complete as it stands. It holds the kit's ``tt`` section up to its FET models, that is the section's parameter lines and its includes up to and including ``continuous/models_fet.spice``, with absolute paths. It carries a comment line with the SHA-256 of the library file and of every kit file that this part includes, states ``.option scale=1.0u`` and gives W and L in um. The rest of the section holds the models of the other devices and their corner files, which take about 7 s of one core to load. ``tests/test_kit.py`` finds that the rest defines no parameter, model or subcircuit that the four flavours' subcircuits or the part's parameters read, and runs the four flavours at three sizes each with the whole section and with the part, with every printed current equal. A card is inlined into the deck, never included by path. The SHA-256 of the rendered text keys the cache in ``build/cache``, which holds kit and cell decks as parsed arrays. Fit evaluations are never cached.

Before ngspice runs, every rendered instance's W and L are compared with the plan. Each device deck also prints W and L as ngspice sees them, and the parser compares them again. Either difference stops the run with a message that names the device.

Each worker has its own run folder, whose ``.spiceinit`` sets ``num_threads=1`` and ``numdgt=15``. The pool has one worker for each core that the process may run on, as ``taskset`` leaves them, unless ``-j`` says otherwise. ``kicard cells`` takes at most four by default. A run that exits non-zero, prints an error, or returns a different number of rows than the plan asked for raises ``SimulationError`` with the deck's path. Limits are counts, such as ngspice's iteration limits and the fit's run limits, and never seconds.

The fit's least squares runs with every loaded BLAS library limited to one thread through ``threadpoolctl``, whatever the environment asks and whichever module loaded NumPy first. It takes another path with another BLAS thread count, so without the limit a card would change with the machine's cores. An environment variable such as ``OPENBLAS_NUM_THREADS`` set after NumPy has loaded changes nothing, so kicard sets none.

Device curves
-------------

One deck holds one flavour at one temperature, with every geometry side by side and its own current sensors, so the kit loads once a deck. Each geometry of the plan has one or more roles, and each fit stage names the roles that it reads.

=========  ===========================================================================  ============================
role       geometries                                                                   read by
=========  ===========================================================================  ============================
cells      every L and W at which the eight first cells use the flavour                 short, overlap, temp, marks
large      L = 10 um, W = 10 um                                                         every stage, marks
dits       L = 3 Lmin = 0.45 um, W = 1 um                                               short, dits, temp, marks
length     the L array at W = 5 um, L = 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4 and 10 um  short, score
width      the W array at L = 0.15 um, W = 0.42, 0.55, 0.65, 0.84, 1, 1.5, 3 and 7 um   score
score      L = 0.165, 0.21, 0.3, 0.42, 0.7, 1.4, 2.8 and 6.3 um at W = 5 um, W =        score
           0.48, 0.6, 0.74, 0.92, 1.2, 2.1 and 4.6 um at L = 0.15 um, and the
           midpoints between the cell widths at L = 0.15 um
other      any ``--lw`` geometry                                                        none
=========  ===========================================================================  ============================

A point of the W array that is also a cell geometry is judged as a cell. The width terms are fitted on the judged geometries alone, because the kit's temperature coefficient at L = 0.15 um is not monotonic over the W array. A score geometry that coincides with a geometry of another role is refused when the plan is made, so no stage can read it. A size below the flavour's least L or W is refused when the plan is made, because the kit has no model for it.

=============  =============  ======================  ====================  ===========
curve          drain (V)      gate (V)                body (V)              step (V)
=============  =============  ======================  ====================  ===========
idvg_lin       0.05           -0.2 to 1.8             0, -0.6, -1.2, -1.8   0.02
idvg_sat       1.8            -0.2 to 1.8             0, -0.6, -1.2, -1.8   0.02
idvd           0 to 1.8       0.6 to 1.8 in 0.3       0                     0.02
cgg            0 and 1.8      -0.5 to 1.8             0                     0.05
mid            0.9            0.9                     0                     one point
=============  =============  ======================  ====================  ===========

The table is written for nmos. For pmos every applied voltage changes sign, and the stored curves are multiplied by the flavour's sign so that both types read alike. Cgg is the imaginary part of the gate current of a 1 MHz AC analysis over 2 pi f. Cgd comes from the same analysis as the imaginary part of the drain source's current over 2 pi f with its sign changed, since the gate's charge reaches the drain node through that source in the opposite sense. It is stored beside Cgg at both drain biases. The bulk current is recorded with every current curve.

The mid curve is the drain current at half the supply on gate and drain, taken at every geometry on both grids. At slow input slews a cell's delay follows the ratio of the nfet to the pfet current near mid-supply, so the short and temp stages fit it at the cell geometries. The fit and marks reports give, in their section "Mid-supply current", the kit's current at each cell width and the card's error at every fit and check temperature, with the worst and where it lies. The pass marks do not judge it.

The fit temperatures are -40, 27 and 125 C, and the check temperatures are 0 and 100 C. The kit on this machine states no temperature range for its models. Every model in its ``continuous/models_fet.spice`` gives TNOM = 30 C, and the kit's own hd Liberty files reach from -40 C to 100 C, so at 125 C kicard follows the kit's models above any temperature at which the kit characterises its cells. At the fit temperatures the curves are swept twice, on the fit steps above and on the check grid of their midpoints. At the check temperatures only the check grid is swept.

The sweep report gives, for the kit models, the threshold at 100 nA W/L and Vbs = 0 at ``|Vds|`` = 0.05 V and 1.8 V, their difference, and Rout, the inverse slope of Id against Vds at ``|Vgs|`` = ``|Vds|`` = 1.8 V. The figures below are from ``kicard sweep --cells inv_8`` on this machine.

======================  ============  ===========  =============  ===========
device                  shift 27 C    Rout 27 C    shift 125 C    Rout 125 C
======================  ============  ===========  =============  ===========
nfet_01v8 0.45 x 1      28.8 mV       96.9 kohm    37.1 mV        110.2 kohm
nfet_01v8 10 x 10       12.6 mV       957 kohm     18.8 mV        1184 kohm
pfet_01v8_hvt 0.45 x 1  30.8 mV       1195 kohm    44.1 mV        1100 kohm
pfet_01v8_hvt 10 x 10   21.8 mV       6524 kohm    29.9 mV        7231 kohm
======================  ============  ===========  =============  ===========

The sweep report also gives the reach of the card form. No unbinned term couples width to drain bias or to temperature, while the kit's bins do, so one card cannot meet every threshold at every cell width. A linear programme (``scipy.optimize.linprog``) over the kit's thresholds at 100 nA W/L gives the least worst threshold error that each form of card can reach. Its points are the ones that the marks judge, at both drain biases, every body bias and every fit and check temperature. It runs over two sets of geometries. The first holds the cell widths at the cell length, and the second, the judged geometries, adds the 3 Lmin and the 10x10 device. The drawn L and W in um stand for Leff and Weff.

In the programme a card's threshold is a sum of parts. The static part is free for each geometry and body bias, so it takes every threshold term in width, length and body bias, such as LVTH0, WK1 or K3. The drain part is ``|Vds|`` times a coefficient for each length and body bias, which every width at that length shares. The temperature part is free for each body bias and temperature and is shared by every geometry, and KT1L adds KT1L s / L to it, with the stretch s = (T + 273.15) / 300.15 - 1 and T in C. The programme is solved twice. With temperature, the drain part's coefficient is free for each temperature as well. Apart from temperature it is not, as in BSIM4's threshold equation, which takes phi and vbi at TNOM and has no temperature coefficient in its DIBL terms. A card's 100 nA threshold can couple drain bias and temperature only through its subthreshold slope, such as CDSCD with the thermal voltage, so the truth lies between the two programmes.

Size terms add columns of their own. WETA0 adds Vds / W, WETAB Vbs Vds / W, PETA0 Vds / (L W) and PETAB Vbs Vds / (L W). WKT1 adds s / W, WKT2 Vbs s / W, PKT1 s / (L W), PKT2 Vbs s / (L W), LKT1 s / L and LKT2 Vbs s / L, and the L, W and P terms of KT1L divide KT1L's column by L, W and L W. The ETA0 columns leave out BSIM4's DIBL factor in length, so over the judged geometries WETA0 acts at every length as at the cell length. A term that the static or drain part absorbs gets no column and is listed as absorbed, such as LETA0, LETAB and every term of VTH0, K1, K2, K3 and the DVT and LPE parameters. A term of a parameter outside the threshold equation, such as LU0 or LUTE, is listed as not acting on the threshold. The swing terms are listed so as well, although they move the 100 nA threshold through the subthreshold current, which the programme does not follow. Any other term is refused with its name.

The forms are the unbinned card, WETA0 with WETAB, WKT1 with WKT2, the plan's four width terms together, and the flavour's committed form, whose row carries those of its terms that have a column. Each form is solved once in mV and once as a multiple of the threshold shift that moves the kit's Id by 5% at ``|Vgs|`` = ``|Vth|`` + 0.1 V at each point, and the report gives the point that sets each bound. A multiple above 1 means that no card of that form can meet the Id mark near threshold everywhere. The fit report prints the same tables with a row for the card's own worst threshold error on the same points.

The figures below are from ``kicard sweep --cells inv_8 -j 2 --build build``. The committed forms of both flavours hold the plan's four width terms, so their rows equal the plan's rows and are left out here.

=================  ========================  ==========  ==========  ==========  ==========
cell length        terms                     with (mV)   with (x)    apart (mV)  apart (x)
=================  ========================  ==========  ==========  ==========  ==========
nfet_01v8          none                      6.36        1.788       6.84        1.937
nfet_01v8          WETA0, WETAB              3.14        0.797       6.72        1.907
nfet_01v8          WKT1, WKT2                4.23        1.344       6.84        1.937
nfet_01v8          WETA0, WETAB, WKT1, WKT2  1.30        0.385       4.42        1.245
pfet_01v8_hvt      none                      21.57       3.852       21.99       4.051
pfet_01v8_hvt      WETA0, WETAB              12.25       2.879       21.62       3.704
pfet_01v8_hvt      WKT1, WKT2                12.63       2.313       21.99       4.051
pfet_01v8_hvt      WETA0, WETAB, WKT1, WKT2  3.37        0.771       13.63       2.517
=================  ========================  ==========  ==========  ==========  ==========

=================  ========================  ==========  ==========  ==========  ==========
judged             terms                     with (mV)   with (x)    apart (mV)  apart (x)
=================  ========================  ==========  ==========  ==========  ==========
nfet_01v8          none                      6.36        1.788       7.09        1.966
nfet_01v8          WETA0, WETAB              4.20        1.094       6.72        1.966
nfet_01v8          WKT1, WKT2                4.23        1.344       6.84        1.937
nfet_01v8          WETA0, WETAB, WKT1, WKT2  3.69        0.965       6.58        1.915
pfet_01v8_hvt      none                      21.57       3.852       21.99       4.051
pfet_01v8_hvt      WETA0, WETAB              12.25       2.879       21.62       3.704
pfet_01v8_hvt      WKT1, WKT2                12.77       2.313       21.99       4.051
pfet_01v8_hvt      WETA0, WETAB, WKT1, WKT2  8.56        1.462       15.68       2.961
=================  ========================  ==========  ==========  ==========  ==========

The unit shift runs from 2.70 to 4.47 mV for nfet_01v8 at the cell length and from 2.53 to 4.47 mV over the judged geometries, and from 3.36 to 8.33 mV for pfet_01v8_hvt over both sets. With the plan's terms, the point that sets the multiple over the judged geometries is the 3 Lmin device at -40 C for nfet_01v8 and the 10x10 device at -40 C for pfet_01v8_hvt. Over the judged geometries no pfet_01v8_hvt card with those terms can meet the Id mark near threshold everywhere, even with the drain part free in temperature.

Pass marks
----------

A card is judged against the kit on the check grid, at the cell geometries, the 10x10 and the 3 Lmin device, at the fit and the check temperatures. All figures work on magnitudes. Vth is the kit's threshold at 100 nA W/L at that geometry, body bias and temperature. For an output sweep it lies between the thresholds at the two drain biases of the transfer sweeps, linear in Vds.

===================  ==================================================================  ==================
figure               points                                                              bound
===================  ==================================================================  ==================
Id error             ``|Vgs|`` at or above ``|Vth|`` + 0.1 V                             5% at every point
log10(Id) error      ``|Vgs|`` at or below ``|Vth|`` - 0.1 V, ``|Id|`` at least          0.05 decade at
                     10 pA W/L, and the kit's bulk current under 10% of ``|Id|``         every point
Cgg error            every gate bias of the cgg curve                                    5% at every point
Cgd error            every gate bias of the cgg curve                                    5% at every point
===================  ==================================================================  ==================

Subthreshold points where the kit's bulk current is 10% of the drain current or more are GIDL or junction leakage, which the card does not model yet. They are counted in the report with the card's error there and wait for the GIDL stage.

The report then gives each geometry on its own, with its worst Id error at each temperature and its worst log10(Id), Cgg and Cgd errors over all of them. It tells a miss that one geometry carries from errors of similar size and changing sign at every geometry, which the fit leaves where one set of parameters cannot serve every geometry and temperature.

The fit and marks reports also give a scaling score. It is every pass mark on the L array, on the W array and on the score geometries, each set in a table of its own, and it is no pass mark. It shows how the card scales between the geometries that the marks judge.

Each geometry's row in these tables ends with two figures at 27 C that tell a threshold miss from a drive miss. The first is the worst difference between the card's and the kit's threshold at 100 nA W/L over both drain biases and every body bias, with the bias where it lies. The second is the Id error at ``|Vgs|`` = ``|Vds|`` = 1.79 V and Vbs = 0, the last point of the check grid. Near threshold a difference of a few mV uses up the Id mark, so a geometry with a large Id error and a small error at full drive misses on its threshold. Where the card's current never reaches 100 nA W/L, the row says so in place of the first figure.

The fit report closes with a scan of the length terms LINT, DVT0, DVT1, DVT2, LPE0, LPEB, DSUB, ETA0, PCLM, VSAT and RDSW. Each term is moved alone from the card's value by 1, 3 and 10% of its bound range either way, with every other term held, and the card is judged at 27 C on the judged geometries and on the L array. The table gives, for each term, the value best for each set and the worst Id error of both sets there. A term cannot serve both sets when no value of the scan is best for both, at the printed precision of 0.01%. The scan is a local one and does not refit anything, so it names the terms that pull the two sets apart at the finished card. It costs at most 67 card runs, fewer where a term sits near a bound. BSIM4 stops on a card whose LPE0 or LPEB lies below minus the effective length of a device, so a step that would take either past that at the shortest swept length, with the card's LINT, is left out and named under the table.

The report also states Cgg of the 10x10 device at ``|Vgs|`` = 1.8 V and Vds = 0 for the kit and for the card, in fF. The written value is read back in the unit that the line states and compared with Cox W L of that device from the kit's oxide of 4.148 nm, 832.5 fF, and must lie between 0.85 and 1.0 of it.

Published cards
---------------

The published set is the committed folder ``cards/``. ``kicard fit --publish`` copies a card there only when it meets every pass mark, and the card is published once that copy is committed. ``make check`` judges every committed card with ``kicard marks``, characterises the cells with the committed cards, and refits every flavour into ``build/`` as a test of the fitter. A committed card that misses fails CI, and so does the refit of a published flavour. A flavour with no published card needs a ``card:FLAVOUR`` row in ``signoff/pending`` with its measured worst errors, and every cell that uses it is left out of the card library.

The list of unmet figures
-------------------------

``signoff/pending`` holds every row, cell, fault and view of the design that is not built yet or misses its figure, each with a plain reason. ``kicard pending`` prints it and fails when a row holds an accuracy gate open, when a flavour has neither a published card nor a row, or when a published card or its refit misses.

======================  =================================================================
key                     meaning
======================  =================================================================
``card:FLAVOUR``        the flavour's card misses its pass marks and is not published
``scope:KIND:NAME``     a part of the design that is not built yet
``CONFIG:*``            a sign-off configuration that is not run, with the reason
======================  =================================================================

Continuous integration
----------------------

``.ci/run`` installs the system packages it uses, checks that ngspice, OpenSTA, Yosys and ``signoff`` are on the PATH, runs ``make check`` with the system Python, and prints ``signoff/pending``. ``make check`` runs these steps in order.

=================  ===========================================================================
step               work
=================  ===========================================================================
test               the unit tests, with the slow ones that run ngspice
sweep              the kit curves of every flavour of the sample's cells
fit                the refit of every flavour, nfet_01v8 with the line
                   ``--stages vth,swing,mobility,dits,cv,temp`` on an empty build
marks              the pass marks of every committed card
cells, libs        inv_8, nand2_1 and buf_1 at the four corners with the kit models, and with
                   the cards when the card library can hold them or else with the refit's
                   unpublished cards, which go into no library, then the merged libraries
signoff-sample     ``signoff run signoff/kitref_ci.toml``, and ``kicard_ci.toml`` when its
                   library holds a cell
pending            the list's rules against the reports of this run
=================  ===========================================================================

``make reach`` is not a step of ``make check``. It runs ``kicard reach`` on the finished fits of a build and copies the oracle figures into ``reach/``, from where every later fit report prints them. ``fitting.rst`` describes the oracles and gives their cost.

``make spread`` is not a step of ``make check`` either. For each flavour of the sample it runs ``kicard spread``, which repeats the whole fit twice from nudged starts beside the finished fit of the build and writes the spread of each mark into the fit report. It exits 1 when a spread passes its limit. ``fitting.rst`` gives the rule and the measured spread.
