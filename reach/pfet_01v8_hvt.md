# Oracle cards of pfet_01v8_hvt

Made by `kicard reach --device pfet_01v8_hvt --build /tmp/r26/build -j 4` at commit 23bc66d on 2026-12-21 12:41 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | -14.54% / -0.253 decade / +45.00% / -18.06% | +11.44% / +0.126 decade / +38.47% / +18.69% | +11.04% / -0.149 decade / +38.05% / +20.12% | 9.48 mV, 1.741 times at 0.15x0.42, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +11.04% at idvd at 0 C, L = 0.15, W = 0.42 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps -0.149 decade at idvg_sat at -40 C, L = 0.15, W = 0.42 um, |Vbs| = 0 V, |Vgs| = 0.51 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +38.05%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +20.12% |
| 0.15x0.64 | +24.40% / -0.218 decade / +44.80% / +15.97% | +10.84% / -0.093 decade / +40.56% / +14.32% | +9.96% / +0.100 decade / +38.83% / +15.86% | 10.79 mV, 1.971 times at 0.15x0.64, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +9.96% at idvd at 27 C, L = 0.15, W = 0.64 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.100 decade at idvg_sat at 125 C, L = 0.15, W = 0.64 um, |Vbs| = 1.8 V, |Vgs| = 0.41 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +38.83%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +15.86% |
| 0.15x0.79 | +18.37% / -0.180 decade / +44.98% / +16.17% | +11.08% / +0.099 decade / +39.76% / +13.35% | +10.74% / +0.104 decade / +37.73% / +14.43% | 11.06 mV, 2.046 times at 0.15x0.79, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +10.74% at idvd at 27 C, L = 0.15, W = 0.79 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.104 decade at idvd at -40 C, L = 0.15, W = 0.79 um, |Vgs| = 0.75 V, |Vds| = 0.01 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +37.73%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +14.43% |
| 0.15x0.94 | +18.09% / +0.182 decade / +45.31% / +16.30% | +10.83% / +0.101 decade / +40.01% / +14.46% | +9.71% / +0.101 decade / +37.03% / +14.93% | 11.29 mV, 2.104 times at 0.15x0.94, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +9.71% at idvd at 27 C, L = 0.15, W = 0.94 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.101 decade at idvg_sat at 125 C, L = 0.15, W = 0.94 um, |Vbs| = 1.8 V, |Vgs| = 0.47 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +37.03%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +14.93% |
| 0.15x1 | +19.50% / +0.190 decade / +45.28% / +16.34% | +11.01% / +0.108 decade / +39.14% / +13.36% | -10.46% / +0.106 decade / +37.51% / +14.72% | 11.32 mV, 2.116 times at 0.15x1, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps -10.46% at idvg_lin at 125 C, L = 0.15, W = 1 um, |Vbs| = 1.8 V, |Vgs| = 1.57 V; log10(Id): the form's, the freed oracle keeps +0.106 decade at idvd at -40 C, L = 0.15, W = 1 um, |Vgs| = 0.75 V, |Vds| = 0.01 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +37.51%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +14.72% |
| 10x10 | +13.87% / -0.153 decade / +15.62% / +23.82% | -2.52% / -0.038 decade / -9.18% / -1.19% | -2.73% / -0.040 decade / -8.42% / -1.80% | 4.44 mV, 0.892 times at 10x10, 0.05 V, 1.8 V, -40 C | Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps -8.42% |
| 0.45x1 | -17.71% / +0.296 decade / +18.87% / +20.97% | +8.98% / +0.105 decade / +18.25% / +11.69% | +9.11% / +0.136 decade / +18.44% / -4.26% | 6.50 mV, 1.275 times at 0.45x1, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +9.11% at idvd at 125 C, L = 0.45, W = 1 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.136 decade at idvg_lin at 125 C, L = 0.45, W = 1 um, |Vbs| = 1.8 V, |Vgs| = 0.75 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +18.44%; Cgd: the method's, met once freed (VTH0, CGBO cost the most put back) |

Each oracle cell gives the worst Id, log10(Id), Cgg and Cgd error at the geometry alone over every temperature of the check grid, where a run that measured no Cgd says so. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

| geometry | floor of Id | floor of log10(Id) | floor of Cgg | floor of Cgd |
|---|---|---|---|---|
| 0.15x0.42 | +11.04%, freed | +0.126 decade, staged | +38.05%, freed | +18.69%, staged |
| 0.15x0.64 | +9.96%, freed | -0.093 decade, staged | +38.83%, freed | +14.32%, staged |
| 0.15x0.79 | +10.74%, freed | +0.099 decade, staged | +37.73%, freed | +13.35%, staged |
| 0.15x0.94 | +9.71%, freed | +0.101 decade, staged | +37.03%, freed | +14.46%, staged |
| 0.15x1 | -10.46%, freed | +0.106 decade, freed | +37.51%, freed | +13.36%, staged |
| 10x10 | -2.52%, staged | -0.038 decade, staged | -8.42%, freed | -1.19%, staged |
| 0.45x1 | +8.98%, staged | +0.105 decade, staged | +18.25%, staged | -4.26%, freed |

The floor of a figure at a geometry is the smaller error of the converged oracles there, with the oracle that gave it. An unconverged oracle gives no floor.
The worst floor over the geometries is Id +11.04% at 0.15x0.42 (freed), log10(Id) +0.126 decade at 0.15x0.42 (staged), Cgg +38.83% at 0.15x0.64 (freed), Cgd +18.69% at 0.15x0.42 (staged).

The threshold programmes of the committed form reach 0.771 with and 2.517 apart over the cell length; 1.462 with and 2.961 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x0.42 | VTH0 | -1.119 | -1.119 | 7.62 (freed 7.61) |
| 0.15x0.42 | CGBO | 0 | 1.385e-10 | 6.41 (freed 7.61) |
| 0.15x0.64 | CGBO | 0 | 2.183e-10 | 6.49 (freed 7.77) |
| 0.15x0.79 | CGBO | 0 | 3.433e-10 | 6.03 (freed 7.55) |
| 0.15x0.94 | CGBO | 0 | 3.719e-10 | 6.04 (freed 7.41) |
| 0.15x1 | CGBO | 0 | 3.944e-10 | 6.06 (freed 7.50) |
| 10x10 | K1 | 0.4507 | 0.4509 | 1.67 (freed 1.68) |
| 0.45x1 | VTH0 | -1.119 | -1.119 | 3.70 (freed 3.69) |
| 0.45x1 | CGBO | 0 | 1.093e-10 | 3.28 (freed 3.69) |

The oracles took 14616 ngspice runs and 21.9 core-minutes, 6.6 min of wall time on 4 processes.
