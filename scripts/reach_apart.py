import sys

import numpy as np
from scipy.optimize import linprog

from kicard import reach, sweep


def least_worst(thresholds, blocks, scale):
    matrix = np.hstack(blocks)
    target = 1e3 * (thresholds.vth_v - thresholds.vth_v.mean()).ravel()
    count = matrix.shape[1]
    scale = scale.ravel()[:, None]
    result = linprog(np.r_[np.zeros(count), 1.0],
                     A_ub=np.vstack([np.hstack([matrix, -scale]), np.hstack([-matrix, -scale])]),
                     b_ub=np.r_[target, -target], bounds=[(None, None)] * count + [(0, None)], method="highs",
                     options={"primal_feasibility_tolerance": reach.TOLERANCE,
                              "dual_feasibility_tolerance": reach.TOLERANCE})
    if result.status != 0:
        sys.exit(f"the programme did not solve: {result.message}")
    return result.fun


def main(flavour, build):
    thresholds = reach.kit_thresholds(sweep.make_plan(flavour), build)
    nw, nd, nb, nt = thresholds.shape
    w, d, b, t = (axis.ravel() for axis in np.indices(thresholds.shape))
    rows = np.arange(w.size)

    def part(index, size):
        block = np.zeros((w.size, size))
        block[rows, index] = 1.0
        return block

    inverse_w = 1.0 / np.asarray(thresholds.widths_um)[w]
    vds = np.asarray(thresholds.drains_v)[d]
    vbs = np.asarray(thresholds.bodies_v)[b]
    stretch = (np.asarray(thresholds.temps_c)[t] + reach.KELVIN) / reach.TNOM_K - 1.0
    width_terms = [np.column_stack([vds * inverse_w, vbs * vds * inverse_w]),
                   np.column_stack([stretch * inverse_w, vbs * stretch * inverse_w])]

    # the drain part may move with temperature in the first form, and is one part a body bias in the second
    forms = {"drain with temperature": [part(w * nb + b, nw * nb), part((d * nb + b) * nt + t, nd * nb * nt)],
             "drain apart from temperature": [part(w * nb + b, nw * nb), part(d * nb + b, nd * nb),
                                              part(b * nt + t, nb * nt)]}
    unit = 1e3 * thresholds.unit_v
    print(f"{flavour}: least worst threshold error at L = {sweep.make_plan(flavour).flavour.lmin_um:g} um")
    for name, blocks in forms.items():
        for label, extra in (("no width term", []), ("WETA0, WETAB, WKT1, WKT2", width_terms)):
            print(f"  {name:30s} {label:26s} {least_worst(thresholds, blocks + extra, np.ones_like(unit)):6.2f} mV"
                  f"  {least_worst(thresholds, blocks + extra, unit):6.3f} times")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/reach_apart.py FLAVOUR BUILD")
    main(*sys.argv[1:])
