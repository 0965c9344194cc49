# Oracle cards of pfet_01v8_hvt

Made by `kicard reach --device pfet_01v8_hvt --build /tmp/r27/build -j 2` at commit 54b005e with uncommitted changes on 2026-12-21 18:45 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | +17.66% / -0.297 decade / +46.16% / -19.28% | +11.26% / +0.100 decade / +38.51% / +15.46% | +11.38% / +0.095 decade / +39.38% / +15.15% | 9.48 mV, 1.741 times at 0.15x0.42, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +11.38% at idvd at 0 C, L = 0.15, W = 0.42 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.095 decade at idvd at -40 C, L = 0.15, W = 0.42 um, |Vgs| = 0.75 V, |Vds| = 0.81 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +39.38%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +15.15% |
| 0.15x0.64 | +24.36% / -0.225 decade / +45.54% / +16.59% | +11.87% / +0.104 decade / +40.23% / +14.20% | +8.14% / +0.115 decade / +41.37% / +15.17% | 10.79 mV, 1.971 times at 0.15x0.64, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +8.14% at idvg_lin at 125 C, L = 0.15, W = 0.64 um, |Vbs| = 0 V, |Vgs| = 0.87 V; log10(Id): the form's, the freed oracle keeps +0.115 decade at idvg_sat at 125 C, L = 0.15, W = 0.64 um, |Vbs| = 1.8 V, |Vgs| = 0.35 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +41.37%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +15.17% |
| 0.15x0.79 | +22.22% / +0.160 decade / +46.22% / +16.76% | +10.42% / +0.101 decade / +39.86% / +16.33% | +8.05% / +0.100 decade / +40.10% / +15.60% | 11.06 mV, 2.046 times at 0.15x0.79, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +8.05% at idvg_lin at 125 C, L = 0.15, W = 0.79 um, |Vbs| = 0 V, |Vgs| = 0.85 V; log10(Id): the form's, the freed oracle keeps +0.100 decade at idvg_sat at 125 C, L = 0.15, W = 0.79 um, |Vbs| = 0 V, |Vgs| = 0.03 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +40.10%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +15.60% |
| 0.15x0.94 | +21.59% / +0.158 decade / +46.20% / +16.92% | +11.48% / +0.112 decade / +39.20% / +14.52% | +9.22% / +0.088 decade / +39.83% / +14.20% | 11.29 mV, 2.104 times at 0.15x0.94, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +9.22% at idvd at 27 C, L = 0.15, W = 0.94 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.088 decade at idvd at -40 C, L = 0.15, W = 0.94 um, |Vgs| = 0.75 V, |Vds| = 0.01 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +39.83%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +14.20% |
| 0.15x1 | +21.53% / +0.173 decade / +46.06% / +16.96% | +10.00% / +0.101 decade / +40.37% / +15.80% | +7.63% / +0.084 decade / +40.31% / +16.33% | 11.32 mV, 2.116 times at 0.15x1, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +7.63% at idvg_lin at 125 C, L = 0.15, W = 1 um, |Vbs| = 0 V, |Vgs| = 0.87 V; log10(Id): the form's, the freed oracle keeps +0.084 decade at idvg_sat at 125 C, L = 0.15, W = 1 um, |Vbs| = 0 V, |Vgs| = 0.03 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +40.31%; Cgd: the method's, no stage fits it at -40 C, where the freed oracle keeps +16.33% |
| 10x10 | +24.22% / -0.134 decade / +15.80% / +24.91% | -1.19% / -0.031 decade / -4.39% / +4.52% | +0.89% / -0.028 decade / +1.21% / +3.59% | 4.44 mV, 0.892 times at 10x10, 0.05 V, 1.8 V, -40 C | the staged oracle meets the marks |
| 0.45x1 | -20.05% / +0.343 decade / +22.63% / +18.72% | +8.76% / +0.088 decade / +20.99% / -3.38% | -3.96% / +0.034 decade / +21.96% / -4.81% | 6.50 mV, 1.275 times at 0.45x1, 0.05 V, 1.8 V, -40 C | Id: the method's, met once freed (VTH0, NDEP, K1 cost the most put back); log10(Id): the method's, met once freed (VTH0, NDEP, K1 cost the most put back); Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +21.96% |

Each oracle cell gives the worst Id, log10(Id), Cgg and Cgd error at the geometry alone over every temperature of the check grid, where a run that measured no Cgd says so. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

