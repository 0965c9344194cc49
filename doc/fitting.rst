Fitting
=======

``kicard fit`` fits one unbinned BSIM4 card (level 54, version 4.5) for a flavour in nine stages that always run in the same order: oxide, vth, swing, mobility, short, dits, cv, overlap and temp. Each stage owns one group of parameters and writes only that group. The groups of earlier stages are constants while it runs, and a write to any other parameter raises ``FrozenParameterError``. Every evaluation of a candidate card is an ngspice run on the stage's bias points, so the BSIM4 equations are ngspice's own. Every parameter outside the groups is written at its BSIM4 default from ``card.DEFAULTS``. Parameters whose default BSIM4 derives from others are written from the values they take: TOXM is TOXE, TOXP is TOXE less DTOX, DLC is LINT until the overlap stage fits it and DWC is WINT. CGDO, CGDL and CKAPPAD are always CGSO, CGSL and CKAPPAS, as in the kit's devices, because a gate sweep cannot tell the drain side of the overlap from the source side while the cells feel how the charge divides. The card reader refuses a card file whose drain side differs, with both names.

The first four stages and cv follow "BSIM4 Modeling and Parameter Extraction", section "BSIM4 Parameter Extraction Strategy: Optimization Examples", which fits the threshold, the subthreshold slope and the mobility on large devices in the linear region and TOXP with NGATE on the gate capacitance in strong inversion. The oxide, short, dits, overlap and temp stages are kicard's own.

Stages
------

All targets are at 27 C unless the table says otherwise. The 10x10 device is the large device, the cell geometries are the swept devices at L = 0.15 um, and the 3 Lmin device is L = 0.45 um, W = 1 um.

.. list-table::
   :header-rows: 1
   :widths: 9 26 40 25

   * - stage
     - group
     - target
     - acceptance figure
   * - oxide
     - TOXE
     - Cgg of the 10x10 device at ``|Vgs|`` = 1.8 V and Vds = 0
     - that point within 5%
   * - vth
     - VTH0, K1, K2, DVTP0
     - threshold of the 10x10 device at ``|Vds|`` = 0.05 V at every body bias
     - within 2 mV at every body bias
   * - swing
     - NFACTOR, VOFF, MINV
     - log10(Id) of the 10x10 linear sweep on the points that the log10(Id) mark judges
     - log10(Id) mark on those points
   * - mobility
     - U0, UA, UB, UC
     - Id of the 10x10 linear sweep on the points that the Id mark judges
     - Id mark on those points
   * - short
     - LINT, WINT, DVT0, DVT1, DVT2, LPE0, LPEB, ETA0, DSUB, VSAT, RDSW, PCLM, ETAB, K3B, CDSC, CDSCB, CDSCD, DVT0W, DVT1W, DVT2W, A0, AGS, KETA, PDIBLC2, VOFFL, K3, W0, RSH, WR, PRWG and the size terms of the vth, swing, mobility and short groups that the card form holds
     - cell geometries and the 3 Lmin device: linear and saturation transfer sweeps at every body bias and the output sweeps, with the band from 10 nA to 1 uA per square counted a second time in log10(Id), and each geometry's threshold at both drain biases and every body bias. The same three sweeps of the L array. The 10x10 saturation transfer sweep. The 10x10 threshold at ``|Vds|`` = 0.05 V at every body bias, weight 50. The mid-supply current of the cell geometries, at ``|Vgs|`` = ``|Vds|`` = 0.9 V and Vbs = 0.
     - the Id and log10(Id) marks on the cell geometries and the 3 Lmin device
   * - dits
     - PDITS, PDITSD, PDITSL
     - output sweeps of the 3 Lmin and 10x10 devices
     - the marks on the 3 Lmin output sweep
   * - cv
     - DTOX, NGATE
     - Cgg of the 10x10 device at Vds = 0 and ``|Vgs|`` at least ``|Vth|`` + 0.3 V
     - Cgg mark on those points. When the stage moves DTOX or NGATE, the worst Id error at 27 C over the judged geometries may grow by one point at most
   * - overlap
     - CGSO, CF, VOFFCV, NOFF, DLC, CGSL, CKAPPAS, DWC, ACDE, MOIN, with CGDO, CGDL and CKAPPAD tied to the source side
     - every Cgg and Cgd point of the 10x10 device and of the cell geometries
     - Cgg and Cgd marks on every judged geometry
   * - temp
     - KT1, KT2, UTE, UA1, UB1, UC1, AT, KT1L and the size terms of the temp group that the card form holds
     - the three current sweeps of the cell geometries, the 10x10 and the 3 Lmin device at -40 C and 125 C, and each of their thresholds at both drain biases and every body bias there. The mid-supply current of the cell geometries at -40 C and 125 C.
     - the three marks at -40 C and 125 C

Each figure is judged on the check grid, at the midpoints between the fit steps, as soon as its stage ends, and is printed with the stage. The pass marks themselves are defined in ``kicard.rst``.

Residuals
---------

A stage's residual holds one entry per target point. Above threshold it is the relative error of Id, below threshold the error of log10(Id), and for Cgg the relative error. A threshold entry is the card's threshold at 100 nA W/L less the kit's, scaled so that 2 mV counts 0.05. An error at its pass mark, 5%, 0.05 decade or 2 mV, therefore weighs the same in every kind. A target's weight multiplies its entries. In the short stage the 10x10 threshold weighs 50 and the 10x10 saturation sweep 10. A0 and AGS act on the 10x10 device through the whole bulk-charge factor and on an Lmin device through about a third of it, so without that weight the stage spends them on the short devices. Each geometry's threshold in the short and temp stages weighs 10, because a geometry has eight threshold entries against hundreds of current entries while a few mV of threshold error use up the Id mark near threshold. The mid-supply current weighs 10 in both stages for the same reason. It is one relative error for each cell geometry and temperature against hundreds of current entries, while the cells need the nfet to pfet current ratio there within about 1.5%. Every other weight is 1. When a trial card does not reach 100 nA W/L inside the sweep, the end of the sweep stands in for its threshold, so the entry stays finite.

Optimiser
---------

Every stage runs ``scipy.optimize.least_squares`` with the trust region reflective method. Each parameter is mapped onto the unit interval between its bounds, on a log10 scale for DVT1W, RSH and NGATE, so the bounds are the interval's ends. The settings are ``x_scale`` 1, ``ftol`` 1e-4, ``xtol`` 1e-8 and ``gtol`` 1e-8. kicard gives the solver its own Jacobian, forward differences of 1e-3 in unit space, taken backwards at the upper bound, so that it can count Jacobians and reuse the evaluation at the point where the solver asks for one.

The solver stops on its tolerances as soon as one step gains little, which also happens where its trust region has shrunk on a rough patch of the residual while the cost would still fall. A stage therefore runs in rounds. Each round restarts the solver from the best card so far with a fresh Jacobian, and the stage has converged once a round lowers the cost by no more than 1%, or the cost has fallen under 1e-12. Up to commit 599ba6d the step tolerance was 1e-3 in unit space, which let the freed oracle's 62-parameter short stage stop after one Jacobian.

Each residual ends with one entry for each parameter of the stage, its move from the stage's start in unit space times 0.3. The targets hardly see some parameters, such as RSH beside RDSW, so without this pull the optimiser's path alone decides where they end, and a start nudged by 1e-6 of each range ended elsewhere. The section Spread gives the measured effect.

The residual function counts its own ngspice runs, Jacobian runs included, and stops the stage at its run limit, a count of runs for each parameter and one more, which the section Run counts and wall time gives with the runs that the refit took. A stage stopped this way is reported as unconverged, and so is one whose solver stopped for any other reason before a round fell by no more than 1%. Either way the stage keeps the best card that it evaluated. The fit report gives each stage's runs, Jacobians, rounds and the fall of its last round.

The path of the optimiser depends on the last bits of its linear algebra. With two BLAS threads and with one, the same pfet_01v8_hvt fit with the saturation group ended at +23.26% and +28.87% of worst Id error, in the fit lines of ``.ci/run`` at commit 9c182a6, which was stopped after its fits, and in a fit with ``OPENBLAS_NUM_THREADS=1`` on the same kit curves. Both agree through the first pass to the printed digit and part in the second pass's short stage. kicard therefore limits every BLAS library to one thread inside the solve, through ``threadpoolctl``, so that a card does not move with the machine's core count. Until commit 402be78 kicard set ``OPENBLAS_NUM_THREADS`` when it was imported, which holds only where kicard loads before NumPy. ``tests/test_threads.py`` loads NumPy first with four threads asked for and counts the threads of the loaded BLAS inside a solve.

Start estimate
--------------

Before the vth stage of the first pass, the vth, swing and mobility groups get their starting values from one joint fit of all three on their three targets, the 10x10 threshold, subthreshold and above-threshold points of the linear sweep. It starts from VTH0 at the kit's constant-current threshold of that device at Vbs = 0 and from U0 = gm L / (W Cox Vds) at the kit's peak transconductance. Its run limit counts the n parameters of the three groups together, and it stops by the rounds of the other stages. The three stages then run from the estimate, each on its own group and target, and are judged on their own figures.

Fitted in turn from fixed starting values, the three groups cannot tell VTH0 from VOFF and U0. The constant-current threshold that vth matches moves with VOFF and with the subthreshold current that U0 sets, so a VTH0 that is too high is matched by a VOFF that is too low, and the mobility stage then raises U0 to make up the strong-inversion current, which the second pass feeds back into VTH0.

Flat-band start
---------------

In capMod 2 BSIM4 takes the C-V flat band from the zero-bias threshold less phi and K1 sqrt(phi). A card with one K1 for every length therefore puts the flat band of the cell length where the 10x10 device wants it, while the kit's bins at L = 0.15 um carry a K1 of about twice the 10x10 device's. When the card form carries LVTH0, LK1 and LK2 and all three still stand at zero, the first pass starts them from the kit's Cgg just before the short stage.

The start compares dCgg/dVgs of the kit and the card at Vds = 0 on the accumulation branch, from the sweep's first gate bias to the Cgg minimum, at each cell width. It finds the gate shift dV, in steps of 2.5 mV within 0.8 V either way, that lays the card's slope on the kit's. Slopes are compared so that a constant overlap difference does not pull the shift. The median shift over the cell widths sets the start.

With the zero-bias threshold held, a flat-band shift dV asks for dK1 = -dV / sqrt(phi), with phi computed from NDEP at TNOM as BSIM4 computes it. VTH0 takes back the part dK1 (sqrt(1 + LPE0/Leff) - 1) sqrt(phi) that the K1 term adds to the zero-bias threshold. K2 takes the change that then lays the card's threshold shift with body bias on the kit's, by least squares over the four body biases of every cell width. Each term is its change at the cell length times Leff in um, held within its bounds. The fit report gives the shift at each width before the start and with it.

