# Oracle cards of nfet_01v8

Made by `kicard reach --device nfet_01v8 --build /tmp/r27/build -j 2` at commit 54b005e on 2026-12-21 18:27 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | -17.97% / +0.319 decade / +15.20% / +6.99% | -8.99% / +0.176 decade / +15.16% / +6.17% | -4.34% / +0.052 decade / +18.84% / -6.41% | 3.58 mV, 1.023 times at 0.15x0.42, 0.05 V, 0 V, -40 C | Id: the method's, met once freed (DROUT, VTH0, NSD cost the most put back); log10(Id): the form's, the freed oracle keeps +0.052 decade at idvg_lin at 125 C, L = 0.15, W = 0.42 um, |Vbs| = 0.6 V, |Vgs| = 0.31 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +18.84%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps -6.41% |
| 0.15x0.52 | +13.44% / +0.257 decade / +15.06% / +6.11% | -7.87% / +0.147 decade / +15.49% / +5.58% | -4.80% / +0.097 decade / +18.54% / -6.14% | 4.15 mV, 1.165 times at 0.15x0.52, 0.05 V, 0 V, -40 C | Id: the method's, met once freed (K1, NDEP, CGBO cost the most put back); log10(Id): the form's, the freed oracle keeps +0.097 decade at idvg_lin at 125 C, L = 0.15, W = 0.52 um, |Vbs| = 0.6 V, |Vgs| = 0.29 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +18.54%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps -6.14% |
| 0.15x0.65 | +10.15% / +0.221 decade / +14.99% / +6.28% | -6.71% / +0.065 decade / +16.64% / -4.92% | -4.45% / +0.043 decade / +18.29% / -5.91%, unconverged in short | 4.42 mV, 1.245 times at 0.15x0.65, 0.05 V, 0 V, -40 C | Id: the method's, met once freed (K2, VTH0, NDEP cost the most put back); log10(Id): the method's, met once freed (K2, VTH0, NDEP cost the most put back); Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +18.29%; the freed oracle is unconverged in short, so its figures are no floor |
| 10x10 | -8.47% / -0.079 decade / -2.70% / -4.95% | +1.00% / -0.027 decade / -1.02% / +5.51% | +0.76% / -0.032 decade / -0.67% / +2.59% | 2.31 mV, 0.707 times at 10x10, 0.05 V, 1.8 V, -40 C | Cgd: the method's, met once freed (UA, UB, VOFF cost the most put back) |
| 0.45x1 | +23.83% / -0.270 decade / -3.83% / +6.65% | +5.71% / -0.075 decade / +5.44% / -2.07% | -1.80% / -0.008 decade / +5.71% / -2.19% | 2.89 mV, 0.846 times at 0.45x1, 0.05 V, 1.8 V, -40 C | Id: the method's, met once freed (U0, UA, NDEP cost the most put back); log10(Id): the method's, met once freed (U0, UA, NDEP cost the most put back); Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +5.71% |

Each oracle cell gives the worst Id, log10(Id), Cgg and Cgd error at the geometry alone over every temperature of the check grid, where a run that measured no Cgd says so. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

| geometry | floor of Id | floor of log10(Id) | floor of Cgg | floor of Cgd |
|---|---|---|---|---|
| 0.15x0.42 | -4.34%, freed | +0.052 decade, freed | +15.16%, staged | +6.17%, staged |
| 0.15x0.52 | -4.80%, freed | +0.097 decade, freed | +15.49%, staged | +5.58%, staged |
| 0.15x0.65 | -6.71%, staged | +0.065 decade, staged | +16.64%, staged | -4.92%, staged |
| 10x10 | +0.76%, freed | -0.027 decade, staged | -0.67%, freed | +2.59%, freed |
| 0.45x1 | -1.80%, freed | -0.008 decade, freed | +5.44%, staged | -2.07%, staged |

The floor of a figure at a geometry is the smaller error of the converged oracles there, with the oracle that gave it. An unconverged oracle gives no floor.
The worst floor over the geometries is Id -6.71% at 0.15x0.65 (staged), log10(Id) +0.097 decade at 0.15x0.52 (freed), Cgg +16.64% at 0.15x0.65 (staged), Cgd +6.17% at 0.15x0.42 (staged).

The threshold programmes of the committed form reach 0.385 with and 1.245 apart over the cell length; 0.965 with and 1.915 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x0.42 | DROUT | 0.56 | 0.4916 | 4.66 (freed 3.77) |
| 0.15x0.42 | VTH0 | 0.52 | 0.531 | 4.60 (freed 3.77) |
| 0.15x0.42 | NSD | 1e+20 | 9.249e+19 | 3.74 (freed 3.77) |
| 0.15x0.42 | NDEP | 1.7e+17 | 1.762e+17 | 3.70 (freed 3.77) |
| 0.15x0.42 | CGBO | 0 | 9.282e-11 | 3.12 (freed 3.77) |
| 0.15x0.52 | K1 | 0.5313 | 0.5344 | 3.72 (freed 3.71) |
| 0.15x0.52 | NDEP | 1.7e+17 | 1.74e+17 | 3.67 (freed 3.71) |
| 0.15x0.52 | CGBO | 0 | 1.305e-10 | 3.04 (freed 3.71) |
| 0.15x0.65 | K2 | -0.02314 | -0.02809 | 3.74 (freed 3.66) |
| 0.15x0.65 | VTH0 | 0.52 | 0.5182 | 3.71 (freed 3.66) |
| 0.15x0.65 | NDEP | 1.7e+17 | 1.63e+17 | 3.71 (freed 3.66) |
| 0.15x0.65 | CGBO | 0 | 1.509e-10 | 3.05 (freed 3.66) |
| 10x10 | UA | -6.609e-10 | -7.58e-10 | 1.07 (freed 0.65) |
| 10x10 | UB | 1.564e-18 | 1.679e-18 | 0.96 (freed 0.65) |
| 10x10 | VOFF | -0.1022 | -0.1034 | 0.88 (freed 0.65) |
| 10x10 | TVOFF | 0 | 1.127e-05 | 0.67 (freed 0.65) |
| 10x10 | NFACTOR | 2.647 | 2.642 | 0.61 (freed 0.65) |
| 0.45x1 | U0 | 0.03321 | 0.02254 | 9.62 (freed 1.14) |
| 0.45x1 | UA | -6.609e-10 | -1.51e-09 | 8.13 (freed 1.14) |
| 0.45x1 | NDEP | 1.7e+17 | 2.222e+17 | 3.47 (freed 1.14) |
| 0.45x1 | VTH0 | 0.52 | 0.5144 | 2.24 (freed 1.14) |
| 0.45x1 | K2 | -0.02314 | -0.02003 | 2.17 (freed 1.14) |

The oracles took 37205 ngspice runs and 60.7 core-minutes, 37.4 min of wall time on 2 processes.