| geometry | floor of Id | floor of log10(Id) | floor of Cgg | floor of Cgd |
|---|---|---|---|---|
| 0.15x0.42 | +11.26%, staged | +0.095 decade, freed | +38.51%, staged | +15.15%, freed |
| 0.15x0.64 | +8.14%, freed | +0.104 decade, staged | +40.23%, staged | +14.20%, staged |
| 0.15x0.79 | +8.05%, freed | +0.100 decade, freed | +39.86%, staged | +15.60%, freed |
| 0.15x0.94 | +9.22%, freed | +0.088 decade, freed | +39.20%, staged | +14.20%, freed |
| 0.15x1 | +7.63%, freed | +0.084 decade, freed | +40.31%, freed | +15.80%, staged |
| 10x10 | +0.89%, freed | -0.028 decade, freed | +1.21%, freed | +3.59%, freed |
| 0.45x1 | -3.96%, freed | +0.034 decade, freed | +20.99%, staged | -3.38%, staged |

The floor of a figure at a geometry is the smaller error of the converged oracles there, with the oracle that gave it. An unconverged oracle gives no floor.
The worst floor over the geometries is Id +11.26% at 0.15x0.42 (staged), log10(Id) +0.104 decade at 0.15x0.64 (staged), Cgg +40.31% at 0.15x1 (freed), Cgd +15.80% at 0.15x1 (staged).

The threshold programmes of the committed form reach 0.771 with and 2.517 apart over the cell length; 1.462 with and 2.961 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x0.42 | CGBO | 0 | 1.477e-10 | 6.52 (freed 7.88) |
| 0.15x0.64 | VTH0 | -1.116 | -1.101 | 8.71 (freed 8.27) |
| 0.15x0.64 | NDEP | 1.7e+17 | 1.838e+17 | 8.15 (freed 8.27) |
| 0.15x0.64 | K1 | 0.44 | 0.4292 | 7.95 (freed 8.27) |
| 0.15x0.64 | CGBO | 0 | 2.309e-10 | 6.91 (freed 8.27) |
| 0.15x0.79 | K1 | 0.44 | 0.4439 | 8.11 (freed 8.02) |
| 0.15x0.79 | VTH0 | -1.116 | -1.113 | 8.10 (freed 8.02) |
| 0.15x0.79 | NDEP | 1.7e+17 | 1.875e+17 | 7.77 (freed 8.02) |
| 0.15x0.79 | CGBO | 0 | 2.847e-10 | 6.71 (freed 8.02) |
| 0.15x0.94 | VTH0 | -1.116 | -1.111 | 8.20 (freed 7.97) |
| 0.15x0.94 | K1 | 0.44 | 0.4391 | 7.93 (freed 7.97) |
| 0.15x0.94 | NDEP | 1.7e+17 | 1.856e+17 | 7.86 (freed 7.97) |
| 0.15x0.94 | CGBO | 0 | 3.37e-10 | 6.61 (freed 7.97) |
| 0.15x1 | VTH0 | -1.116 | -1.108 | 8.35 (freed 8.06) |
| 0.15x1 | K1 | 0.44 | 0.4386 | 8.01 (freed 8.06) |
| 0.15x1 | NDEP | 1.7e+17 | 1.806e+17 | 7.96 (freed 8.06) |
| 0.15x1 | CGBO | 0 | 3.547e-10 | 6.75 (freed 8.06) |
| 10x10 | NDEP | 1.7e+17 | 1.644e+17 | 0.88 (freed 0.72) |
| 10x10 | K1 | 0.44 | 0.4359 | 0.87 (freed 0.72) |
| 10x10 | VTH0 | -1.116 | -1.119 | 0.86 (freed 0.72) |
| 10x10 | VOFF | -0.1913 | -0.1929 | 0.85 (freed 0.72) |
| 10x10 | NFACTOR | 2.463 | 2.486 | 0.74 (freed 0.72) |
| 0.45x1 | VTH0 | -1.116 | -1.144 | 9.20 (freed 4.39) |
| 0.45x1 | NDEP | 1.7e+17 | 1.321e+17 | 4.36 (freed 4.39) |
| 0.45x1 | K1 | 0.44 | 0.4339 | 4.02 (freed 4.39) |
| 0.45x1 | CGBO | 0 | 1.693e-10 | 3.67 (freed 4.39) |

The oracles took 56454 ngspice runs and 89.7 core-minutes, 49.5 min of wall time on 2 processes.