Started at zero, LK1 stays at zero, because the short stage's current and threshold targets hardly see the flat band. The overlap stage, which reads Cgg, then meets a flat band that no parameter of its group moves.

The start needs Vbs = 0 and at least one reverse body bias, and every change and term it gives must be finite, or the fit stops with their names. The card's thresholds for the K2 change are constant-current thresholds, so a card that never reaches 100 nA W/L on some body bias stops the start too.

The slow test of ``tests/test_flatband.py`` writes the LK1, LK2 and LVTH0 of a start that asks for a shift of -0.1 V and of +0.1 V into a card whose form carries them, with LPE0 at 100 nm so that LVTH0 is not zero, and simulates it at 0.15x0.42 for nfet_01v8 and pfet_01v8_hvt. The shift is small because the starting card's flat band lies below the sweep's first gate bias of -0.5 V, so a larger one is read short.

===================  ==============  =================  ================================================
card, shift asked    shift read      zero-bias change   change at Vbs = -0.6, -1.2, -1.8 V (hand value)
===================  ==============  =================  ================================================
nfet_01v8, -0.1 V    -0.1025 V       -0.05 mV           +4.15, +2.14, -3.37 mV (+4.32, +2.41, -3.05)
nfet_01v8, +0.1 V    +0.1025 V       +0.12 mV           -4.05, -2.08, +3.41 mV (-4.32, -2.41, +3.05)
pfet_01v8_hvt, -0.1  -0.1025 V       -0.07 mV           +4.20, +2.19, -3.57 mV (+4.32, +2.41, -3.05)
pfet_01v8_hvt, +0.1  +0.1025 V       +0.15 mV           -4.19, -2.14, +3.59 mV (-4.32, -2.41, +3.05)
===================  ==============  =================  ================================================

The hand value at each body bias is the residual of the K2 least squares, dK1 (sqrt(phi - Vbs) - sqrt(phi)) + dK2 (-Vbs). The test holds the shift within 5 mV and each threshold within 1 mV of it. A swapped sign of LK1 moves the shift by 130 to 138 mV, of LVTH0 the zero-bias threshold by about 59 mV, and of LK2 the reverse-bias thresholds by 56 to 167 mV.

Passes
------

A fit makes at most two passes. After each pass every figure is judged again on the finished card, and a second pass runs when any of them misses. The second pass starts every stage from its first-pass result. Two stages change the targets of earlier ones. The mobility stage changes the mobility at threshold, which moves the 10x10 threshold that the vth stage fitted, and the cv stage changes TOXP and NGATE, which enter the drain current through the effective oxide capacitance and the poly depletion. The cv stage reads only Cgg, so when it moves DTOX or NGATE the fit judges the Id mark at 27 C over the judged geometries before and after it, and the stage misses its figure when the worst error grows by more than one point. The overlap stage is followed by the same check when it moves DLC or DWC, since DWC acts on the drain current as well. The kicard architecture, section Where the fit stops, gives a probe in which DWC from 0 to 8e-8 moved Id at 0.15x0.42 by -4.7%. In the refit of ``.ci/run`` at commit 746314c the first pass's cv stage of pfet_01v8_hvt moved both and took that error from +78.81% to +83.17%, so it missed, and in the second pass it took it from +19.65% to +18.95%. ``kicard fit`` exits with status 1 when a figure misses on the finished card.

Spread
------

A fit must reproduce itself, since every decision on the card form compares whole fits. ``make spread`` runs ``kicard spread`` for each flavour of the sample. It repeats the whole fit twice in folders of its own, from starts in which every fitted parameter moves inwards by 1e-6 and by 2e-6 of its range, and compares both with the finished fit of the build. The spread of a figure is the largest less the smallest of the three. It must stay within 1 point of the worst Id, Cgg and Cgd errors and of the mid-supply current, and within 0.01 decade of the worst log10(Id) error. The command writes a section into the fit report, and a report of its own, with the figures of all three fits, their runs, and the first stage at which each repeat's cost parts from the plain fit's by more than 1%. It exits 1 when a spread passes its limit.

The table gives the spread of ``kicard spread --device FLAVOUR --build /tmp/r27/build -j 2`` at commit 5372b11, beside the finished fits of the section Run counts and wall time.

=================  ==========  ==========  ==========  ==========  ==========  ==========
figure             nfet        nfet        nfet        pfet_hvt    pfet_hvt    pfet_hvt
                   plain       1e-6        2e-6        plain       1e-6        2e-6
=================  ==========  ==========  ==========  ==========  ==========  ==========
Id                 23.83%      23.93%      23.79%      24.36%      26.65%      23.59%
log10(Id)          0.319       0.325       0.320       0.343       0.338       0.334
Cgg                15.20%      14.91%      15.11%      46.22%      45.95%      46.09%
Cgd                6.99%       7.28%       7.08%       24.91%      25.50%      24.14%
mid-supply         11.92%      11.90%      11.93%      19.67%      20.83%      19.69%
ngspice runs       3591        3043        3361        3581        4916        3857
=================  ==========  ==========  ==========  ==========  ==========  ==========

The figures are magnitudes of the worst errors, log10(Id) in decades. nfet_01v8 spreads by 0.13 points of Id, 0.005 decade, 0.29 points of Cgg, 0.30 of Cgd and 0.03 of the mid-supply current, within every limit. pfet_01v8_hvt spreads by 3.06 points of Id, 0.008 decade, 0.27 points of Cgg, 1.37 of Cgd and 1.16 of the mid-supply current, so it misses the limits of Id, Cgd and the mid-supply current, and row ``fit:spread:pfet_01v8_hvt`` of ``signoff/pending`` holds it. Every stage of the six fits converged. The two repeats took 19.5 and 22.1 minutes for nfet_01v8 and 48.6 and 35.6 for pfet_01v8_hvt, four fits side by side with other runs on the machine.

Up to commit 599ba6d the same repeat moved pfet_01v8_hvt by 6.5 to 12.7 points of Id and its mid-supply current by 30 points, as the kicard architecture records in its section Where the fit stops. Two causes lay in the stop. The start estimate of pfet_01v8_hvt ended on its run limit of 360 in every fit, as the fit lines of ``.ci/run`` at that commit show, so the large-device groups began from wherever the path had reached. A step tolerance of 1e-3 in unit space then ended the short and temp stages while their costs still fell. With the rounds of the section Optimiser both estimates converge in 156 to 180 runs, and every stage ends on a cost that no longer falls. The third cause lay in the short stage itself. Its targets hardly see some of its 32 parameters, such as RSH, whose diffusion resistance of RSH 0.14/W on each side is small beside the channel's and RDSW's at the cell widths, so the optimiser's path decided where they ended. The pull of each parameter towards its stage's start, at a weight of 0.3 a unit of range, fixes those directions. Both nfet_01v8 repeats keep every stage's cost within 1% of the plain fit's through the first pass's short stage, and first part by more than 1% in its dits and overlap stages. Both pfet_01v8_hvt repeats part in the first pass's short stage, which ends at costs of 113.5 and 112.8 against 115.4, and that stage is where the remaining spread of pfet_01v8_hvt begins.

Bounds and starting values
--------------------------

The bounds below are the only ones of the base parameters, and the size terms of the card form take theirs from the rule in the section Card form. For pmos the bounds and the start of VTH0 change sign.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 18 12 30

   * - parameter
     - low
     - high
     - start
     - scale
     - unit
   * - TOXE
     - 2e-9
     - 8e-9
     - 4e-9
     - linear
     - m
   * - VTH0
     - 0.1
     - 1.3
     - 0.5
     - linear
     - V
   * - K1
     - 0.05
     - 1.5
     - 0.5
     - linear
     - V\ :sup:`1/2`
   * - K2
     - -0.3
     - 0.3
     - 0
     - linear
     -
   * - DVTP0
     - 0
     - 1e-7
     - 0
     - linear
     - m
   * - NFACTOR
     - 0.1
     - 5
     - 2.5
     - linear
     -
   * - VOFF
     - -0.4
     - 0.1
     - -0.15
     - linear
     - V
   * - MINV
     - -2
     - 2
     - 0
     - linear
     -
   * - U0
     - 0.001
     - 0.12
     - 0.067 nmos, 0.025 pmos
     - linear
     - m\ :sup:`2`/Vs
   * - UA
     - -5e-9
     - 5e-9
     - 1e-9
     - linear
     - m/V
   * - UB
     - -2e-18
     - 8e-18
     - 1e-19
     - linear
     - (m/V)\ :sup:`2`
   * - UC
     - -5e-10
     - 5e-10
     - -4.65e-11
     - linear
     - V\ :sup:`-1`
   * - LINT
     - -4e-8
     - 4e-8
     - 0
     - linear
     - m
   * - WINT
     - -4e-8
     - 8e-8
     - 0
     - linear
     - m
   * - DVT0
     - 0
     - 60
     - 2.2
     - linear
     -
   * - DVT1
     - 0.05
     - 2
     - 0.53
     - linear
     -
   * - DVT2
     - -0.5
     - 0.2
     - -0.032
     - linear
     - V\ :sup:`-1`
   * - LPE0
     - -6e-8
     - 5e-7
     - 1.74e-7
     - linear
     - m
   * - LPEB
     - -5e-7
     - 5e-7
     - 0
     - linear
     - m
   * - ETA0
     - 0
     - 1
     - 0.08
     - linear
     -
   * - DSUB
     - 0.05
     - 2
     - 0.56
     - linear
     -
   * - VSAT
     - 3e4
     - 3e5
     - 8e4
     - linear
     - m/s
   * - RDSW
     - 0
     - 5000
     - 200
     - linear
     - ohm um
   * - PCLM
     - 0.01
     - 5
     - 1.3
     - linear
     -
   * - ETAB
     - -0.5
     - 0.1
     - -0.07
     - linear
     - V\ :sup:`-1`
   * - K3B
     - -40
     - 40
     - 0
     - linear
     - V\ :sup:`-1`
   * - CDSC
     - 0
     - 0.02
     - 2.4e-4
     - linear
     - F/m\ :sup:`2`
   * - CDSCB
     - -0.02
     - 0.02
     - 0
     - linear
     - F/Vm\ :sup:`2`
   * - CDSCD
     - -0.02
     - 0.02
     - 0
     - linear
     - F/Vm\ :sup:`2`
   * - DVT0W
     - -10
     - 10
     - 0
     - linear
     -
   * - DVT1W
     - 1e5
     - 1e7
     - 5.3e6
     - log10
     - m\ :sup:`-1`
   * - DVT2W
     - -0.5
     - 0.5
     - -0.032
     - linear
     - V\ :sup:`-1`
   * - A0
     - 0
     - 5
     - 1
     - linear
     -
   * - AGS
     - 0
     - 2
     - 0
     - linear
     - V\ :sup:`-1`
   * - KETA
     - -0.5
     - 0.1
     - -0.047
     - linear
     - V\ :sup:`-1`
   * - PDIBLC2
     - 0
     - 0.05
     - 0.0086
     - linear
     -
   * - VOFFL
     - -5e-8
     - 5e-8
     - 0
     - linear
     - V m
   * - K3
     - -100
     - 100
     - 0
     - linear
     -
   * - W0
     - 0
     - 5e-6
     - 2.5e-6
     - linear
     - m
   * - RSH
     - 1
     - 3000
     - 10
     - log10
     - ohm per square
   * - WR
     - 0.5
     - 2.5
     - 1
     - linear
     - none
   * - PRWG
     - 0
     - 5
     - 1
     - linear
     - 1/V
   * - PDITS
     - 0
     - 10
     - 0.01
     - linear
     - V\ :sup:`-1`
   * - PDITSD
     - 0
     - 2
     - 0
     - linear
     - V\ :sup:`-1`
   * - PDITSL
     - 0
     - 1e7
     - 0
     - linear
     - m\ :sup:`-1`
   * - DTOX
     - -1e-9
     - 1e-9
     - 0
     - linear
     - m
   * - NGATE
     - 1e19
     - 1e24
     - 1e24
     - log10
     - cm\ :sup:`-3`
   * - CGSO
     - 0
     - 1e-9
     - 2e-10
     - linear
     - F/m
   * - CF
     - 0
     - 5e-10
     - 1e-10
     - linear
     - F/m
   * - VOFFCV
     - -0.5
     - 0.5
     - 0
     - linear
     - V
   * - NOFF
     - 0.1
     - 4
     - 1
     - linear
     -
   * - DLC
     - -4e-8
     - 4e-8
     - LINT
     - linear
     - m
   * - CGSL
     - 0
     - 1e-9
     - 0
     - linear
     - F/m
   * - CKAPPAS
     - 0.1
     - 2
     - 0.6
     - linear
     - V
   * - DWC
     - -4e-8
     - 8e-8
     - WINT
     - linear
     - m
   * - ACDE
     - 0.1
     - 1.6
     - 1
     - linear
     - m/V
   * - MOIN
     - 5
     - 25
     - 15
     - linear
     - none
   * - KT1
     - -1
     - 0.2
     - -0.11
     - linear
     - V
   * - KT2
     - -0.2
     - 0.2
     - 0.022
     - linear
     -
   * - UTE
     - -3
     - 0.5
     - -1.5
     - linear
     -
   * - UA1
     - -5e-9
     - 5e-9
     - 1e-9
     - linear
     - m/V
   * - UB1
     - -5e-18
     - 5e-18
     - -1e-18
     - linear
     - (m/V)\ :sup:`2`
   * - UC1
     - -5e-10
     - 5e-10
     - -5.6e-11
     - linear
     - V\ :sup:`-1`
   * - AT
     - 0
     - 2e5
     - 3.3e4
     - linear
     - m/s
   * - KT1L
     - -5e-8
     - 5e-8
     - 0
     - linear
     - V m

