# Oracle cards of nfet_01v8

Made by `kicard reach --device nfet_01v8 --build /tmp/r26/build -j 5` at commit 23bc66d on 2026-12-21 12:35 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | -16.76% / +0.293 decade / +13.58% / +6.42% | -6.96% / +0.131 decade / +15.98% / +5.94% | -4.65% / +0.045 decade / +16.40% / -5.86% | 3.58 mV, 1.023 times at 0.15x0.42, 0.05 V, 0 V, -40 C | Id: the method's, met once freed (K2, K1, NDEP cost the most put back); log10(Id): the method's, met once freed (K2, K1, NDEP cost the most put back); Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +16.40%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps -5.86% |
| 0.15x0.52 | -11.74% / +0.224 decade / +13.38% / +5.64% | -6.89% / +0.086 decade / +16.78% / +5.47% | -5.11% / +0.084 decade / +18.56% / -6.08% | 4.15 mV, 1.165 times at 0.15x0.52, 0.05 V, 0 V, -40 C | Id: the form's, the freed oracle keeps -5.11% at idvd at -40 C, L = 0.15, W = 0.52 um, |Vgs| = 1.65 V, |Vds| = 0.29 V; log10(Id): the form's, the freed oracle keeps +0.084 decade at idvg_lin at 125 C, L = 0.15, W = 0.52 um, |Vbs| = 0.6 V, |Vgs| = 0.29 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +18.56%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps -6.08% |
| 0.15x0.65 | -9.58% / +0.195 decade / +13.20% / +5.94% | -5.35% / +0.084 decade / +16.20% / +5.44% | -5.31% / +0.081 decade / +17.26% / -4.91% | 4.42 mV, 1.245 times at 0.15x0.65, 0.05 V, 0 V, -40 C | Id: the form's, the freed oracle keeps -5.31% at idvg_lin at -40 C, L = 0.15, W = 0.65 um, |Vbs| = 1.8 V, |Vgs| = 1.05 V; log10(Id): the form's, the freed oracle keeps +0.081 decade at idvg_lin at 125 C, L = 0.15, W = 0.65 um, |Vbs| = 0.6 V, |Vgs| = 0.27 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +17.26%; Cgd: the method's, met once freed (VTH0, CGBO cost the most put back) |
| 10x10 | -8.58% / -0.072 decade / +2.81% / +6.53% | +2.77% / -0.037 decade / -0.92% / +0.86% | +2.62% / -0.038 decade / -0.79% / +0.30% | 2.31 mV, 0.707 times at 10x10, 0.05 V, 1.8 V, -40 C | the staged oracle meets the marks |
| 0.45x1 | +22.76% / -0.310 decade / -3.93% / +6.89% | -4.98% / -0.067 decade / +4.51% / -4.68%, unconverged in short | -6.22% / -0.059 decade / +5.03% / -5.45% | 2.89 mV, 0.846 times at 0.45x1, 0.05 V, 1.8 V, -40 C | log10(Id): the form's, the freed oracle keeps -0.059 decade at idvg_sat at -40 C, L = 0.45, W = 1 um, |Vbs| = 1.8 V, |Vgs| = 0.71 V; the staged oracle is unconverged in short, so its figures are no floor |

Each oracle cell gives the worst Id, log10(Id), Cgg and Cgd error at the geometry alone over every temperature of the check grid, where a run that measured no Cgd says so. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

| geometry | floor of Id | floor of log10(Id) | floor of Cgg | floor of Cgd |
|---|---|---|---|---|
| 0.15x0.42 | -4.65%, freed | +0.045 decade, freed | +15.98%, staged | -5.86%, freed |
| 0.15x0.52 | -5.11%, freed | +0.084 decade, freed | +16.78%, staged | +5.47%, staged |
| 0.15x0.65 | -5.31%, freed | +0.081 decade, freed | +16.20%, staged | -4.91%, freed |
| 10x10 | +2.62%, freed | -0.037 decade, staged | -0.79%, freed | +0.30%, freed |
| 0.45x1 | -6.22%, freed | -0.059 decade, freed | +5.03%, freed | -5.45%, freed |

The floor of a figure at a geometry is the smaller error of the converged oracles there, with the oracle that gave it. An unconverged oracle gives no floor.
The worst floor over the geometries is Id -6.22% at 0.45x1 (freed), log10(Id) +0.084 decade at 0.15x0.52 (freed), Cgg +16.78% at 0.15x0.52 (staged), Cgd -5.86% at 0.15x0.42 (freed).

The threshold programmes of the committed form reach 0.385 with and 1.245 apart over the cell length; 0.965 with and 1.915 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x0.42 | K2 | -0.02334 | -0.02914 | 4.42 (freed 3.28) |
| 0.15x0.42 | K1 | 0.5314 | 0.5382 | 4.17 (freed 3.28) |
| 0.15x0.42 | NDEP | 1.7e+17 | 1.576e+17 | 3.38 (freed 3.28) |
| 0.15x0.42 | VTH0 | 0.5208 | 0.5173 | 3.38 (freed 3.28) |
| 0.15x0.42 | CGBO | 0 | 7.034e-11 | 2.60 (freed 3.28) |
| 0.15x0.52 | CGBO | 0 | 1.109e-10 | 2.96 (freed 3.71) |
| 0.15x0.65 | VTH0 | 0.5208 | 0.5213 | 3.44 (freed 3.45) |
| 0.15x0.65 | CGBO | 0 | 7.748e-11 | 3.05 (freed 3.45) |
| 10x10 | TVOFF | 0 | 7.507e-05 | 0.81 (freed 0.75) |
| 10x10 | VTH0 | 0.5208 | 0.5207 | 0.81 (freed 0.75) |
| 10x10 | VOFF | -0.1028 | -0.1028 | 0.77 (freed 0.75) |
| 10x10 | K2 | -0.02334 | -0.02331 | 0.74 (freed 0.75) |
| 10x10 | K1 | 0.5314 | 0.5319 | 0.70 (freed 0.75) |
| 0.45x1 | TVOFF | 0 | -0.0002348 | 1.69 (freed 1.24) |

The oracles took 10764 ngspice runs and 15.0 core-minutes, 4.0 min of wall time on 5 processes.
