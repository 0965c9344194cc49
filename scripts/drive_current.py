import sys

import numpy as np

from kicard import card as cards
from kicard import fit, pool

TEMPS = (-40.0, 0.0, 27.0, 100.0, 125.0)
GATE_V = 1.79
WORKERS = 2


def main(flavour, build):
    curves = fit.load(build, flavour)
    text, _ = cards.read_card(f"{build}/cards/{flavour}.spice")
    cells = curves.roles(("cells",))
    judged = fit.evaluate(pool.Pool(WORKERS, build), curves, text, {t: (["idvg_sat"], cells) for t in TEMPS}, "check")
    print(f"{flavour}: card less kit Id over kit Id at |Vgs| = {GATE_V:g} V, |Vds| = 1.8 V, Vbs = 0")
    print("W (um)    " + "".join(f"{t:>9g} C" for t in TEMPS))
    for position, index in enumerate(cells):
        errors = []
        for temp in TEMPS:
            kit = curves.check[temp]
            gate = int(np.argmin(np.abs(kit["idvg_sat_vgs_v"] - GATE_V)))
            if abs(kit["idvg_sat_vgs_v"][gate] - GATE_V) > 1e-6:
                sys.exit(f"the check grid holds no gate voltage of {GATE_V:g} V")
            body = list(kit["idvg_sat_vbs_v"]).index(0.0)
            ours = abs(judged[temp]["idvg_sat_id_a"][body, gate, position])
            theirs = abs(kit["idvg_sat_id_a"][body, gate, index])
            errors.append(100 * (ours - theirs) / theirs)
        print(f"{curves.geometries[index][1]:<10g}" + "".join(f"{e:+10.2f}%" for e in errors))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/drive_current.py FLAVOUR BUILD")
    main(*sys.argv[1:])