Every bound admits the value that the kit's own bins give the parameter at each judged geometry, P0 + PL/Leff + PW/Weff + PP/(Leff Weff) with Leff and Weff in the unit that the bin's BINUNIT sets, which is metres in these bins. The slow test of ``tests/test_bins.py`` reads those values with ngspice's ``showmod`` on the kit's devices and names every parameter, geometry and value that a bound leaves out. The kit's values are read for that test alone and enter no card and no start. It found the pfet_01v8_hvt U0 of 0.00187 to 0.00200 at the cell widths from 0.15x0.42 to 0.15x0.94 below the former low bound of 0.002, and its UTE of +0.096 at 0.15x0.42 and +0.012 at 0.15x0.64 above the former high bound of 0, so U0 now reaches down to 0.001 and UTE up to +0.5.

A parameter that joins a group starts at its BSIM4 default, except K3, NFACTOR, VOFF and PDITS, whose starts are explained in the next section. The lower bound of LPE0 lies above minus the least effective length that the LINT bound allows, 0.07 um, because BSIM4 stops on LPE0 below minus Leff.

Why the groups hold what they hold
----------------------------------

The groups grew during the first fits, each member for a reason in the kit's own curves or in BSIM4's equations. The stage runs that compared each change with the group before it were not kept, so no before and after figures are given here. The kit figures below are from the sweep report of ``kicard sweep --cells inv_8``, as ``make check`` runs it.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - member
     - reason
   * - ETAB, K3B, CDSC, CDSCB and CDSCD in short
     - The threshold and the subthreshold swing of the cell geometries change with body bias more than K1, K2 and the length terms can follow.
   * - DVT0W, DVT1W, DVT2W, K3 and W0 in short, K3 starting at 0
     - The kit's threshold depends on width at L = 0.15 um. For pfet_01v8_hvt at 27 C it is 0.8664, 0.8643, 0.8772, 0.8891 and 0.8932 V at W = 0.42, 0.64, 0.79, 0.94 and 1 um. BSIM4's default K3 of 80 raises the threshold of narrow devices instead.
   * - VOFFL in short, and LPE0 down to -6e-8 m
     - The kit's pfet_01v8_hvt threshold at 27 C falls from 1.1079 V at 10x10 to 1.0046 V at 3 Lmin and 0.8932 V at L = 0.15 um, W = 1 um, a roll-off that the cosh term of DVT0 and DVT1 cannot follow at both lengths.
   * - A0, AGS, KETA and PDIBLC2 in short, and the 10x10 saturation sweep in its target
     - No stage before temp would otherwise target the 10x10 saturation sweep.
   * - the 10x10 threshold at weight 50 in the short target
     - K3, W0, K3B, LPE0 and LPEB also move the 10x10 threshold, which the vth stage has already fitted.
   * - DVTP0 in vth, up to 1e-7 m
     - The reference method names it with the threshold. On the 10x10 device alone it trades with VTH0. With DVTP1 = 0 its threshold term is n vt ln(1 + 2 DVTP0 / Leff), so the bound keeps a value that the 10x10 device cannot decide from moving the Lmin thresholds by more than about 33 mV.
   * - WETA0, WETAB and WKT1, WKT2, the first terms of the card form
     - No unbinned term couples width to drain bias or temperature, while the kit's bins do. The reach of the card form in the sweep report gives the least worst threshold error with and without them.
   * - RSH, WR and PRWG in short
     - The kit's device wrapper adds a sheet resistance of 89.1/W + 443.5 ohm per square (nfet_01v8) on NRS = NRD = 0.14/W squares, so the series resistance grows faster than 1/W at narrow widths.
   * - DWC, ACDE and MOIN in overlap
     - DWC no longer follows WINT, so the gate charge of the cell widths is set by the charge itself. ACDE and MOIN shape the inversion and accumulation charge that the cv stage's NGATE would otherwise take up.
   * - the threshold alone in the vth target
     - A log10(Id) band in the vth target lets the starting swing pull K1 and K2 away from the threshold.
   * - NFACTOR starting at 2.5 and VOFF at -0.15
     - From NFACTOR = 1 the swing stage of pfet_01v8_hvt can end at NFACTOR's lower bound.
   * - PDITS starting at 0.01
     - At PDITS = 0 the Jacobian columns of PDITSD and PDITSL are zero, since both only scale the PDITS term.
   * - the 10x10 output sweep in the dits target
     - Without it PDITS can make the 10x10 output conductance negative, which stops the Rout figure.
   * - DTOX in cv instead of TOXP
     - With TOXP fitted, Cgg at the oxide stage's point barely depends on TOXE, so a second pass could leave TOXE at a bound. TOXP = TOXE - DTOX keeps the oxide stage determined in every pass.
   * - Cgd in the overlap target, and the drain side tied to the source side
     - Moving CGSO into CGDO leaves Id and Cgg equal at every bias but moves the gate to drain charge, which a cell's delay feels through the Miller effect. Cgg cannot see how the overlap charge divides, so the stage fits Cgd as well and the card keeps the kit's symmetric split.
   * - DLC, CGSL and CKAPPAS in overlap
     - With DLC tied to LINT the charge of the cell geometries takes the channel length of the current fit. Cgg of the cell geometries in depletion and inversion has the shape of a bias-dependent overlap.
   * - KT1L in temp
     - The kit's pfet_01v8_hvt threshold falls from 27 C to 125 C by 168.9 mV at L = 0.15 um, W = 0.42 um and by 138.2 mV at 10x10.
   * - no Cgg in the temp target
     - No temp parameter is a C-V parameter. The Cgg mark at -40 C and 125 C is still judged in the stage's figure.

Card form
---------

A card is one ``.model`` with no LMIN, LMAX, WMIN or WMAX. Beside its base parameters it carries size terms, with BINUNIT = 1, so that a parameter P takes the value P + LP/Leff + WP/Weff + PP/(Leff Weff) with Leff and Weff in um. Which terms a flavour's card carries is its card form, the committed file ``forms/FLAVOUR.toml``. It lists groups of terms, each with the figure that admitted it, and ``kicard fit`` reads it at the start of every fit. A form holds at most 24 terms.

A term of the vth, swing, mobility or short group is fitted in the short stage, because the stages before it read only the 10x10 device, where a size term cannot be told from its base. A term of the temp group is fitted in the temp stage. A term of any other group, a name that is no L, W or P term of a base parameter, a repeated term and a 25th term are refused with their names. Every term starts at zero. The fit report lists each term with its value, its bounds and the figure that admitted it, names a term that ends on its bound, and gives the card's parameter count beside the kit's over the bins that the judged geometries use. A card file that ``kicard marks`` judges must carry every term of its flavour's form.

A term may move its base, at the least effective size that the LINT and WINT bounds allow, by the base's whole bound range either way. That size is 0.07 um in length (0.15 um less twice 0.04 um) and 0.26 um in width (0.42 um less twice 0.08 um), and their product for a P term. BSIM4 stops on a card whose VSAT or PCLM is not positive at some size, so the terms of those two share half of the base's low bound among them instead. The fit state is kept only for the form that made it, so a changed form starts the fit afresh.

Selection of size terms
~~~~~~~~~~~~~~~~~~~~~~~

``python scripts/select_terms.py FLAVOUR BUILD`` chooses the form from a finished fit in BUILD, whose form is the committed one. Each probe adds one candidate group to the form and refits short, dits, cv, overlap and temp once from the finished card, with every new term starting at zero, and judges the card as ``kicard marks`` does. Every probe runs twice, the second time from a start with every parameter of those stages moved inwards by 1e-6 of its bound range, and the spread between the two runs is the noise of the optimiser's path. Two runs from one start give the same figures to every digit, so a plain repeat measures no noise at all. First each group is tried alone on the committed form. The groups that it admits are then added one at a time, largest gain first, each kept only if it still gains on the form so far.

