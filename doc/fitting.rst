Fitting
=======

``kicard fit`` fits one unbinned BSIM4 card (level 54, version 4.5) for a flavour in nine stages that always run in the same order: oxide, vth, swing, mobility, short, dits, cv, overlap and temp. Each stage owns one group of parameters and writes only that group. The groups of earlier stages are constants while it runs, and a write to any other parameter raises ``FrozenParameterError``. Every evaluation of a candidate card is an ngspice run on the stage's bias points, so the BSIM4 equations are ngspice's own. Every parameter outside the groups is written at its BSIM4 default from ``card.DEFAULTS``. Parameters whose default BSIM4 derives from others are written from the values they take: TOXM is TOXE, TOXP is TOXE less DTOX, DLC is LINT until the overlap stage fits it, DWC is WINT and CKAPPAD is CKAPPAS.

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
     - VTH0, K1, K2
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
     - LINT, WINT, DVT0, DVT1, DVT2, LPE0, LPEB, ETA0, DSUB, VSAT, RDSW, PCLM, ETAB, K3B, CDSC, CDSCB, CDSCD, DVT0W, DVT1W, DVT2W, A0, AGS, KETA, PDIBLC2, VOFFL, K3, W0
     - cell geometries and the 3 Lmin device: linear and saturation transfer sweeps at every body bias and the output sweeps, with the band from 10 nA to 1 uA per square counted a second time in log10(Id). The 10x10 saturation transfer sweep. The 10x10 threshold at ``|Vds|`` = 0.05 V at every body bias, weight 50.
     - the Id and log10(Id) marks on the cell geometries and the 3 Lmin device
   * - dits
     - PDITS, PDITSD, PDITSL
     - output sweeps of the 3 Lmin and 10x10 devices
     - the marks on the 3 Lmin output sweep
   * - cv
     - DTOX, NGATE
     - Cgg of the 10x10 device at Vds = 0 and ``|Vgs|`` at least ``|Vth|`` + 0.3 V
     - Cgg mark on those points
   * - overlap
     - CGSO, CGDO, CF, VOFFCV, NOFF, DLC, CGSL, CGDL, CKAPPAS
     - Cgg of the 10x10 device at ``|Vgs|`` up to ``|Vth|`` - 0.1 V, and every Cgg point of the cell geometries
     - Cgg mark on every geometry
   * - temp
     - KT1, KT2, UTE, UA1, UB1, UC1, AT, KT1L
     - the three current sweeps of every geometry at -40 C and 125 C
     - the three marks at -40 C and 125 C

Each figure is judged on the check grid, at the midpoints between the fit steps, as soon as its stage ends, and is printed with the stage. The pass marks themselves are defined in ``kicard.rst``.

Residuals
---------

A stage's residual holds one entry per target point. Above threshold it is the relative error of Id, below threshold the error of log10(Id), and for Cgg the relative error. A threshold entry is the card's threshold at 100 nA W/L less the kit's, scaled so that 2 mV counts 0.05. An error at its pass mark, 5%, 0.05 decade or 2 mV, therefore weighs the same in every kind. A target's weight multiplies its entries. The only weight other than 1 is the 10x10 threshold in the short stage. When a trial card does not reach 100 nA W/L inside the sweep, the end of the sweep stands in for its threshold, so the entry stays finite.

Optimiser
---------

Every stage runs ``scipy.optimize.least_squares`` with the trust region reflective method. Each parameter is mapped onto the unit interval between its bounds, on a log10 scale for DVT1W and NGATE, so the bounds are the interval's ends. The settings are ``diff_step`` 1e-3, ``x_scale`` 1, ``ftol`` 1e-3, ``xtol`` 1e-3 and ``gtol`` 1e-8. The residual function counts its own ngspice runs, Jacobian runs included, and stops the stage at 30 (n + 1) runs for a group of n parameters. A stage stopped this way is reported as unconverged. Either way the stage keeps the best card that it evaluated.

Passes
------

A fit makes at most two passes. After each pass every figure is judged again on the finished card, and a second pass runs when any of them misses. The second pass starts every stage from its first-pass result. Two stages change the targets of earlier ones. The mobility stage changes the mobility at threshold, which moves the 10x10 threshold that the vth stage fitted, and the cv stage changes TOXP and NGATE, which enter the drain current through the effective oxide capacitance and the poly depletion. ``kicard fit`` exits with status 1 when a figure misses on the finished card.

