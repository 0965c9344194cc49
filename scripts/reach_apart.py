import sys

import numpy as np

from kicard import reach, sweep


def main(flavour, build):
    plan = sweep.make_plan(flavour)
    thresholds = reach.kit_thresholds(plan, build)
    nw, nd, nb, nt = thresholds.shape
    w, d, b, t = (axis.ravel() for axis in np.indices(thresholds.shape))
    rows = np.arange(w.size)

    def part(index, size):
        block = np.zeros((w.size, size))
        block[rows, index] = 1.0
        return block

    # a part in width and body bias, one in drain and body bias and one in body bias and temperature
    apart = np.hstack([part(w * nb + b, nw * nb), part(d * nb + b, nd * nb), part(b * nt + t, nb * nt)])
    width_terms = reach.columns(thresholds, "both")[:, -4:]
    unit = 1e3 * thresholds.unit_v
    print(f"{flavour}: least worst threshold error at L = {plan.flavour.lmin_um:g} um")
    for form, label, matrix in (("unbinned", "no width term", apart),
                                ("both", "WETA0, WETAB, WKT1, WKT2", np.hstack([apart, width_terms]))):
        results = []
        for scale in (np.ones_like(unit), unit):
            with_temperature, _, _ = reach.solve(thresholds, form, scale)
            without, _, _ = reach.solve_columns(thresholds, matrix, scale, f"{form}, drain apart from temperature")
            results.append((with_temperature, without))
        (mv_with, mv_apart), (times_with, times_apart) = results
        print(f"  {label:26s} drain with temperature {mv_with:6.2f} mV {times_with:6.3f} times, "
              f"drain apart from temperature {mv_apart:6.2f} mV {times_apart:6.3f} times")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/reach_apart.py FLAVOUR BUILD")
    main(*sys.argv[1:])