A probe is admitted, refused or undecided. It is admitted when it lowers the worst judged Id error, the worse of its two runs against the worse of the reference's, by at least one point and by more than the larger spread of the two. A smaller gain is undecided while the spread could lift it to one point, and refused otherwise. A probe is refused as well when another figure grows by more than one point of its own kind, 1% of Cgg, Cgd or the mid-supply current or 0.01 decade of log10(Id), or when a scaling score (the worst Id error of the L array, the W array and the geometries between) grows by more than 5 points, because a card that fits the judged geometries and drifts between them serves no cell that the judged geometries do not hold. A probe is undecided whenever a run of it or of its reference stopped on a run limit, since where such a fit stops depends on its path. The table names those stages and, for a whole fit, the stages whose figure the finished card misses. A missed stage decides nothing, because the committed form's own fit misses its marks.

The screen refits from the finished card, and a card made that way need not be the card that the fit from the start makes. So when the screen has grown the form, the run fits the committed form and each grown form from the start, each twice, the second time from a start nudged inwards by 1e-6 of every bound range, in folders of their own with a copy of the kit curves. From the longest grown form to the shortest, it keeps the first whose whole fits gain on the committed form's by the same rules, with the larger spread of the two pairs of whole fits as the noise. A whole fit moves further with its start than a refit from the finished card does, so the screen's spread is no noise for it. The run writes its form beside its probes in ``BUILD/select/FLAVOUR/``, and the committed forms are copies of those files. The run is outside CI.

Each probe is kept in ``BUILD/select/FLAVOUR/probes.json`` under a key that holds its terms, its repeat and the digests of the kit curves and of the start card, so a stopped run picks up where it stopped and a probe made on other curves or from another card runs again.

No selection table stands here. The last run, at commit 0e51176, read probes of two earlier commits from a probe file outside the repository, under keys that named neither the curves nor the start card, and its whole fits decided with the screen's spread as their noise. No one command can make its tables again. Both committed forms keep WETA0, WETAB, WKT1 and WKT2 until the selection runs by the rules above. Each card fits 69 parameters and writes 148 in its one ``.model``. The kit gives the judged geometries of nfet_01v8 4 bins with 1277 parameters, since W = 0.42 and 0.52 um share one, and those of pfet_01v8_hvt 5 bins with 1550, from the fit reports of ``make sweep fit CELLS="inv_8 nand2_1 buf_1" BUILD=/tmp/r26/build`` at commit 402be78.

Run counts and wall time
------------------------

A stage's run limit is a count of runs for each parameter and one more, with counts of its own for the later pass, which starts from the converged result of the first. The counts are 80 for the short stage, 60 for the temp stage, 40 for the start estimate and 30 for every other stage in the first pass, and 30 for the short stage and 20 for every other stage in the second. They were chosen from the runs below, which are from ``make sweep fit CELLS="inv_8 nand2_1 buf_1" BUILD=/tmp/r27/build JOBS=2`` at commit 5372b11, whose counts were larger (100 and 80 for short and temp in the first pass, 60 and 30 in the second), so that no limit ended a stage there. Each entry gives the runs and the Jacobians. Every stage and both start estimates converged, each after two rounds but for the second-pass dits stage of nfet_01v8 and overlap stage of pfet_01v8_hvt, whose first round already fell by less than 1%. The largest share of a limit that a stage took is 85% (the nfet_01v8 first-pass short stage, 2249 of 2640).

==========  ====  =====  =====  ==========  ==========  ==========  ==========
stage       n     limit  limit  nfet 1      nfet 2      pfet_hvt 1  pfet_hvt 2
                  1      2
==========  ====  =====  =====  ==========  ==========  ==========  ==========
estimate    11    480           180, 15                 156, 13
oxide       1     60     40     18, 4       8, 4        15, 6       8, 4
vth         4     150    100    32, 6       32, 6       35, 7       41, 6
swing       3     120    80     26, 3       34, 5       26, 3       31, 6
mobility    4     150    100    35, 7       35, 7       35, 7       45, 9
short       32    2640   990    2249, 67    304, 9      1603, 48    635, 19
dits        3     120    80     28, 7       4, 1        68, 17      28, 7
cv          2     90     60     12, 4       12, 4       21, 5       15, 5
overlap     10    330    220    99, 9       55, 5       132, 12     33, 3
temp        10    660    220    246, 11     134, 6      450, 20     156, 7
total             4800   1890   2925        618         2541        992
==========  ====  =====  =====  ==========  ==========  ==========  ==========

With the figure evaluations and the closing pass-mark runs, nfet_01v8 made 3591 ngspice runs in 22.8 core-minutes and pfet_01v8_hvt 3581 runs in 29.6 core-minutes, while other runs shared the machine's cores.

The pinned ``.ci/run`` at commit 54b005e, with the committed limits, took 2802 s on two cores. Its two fits ran side by side at 23.1 and 28.9 core-minutes with the same runs and figures as the table, so the rest of ``make check`` took about 17.8 minutes and leaves each fit about 32.2 minutes of its core within the 50 that CI may take. At the time a run that each stage took in that CI, the limits of both passes add up to 34.3 core-minutes for nfet_01v8 and 40.7 for pfet_01v8_hvt, of which the short stage gives 28 and 31 minutes at 0.46 and 0.52 s a run. The limits therefore do not fit the budget, and row ``scope:cost:fit_limits`` of ``signoff/pending`` holds it. A refit whose stage would need its whole limit would pass 50 minutes, while one that converges as the table's did stays within it.

The tables that follow, up to the section Misses, are older. They are from ``make fit CELLS=inv_8 BUILD=/tmp/k7d/build``, run on 20 December 2026 at commit 20acbbd, before the sweep held the geometry arrays, the short stage read the L array and the stages ran in rounds, on a build folder that held only the kit curves and sweep reports of ``kicard sweep --cells inv_8``. The acceptance figures on the finished cards of that run are these.

==========  =====================================  =====================================
stage       nfet_01v8                              pfet_01v8_hvt
==========  =====================================  =====================================
oxide       -0.18%, met                            -0.62%, met
vth         -0.92 mV at ``|Vbs|`` = 1.8 V, met     +0.86 mV at ``|Vbs|`` = 0, met
swing       -0.018 decade, met                     -0.077 decade
mobility    +2.29%, met                            -0.73%, met
short       +17.85%, -0.178 decade                 +14.18%, -0.201 decade
dits        +17.85%                                -10.67%, +0.079 decade
cv          +0.27%, met                            +0.91%, met
overlap     +4.95%, met                            +12.12%
temp        +20.37%, -0.312 decade, +7.38%         +20.67%, +0.305 decade, -19.31%
==========  =====================================  =====================================

The pass marks on the finished cards, worst at each temperature:

===========  ========================  ========================  ========================
temp (C)     Id error                  log10(Id) error           Cgg error
===========  ========================  ========================  ========================
nfet -40     +15.80%                   -0.312 decade             +7.38%
nfet 0       +17.17%                   -0.218 decade             +4.80%
nfet 27      +17.85%                   -0.178 decade             +4.95%
nfet 100     +19.29%                   +0.282 decade             +5.34%
nfet 125     +20.37%                   +0.301 decade             +5.44%
pfet -40     +20.67%                   +0.305 decade             +17.90%
pfet 0       +16.77%                   -0.215 decade             -12.54%
pfet 27      +14.18%                   -0.201 decade             +12.12%
pfet 100     -18.53%                   -0.224 decade             -16.72%
pfet 125     -19.11%                   -0.249 decade             -19.31%
===========  ========================  ========================  ========================

Beside the reach of the card form, the cards' own worst threshold errors on the points of the reach are these.

=================  =====================================  =====================================
card               worst (mV)                             worst multiple
=================  =====================================  =====================================
nfet_01v8          +6.54 at W = 0.42 um, ``|Vds|`` =      +1.938 at the same point, against the
                   1.8 V, Vbs = 0, 125 C, against the     form's 0.385
                   form's 1.30
pfet_01v8_hvt      +11.00 at W = 0.42 um, ``|Vds|`` =     -2.309 at W = 0.64 um, ``|Vds|`` =
                   0.05 V, ``|Vbs|`` = 0.6 V, -40 C,      1.8 V, ``|Vbs|`` = 1.8 V, -40 C,
                   against the form's 3.37                against the form's 0.771
=================  =====================================  =====================================

At ``|Vgs|`` = 1.79 V, ``|Vds|`` = 1.8 V and Vbs = 0, where cell delay is set, the cards' error in Id at the cell widths is this, from ``python scripts/drive_current.py FLAVOUR /tmp/k7d/build`` on the cards of the run above.

=================  ==========  =========  =========  =========  =========  =========
card               W (um)      -40 C      0 C        27 C       100 C      125 C
=================  ==========  =========  =========  =========  =========  =========
nfet_01v8          0.42        +7.72%     +7.57%     +7.44%     +6.71%     +6.28%
nfet_01v8          0.52        +7.20%     +7.27%     +7.33%     +7.21%     +7.00%
nfet_01v8          0.65        +3.60%     +3.36%     +3.29%     +3.04%     +2.85%
pfet_01v8_hvt      0.42        -3.33%     -2.54%     -2.42%     -3.21%     -3.67%
pfet_01v8_hvt      0.64        +4.62%     +3.81%     +3.28%     +2.31%     +2.31%
pfet_01v8_hvt      0.79        +3.79%     +3.22%     +2.80%     +1.80%     +1.63%
pfet_01v8_hvt      0.94        +3.39%     +2.94%     +2.56%     +1.46%     +1.17%
pfet_01v8_hvt      1           +3.31%     +2.87%     +2.50%     +1.37%     +1.03%
=================  ==========  =========  =========  =========  =========  =========

Misses
------

Neither card meets its pass marks, so neither is published. The table gives the worst errors over every judged geometry and temperature of the refit in the pinned ``.ci/run`` at commit 5372b11, with the committed forms, the stop of the section Optimiser, the mid-supply target, the drain-side overlap tied to the source side and Cgd in the overlap target. ``make sweep fit CELLS="inv_8 nand2_1 buf_1" BUILD=/tmp/r27/build JOBS=2`` at the same commit and the pinned ``.ci/run`` at commit abf16f1, with the committed run limits, gave the same figures to the printed digit, and every stage of those refits converged. The pinned ``.ci/run`` at commit 584c5e9, whose fitter and run limits are those of abf16f1, ran on a faster machine, with fits of 8.2 and 12.9 core-minutes, and took other paths. Its nfet_01v8 refit converged at +23.84% of Id, 0.03 point from the table. Its pfet_01v8_hvt refit took 1976 runs in the first-pass short stage, against 1603, and stopped its second-pass temp stage on its run limit of 220 runs, unconverged and still falling by 16.6% in its one round, with a worst Id error of +27.36% in saturation at 125 C on the 10x10 device.

=================  ====================================  ====================================
figure             nfet_01v8                             pfet_01v8_hvt
=================  ====================================  ====================================
Id                 +23.83%, output sweep, 125 C,         +24.36%, saturation, -40 C,
                   0.45 x 1                              0.15 x 0.64, ``|Vbs|`` = 1.8 V
