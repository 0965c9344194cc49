import re
import shutil
import sys
import tempfile
from pathlib import Path

from kicard import gaining, kit, liberty, netlists, tables, transients
from kicard import deck as decks
from kicard import truth as truth_tables
from kicard.pool import Pool

CELL = "inv_8"
CORNER = "typ25"
WORKERS = 2
SLEWS_S = tuple(v * 1e-9 for v in (0.01, 0.05, 0.3, 0.9, 1.5))
LOADS_F = tuple(v * 1e-15 for v in (0.5, 3.5, 24, 165, 1130))
# about the kitref max_capacitance of inv_8 at typ25, which sets the settling time as in the grid runs
MAX_CAPACITANCE_F = 1.13e-12
PRODUCT_OPTION = "reltol=1e-4"
TIGHT_OPTION = "reltol=1e-6"
STEP_SHARE = 0.1


class Recording(Pool):
    def __init__(self, workers, build):
        super().__init__(workers, build)
        self.texts = []

    def run(self, jobs):
        jobs = list(jobs)
        self.texts += [job.text for job in jobs]
        return super().run(jobs)


def tight_templates(folder):
    for path in decks.DECKS.iterdir():
        if path.is_file():
            shutil.copy(path, folder / path.name)
    path = folder / "cell_tran.sp"
    text = path.read_text()
    if text.count(PRODUCT_OPTION) != 1:
        sys.exit(f"{decks.DECKS / 'cell_tran.sp'} does not state {PRODUCT_OPTION} once, so it cannot be tightened")
    path.write_text(text.replace(PRODUCT_OPTION, TIGHT_OPTION))


def steps(texts):
    found = []
    for text in texts:
        found += [float(m.group(1)) for m in re.finditer(r"^tran (\S+) ", text, re.MULTILINE)]
    return found


def measure(build, tight):
    corner = kit.corner(CORNER)
    pool = Recording(WORKERS, build)
    setting = transients.Setting(corner, liberty.corner_header(corner), pool, WORKERS)
    netlist = netlists.netlists(CELL, ["kitref"])["kitref"]
    truth = truth_tables.truth_table(netlist, setting)
    arcs = {arc.key: arc for arc in truth_tables.arcs_of(truth)}
    rho = {pin: setting.header.max_transition_s / MAX_CAPACITANCE_F for pin in truth.outputs}
    points = [transients.Point(arc.key, state, slew, load) for arc in arcs.values()
              for state in range(len(arc.states)) for slew in SLEWS_S for load in LOADS_F]
    measured = transients.run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "grid"), rho)

    # the tran texts show that the deck options and the step took effect
    texts = [t for t in pool.texts if "\ntran " in t]
    option = TIGHT_OPTION if tight else PRODUCT_OPTION
    if not texts or any(f" {option} " not in t for t in texts):
        sys.exit(f"a transient deck of the {'tight' if tight else 'product'} run does not state {option}")
    found = steps(texts)
    if len(found) != len(points) or len(measured) != len(points):
        sys.exit(f"the {'tight' if tight else 'product'} run measured {len(measured)} of {len(points)} points")
    if pool.runs != len(pool.texts) or pool.hits:
        sys.exit("a deck came from the cache instead of ngspice")
    return points, measured, found


def finer(drive):
    def wrapped(*args):
        *edges, step = drive(*args)
        return (*edges, step * STEP_SHARE)
    return wrapped


def main():
    with tempfile.TemporaryDirectory(prefix="kicard-accuracy-") as folder:
        folder = Path(folder)
        points, product, product_steps = measure(folder / "product", tight=False)

        templates = folder / "decks"
        templates.mkdir()
        tight_templates(templates)
        drive, shipped = transients._drive, decks.DECKS
        transients._drive, decks.DECKS = finer(drive), templates
        try:
            _, tight, tight_steps = measure(folder / "tight", tight=True)
        finally:
            transients._drive, decks.DECKS = drive, shipped

    # a tenth of every step keeps their order, so the sorted steps pair up point by point
    ratios = [t / p for t, p in zip(sorted(tight_steps), sorted(product_steps))]
    if any(abs(r - STEP_SHARE) > 1e-4 for r in ratios):
        sys.exit(f"tight steps are {min(ratios):.4g} to {max(ratios):.4g} of the product steps, not {STEP_SHARE}")

    print(f"{CELL} {CORNER} kitref, {len(points)} points, product deck against {TIGHT_OPTION} and "
          f"{STEP_SHARE:g} of the step; |difference| over the gaining tolerance of the tight value")
    print(f"{'quantity':<16} {'worst':>7}  {'slew ns':>7} {'load fF':>8} {'product ps':>11} {'tight ps':>10}")
    overall = None
    for name, (quantity, edge) in gaining.QUANTITIES.items():
        worst = None
        for point in points:
            ours = getattr(product[point], quantity)[edge]
            theirs = getattr(tight[point], quantity)[edge]
            share = abs(ours - theirs) / tables.gain_tolerance(theirs)
            if worst is None or share > worst[0]:
                worst = (share, point, ours, theirs)
        share, point, ours, theirs = worst
        print(f"{name:<16} {share:7.3f}  {point.slew * 1e9:7.3g} {point.load * 1e15:8.4g} "
              f"{ours * 1e12:11.3f} {theirs * 1e12:10.3f}")
        if overall is None or share > overall[0]:
            overall = (share, name, point)
    share, name, point = overall
    print(f"worst {share:.3f} of the gaining tolerance, {name} at slew {point.slew * 1e9:.3g} ns, "
          f"load {point.load * 1e15:.4g} fF")


if __name__ == "__main__":
    main()