Bounds and starting values
--------------------------

The bounds below are the only ones. For pmos the bounds and the start of VTH0 change sign.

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
     - 0.002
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
   * - CGSO, CGDO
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
   * - CGSL, CGDL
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
     - 0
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

A parameter that joins a group starts at its BSIM4 default, except K3, NFACTOR, VOFF and PDITS, whose starts are explained in the next section. The lower bound of LPE0 lies above minus the least effective length that the LINT bound allows, 0.07 um, because BSIM4 stops on LPE0 below minus Leff.

Changes to the groups
---------------------

Each row names the change, the figure that called for it and the run that measured it. A stage run is one stage fitted alone with ``fit.fit_stage`` on the kit curves in ``build/curves``, started from the result of the stages before it in an earlier run of the same day, and compared with a run that differs only in the change. Every run below was made on 19 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - change
     - figure that called for it
     - run
   * - ETAB and K3B join short
     - thresholds at reverse body bias off by 10 to 25 mV on the cell geometries
     - an earlier fit of nfet_01v8, whose command was not recorded
   * - DVTP0 leaves vth and returns to its default 0
     - on one length DVTP0 and VTH0 trade against each other. The vth stage ran to its 150-run limit and ended with DVTP0 = 9.0e-7 m for nfet_01v8 and 3.0e-7 m for pfet_01v8_hvt, both with the threshold within 0.1 mV. Whatever value it took would then shift the Lmin thresholds, which no later stage could correct.
     - stage runs of vth on both flavours
   * - the vth target keeps the threshold and drops the log10(Id) band from 10 nA to 1 uA per square
     - with the band, pfet_01v8_hvt missed the vth figure by -8.65 mV at ``|Vbs|`` = 1.2 V, because the slope of the starting swing pulled K1 and K2. With the threshold alone it met it at +0.07 mV.
     - ``kicard fit --device pfet_01v8_hvt``, and a stage run of vth
   * - NFACTOR starts at 2.5 and VOFF at -0.15 instead of 1 and -0.08
     - from NFACTOR = 1 the pfet_01v8_hvt swing stage ended at NFACTOR = 0.106, its lower bound, with the figure at +0.374 decade. From 2.5 it ended at 1.09 with -0.111 decade. Both runs also held the 10x10 threshold in the swing target, which was dropped afterwards.
     - stage runs of vth and swing on pfet_01v8_hvt
   * - CDSC, CDSCB and CDSCD join short
     - on the card of the earlier fit in ``build/fit`` the saturation swing of the cell geometries at ``|Vbs|`` = 1.8 V was 77.0 mV per decade against the kit's 83.7 to 85.7. The stage cost fell from 16.9 to 11.9, the worst Id error from +53.1% to +27.6% and the worst log10(Id) error from -0.454 to -0.274 decade.
     - stage runs of short on nfet_01v8
   * - DVT0W, DVT1W and DVT2W join short
     - the threshold against width on the cell geometries. The cost fell from 11.9 to 7.7 and the worst Id error from +27.6% to +21.6%.
     - stage runs of short on nfet_01v8
   * - A0, AGS, KETA and PDIBLC2 join short, and its target adds the 10x10 saturation sweep
     - the 10x10 saturation sweep, which no stage before temp targeted, was off by +17% to +31% above threshold and by up to +0.247 decade below it. With the change it was off by -3.7% to +10.8% and by up to +0.151 decade.
     - stage runs of short on nfet_01v8
   * - VOFFL joins short, and the lower bound of LPE0 falls from 0 to -6e-8 m
     - the threshold of pfet_01v8_hvt falls from 1.108 V at 10x10 to 1.005 V at 3 Lmin and 0.866 V at Lmin (kit sweep, 27 C), a roll-off that the cosh term of DVT0 and DVT1 cannot follow at both lengths. The short stage cost of pfet_01v8_hvt fell from 307 to 185. On nfet_01v8 it fell from 8.63 to 6.60 and LINT turned from -3.3e-8 to +4.4e-9 m.
     - ``kicard sweep --device pfet_01v8_hvt``, stage runs of short on both flavours
   * - K3 and W0 join short, K3 starting at 0
     - BSIM4's default K3 = 80 raises the threshold of narrow devices, while the kit's pfet_01v8_hvt threshold rises with width from 0.864 V at W = 0.64 um to 0.893 V at W = 1 um. With VOFFL and the lower LPE0 bound in place, the short stage of pfet_01v8_hvt ended at cost 185 with the 3 Lmin device 65% low without them, and at 14.4 with them.
     - stage runs of short on pfet_01v8_hvt
   * - the upper bound of RDSW rises from 2000 to 5000 ohm um
     - in the pfet_01v8_hvt short stage with K3 and W0, RDSW ended at 1999.9. With the bound at 5000 it ended at 2929 and the cost fell from 14.4 to 13.5.
     - stage runs of short on pfet_01v8_hvt
   * - the short target adds the 10x10 threshold at weight 50
     - K3, W0, K3B, LPE0 and LPEB also move the 10x10 threshold. At weight 10 the finished nfet_01v8 card missed the vth figure by -4.12 mV. A stage run from that card left it at +3.02 mV with weight 10 and at +0.40 mV with weight 50.
     - ``kicard fit --device nfet_01v8``, stage runs of short
   * - PDITS starts at 0.01 instead of 0
     - at PDITS = 0 the Jacobian columns of PDITSD and PDITSL are zero, and the dits stage stopped after 4 runs
     - ``kicard fit --device nfet_01v8``
   * - the dits target adds the 10x10 output sweep
     - PDITS = 0.38 from the dits stage gave the pfet_01v8_hvt 10x10 card an output conductance of -1.6e-7 S at ``|Vgs|`` = ``|Vds|`` = 1.8 V, where the kit has +1.5e-7 S, and the fit report stopped on it
     - ``kicard fit --device pfet_01v8_hvt``
   * - DTOX replaces TOXP in cv
     - with TOXP fitted, Cgg at the oxide stage's point barely depends on TOXE, so a later pass left TOXE of pfet_01v8_hvt at 2.00 nm, its lower bound, where the first pass gives 4.36 nm. TOXP = TOXE - DTOX keeps the oxide stage determined in every pass.
     - the three-pass fit of pfet_01v8_hvt found in ``build/fit``, and ``kicard fit --device pfet_01v8_hvt``
   * - DLC joins overlap
     - with DLC tied to LINT, the charge of the cell geometries takes the channel length that the current fit chose. Without DLC the overlap stage ended at +11.7% (nfet_01v8) and +37.6% (pfet_01v8_hvt), with it at +8.1% and +15.1%.
     - stage runs of overlap on both flavours
   * - CGSL, CGDL and CKAPPAS join overlap
     - Cgg of the cell geometries was 20% to 33% high at ``|Vgs|`` = -0.475 V and 5% to 16% low in inversion, the shape of a bias-dependent overlap. The worst Cgg error went from +19.2% to +12.4% (nfet_01v8) and from +30.0% to -13.1% (pfet_01v8_hvt).
     - stage runs of overlap on both flavours
   * - KT1L joins temp
     - from 27 C to 125 C the kit's pfet_01v8_hvt threshold falls by 169 mV at L = 0.15 um, W = 0.42 um and by 138 mV at 10x10. Without KT1L the temp stage ended at cost 124 with the worst Id error +49.1%, with it at 41 and +36.3%.
     - ``kicard sweep --device pfet_01v8_hvt``, stage runs of temp
   * - the temp target drops Cgg
     - no temp parameter is a C-V parameter, and the Cgg sweep took 0.18 s of the 0.31 s of an nfet_01v8 run at one temperature. The Cgg mark at -40 C and 125 C is still judged in the stage's figure.
     - timed card evaluations on nfet_01v8