log10(Id)          +0.319 decade, linear, 125 C,         +0.343 decade, saturation, -40 C,
                   0.15 x 0.42, ``|Vbs|`` = 1.2 V        0.45 x 1, ``|Vbs|`` = 1.8 V
Cgg                +15.20%, -40 C, 0.15 x 0.42,          +46.22%, -40 C, 0.15 x 0.79,
                   ``|Vgs|`` = -0.475 V                  ``|Vgs|`` = -0.275 V
Cgd                +6.99%, 125 C, 0.15 x 0.42            +24.91%, 125 C, 10 x 10
mid-supply         -11.92%, 125 C, W = 0.42 um           +19.67%, -40 C, W = 0.64 um
threshold, cell    +7.69 mV, 1.769 times                 +11.54 mV, 2.090 times
length
threshold, judged  -13.00 mV, 2.962 times                +20.24 mV, 3.729 times
=================  ====================================  ====================================

Up to commit 599ba6d the same refit gave +22.76% and +24.40% of Id, 13.58% and 45.31% of Cgg and -11.47% and +13.21% of the mid-supply current, on stages that stopped on a loose step tolerance and, for the pfet_01v8_hvt start estimate, on its run limit. The converged fits are not better by these figures, since the stages minimise a sum of squares and not the worst error, and the earlier pfet_01v8_hvt figures came from one path among others that a nudge of its start could take, as the section Spread shows.

Against the reach in the sweep report, both fall short of what their form can reach at the cell length with the drain part free in temperature, by a factor of 4.6 for nfet_01v8 and 2.7 for pfet_01v8_hvt in threshold multiples. With the drain part apart from temperature the bounds are 1.245 and 2.517 times, so nfet_01v8 lies above its bound and pfet_01v8_hvt below it.

The mid-supply target does not bring the mid-supply current within a few percent. The table compares three fits on the same kit curves, each with both flavours' ``make check`` lines and two workers. The first is the code of commit 52dbaf4, whose width terms had the bounds of the plan's first form and which had no mid-supply target. The second is ``python scripts/fit_without_mid.py FLAVOUR BUILD``, which takes the target out of the present fit. The third is the present fit, as in ``.ci/run`` at commit f711c67. The scores are the worst Id errors of the L array, the W array and the geometries between.

=================  ===============  ===============  ===============  ========================  ===========================
card               fit              Id               mid-supply       scores                    mid-supply worst at
=================  ===============  ===============  ===============  ========================  ===========================
nfet_01v8          52dbaf4          +21.68%          not measured     44.7%, 63.3%, 41.0%
nfet_01v8          no target        +23.61%          -11.71%          60.5%, 62.0%, 48.2%       W = 0.42 um, 125 C
nfet_01v8          present          +22.82%          -11.17%          53.2%, 61.7%, 44.2%       W = 0.42 um, 125 C
pfet_01v8_hvt      52dbaf4          +25.84%          not measured     66.5%, 66.4%, 72.5%
pfet_01v8_hvt      no target        +21.19%          +8.62%           47.7%, 28.5%, 43.0%       W = 0.64 um, -40 C
pfet_01v8_hvt      present          +23.64%          +12.67%          56.8%, 33.2%, 53.5%       W = 1 um, -40 C
=================  ===============  ===============  ===============  ========================  ===========================

The first two differ only in the bounds of WETA0, WETAB, WKT1 and WKT2 and in their place within their groups, and none of the four ends near a bound, so the optimiser's path alone moves the worst Id error by 1.9 to 4.7 points and the nfet_01v8 L array by 15.8 points. Repeated runs of one fit give the same figures to every printed digit, so this spread lies between fits that differ in a setting, not between runs. Against it, the target moves the nfet_01v8 mid-supply current by 0.5 points and leaves the pfet_01v8_hvt one 4.0 points worse, so a target of weight 10 among the temp stage's hundreds of entries does not decide the current ratio near mid-supply. The present fit's nfet_01v8 L array is 8.5 points worse than at 52dbaf4, at L = 0.18 um, W = 5 um, where the worst error runs from +42.10% to +53.18%. ``python scripts/score_moves.py BEFORE/fit.json AFTER/fit.json`` names every scaling-score point that moves by more than 10 points between 52dbaf4 and the present fit.

=================  ===========  ================  ================  ==========
card               L x W (um)   52dbaf4           present           change
=================  ===========  ================  ================  ==========
nfet_01v8          0.18 x 5     +42.10%           +53.18%           +11.08
nfet_01v8          0.165 x 5    +33.89%           +44.20%           +10.31
pfet_01v8_hvt      0.15 x 5     +66.46%           -32.37%           -34.10
pfet_01v8_hvt      0.25 x 5     -42.93%           -53.53%           +10.59
pfet_01v8_hvt      0.15 x 1.5   +44.66%           +26.61%           -18.05
pfet_01v8_hvt      0.15 x 3     +66.38%           +33.24%           -33.13
pfet_01v8_hvt      0.165 x 5    +72.46%           -37.79%           -34.67
pfet_01v8_hvt      0.21 x 5     -41.78%           -53.49%           +11.71
pfet_01v8_hvt      0.15 x 2.1   +59.61%           +29.33%           -30.29
pfet_01v8_hvt      0.15 x 4.6   +66.77%           -31.25%           -35.53
=================  ===========  ================  ================  ==========

The last column is the change in the error's magnitude, in points.

Neither the form nor a larger weight brings both currents within a few percent without costing more elsewhere. The first rows of the table refit the temp stage alone from the finished cards of ``make sweep fit CELLS="inv_8 nand2_1 buf_1" BUILD=/tmp/r26/build`` at commit 402be78 with the mid-supply target at weight 10, 30 and 100, by ``python scripts/mid_weight.py FLAVOUR /tmp/r26/build WEIGHT temp`` at commit 23bc66d. The other rows are whole fits with the lines of ``make check`` and BLAS on one thread. The committed forms are those of ``/tmp/r26/build``. The saturation group and the saturation group with WVTH0 are the pfet_01v8_hvt forms that the selection's screen admitted, fitted by ``kicard fit`` at commits 50935f2 and 53da30c on copies of the kit curves of ``make sweep fit CELLS="inv_8 nand2_1 buf_1" BUILD=/tmp/r18/build`` at commit 20da3ea. Weight 100 is the whole fit of both committed forms by ``python scripts/mid_weight.py FLAVOUR /tmp/w100/build 100 whole`` at commit 23bc66d, on a copy of the kit curves of ``/tmp/r26/build``. Every figure is the worst error's magnitude over the judged geometries and every temperature, and the scores are those of the L array, the W array and the geometries between.

=============================  ==================  ==================  ==================================
fit                            nfet_01v8 Id, mid   pfet_01v8_hvt Id,   scores, nfet_01v8 / pfet_01v8_hvt
                                                   log10(Id), mid
=============================  ==================  ==================  ==================================
temp alone, weight 10          22.77%, 11.40%      24.40%, 0.296,      53.16%, 61.89%, 44.31% /
                                                   13.21%              51.51%, 31.59%, 47.77%
temp alone, weight 30          24.15%, 9.56%       24.66%, 0.310,      53.46%, 61.72%, 44.31% /
                                                   7.60%               53.65%, 31.90%, 50.01%
temp alone, weight 100         26.18%, 6.93%       26.15%, 0.370,      52.49%, 62.54%, 44.31% /
                                                   3.96%               55.81%, 33.69%, 52.28%
committed forms                22.76%, 11.47%      24.40%, 0.296,      53.12%, 61.96%, 44.31% /
                                                   13.21%              51.51%, 31.59%, 47.77%
saturation group                                   28.87%, 0.378,      43.51%, 36.56%, 51.00%
                                                   5.32%
saturation group and WVTH0                         31.04%, 0.372,      50.92%, 35.60%, 45.07%
                                                   17.94%
weight 100                     27.93%, 4.16%       22.54%, 0.424,      62.82%, 57.77%, 56.44% /
                                                   13.18%              63.51%, 37.75%, 57.26%
=============================  ==================  ==================  ==================================

The saturation group brings pfet_01v8_hvt's mid-supply current within 5.32% at every cell width and temperature, and costs 4.47 points of Id and 0.082 decade. With WVTH0 as well the current moves back out to 17.94%. From the finished card the temp stage alone brings pfet_01v8_hvt's current within 3.96% at weight 100, yet the whole fit at that weight ends at 13.18%, no nearer than at weight 10. The whole fit brings nfet_01v8's current within 4.16%, and its L array and between scores grow by 9.70 and 12.13 points. The weight stays 10.

The path noise of a whole fit is as large as these moves. The fit with the saturation group ended at +28.87% with BLAS on one thread and at +23.26% with two, as the section Optimiser gives.

The next table gives the worst card-against-kit error in ps of each class of ``kicard cells inv_8 nand2_1 buf_1`` at the four corners of ``make check``, with the fitted cards of those whole fits. The rows of weight 100 are from ``kicard cells inv_8 nand2_1 buf_1 --corner cold_n40 --corner typ25 --corner hot100 --corner hot125 -j 8 --build /tmp/w100/build`` at commit 23bc66d. Every class misses its bound of 5% or 2 ps, so no cell enters a card library.

========  ================  ==================  ==========  ==========  ==========  ==========
cell      class             cards               cold_n40    typ25       hot100      hot125
========  ================  ==================  ==========  ==========  ==========  ==========
inv_8     slow-slew delay   committed forms     20.351      16.930      18.539      21.176
inv_8     slow-slew delay   saturation          20.477      17.103      16.662      16.944
inv_8     slow-slew delay   saturation, WVTH0   20.749      18.201      19.091      20.738
inv_8     slow-slew delay   weight 100          24.762      19.671      17.467      18.014
inv_8     other delay       committed forms     11.624      11.156      11.117      11.536
inv_8     other delay       saturation          11.714      11.267      10.833      10.766
inv_8     other delay       saturation, WVTH0   11.730      11.501      11.372      11.517
inv_8     other delay       weight 100          13.908      12.610      11.044      10.801
inv_8     slew              committed forms     9.151       9.383       8.846       9.225
inv_8     slew              saturation          9.706       10.685      12.488      12.704
inv_8     slew              saturation, WVTH0   9.055       8.977       10.700      11.040
inv_8     slew              weight 100          9.298       9.677       9.786       9.834
nand2_1   slow-slew delay   committed forms     36.616      31.376      29.454      31.042
nand2_1   slow-slew delay   saturation          36.693      31.559      27.591      27.499
nand2_1   slow-slew delay   saturation, WVTH0   36.754      32.678      30.323      30.855
nand2_1   slow-slew delay   weight 100          44.022      36.285      28.684      28.017
nand2_1   other delay       committed forms     13.357      17.194      18.403      18.838
nand2_1   other delay       saturation          13.423      17.259      18.400      18.688
nand2_1   other delay       saturation, WVTH0   13.458      17.280      18.641      19.044
nand2_1   other delay       weight 100          15.970      18.778      18.469      18.249
nand2_1   slew              committed forms     8.716       9.525       8.939       9.255
nand2_1   slew              saturation          8.556       9.291       10.314      10.674
nand2_1   slew              saturation, WVTH0   8.702       9.441       8.957       9.237
nand2_1   slew              weight 100          8.631       9.837       12.483      13.838
buf_1     slow-slew delay   committed forms     11.991      14.441      20.881      23.737
buf_1     slow-slew delay   saturation          11.332      13.537      18.655      20.388
buf_1     slow-slew delay   saturation, WVTH0   11.128      14.294      20.533      22.737
buf_1     slow-slew delay   weight 100          15.468      15.048      15.460      15.889
buf_1     other delay       committed forms     4.002       4.456       10.194      10.929
buf_1     other delay       saturation          3.803       7.767       9.963       10.837
buf_1     other delay       saturation, WVTH0   3.703       4.034       10.214      11.139
buf_1     other delay       weight 100          133.850     4.910       8.408       9.320
buf_1     slew              committed forms     3.523       4.400       5.434       5.742
buf_1     slew              saturation          6.081       6.704       7.887       8.433
buf_1     slew              saturation, WVTH0   5.082       5.769       7.342       8.034
buf_1     slew              weight 100          177.022     5.033       8.247       9.262
========  ================  ==================  ==========  ==========  ==========  ==========

