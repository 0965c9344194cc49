import sys

from kicard import card as cards
from kicard import fit, measure, pool

TEMPS = (-40.0, 0.0, 27.0, 100.0, 125.0)
WORKERS = 2


def main(flavour, build):
    curves = fit.load(build, flavour)
    text, _ = cards.read_card(f"{build}/cards/{flavour}.spice")
    everything = list(range(len(curves.geometries)))
    judged = fit.evaluate(pool.Pool(WORKERS, build), curves, text,
                          {t: (["idvg_lin", "idvg_sat"], everything) for t in TEMPS}, "check")

    # card less kit threshold at 100 nA W/L, one row a geometry, one group a temperature
    for curve in ("idvg_lin", "idvg_sat"):
        bodies = ", ".join(f"{abs(v):g}" for v in curves.check[TEMPS[0]][f"{curve}_vbs_v"])
        print(f"{curve}: card less kit threshold in mV, at {', '.join(f'{t:g}' for t in TEMPS)} C "
              f"and |Vbs| = {bodies} V within each")
        for index, (l_um, w_um) in enumerate(curves.geometries):
            level = measure.cc_level(w_um, l_um)
            groups = []
            for temp in TEMPS:
                kit = curves.check[temp]
                vgs = kit[f"{curve}_vgs_v"]
                errors = [measure.threshold_cc(vgs, judged[temp][f"{curve}_id_a"][body, :, index], level)
                          - measure.threshold_cc(vgs, kit[f"{curve}_id_a"][body, :, index], level)
                          for body in range(kit[f"{curve}_id_a"].shape[0])]
                groups.append(" ".join(f"{1e3 * e:+5.1f}" for e in errors))
            print(f"{l_um:g}x{w_um:g}".ljust(10) + " | ".join(groups))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/threshold_map.py FLAVOUR BUILD")
    main(*sys.argv[1:])
