# Oracle cards of pfet_01v8_hvt

Made by `kicard reach --device pfet_01v8_hvt --build /tmp/r21/build -j 6` at commit 5774601 with uncommitted changes on 2026-12-21 02:01 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | -12.72% / -0.264 decade / -20.09% | +11.60% / +0.117 decade / -16.30% | +11.34% / -0.145 decade / -16.64% | 9.48 mV, 1.741 times at 0.15x0.42, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +11.34% at idvd at 0 C, L = 0.15, W = 0.42 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps -0.145 decade at idvg_sat at -40 C, L = 0.15, W = 0.42 um, |Vbs| = 0 V, |Vgs| = 0.51 V; Cgg: the method's, no stage fits it at 125 C, where the freed oracle keeps -16.64% |
| 0.15x0.64 | +20.87% / -0.209 decade / -20.13% | +11.57% / -0.098 decade / -18.52% | +11.65% / -0.101 decade / -17.63% | 10.79 mV, 1.971 times at 0.15x0.64, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +11.65% at idvd at 27 C, L = 0.15, W = 0.64 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps -0.101 decade at idvg_sat at -40 C, L = 0.15, W = 0.64 um, |Vbs| = 0 V, |Vgs| = 0.49 V; Cgg: the method's, no stage fits it at 125 C, where the freed oracle keeps -17.63% |
| 0.15x0.79 | +18.25% / -0.204 decade / -20.01% | +10.42% / +0.093 decade / -18.14% | -11.30% / +0.096 decade / -17.53% | 11.06 mV, 2.046 times at 0.15x0.79, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps -11.30% at idvg_lin at 125 C, L = 0.15, W = 0.79 um, |Vbs| = 1.8 V, |Vgs| = 1.57 V; log10(Id): the form's, the freed oracle keeps +0.096 decade at idvd at -40 C, L = 0.15, W = 0.79 um, |Vgs| = 0.75 V, |Vds| = 0.01 V; Cgg: the method's, no stage fits it at 125 C, where the freed oracle keeps -17.53% |
| 0.15x0.94 | +21.10% / +0.178 decade / -19.85% | +11.89% / +0.103 decade / -18.74% | +10.60% / +0.099 decade / -18.61% | 11.29 mV, 2.104 times at 0.15x0.94, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +10.60% at idvd at 27 C, L = 0.15, W = 0.94 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.099 decade at idvg_sat at 125 C, L = 0.15, W = 0.94 um, |Vbs| = 1.8 V, |Vgs| = 0.47 V; Cgg: the method's, no stage fits it at 125 C, where the freed oracle keeps -18.61% |
| 0.15x1 | +23.64% / +0.197 decade / -19.80% | +11.03% / +0.097 decade / -18.83% | +6.52% / +0.072 decade / -18.77% | 11.32 mV, 2.116 times at 0.15x1, 0.05 V, 1.8 V, 125 C | Id: the form's, the freed oracle keeps +6.52% at idvg_lin at 100 C, L = 0.15, W = 1 um, |Vbs| = 0 V, |Vgs| = 0.95 V; log10(Id): the form's, the freed oracle keeps +0.072 decade at idvd at -40 C, L = 0.15, W = 1 um, |Vgs| = 0.75 V, |Vds| = 0.01 V; Cgg: the method's, no stage fits it at 125 C, where the freed oracle keeps -18.77% |
| 10x10 | +20.56% / -0.145 decade / +13.22% | -2.71% / -0.033 decade / -8.04% | -2.62% / -0.033 decade / -8.16% | 4.44 mV, 0.892 times at 10x10, 0.05 V, 1.8 V, -40 C | Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps -8.16% |
| 0.45x1 | -19.04% / +0.343 decade / -14.48% | +8.11% / +0.113 decade / +12.75% | +7.76% / +0.128 decade / +13.56% | 6.50 mV, 1.275 times at 0.45x1, 0.05 V, 1.8 V, -40 C | Id: the form's, the freed oracle keeps +7.76% at idvd at 100 C, L = 0.45, W = 1 um, |Vgs| = 1.05 V, |Vds| = 0.01 V; log10(Id): the form's, the freed oracle keeps +0.128 decade at idvg_lin at 125 C, L = 0.45, W = 1 um, |Vbs| = 1.8 V, |Vgs| = 0.75 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +13.56% |

Each oracle cell gives the worst Id, log10(Id) and Cgg error at the geometry alone over every temperature of the check grid. Cgd is not yet measured. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

Floor of the staged oracles: +11.89% at 0.15x0.94, +0.117 decade at 0.15x0.42, -18.83% at 0.15x1.
Floor of the freed oracles: +11.65% at 0.15x0.64, -0.145 decade at 0.15x0.42, -18.77% at 0.15x1.

The threshold programmes of the committed form reach 0.771 with and 2.517 apart over the cell length; 1.462 with and 2.961 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x1 | NDEP | 1.7e+17 | 1.802e+17 | 3.82 (freed 3.75) |
| 0.15x1 | VTH0 | -1.119 | -1.111 | 3.62 (freed 3.75) |
| 10x10 | VTH0 | -1.119 | -1.119 | 1.59 (freed 1.63) |

The oracles took 15972 ngspice runs and 21.8 core-minutes, 6.0 min of wall time on 6 processes.