The mid-supply current alone does not set the slow-slew delay. With the saturation group the slow-slew errors of inv_8 and nand2_1 fall by 1.9 to 4.2 ps at hot100 and hot125, while their slew class grows by up to 3.6 ps. At weight 100 their slow-slew errors grow by 2.7 to 7.4 ps at cold_n40 and typ25, and buf_1's delay and slew at cold_n40 miss by 12% at the largest load, 133.9 and 177.0 ps.


That reach lets the drain-bias part of the threshold move freely with temperature. A card cannot do that in full. BSIM4 takes phi and vbi at TNOM, and its DIBL terms have no temperature coefficient, so drain bias and temperature meet in a card's threshold only through terms that scale with the thermal voltage, such as CDSCD in the swing and DVTP1 in the DITS term. The sweep report therefore solves the programme once more with the drain part apart from temperature, at the cell length and over the judged geometries, as the kicard reference manual describes in its section "Device curves". The true reach of a card lies between the two. The figures below are from ``kicard sweep --cells inv_8 -j 2 --build build``.

=================  ============================  ===============  =====================  =====================
card               width terms                   geometries       drain with             drain apart from
                                                                  temperature            temperature
=================  ============================  ===============  =====================  =====================
nfet_01v8          none                          cell length      6.36 mV, 1.788 times   6.84 mV, 1.937 times
nfet_01v8          none                          judged           6.36 mV, 1.788 times   7.09 mV, 1.966 times
nfet_01v8          WETA0, WETAB, WKT1, WKT2      cell length      1.30 mV, 0.385 times   4.42 mV, 1.245 times
nfet_01v8          WETA0, WETAB, WKT1, WKT2      judged           3.69 mV, 0.965 times   6.58 mV, 1.915 times
pfet_01v8_hvt      none                          cell length      21.57 mV, 3.852 times  21.99 mV, 4.051 times
pfet_01v8_hvt      none                          judged           21.57 mV, 3.852 times  21.99 mV, 4.051 times
pfet_01v8_hvt      WETA0, WETAB, WKT1, WKT2      cell length      3.37 mV, 0.771 times   13.63 mV, 2.517 times
pfet_01v8_hvt      WETA0, WETAB, WKT1, WKT2      judged           8.56 mV, 1.462 times   15.68 mV, 2.961 times
=================  ============================  ===============  =====================  =====================

With the drain part apart from temperature, neither flavour can meet the Id mark near threshold at every cell width, bias and temperature with the width terms of the plan, and nfet_01v8's card, at 1.938 times, lies within a factor of 1.6 of that bound. Over the judged geometries the same terms leave pfet_01v8_hvt above 1 even with the drain part free in temperature.

The 3 Lmin device sets most of nfet_01v8's misses. Its threshold error runs from -0.4 mV at -40 C to -10.0 mV at 125 C on the linear sweep at Vbs = 0, while the 10x10 device runs from -2.3 to +4.3 mV and the cell widths stay within 6.5 mV. KT1L/Leff and WKT1/Weff are the only size terms of the temperature coefficient, so one card cannot give the 3 Lmin device a temperature coefficient outside those of the lengths on either side of it. These figures are from ``python scripts/threshold_map.py nfet_01v8 /tmp/k7d/build`` on the card of the run above.

For pfet_01v8_hvt the worst Id and Cgg errors lie on the cell widths at -40 C, and the overlap stage misses its figure by +41.06% of Cgg and +23.41% of Cgd at 27 C, at the flat band of the section Gate capacitance and the overlap split.

Each stage shares one parameter set among every geometry that it reads. ``python scripts/stage_alone.py FLAVOUR BUILD STAGE ROLE`` refits one stage of a finished card on the geometries of one role alone, with the stage's other targets kept, and gives every geometry's worst errors before and after. Run on the nfet_01v8 card of ``make fit CELLS=inv_8 BUILD=/tmp/k8/build`` at commit 20acbbd, which gave the same figures as the run above, it gives the worst Id error below.

=======================================  ==========  ==========  ==========  ==========  ==========
nfet_01v8 card                           -40 C       0 C         27 C        100 C       125 C
=======================================  ==========  ==========  ==========  ==========  ==========
10x10, finished card                     -9.76%      +4.75%      +3.51%      +6.67%      +8.84%
10x10, temp on the 10x10 device alone    +2.84%      +3.53%      +3.51%      +3.23%      +3.02%
3 Lmin, finished card                    +15.72%     +17.17%     +17.85%     +19.29%     +20.37%
3 Lmin, temp on the 10x10 device alone   +12.19%     +14.96%     +17.85%     +27.84%     +32.31%
3 Lmin, short on the 3 Lmin device       -21.33%     -11.75%     -7.51%      +12.39%     +16.44%
alone
=======================================  ==========  ==========  ==========  ==========  ==========

The temp stage meets the Id mark on the 10x10 device at every temperature once it serves that device alone, while the 3 Lmin device then reaches +32.31% and the cell widths -19.27% at 125 C. One UTE, UA1, UB1, UC1 and AT cannot give the 10x10 and the short devices their own temperature dependence of the current. The short stage on the 3 Lmin device alone, with its 10x10 targets kept, still leaves -7.51% at 27 C, the temperature that it fits, and the cell widths lose every fit. With the groups of the long device fixed, the card's length terms cannot reach the 3 Lmin device's own current within the Id mark.

Gate capacitance and the overlap split
--------------------------------------

Cgg does not fix how the overlap charge divides between source and drain, and the cells feel that split through the Miller charge. The card therefore ties CGDO, CGDL and CKAPPAD to the source side, as the kit's devices have them, and the overlap stage fits Cgd beside Cgg. Before the tie, the overlap stage had used the split to absorb misses of another kind. nfet_01v8 had ended with CGDO at 0.59 of CGSO and CKAPPAD at 0.1 against CKAPPAS at 2, and pfet_01v8_hvt with CGSO, CGDO and CF at about 1e-20 and CGSL ten times CGDL. The table gives the overlap stage's own figure at 27 C and the card's worst Cgg over every temperature. The first row is the refit of ``.ci/run`` at commit f058c4c and the second the refit above.

========================  ==============================  ==============================
overlap stage and card    nfet_01v8                       pfet_01v8_hvt
========================  ==============================  ==============================
free split, stage         Cgg +4.66%                      Cgg +12.02%
free split, card Cgg      +9.61%                          -20.13%
tied, stage               Cgg -8.59%, Cgd -4.56%          Cgg +41.06%, Cgd +23.41%
tied, card Cgg and Cgd    +13.58%, +6.89%                 +45.31%, +23.82%
========================  ==============================  ==============================

The pfet_01v8_hvt miss lies at the cell widths near ``|Vgs|`` = -0.3 to -0.5 V, where the card's Cgg rises into accumulation about 40% above the kit's, and at the 10x10 device on the rise into inversion. Its cause is the C-V flat band. In capMod 2 BSIM4 takes the flat band from VTH0, K1 and the roll-off terms, which the current stages fit, and no C-V parameter moves it. The kit's K1 at L = 0.15 um is 0.85, about twice the 0.44 of its 10x10 bin, while the card has one K1 of 0.45 for every length. The kit's flat band at the cell widths therefore lies at -0.74 to -0.78 V and the card's at -0.32 to -0.36 V. The Cgg sweep ends at -0.5 V, so it sees the card's edge of accumulation and not the kit's. The stage's figure follows no bound, sign or target of its own, as one-change probes of the finished card of the refit of ``.ci/run`` at commit 746314c showed.

==========================================================  ==================
probe, then the overlap stage refitted                      stage figure
==========================================================  ==================
none                                                        +12.02%
ACDE low bound 0.1 to 0.01                                  -12.49%
MOIN low bound 5 to 1                                       -11.91%
NOFF high bound 4 to 10                                     +12.02%
CKAPPAS low bound to 0.02                                   +11.99%
the 3 Lmin device added to the targets                      -10.94%
DTOX and NGATE freed in the stage                           +11.15%
LVTH0, LK1 and LK2 started at the kit's K1 and K2 at the    +9.87%
cell length, short, dits, cv and overlap refitted
the same terms started at zero                              -12.37%
==========================================================  ==================

With K1 near the kit's at the cell length the stage moves CGSO, CF, ACDE and MOIN back off zero and off their bounds, to near the kit's own values, and the 27 C Id error falls from +18.94% to +12.30%. Started at zero, the fit leaves LK1 at zero with or without a Cgg target, and a start taken from the kit's model parameters is no measurement of kicard's own. The start must therefore come from the kit's curves, and the threshold cannot give it. Fitted to V0 + K1 (sqrt(phi - Vbs) - sqrt(phi)) - K2 Vbs over the four body biases, the kit's 100 nA threshold at 0.15x1 gives K1 = 0.40 against 0.44 at 10x10, because the kit's other body terms cancel its larger K1 in the current. The flat band gives it instead. The gate shift that lays the card's dCgg/dVgs on the kit's on the accumulation branch at 0.15x1 is -0.40 V, which with the zero-bias threshold held means K1 = 0.89 at the cell length. Started there, on the finished card of the present fit, with one pass of short, dits, cv, overlap and temp, the three terms moved the card's worst errors over every temperature as the table shows.

