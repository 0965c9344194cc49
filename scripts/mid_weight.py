import dataclasses
import sys
from pathlib import Path

from kicard import fit, flow, pool, report

sys.path.insert(0, str(Path(__file__).resolve().parent))
import select_terms  # noqa: E402

WORKERS = 2
USAGE = "usage: python scripts/mid_weight.py FLAVOUR BUILD WEIGHT temp|whole"


def weigh(weight):
    # the mid-supply targets of short and temp take the weight, in this process only
    for name in ("short", "temp"):
        stage = fit.STAGES[name]
        fit.STAGES[name] = dataclasses.replace(stage, targets=tuple(
            dataclasses.replace(t, weight=weight) if t.curve == "mid" else t for t in stage.targets))


def temp_alone(flavour, build, command):
    """The temp stage refitted once from the finished card of build, which keeps its own state."""
    curves, values = fit.finished(build, flavour)
    runner = pool.Pool(WORKERS, Path(build) / "mid_weight")
    result = fit.fit_stage("temp", curves, values, runner)
    found, where = select_terms.figures(curves, values, runner, () if result.converged else ("temp",), ())
    scores = ", ".join(f"{name} {100 * found.scores[name]:.2f}%" for name in found.scores)
    print(report.run_stamp(command))
    print(f"{flavour}: temp stage {'converged' if result.converged else 'unconverged'} in {result.runs} runs; "
          f"worst Id {100 * found.id:.2f}% at {where['id']}, log10(Id) {found.decade:.3f} decade, "
          f"mid-supply {100 * found.mid:.2f}% at {where['mid']}, Cgg {100 * found.cgg:.2f}%, "
          f"Cgd {100 * found.cgd:.2f}%; scores {scores}")


def main(arguments):
    if len(arguments) != 4 or arguments[3] not in ("temp", "whole"):
        sys.exit(USAGE)
    flavour, build, weight, kind = arguments
    command = f"python scripts/mid_weight.py {' '.join(arguments)}"
    weigh(float(weight))
    if kind == "temp":
        temp_alone(flavour, build, command)
    else:
        flow.run_fit(flavour, list(fit.ORDER), build, WORKERS, command)


if __name__ == "__main__":
    main(sys.argv[1:])
