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
   * - DVTP0 left at its default 0
     - On one length DVTP0 and VTH0 trade against each other, and whatever value DVTP0 took in vth would shift the Lmin thresholds.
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
   * - DLC, CGSL, CGDL and CKAPPAS in overlap
     - With DLC tied to LINT the charge of the cell geometries takes the channel length of the current fit. Cgg of the cell geometries in depletion and inversion has the shape of a bias-dependent overlap.
   * - KT1L in temp
     - The kit's pfet_01v8_hvt threshold falls from 27 C to 125 C by 168.9 mV at L = 0.15 um, W = 0.42 um and by 138.2 mV at 10x10.
   * - no Cgg in the temp target
     - No temp parameter is a C-V parameter. The Cgg mark at -40 C and 125 C is still judged in the stage's figure.

Run counts and wall time
------------------------

The figures in this section and the next are from ``make fit CELLS=inv_8 BUILD=/tmp/kicard-fit/build``, run on 20 December 2026 on an empty build folder that held only the kit curves of ``kicard sweep --cells inv_8``. It runs the two fits side by side, one ngspice process each, with the same lines as ``make check``, which are ``kicard fit --device nfet_01v8 --stages vth,swing,mobility,dits,cv,temp`` and ``kicard fit --device pfet_01v8_hvt``. Runs are the counts against each stage's limit, by pass.

==========  ======  ==========  ==========  ==============  ==============
stage       limit   nfet 1      nfet 2      pfet_hvt 1      pfet_hvt 2
==========  ======  ==========  ==========  ==============  ==============
oxide       60      8           6           8               4
vth         120     20          16          40              16
swing       120     30          30          36              24
mobility    150     35          30          105             45
short       840     479         312         840             450
dits        120     16          8           20              32
cv          90      40          18          12              12
overlap     300     90          50          101             31
temp        270     108         90          126             74
total               826         560         1288            688
==========  ======  ==========  ==========  ==============  ==============

The first-pass short stage of pfet_01v8_hvt reached its limit and is reported unconverged. Every other stage stopped on its tolerances. With the figure evaluations and the closing pass-mark runs, nfet_01v8 made 1426 ngspice runs in 4 min 0 s and pfet_01v8_hvt 2016 runs in 7 min 3 s of wall time, while other runs shared the machine's cores.

The acceptance figures on the finished cards are these.

==========  =====================================  =====================================
stage       nfet_01v8                              pfet_01v8_hvt
==========  =====================================  =====================================
oxide       -0.17%, met                            -1.02%, met
vth         -1.10 mV at ``|Vbs|`` = 1.8 V, met     +0.98 mV at ``|Vbs|`` = 0.6 V, met
swing       -0.018 decade, met                     -0.043 decade, met
mobility    -5.33% at ``|Vgs|`` = 1.79 V           +2.40%, met
short       +23.22%, +0.163 decade                 +22.89%, -0.241 decade
dits        +22.20%                                -7.51%, +0.027 decade
cv          -0.98%, met                            +2.13%, met
overlap     -9.51%                                 +15.99%
temp        +26.57%, +0.260 decade, +13.98%        +37.02%, -0.485 decade, -22.66%
==========  =====================================  =====================================

The pass marks on the finished cards, worst at each temperature:

===========  ========================  ========================  ========================
temp (C)     Id error                  log10(Id) error           Cgg error
===========  ========================  ========================  ========================
nfet -40     +26.57%                   -0.237 decade             +13.98%
nfet 0       +23.07%                   -0.176 decade             +10.72%
nfet 27      +23.22%                   +0.163 decade             -9.51%
nfet 100     +22.45%                   +0.240 decade             -10.13%
nfet 125     +22.69%                   +0.260 decade             -10.28%
pfet -40     -27.10%                   -0.485 decade             +18.33%
pfet 0       -19.93%                   -0.327 decade             +16.92%
pfet 27      +22.89%                   -0.241 decade             +15.99%
pfet 100     +33.02%                   +0.249 decade             -19.99%
pfet 125     +37.02%                   +0.289 decade             -22.66%
===========  ========================  ========================  ========================

Misses
------

Neither card meets its pass marks, so neither is published. The places where they miss most in the run above are these.

=================  ============================================================================================
card               worst points
=================  ============================================================================================
nfet_01v8          Id +26.57% on the saturation sweep at -40 C, L = 0.15 um, W = 0.42 um, ``|Vbs|`` = 0.6 V,
                   ``|Vgs|`` = 0.87 V. The 3 Lmin device is +23.22% at 27 C on the linear sweep at
                   ``|Vgs|`` = 0.71 V. log10(Id) +0.260 decade at 125 C, L = 0.15 um, W = 0.65 um,
                   ``|Vbs|`` = 1.8 V, ``|Vgs|`` = 0.41 V. Cgg +13.98% at -40 C, L = 0.15 um, W = 0.42 um,
                   ``|Vgs|`` = -0.475 V.
pfet_01v8_hvt      Id +37.02% on the saturation sweep at 125 C, L = 0.15 um, W = 0.42 um, ``|Vbs|`` = 1.8 V,
                   ``|Vgs|`` = 0.95 V. At W = 0.42 um the kit's drain-induced threshold shift is 87.8 mV at
                   27 C against 109.8 to 128.2 mV at the wider cell widths, and the card gives 122.8 mV.
                   log10(Id) -0.485 decade at -40 C on the same device. Cgg -22.66% at 125 C on the same
                   device at ``|Vgs|`` = -0.275 V. The temp stage fits no Cgg, and its group holds no
                   C-V parameter.
=================  ============================================================================================

The mobility figure of nfet_01v8 misses by 0.33% of Id, at ``|Vgs|`` = 1.79 V on the 10x10 linear sweep.