=================================  ==========  ==========  ==========  ==========
pfet_01v8_hvt, LVTH0, LK1, LK2     Id          log10(Id)   Cgg         Cgd
=================================  ==========  ==========  ==========  ==========
not carried (the refit above)      +24.40%     +0.296      +45.31%     +23.82%
started at zero                    +20.74%     -0.285      +47.89%     +24.56%
started at the flat band           +20.47%     -0.295      +19.87%     +17.31%
started at the kit's K1 and K2     +20.32%     -0.304      +21.34%     +17.95%
=================================  ==========  ==========  ==========  ==========

These probes ran on copies of the code and the build outside the repository, one change at a time, and are not kept. nfet_01v8 has the same gap, with the kit's flat band at the cell widths at -0.87 V against the card's -0.58 V. The start from the flat band is now the fit's own, as the section Flat-band start describes. The committed forms do not carry LVTH0, LK1 and LK2, so the overlap stage keeps its miss until the selection decides on them (row ``scope:stage:flat_band``).

Oracle cards
------------

The threshold programmes bound what a form can do near threshold. The oracle cards measure the rest of the reach on the current itself. ``kicard reach --device FLAVOUR`` takes the finished card of a build and fits two oracle cards to each judged geometry alone. ``make reach`` runs it for the flavours of the sample and copies its figures into ``reach/FLAVOUR.json`` and ``reach/FLAVOUR.md``, which the fit report prints in its section "Oracle cards" beside the one card's figures. The report says whether the committed figures were made on the same kit curves, card form and card as the fit.

The staged oracle keeps the oxide, vth, swing and mobility stages of the card, which read the 10x10 device only, and refits short, dits, cv, overlap and temp with the committed form. Every one of those stages except cv reads the oracle's own geometry alone, with the first target of each temperature, curve and region of the stage at its weight, so the 10x10 anchor and the L array drop out. cv stays on the 10x10 device, because DTOX and NGATE act on the drain current, and a cv stage that read a short device would trade the current for Cgg. The freed oracle starts from the staged one and fits the vth, swing and mobility groups in its short stage as well, with the parameters that no stage of the card fits in the stage whose targets feel them.

=========  ==================================================================================
stage      parameters that the freed oracle adds
=========  ==================================================================================
short      the vth, swing and mobility groups, NDEP, XJ, NSD, DVTP1, CIT, A1, A2, RDSWMIN, PRWB, PDIBLC1, PDIBLCB, DROUT, PSCBE1, PSCBE2, PVAG, DELTA, FPROUT, ALPHA0, BETA0
overlap    CLC, CLE, CGBO, VFBSDOFF
temp       PRT, TVOFF
=========  ==================================================================================

Each starts at the value that the card writes, BSIM4's default. Terms that act on the size alone, such as UP, LP or B1, are left out, because at one geometry they cannot be told from their base. ngspice 45 does not know TNFACTOR or TETA0, so neither is freed. Each oracle runs its stages in up to two passes, as the card's fit does, stops once it meets the marks at its geometry and keeps the pass with the least worst error as a share of its mark. A stage has the card's run limit for its stage and count of parameters, and stops by the same rounds. An oracle with a stage that did not converge is reported as unconverged and gives no floor. The floor of a figure at a geometry is the smaller error of the two oracles there that converged, with the oracle that gave it, so on one figure it may come from the staged oracle and on another from the freed one.

Each oracle is judged at its geometry by the code behind ``kicard marks``, at every temperature of the check grid. A miss of the staged oracle that the freed oracle removes is the method's, and one that it keeps is the form's, unless no stage fits that figure at the temperature of the miss. Every stage that fits Cgg does so at 27 C, so a Cgg miss at another temperature is the method's. For each geometry the report also puts each freed parameter back alone to its staged value and names the five whose return costs the most.

The tables give ``kicard reach --device FLAVOUR --build /tmp/r27/build -j 2``, started at commit 5372b11 on the cards of the refit in the section Run counts and wall time, which equal those of the refit in the section Misses. Its reports name commit 54b005e, at which they were written, and are committed in ``reach/``. The first-pass run limits of 5372b11 were larger than the committed ones, and every oracle stage that converged took fewer runs than the committed limits allow. The one stage that did not, the short stage of the nfet_01v8 freed oracle at 0.15x0.65, gives no floor. Each cell gives the worst Id error, log10(Id) error, Cgg error and Cgd error at the geometry alone over every temperature of the check grid. The last column is the threshold programme with the drain part apart from temperature over that geometry alone, in mV and in multiples of the unit shift.

==========  ==================================  ==================================  ==================================  ===============
nfet_01v8   one card                            staged oracle                       freed oracle                        threshold alone
==========  ==================================  ==================================  ==================================  ===============
0.15x0.42   -17.97%, +0.319, +15.20%, +6.99%    -8.99%, +0.176, +15.16%, +6.17%     -4.34%, +0.052, +18.84%, -6.41%     3.58 mV, 1.023
0.15x0.52   +13.44%, +0.257, +15.06%, +6.11%    -7.87%, +0.147, +15.49%, +5.58%     -4.80%, +0.097, +18.54%, -6.14%     4.15 mV, 1.165
0.15x0.65   +10.15%, +0.221, +14.99%, +6.28%    -6.71%, +0.065, +16.64%, -4.92%     -4.45%, +0.043, +18.29%, -5.91%,    4.42 mV, 1.245
                                                                                    unconverged in short
10x10       -8.47%, -0.079, -2.70%, -4.95%      +1.00%, -0.027, -1.02%, +5.51%      +0.76%, -0.032, -0.67%, +2.59%      2.31 mV, 0.707
0.45x1      +23.83%, -0.270, -3.83%, +6.65%     +5.71%, -0.075, +5.44%, -2.07%      -1.80%, -0.008, +5.71%, -2.19%      2.89 mV, 0.846
==========  ==================================  ==================================  ==================================  ===============

=============  ==================================  ==================================  ==================================  ===============
pfet_01v8_hvt  one card                            staged oracle                       freed oracle                        threshold alone
=============  ==================================  ==================================  ==================================  ===============
0.15x0.42      +17.66%, -0.297, +46.16%, -19.28%   +11.26%, +0.100, +38.51%, +15.46%   +11.38%, +0.095, +39.38%, +15.15%   9.48 mV, 1.741
0.15x0.64      +24.36%, -0.225, +45.54%, +16.59%   +11.87%, +0.104, +40.23%, +14.20%   +8.14%, +0.115, +41.37%, +15.17%    10.79 mV, 1.971
0.15x0.79      +22.22%, +0.160, +46.22%, +16.76%   +10.42%, +0.101, +39.86%, +16.33%   +8.05%, +0.100, +40.10%, +15.60%    11.06 mV, 2.046
0.15x0.94      +21.59%, +0.158, +46.20%, +16.92%   +11.48%, +0.112, +39.20%, +14.52%   +9.22%, +0.088, +39.83%, +14.20%    11.29 mV, 2.104
0.15x1         +21.53%, +0.173, +46.06%, +16.96%   +10.00%, +0.101, +40.37%, +15.80%   +7.63%, +0.084, +40.31%, +16.33%    11.32 mV, 2.116
10x10          +24.22%, -0.134, +15.80%, +24.91%   -1.19%, -0.031, -4.39%, +4.52%      +0.89%, -0.028, +1.21%, +3.59%      4.44 mV, 0.892
0.45x1         -20.05%, +0.343, +22.63%, +18.72%   +8.76%, +0.088, +20.99%, -3.38%     -3.96%, +0.034, +21.96%, -4.81%     6.50 mV, 1.275
=============  ==================================  ==================================  ==================================  ===============

The floor of each figure at each geometry, with the oracle that gave it, is this.

=============  ================  ================  ================  ================
geometry       Id                log10(Id)         Cgg               Cgd
=============  ================  ================  ================  ================
nfet_01v8
0.15x0.42      -4.34%, freed     +0.052, freed     +15.16%, staged   +6.17%, staged
0.15x0.52      -4.80%, freed     +0.097, freed     +15.49%, staged   +5.58%, staged
0.15x0.65      -6.71%, staged    +0.065, staged    +16.64%, staged   -4.92%, staged
10x10          +0.76%, freed     -0.027, staged    -0.67%, freed     +2.59%, freed
0.45x1         -1.80%, freed     -0.008, freed     +5.44%, staged    -2.07%, staged
pfet_01v8_hvt
0.15x0.42      +11.26%, staged   +0.095, freed     +38.51%, staged   +15.15%, freed
0.15x0.64      +8.14%, freed     +0.104, staged    +40.23%, staged   +14.20%, staged
0.15x0.79      +8.05%, freed     +0.100, freed     +39.86%, staged   +15.60%, freed
0.15x0.94      +9.22%, freed     +0.088, freed     +39.20%, staged   +14.20%, freed
0.15x1         +7.63%, freed     +0.084, freed     +40.31%, freed    +15.80%, staged
10x10          +0.89%, freed     -0.028, freed     +1.21%, freed     +3.59%, freed
0.45x1         -3.96%, freed     +0.034, freed     +20.99%, staged   -3.38%, staged
=============  ================  ================  ================  ================

For nfet_01v8 the staged oracles miss at every geometry, at the 10x10 device by Cgd alone, so the one card's miss is only in part the cost of one parameter set over bins that the kit fitted apart. That cost is the gap from the one card to the staged oracle, 9.0 points of Id at 0.15x0.42 and 18.1 at 0.45x1. At the cell widths the staged oracles keep 6.7% to 9.0% of Id, 0.065 to 0.176 decade, 15.2% to 16.6% of Cgg and 4.9% to 6.2% of Cgd. The freed oracles take Id under 5% at 0.15x0.42, 0.15x0.52, 0.45x1 and the 10x10 device, so there the current's miss is the method's, whose vth group reads the 10x10 device alone, and ``reach/nfet_01v8.md`` names the parameters whose return to their staged values costs the most. Every cell width keeps 15% to 19% of Cgg at -40 C in both oracles, which no stage fits and whose flat band the previous section explains. The freed oracle at 0.15x0.65 stopped unconverged in its short stage, so the floor there is the staged oracle's.

For pfet_01v8_hvt the one card's miss is above all the method's and the form's. Every cell width keeps 10.0% to 11.9% of Id in the staged oracle and 7.6% to 11.4% in the freed one. The threshold programme apart from temperature leaves 9.48 to 11.32 mV at each cell width alone, 1.74 to 2.12 times the unit shift. The kit's drain shift changes with temperature at every single geometry, while a card's DIBL terms have no temperature coefficient, so no card can meet the Id mark near threshold at a pfet_01v8_hvt cell width. That is a miss of the form, and ngspice 45 knows no TETA0 to mend it. Cgg misses by 38% to 41% and Cgd by 14% to 16% at every cell width in both oracles, at the flat band that the previous section names, and the freed oracle, which frees K1 only against the current, keeps both. At 0.45x1 the freed oracle meets every mark but Cgg, and at the 10x10 device it meets them all.

Putting one freed parameter back alone to its staged value moves the worst error as a share of its mark by 0.01 or more for few parameters, which ``reach/FLAVOUR.md`` lists. Some put-backs lower the share, since the oracles minimise a sum of squares and not the worst error.

