Cell characterisation
=====================

``kicard cells`` characterises kit cells in ngspice twice, once with the kit's binned models
(the ``kitref`` set) and once with the cards substituted (the ``kicard`` set), and writes one
whole Liberty library per cell, corner and model set. The kitref run fixes the slew and load
grid of every arc. The card run uses the same grid, so the two libraries can be compared entry
by entry at equal slew and load. A cell whose cards are not all published can run with the
cards that the fit left in the build folder instead, as the ``fitted`` set, which is compared
with the kit in the same way but goes into no library.

Every deck includes the kit's ``tt`` section up to its FET models, states ``.option scale=1.0u``, carries the SHA-256
of each kit file it reads, and inlines the cell's subckt from the kit's hd netlist. A card deck
renames each kit device to ``kicard__FLAVOUR``, keeps every instance parameter, and inlines the
card text from ``cards/FLAVOUR.spice``, or for the fitted set from ``build/cards/FLAVOUR.spice``
where ``cards/`` holds none. Before a card run the substituted netlist is read back and compared
with the kit netlist device by device (name, nodes, model, W, L and the other instance
parameters), and any difference stops the run with a message that names the device.

Usage
-----

::

   kicard cells CELL... --corner CORNER [--corner CORNER...] [--models kitref[,kicard][,fitted]]
                [--cards DIR] [-j N] [--build DIR]

Cells are given by short name (``inv_8``) or full name. ``-j`` sets the number of ngspice
workers, by default the number of cores but at most four.

Without ``--models``, each cell runs the kitref and kicard sets when all of its cards are in the
cards folder. Otherwise it runs the kitref and fitted sets when the build folder holds a fitted
card for every missing one, and the kitref set alone when it does not. For each cell that leaves
the kicard set out the command prints one line that names the missing cards and, for each, the
row ``card:FLAVOUR`` of ``signoff/pending`` that holds it, or states that no row does. When the
fitted set runs in its place, the line also gives the paths of the unpublished cards.
``--models kitref`` runs the kit set alone, and ``--models`` with kicard or fitted asks for those
sets, so that a card missing from the folders they read is then an error. A card set cannot run
without the kit set, because it takes the kit set's grid.

The command exits 0 when every cell has been characterised at every corner. This includes a
cell whose card misses the kit, which is left out of the card library. Any error that stops
characterisation, such as a missing card that was asked for, a fitted card that does not read as
a level-54 card, an unreadable kit file or a failed ngspice run, prints a message on stderr and
exits 2 without running the cells after it.

For each cell, corner and model set the command prints the transients of each kind, the decks
run and taken from the cache, the wall time and the core-seconds of the ngspice processes.

The command writes

========================================  ==================================================
path                                      contents
========================================  ==================================================
``build/lib/CORNER/kitref/CELL.lib``      library ``kitref_sc_hd__CORNER`` with one cell
``build/lib/CORNER/kicard/CELL.lib``      library ``kicard_sc_hd__CORNER`` with one cell
``build/cells/CORNER/CELL.json``          grids, gaining rounds, counts, times, the comparison
========================================  ==================================================

The fitted set writes no library, and its results are found only in the cell's JSON file.

``python -m kicard.liberty merge OUT.lib IN.lib...`` joins per-cell libraries of one corner and
model set into one library. It refuses inputs whose headers differ, a cell that two inputs hold,
and two table templates of one name with different indices.

Steps
-----

==========================  ============================================================  ==================
step                        method                                                        decks
==========================  ============================================================  ==================
function                    DC operating point of every input vector on the kit netlist,  one
                            each output pulled by 1 MΩ to either rail in turn
max_capacitance             loads scanned geometrically at the largest index slew         one per scan
grid and centres            the grid points and the centre of every unchecked grid cell   at most one per
                                                                                          worker per round
==========================  ============================================================  ==================