Trials that measured no gain left the groups as they were. RSH with the wrapper's NRS = 0.14/W, PRWG, and UP with LP changed the nfet_01v8 short cost by less than 2%. UP with LP lowered the pfet_01v8_hvt short cost from 307 to 291 while the 3 Lmin device stayed 68% low. ACDE and MOIN in overlap changed the nfet_01v8 Cgg figure from +8.09% to +8.14%.

Run counts and wall time
------------------------

The figures below are from ``kicard fit --device nfet_01v8 --build /tmp/final_n`` and ``kicard fit --device pfet_01v8_hvt --build /tmp/final_p``, run side by side on 19 December 2026 on curves copied from ``build/curves``, one ngspice process each. Runs are the counts against each stage's limit, by pass.

==========  ======  ==========  ==========  ==============  ==============
stage       limit   nfet 1      nfet 2      pfet_hvt 1      pfet_hvt 2
==========  ======  ==========  ==========  ==============  ==============
oxide       60      8           6           8               4
vth         120     20          16          40              16
swing       120     30          30          36              24
mobility    150     35          30          105             45
short       840     479         201         840             450
dits        120     16          8           20              32
cv          90      40          18          12              12
overlap     300     90          40          120             30
temp        270     108         90          126             74
total               826         439         1307            687
==========  ======  ==========  ==========  ==============  ==============