The run made 37,205 ngspice runs in 60.7 core-minutes for nfet_01v8 and 56,454 runs in 89.7 core-minutes for pfet_01v8_hvt, 37.4 and 49.5 minutes of wall time on two processes each, beside other runs on the machine. The stages run in rounds since commit 5372b11, so the oracles cost about four times what they cost at commit 23bc66d, and ``make reach`` stays outside ``make check``.

Geometry arrays and the scaling score
-------------------------------------

The short stage reads the L array at W = 5 um beside the judged geometries, so that the length terms rest on nine lengths from 0.15 to 10 um instead of three. The width terms share the stage and see the L array only at 1/W = 0.2 um\ :sup:`-1`. The W array and the score geometries are read by no stage. The fit and marks reports give the scaling score, described in ``kicard.rst``.

The table compares the cards of the run above, fitted without the L array, with the cards of the refit in ``.ci/run`` at commit ca96d97, which read it. The earlier cards are judged by ``kicard marks --card`` on the curves of ``kicard sweep --cells inv_8 --build /tmp/k10/build``, which are equal file for file to those of that ``.ci/run``. Each figure is the worst error over every temperature, and the core-minutes are those of each run.

==============================  ===============  ===============  ===============  ===============
figure                          nfet_01v8        nfet_01v8        pfet_01v8_hvt    pfet_01v8_hvt
                                without          with             without          with
==============================  ===============  ===============  ===============  ===============
Id, judged geometries           +20.37%          +21.71%          +20.67%          +25.69%
log10(Id), judged geometries    -0.312 decade    -0.290 decade    +0.305 decade    -0.400 decade
Cgg, judged geometries          +7.38%           +9.26%           -19.31%          -19.17%
Id, L array                     -77.48%          -44.43%          -70.47%          +66.54%
Id, W array                     -85.23%          -63.12%          -43.25%          +66.39%
Id, between                     -75.39%          -40.69%          -64.37%          +72.59%
fit, core-minutes               8.7              12.2             11.8             17.0
==============================  ===============  ===============  ===============  ===============

For nfet_01v8 the L array brings every set of the score down by a quarter to a half, while the judged Id error rises by 1.3 points and the Cgg error by 1.9 points. For pfet_01v8_hvt it brings the L array down by 4 points and raises the judged Id error by 5.0 points, the W array and the geometries between the points.

Array points above 10%
~~~~~~~~~~~~~~~~~~~~~~

Every point of both arrays stays above 10% in Id at some temperature for both flavours, except the nfet_01v8 cell width W = 0.65 um of the W array, whose worst is +9.19%. The table gives each point's worst Id error over the five temperatures and the two figures of its row at 27 C, from the fit reports of ``.ci/run`` at commit fb93628, whose cards and score equal those of ca96d97. The threshold is the worst card less kit difference at 100 nA W/L, with the ``|Vds|`` and ``|Vbs|`` in V where it lies. Drive is the Id error at ``|Vgs|`` = ``|Vds|`` = 1.79 V and Vbs = 0.

===========  =========  ==================  =======  =========  ==================  =======
L x W (um)   nfet Id    nfet threshold      drive    pfet Id    pfet threshold      drive
===========  =========  ==================  =======  =========  ==================  =======
0.15 x 5     -44.43%    +21.7 mV, 0.05/1.2  +7.13%   +66.54%    -27.5 mV, 1.8/1.8   +2.58%
0.18 x 5     +42.04%    -22.2 mV, 1.8/1.8   +8.89%   -47.30%    +38.5 mV, 0.05/1.8  -10.32%
0.25 x 5     +19.57%    -14.7 mV, 0.05/0    +7.27%   -42.75%    +23.0 mV, 0.05/0    -9.46%
0.35 x 5     -30.98%    +18.4 mV, 1.8/1.8   +4.20%   +32.89%    -12.2 mV, 1.8/1.2   -8.69%
0.5 x 5      +26.81%    +18.8 mV, 1.8/1.8   +0.37%   -32.14%    -8.9 mV, 1.8/0.6    -8.51%
1 x 5        +31.30%    -13.1 mV, 0.05/0    -1.14%   -22.02%    -12.4 mV, 1.8/0     -4.76%
2 x 5        +24.68%    -12.1 mV, 0.05/0    -2.35%   +26.62%    -20.3 mV, 1.8/0.6   -0.47%
4 x 5        +16.08%    -5.0 mV, 1.8/0      -2.11%   +25.00%    -17.5 mV, 1.8/0.6   +1.36%
10 x 5       +13.90%    -5.3 mV, 1.8/1.8    -1.93%   +34.35%    -19.7 mV, 1.8/0     +3.35%
0.15 x 0.42  -17.85%    +5.3 mV, 0.05/0     -0.02%   +21.00%    -16.6 mV, 0.05/1.2  -0.12%
0.15 x 0.55  +13.92%    -4.6 mV, 0.05/1.8   +5.13%   +19.75%    +16.8 mV, 0.05/0    +3.88%
0.15 x 0.65  +9.19%     -2.2 mV, 1.8/1.8    +4.08%   +18.38%    +14.7 mV, 0.05/1.8  +3.83%
0.15 x 0.84  +26.00%    -12.4 mV, 1.8/1.8   +3.91%   +19.25%    +7.6 mV, 0.05/1.8   +4.92%
0.15 x 1     +43.12%    -20.7 mV, 1.8/1.8   +4.30%   +25.69%    -6.5 mV, 1.8/1.8    +5.96%
0.15 x 1.5   +24.84%    -13.7 mV, 1.8/1.8   +5.11%   +44.71%    -20.0 mV, 1.8/1.8   +5.59%
0.15 x 3     -32.72%    +21.1 mV, 0.05/1.8  +6.99%   +66.39%    -30.8 mV, 1.8/1.8   +4.51%
0.15 x 7     -63.12%    +51.5 mV, 1.8/1.8   +8.85%   -29.68%    +24.4 mV, 0.05/1.8  +1.94%
===========  =========  ==================  =======  =========  ==================  =======

The points miss near threshold. At full drive no point is off by more than 10.32%, and most by less than 9%, while the thresholds differ by 5 to 52 mV, most often at ``|Vbs|`` = 1.2 or 1.8 V. At 0.1 V overdrive a threshold difference of a few mV uses up the Id mark. The card's threshold scales with L and W through one set of body-effect and short-channel terms, K1 and K2 with LPEB, DVT2, DVT2W and K3B, while the kit gives every bin its own. The sweep report of the same run shows the kit's nfet_01v8 threshold at L = 0.15 um, Vbs = 0 and 27 C falling by 21.5 mV from W = 5 to 7 um, after 1.9 mV from W = 3 to 5 um, and its drain-bias shift at -40 C rising from 83.9 to 94.6 mV over the same step. No width term of the card form follows a step of that kind, so the W = 7 um point misses by 51.5 mV at ``|Vbs|`` = 1.8 V. On the pfet_01v8_hvt L array the error also changes sign between -40 C and 125 C, from -47.30% to +30.52% at L = 0.18 um, because the temp stage reads the judged geometries alone.

Length terms that cannot serve both sets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit report's scan of the length terms, described in ``kicard.rst``, names the terms for which no value near the card's is best for both the judged geometries and the L array at 27 C. These are the terms from the fit reports of ``.ci/run`` at commit fb93628, each with the worst Id error of both sets at the value best for each.

=============  ======  =====================================  =====================================
flavour        term    best for judged: judged, L array       best for L array: judged, L array
=============  ======  =====================================  =====================================
nfet_01v8      LPE0    1.748e-07: -20.16%, -40.28%            1.692e-07 (card): +21.16%, +39.81%
nfet_01v8      ETA0    0.1526 (card): +21.16%, +39.81%        0.05256: -28.63%, -35.07%
nfet_01v8      PCLM    0.8054: +21.12%, +35.46%               0.4561: -23.46%, -34.74%
nfet_01v8      RDSW    164.7: +20.99%, +40.01%                64.75: +21.33%, +39.60%
pfet_01v8_hvt  LINT    -1.693e-08: +17.18%, +37.92%           -1.853e-08: -30.12%, -37.00%
pfet_01v8_hvt  DVT0    2.834 (card): +21.76%, +52.81%         2.234: -43.78%, -44.50%
pfet_01v8_hvt  DVT1    0.3836 (card): +21.76%, +52.81%        0.4031: -27.09%, -38.50%
pfet_01v8_hvt  DVT2    0.001992: +21.51%, +44.46%             0.01599: -22.87%, -36.66%
=============  ======  =====================================  =====================================

For pfet_01v8_hvt the roll-off terms DVT0, DVT1 and DVT2 and LINT pull the L array one way and the cell widths the other. Each of them brings the L array from +52.81% down to between -36.66% and -44.50% only by taking the judged geometries to between -22.87% and -43.78%. For nfet_01v8 the pull is smaller. VSAT and LINT each have a value better for both sets than the card's, and DSUB one that helps the L array and leaves the judged geometries as they are. The scan moves one term at a time from the finished card, so a term that serves both here may still trade with another.

Threshold targets on the L array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The short stage reads the L array's current but not its threshold. ``python scripts/length_thresholds.py FLAVOUR BUILD unchanged|length-thresholds`` refits short, dits and temp once from a finished card, as they are or with the threshold residuals of the L array added to the short stage at the weight of the judged geometries' own, and prints the judged table and the score. Run on copies of the cards of ``make fit CELLS=inv_8 BUILD=/tmp/k10/build``, it gives these worst Id errors over every temperature.

==============================  ===============  ===============  ===============  ===============
figure                          nfet_01v8        nfet_01v8        pfet_01v8_hvt    pfet_01v8_hvt
                                unchanged        with L array     unchanged        with L array
                                                 thresholds                        thresholds
==============================  ===============  ===============  ===============  ===============
Id, judged geometries           +21.81%          +25.12%          +31.24%          +31.45%
Id, L array                     -44.32%          -32.94%          +62.58%          +48.34%
Id, W array                     -62.84%          -69.60%          +62.66%          +43.42%
Id, between                     -40.57%          -29.18%          +70.01%          +66.58%
==============================  ===============  ===============  ===============  ===============

For pfet_01v8_hvt the threshold targets bring the L and W arrays down by 14 and 19 points and cost the judged geometries 0.21 points. For nfet_01v8 they bring the L array and the geometries between down by 11 points each, while the W array rises by 7 points and the judged geometries by 3.31. The short stage's length terms cannot serve the nfet_01v8 L array's thresholds and the judged geometries at once, so the stage keeps its present targets. Meeting both needs size terms of the body effect and the roll-off in the card form, which the plan does not hold. A second refit of pfet_01v8_hvt from its own finished card moves its judged worst from +25.84% to +31.24% with no change of targets, on the 10x10 device at 125 C, which shows how far the least-squares fit of the temp stage stands from the least worst error.