An output is high or low where both pulls leave it within 10% of that rail, and high
impedance where it follows each pull. Anything else stops the run. Functions are sums of prime
implicants. An arc's side states are the assignments of the other inputs under which the input
changes the output between the rails. A three-state output's function takes the vectors where it
floats as don't cares, and the sum of those vectors is the condition that Liberty's
``three_state`` names, ``(TE_B)`` for ebufn_2. A cell with such an output still stops after its
truth table with a message that gives the condition, because three-state arcs are not built yet.

Each step has a module of its own, and ``kicard/cells.py`` runs them for one cell and corner and
writes the results.

=====================================  ==========================
step                                   module
=====================================  ==========================
kit and card netlists                  ``kicard/netlists.py``
function and arcs                      ``kicard/truth.py``
transient decks and measurements       ``kicard/transients.py``
max_capacitance, input capacitance     ``kicard/capacitance.py``
grid and centres                       ``kicard/gaining.py``
libraries, summaries and report        ``kicard/cells.py``
=====================================  ==========================

Transients
----------

Each point of a table is one transient. The input starts low, rises, and falls again, so one
transient gives both output edges. The full ramp of each edge lasts the index slew times
``slew_derate_from_library``, divided by the share of the swing between the slew thresholds of
that edge (for the kit's header, slew / 0.6). The output carries the load capacitor, and other
outputs carry none. Side inputs sit at their side state's levels.

Thresholds, the slew derate, the time and capacitance units and ``default_max_transition`` are
read from the header of the corner's shipped Liberty, or of typ25's where the kit ships none. A
missing, repeated or unreadable header line stops the run.

=====================  ================================================================
quantity               measurement
=====================  ================================================================
cell_rise, cell_fall   input threshold crossing to output threshold crossing
rise_transition,       time between the slew thresholds, divided by the slew derate
fall_transition
input capacitance      charge drawn from the input's source from the start to the end of
                       its edge, over VDD, on the first side state of the input's first
                       arc, at the grid's first load and the slew nearest 0.1 ns;
                       ``capacitance`` is the mean of rise and fall
max_capacitance        the load at which the slower output transition at the largest index
                       slew reaches ``default_max_transition``
=====================  ================================================================

Each edge is followed by 1 ns plus six times the output's drive slope times the load, where
the drive slope is ``default_max_transition`` over the set's own max_capacitance (50 ns/pF
before that is known). The output must be within 1% of its rail before each edge and at the
end, or the run stops. A measurement that ngspice does not make stops the run.

The transient options are ``reltol=1e-4 trtol=1 chgtol=1e-17``, and the step is at most a
fiftieth of the shorter ramp or a two-thousandth of the settling time, whichever is longer.
``tests/test_accuracy.py`` runs fixed points of inv_8 and fa_1 at typ25 with the kit models, once
with these options and once with ``reltol=1e-6`` and a tenth of the step, and fails where a delay
or transition differs from the tight run by more than half the gaining tolerance of the tight
run's value. inv_8 runs 25 points, at slews of 0.01, 0.05, 0.3, 0.9 and 1.5 ns and loads of 0.5,
3.5, 24, 165 and 1130 fF. fa_1 runs 19 points on arcs from A and CIN to both outputs, at slews of
0.01, 0.3 and 1.5 ns and loads of 0.5, 8.4 and 142 fF. ``python scripts/transient_accuracy.py``
prints the same comparison, and ``--loose`` adds other settings beside the production one. The
figures are under Measured runs.

All points of one cell, corner, model set and stage go into as few decks as there are workers,
with one ``alter`` and ``tran`` per point in the deck's control block, so the kit loads once
per deck.

Grid and gained points
----------------------

==================  ==========================================================================
axis                index
==================  ==========================================================================
slew                0.01, 0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5 ns
load                8 points, geometric from 0.5 fF to the kitref run's max_capacitance
==================  ==========================================================================

