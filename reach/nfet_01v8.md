# Oracle cards of nfet_01v8

Made by `kicard reach --device nfet_01v8 --build /tmp/r21/build -j 6` at commit 5774601 with uncommitted changes on 2026-12-21 01:55 UTC.

Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with the committed form. The freed oracle starts from it and also frees the vth, swing and mobility groups and the parameters that no stage of the card fits.

| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |
|---|---|---|---|---|---|
| 0.15x0.42 | -16.60% / +0.288 decade / +9.61% | -7.73% / +0.156 decade / +9.92% | -6.55% / +0.146 decade / +8.91% | 3.58 mV, 1.023 times at 0.15x0.42, 0.05 V, 0 V, -40 C | Id: the form's, the freed oracle keeps -6.55% at idvd at -40 C, L = 0.15, W = 0.42 um, |Vgs| = 1.65 V, |Vds| = 0.31 V; log10(Id): the form's, the freed oracle keeps +0.146 decade at idvg_lin at 125 C, L = 0.15, W = 0.42 um, |Vbs| = 1.8 V, |Vgs| = 0.45 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +8.91% |
| 0.15x0.52 | -11.42% / +0.221 decade / +9.32% | -6.18% / +0.094 decade / +11.52% | -5.17% / +0.093 decade / +11.16% | 4.15 mV, 1.165 times at 0.15x0.52, 0.05 V, 0 V, -40 C | Id: the form's, the freed oracle keeps -5.17% at idvd at -40 C, L = 0.15, W = 0.52 um, |Vgs| = 1.65 V, |Vds| = 0.31 V; log10(Id): the form's, the freed oracle keeps +0.093 decade at idvg_lin at 125 C, L = 0.15, W = 0.52 um, |Vbs| = 0.6 V, |Vgs| = 0.29 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +11.16% |
| 0.15x0.65 | -9.31% / +0.192 decade / +9.07% | -5.66% / +0.095 decade / +10.80% | -5.27% / +0.093 decade / +10.79% | 4.42 mV, 1.245 times at 0.15x0.65, 0.05 V, 0 V, -40 C | Id: the form's, the freed oracle keeps -5.27% at idvg_lin at -40 C, L = 0.15, W = 0.65 um, |Vbs| = 1.8 V, |Vgs| = 1.05 V; log10(Id): the form's, the freed oracle keeps +0.093 decade at idvg_lin at 125 C, L = 0.15, W = 0.65 um, |Vbs| = 1.2 V, |Vgs| = 0.35 V; Cgg: the method's, no stage fits it at -40 C, where the freed oracle keeps +10.79% |
| 10x10 | -8.11% / -0.073 decade / -2.77% | +2.56% / -0.034 decade / -3.46% | +2.64% / -0.033 decade / -3.75% | 2.31 mV, 0.707 times at 10x10, 0.05 V, 1.8 V, -40 C | the staged oracle meets the marks |
| 0.45x1 | +22.82% / -0.307 decade / +4.94% | -5.21% / -0.065 decade / -3.86% | -3.01% / -0.019 decade / -2.66%, unconverged in short | 2.89 mV, 0.846 times at 0.45x1, 0.05 V, 1.8 V, -40 C | Id: the method's, met once freed (U0, UA, K2 cost the most put back); log10(Id): the method's, met once freed (U0, UA, K2 cost the most put back); the freed oracle is unconverged in short, so its figures are no floor |

Each oracle cell gives the worst Id, log10(Id) and Cgg error at the geometry alone over every temperature of the check grid. Cgd is not yet measured. The threshold column is the least worst threshold error that any card can reach at the geometry alone with the drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL terms have no temperature coefficient.

Floor of the staged oracles: -7.73% at 0.15x0.42, +0.156 decade at 0.15x0.42, +11.52% at 0.15x0.52.
The freed oracles give no floor: unconverged at 0.45x1 (short).

The threshold programmes of the committed form reach 0.385 with and 1.245 apart over the cell length; 0.965 with and 1.915 apart over the judged geometries, in multiples of the unit shift, from the sweep report of the same build.

| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |
|---|---|---|---|---|
| 0.15x0.42 | TVOFF | 0 | -0.001014 | 4.87 (freed 2.93) |
| 0.15x0.52 | TVOFF | 0 | -0.0002547 | 2.32 (freed 2.23) |
| 0.15x0.65 | TVOFF | 0 | -0.0003152 | 2.46 (freed 2.16) |
| 10x10 | TVOFF | 0 | -5.162e-05 | 0.78 (freed 0.75) |
| 0.45x1 | U0 | 0.03195 | 0.02223 | 8.52 (freed 0.60) |
| 0.45x1 | UA | -7.908e-10 | -1.511e-09 | 7.69 (freed 0.60) |
| 0.45x1 | K2 | -0.02334 | -0.02997 | 4.49 (freed 0.60) |
| 0.45x1 | K1 | 0.5314 | 0.5421 | 3.90 (freed 0.60) |
| 0.45x1 | VTH0 | 0.5208 | 0.5122 | 3.37 (freed 0.60) |

The oracles took 10383 ngspice runs and 12.7 core-minutes, 5.4 min of wall time on 5 processes.