The first-pass short stage of pfet_01v8_hvt reached its limit and is reported unconverged. Every other stage stopped on its tolerances. With the figure evaluations and the closing pass-mark runs, nfet_01v8 made 1305 ngspice runs in 3 min 7 s and pfet_01v8_hvt 2034 runs in 6 min 25 s of wall time.

The acceptance figures on the finished cards are these.

==========  =====================================  =====================================
stage       nfet_01v8                              pfet_01v8_hvt
==========  =====================================  =====================================
oxide       -0.16%, met                            -1.01%, met
vth         -1.11 mV at ``|Vbs|`` = 1.8 V, met     +0.98 mV at ``|Vbs|`` = 0.6 V, met
swing       -0.018 decade, met                     -0.043 decade, met
mobility    -5.32% at ``|Vgs|`` = 1.79 V           +2.41%, met
short       +23.5%, +0.162 decade                  +22.9%, -0.241 decade
dits        +22.4%                                 -7.51%, +0.027 decade
cv          -0.96%, met                            +2.13%, met
overlap     -9.49%                                 +15.9%
temp        +26.3%, +0.257 decade, +13.9%          +37.0%, -0.485 decade, -22.7%
==========  =====================================  =====================================

The pass marks on the finished cards, worst at each temperature:

===========  ========================  ========================  ========================
temp (C)     Id error                  log10(Id) error           Cgg error
===========  ========================  ========================  ========================
nfet -40     +26.3%                    -0.239 decade             +13.9%
nfet 0       +23.3%                    -0.178 decade             +10.7%
nfet 27      +23.5%                    +0.162 decade             -9.49%
nfet 100     +22.7%                    +0.238 decade             -10.1%
nfet 125     +22.9%                    +0.257 decade             -10.3%
pfet -40     -27.1%                    -0.485 decade             +18.2%
pfet 0       -19.9%                    -0.327 decade             +16.8%
pfet 27      +22.9%                    -0.241 decade             +15.9%
pfet 100     +33.0%                    +0.249 decade             -20.0%
pfet 125     +37.0%                    +0.289 decade             -22.7%
===========  ========================  ========================  ========================

Misses
------

Neither card meets its pass marks, so neither is published. The places where they miss most are these.

=================  ============================================================================================
card               worst points
=================  ============================================================================================
nfet_01v8          Id +26.3% on the saturation sweep at -40 C, L = 0.15 um, W = 0.42 um, ``|Vbs|`` = 0.6 V,
                   ``|Vgs|`` = 0.87 V, 0.1 V above threshold. The 3 Lmin device is +23.5% at 27 C near threshold;
                   its kit swing at 27 C and Vbs = 0, 92.6 mV per decade, is larger than at
                   10x10 (88.0) and at L = 0.15 um (87.6 to 90.9), and no unbinned length term makes
                   the swing peak at an intermediate length. log10(Id) +0.257 decade at 125 C, L = 0.15 um,
                   W = 0.65 um, ``|Vbs|`` = 1.8 V. Cgg +13.9% at -40 C, L = 0.15 um, W = 0.42 um,
                   ``|Vgs|`` = -0.475 V.
pfet_01v8_hvt      Id +37.0% on the saturation sweep at 125 C, L = 0.15 um, W = 0.42 um, ``|Vbs|`` = 1.8 V,
                   ``|Vgs|`` = 0.95 V. At W = 0.42 um the kit's drain-induced threshold shift is 87.8 mV at
                   27 C against 110 to 128 mV at the wider cell widths, and the card gives 122.8 mV.
                   log10(Id) -0.485 decade at -40 C on the same device. Cgg -22.7% at 125 C on the same
                   device at ``|Vgs|`` = -0.275 V. The temp stage fits no Cgg, and its group holds no
                   C-V parameter.
=================  ============================================================================================

The mobility figure of nfet_01v8 misses by 0.32% of Id, at ``|Vgs|`` = 1.79 V on the 10x10 linear sweep.