A grid cell's centre is the midpoint of its slews and of its loads. Its direct run is compared
with the value that OpenSTA would interpolate there, bilinear in the index values. A centre
misses where the two differ by more than 2% of the direct value or 1 ps, whichever is larger.
A missed cell is split on the axis whose own curvature explains the miss, or on both where
neither does. A cell missed by the kitref or the kicard set is split for every set, and every
set is run at the new points. The fitted set runs the grid points alone and is never checked at
a centre, so a card that is not published never changes the kitref grid. The splitting runs for
three rounds, followed by one round that checks the last new cells. Cells that still miss are
counted in the report.

Every table of a cell whose arc has side states is written once per side state with ``when``
and ``sdf_cond``, and once without a condition, holding the largest value of all side states
at each point.

Card against kit
----------------

Every entry of every card table is compared with the kit entry at the same slew and load. The
card holds where the worst error is at most 5% of the kit value or 2 ps, whichever is larger.
An entry present in one set only counts as a miss. A cell that misses is left out of the card
library, and its worst error and place are printed and stored in the cell's JSON file.

For the card set and the fitted set alike, the report and the JSON file's ``by_class`` also give
the worst entry, the count and the share within the bound of each of three classes. Delay at slow
slews and small loads holds the cell_rise and cell_fall entries at input slews of 0.5 ns or more
and loads of 20 fF or less, delay at fast slews or large loads holds the other delay entries, and
slew holds the transition tables.

Unpublished fitted cards
------------------------

``kicard fit`` writes its card to ``build/cards/FLAVOUR.spice``, and the card is published only
once it is committed in ``cards/``. The fitted set shows the timing error of such a card before
that. It takes the published card of every flavour that has one and the build folder's fitted
card of every other flavour. Each fitted card must read as a level-54 card and define the subckt
``kicard__FLAVOUR``, or the run stops. The fitted set runs at every requested corner beside the
kitref set, searches its own max_capacitance, runs the kitref grid and is compared with the
kitref tables under the rule above.

Its comparison is printed on a line of its own, which ends with the paths of the unpublished
cards and states that the cell is in no library. The cell's JSON file holds the same under
``fitted``, with the comparison, the paths, a ``library`` of null and that statement. No Liberty
file of the fitted set is written, so ``kicard publish`` never merges one, and a miss of the
fitted set does not change the exit status.

The cards of ``make check`` miss the kit at every corner. The table is from ``.ci/run`` at
commit a607b63 on two cores, where the refit of both flavours gave the cards. The worst entry
lies at the largest input slew and the least load of inv_8, where the kit's fall delay is
negative.

==========  =========  ========================================  ==========  ==========
corner      compared   worst entry, A to Y cell_fall             card (ps)   kit (ps)
==========  =========  ========================================  ==========  ==========
cold_n40    1360       slew 0.9 ns, load 0.5 fF                  -6.324      -33.180
typ25       1088       slew 0.9 ns, load 0.5 fF                  -13.069     -37.210
hot100      1024       slew 1.1 ns, load 0.5 fF                  -9.344      -36.438
hot125      960        slew 1.3 ns, load 0.5 fF                  -9.421      -39.668
==========  =========  ========================================  ==========  ==========

Measured runs
-------------

The table comes from one run of inv_8 with the kit models at four corners, on an empty build
folder so that no deck came from the cache::

   kicard cells inv_8 --corner cold_n40 --corner typ25 --corner hot100 --corner hot125 \
       --models kitref -j 4 --build /tmp/kicard-doc/cells

It ran on this machine with four workers while other runs shared its cores, so the wall times
are not those of an idle machine.

=========  ======  ====  =======  ===============  ==========  ===============  =======
corner     search  grid  centres  misses by round  final grid  max_capacitance  wall
=========  ======  ====  =======  ===============  ==========  ===============  =======
cold_n40   32      293   465      43, 25, 2, 0     17 x 20     1043.6 fF        123.5 s
typ25      32      242   357      43, 27, 0        16 x 17     1129.3 fF        112.8 s
hot100     32      230   335      43, 23, 0        16 x 16     1200.3 fF        99.9 s
hot125     32      217   311      42, 17, 0        15 x 16     1217.5 fF        79.8 s
=========  ======  ====  =======  ===============  ==========  ===============  =======

