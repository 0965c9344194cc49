import argparse
import dataclasses
import sys
import tempfile
from pathlib import Path

from kicard import accuracy, transients
from kicard.gaining import QUANTITIES


def solver(text):
    """A setting such as reltol=1e-3,ramp_steps=25, applied to the production one."""
    found = transients.PRODUCTION
    steps = {field.name for field in dataclasses.fields(found)} - {"options"}
    for word in text.split(","):
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"'{word}' is not NAME=VALUE")
        if name in steps:
            found = dataclasses.replace(found, **{name: float(value)})
        else:
            found = found.with_option(name, value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay and transition of the cell transients against a run "
                                                 "with reltol=1e-6 and a tenth of the step")
    parser.add_argument("cells", nargs="*",
                        help=f"cells with a fixed point set, by default {' and '.join(accuracy.POINT_SETS)}")
    parser.add_argument("--loose", action="append", default=[],
                        help="another setting to check beside the production one, e.g. reltol=1e-3,ramp_steps=25")
    parser.add_argument("-j", type=int, default=2, dest="workers")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in accuracy.POINT_SETS]
    if unknown:
        parser.error(f"{', '.join(unknown)} has no fixed point set; cells: {', '.join(accuracy.POINT_SETS)}")
    labels = {transients.PRODUCTION: "production"}
    for text in args.loose:
        try:
            labels.setdefault(solver(text), text)
        except ValueError as error:
            parser.error(str(error))
    solvers = tuple(labels)
    width = max(len(label) for label in labels.values())

    missed = False
    for cell in args.cells or list(accuracy.POINT_SETS):
        point_set = accuracy.POINT_SETS[cell]
        with tempfile.TemporaryDirectory(prefix="kicard-accuracy-") as build:
            check = accuracy.check(point_set, Path(build), args.workers, solvers)
        reference = check.runs[accuracy.REFERENCE]
        print(f"{cell} {accuracy.CORNER} {accuracy.MODEL_SET}, {len(point_set.places)} points; ngspice CPU "
              f"{check.truth_seconds:.1f} s for the truth deck, {reference.seconds:.1f} s for the reference "
              f"in {reference.decks} decks")
        print(f"{'setting':<{width}}  {'quantity':<16} {'worst':>7}  point")
        for candidate in solvers:
            label = labels[candidate]
            differences = check.differences[candidate]
            for quantity in QUANTITIES:
                worst = accuracy.worst([d for d in differences if d.quantity == quantity])
                print(f"{label:<{width}}  {quantity:<16} {worst.share:7.3f}  {worst.place.describe()}")
            worst = accuracy.worst(differences)
            run = check.runs[candidate]
            print(f"{label:<{width}}  {'all':<16} {worst.share:7.3f}  {worst.place.describe()}; "
                  f"ngspice CPU {run.seconds:.1f} s in {run.decks} decks")
            misses = check.misses(candidate)
            for miss in misses:
                print(f"  misses: {miss.describe(cell)}")
            if misses and candidate == transients.PRODUCTION:
                missed = True
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