Search, grid and centres count transients, and the final grid is slews by loads. Each corner
also ran one DC deck for the truth table.

The input charge is taken over the input edge alone, so that rise and fall capacitance differ
where the cell does. A window that ran until the next edge gave the two within 0.03%, because
the charge of a settled state does not depend on the path to it. The second run below, with the
present window, is ``kicard cells inv_8`` at the same four corners with ``--models kitref -j 2
--build /tmp/p/inv8`` at commit b67381c.

=========  ============  ============  ==========
corner     rise (fF)     fall (fF)     rise/fall
=========  ============  ============  ==========
cold_n40   15.984        15.831        1.0097
typ25      16.426        16.289        1.0084
hot100     16.945        16.817        1.0076
hot125     17.116        16.990        1.0074
=========  ============  ============  ==========

The shipped typ25 library gives inv_8's A 18.467 fF rising and 16.840 fF falling, a ratio of
1.0966. Both put the rising capacitance above the falling one.

Transient options
~~~~~~~~~~~~~~~~~

The table comes from one run on two cores, with the options and step of the production decks at
commit b67381c, which are those of today::

   taskset -c 6,7 python scripts/transient_accuracy.py --loose reltol=1e-3 --loose ramp_steps=25 \
       --loose ramp_steps=25,settle_steps=1000

It gives each cell's worst difference from the tight run as a share of the gaining tolerance, and
the ngspice CPU time of the setting's decks.

==========  ============================  ===========  ==========  =========  ========
reltol      step limit                    inv_8 worst  fa_1 worst  inv_8 CPU  fa_1 CPU
==========  ============================  ===========  ==========  =========  ========
1e-4        ramp / 50 or settling / 2000  0.220        0.135       20.0 s     31.2 s
1e-3        ramp / 50 or settling / 2000  0.989        0.894       16.7 s     27.7 s
1e-4        ramp / 25 or settling / 2000  0.244        0.139       17.8 s     29.1 s
1e-4        ramp / 25 or settling / 1000  0.244        0.139       19.7 s     25.3 s
==========  ============================  ===========  ==========  =========  ========

The first row is the production setting. Its worst points are inv_8's rise_transition at 0.9 ns
and 24 fF and fa_1's fall_transition from CIN to SUM under ``!A&B`` at 0.3 ns and 8.4 fF. With
``reltol=1e-3``, 11 transitions of inv_8 and 4 of fa_1 miss the bound, all at loads of 24 fF or
less. A step of a twenty-fifth of the ramp holds the bound, but the CPU times of the settings
overlap, because each deck's time includes loading the kit. The production setting keeps its
present step until a bench shows the gain. The test took 125 to 161 s of wall time on two cores.

Bench
~~~~~

``make bench`` measures the ngspice cost of the cell runs. It empties a build folder of its own,
``build/bench`` by default, so that no deck comes from the cache, and runs inv_8 and fa_1 at
typ25 with the kit models alone. It first runs a deck that holds the transient deck's kit lines
and options, a resistor and one operating point, three times, and takes the median CPU time as
the kit load. Core-seconds are the user and system time of the ngspice processes, which the
pool takes from each process as it ends. The kit-load share is the kit load times the decks over
the core-seconds, and wall/cpu is kicard's wall time over the core-seconds, which two workers
that never wait would bring to 0.5. The bench fails only when a run fails, and it is not part of
``make check``.

The table gives two runs of ``taskset -c 4,5 make bench JOBS=2``, each with two workers on two
cores while other runs used the other cores. The first ran at commit b67381c, when every deck
loaded the kit's whole ``tt`` section, and the second at commit 3792852, where decks load the
section up to its FET models. The kit load was 8.40, 9.08 and 9.53 core-seconds in the first run,
a median of 9.08, and 0.19, 0.20 and 0.12 in the second, a median of 0.19. The decks include each
cell's DC truth deck.

======  =====  ======  ====  =======  ==========  =====  ============  =========  =======  ========
run     cell   search  grid  centres  transients  decks  core-seconds  kit load   wall     wall/cpu
======  =====  ======  ====  =======  ==========  =====  ============  =========  =======  ========
first   inv_8  32      242   357      631         9      223.9         0.365      136.0 s  0.607
first   fa_1   576     1584  1386     3546        9      1579.9        0.052      808.9 s  0.512
first   total  608     1826  1743     4177        18     1803.8        0.091      944.9 s  0.524
second  inv_8  32      242   357      631         9      111.9         0.015      60.9 s   0.544
second  fa_1   576     1584  1386     3546        9      1394.3        0.001      710.7 s  0.510
second  total  608     1826  1743     4177        18     1506.2        0.002      771.6 s  0.512
======  =====  ======  ====  =======  ==========  =====  ============  =========  =======  ========

Both runs made the same transients and found the same grids and max_capacitance. Loading the
section up to its FET models halves the cost of inv_8 and cuts that of fa_1 by 12%, whose cost
lies in its 3546 transients. A third of the first run's cost, which the cell runs must reach, is
601 core-seconds for the two cells, against 1506.2 in the second run.

Budget of the CI sample
~~~~~~~~~~~~~~~~~~~~~~~

The other combinational first cells were run at typ25 with the kit models on two workers, with
``kicard cells nand2_1 buf_1 a21oi_1 nor3_2 mux2i_1 --corner typ25 --models kitref -j 2 --build
/tmp/p/cells5`` at commit 59f35e0, while other runs used other cores. ``kicard cells`` printed
wall time alone at that commit, so the table gives wall time, which with two busy workers is about
half the core-seconds. inv_8 and fa_1 are from the bench above, and inv_8 in ``.ci/run`` at commit
fb93628, on an otherwise idle machine, took 106.3 s at typ25.

========  ======  ====  =======  =====  ===========  ========================
cell      search  grid  centres  decks  wall, typ25  grid at the CI sample
========  ======  ====  =======  =====  ===========  ========================
inv_8     32      242   357      9      136.0 s      full
nand2_1   64      345   458      11     84.6 s       full
buf_1     32      88    77       7      51.6 s       full
a21oi_1   160     804   1037     11     117.8 s      full
nor3_2    96      534   727      13     178.8 s      sample, not measured
mux2i_1   192     876   1086     11     179.5 s      sample, not measured
fa_1      576     1584  1386     9      808.9 s      sample, not measured
ebufn_2                                              full, not built
========  ======  ====  =======  =====  ===========  ========================

Every cell characterises at typ25 with the kit models. The four full-grid cells that run today
take 390 s at typ25. At four corners, taking each corner as typ25, they would take about 26 min
of wall time on two cores for the kitref set alone, beside the 34 min of today's ``.ci/run`` at
fb93628, of which inv_8's cell runs with the kitref and fitted sets take 12.3 min. The sample
therefore could not hold them within 50 minutes at the cost of then. These runs loaded the whole
``tt`` section. With the section loaded up to its FET models, ``make cells libs signoff-sample
CELLS="inv_8 nand2_1 buf_1" JOBS=6`` at commit d91ca5a, on six cores with the refit's curves and
cards of ``.ci/run``, gave these core-seconds at typ25, and ``signoff run signoff/kitref_ci.toml``
ended at SIGNOFF PASS with the three cells.

=======  ======  ======
cell     kitref  fitted
=======  ======  ======
nand2_1  61.3    32.4
buf_1    16.4    9.7
=======  ======  ======

The sample now holds inv_8, nand2_1 and buf_1, the two cells that Yosys ``abc`` needs beside
inv_8. a21oi_1, ebufn_2, fa_1, mux2i_1 and nor3_2 stay out until the cell runs cost a third of
what they did and ebufn_2 has its three-state arcs.

