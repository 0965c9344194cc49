import dataclasses
import sys

from kicard import fit, flow, pool, report, sweep

WORKERS = 2


def geometry_table(curves, runner, values):
    temps = sorted(curves.check)
    everything = list(range(len(curves.geometries)))
    names = ["idvg_lin", "idvg_sat", "idvd", "cgg"]
    judged = fit.evaluate(runner, curves, values, {t: (names, everything) for t in temps}, "check")
    return report.geometry_section(flow.geometry_marks(curves, judged, sweep.JUDGED))[4:]


def main(flavour, build, stage, role):
    try:
        curves, values = fit.finished(build, flavour)
    except fit.FitError as error:
        sys.exit(str(error))
    runner = pool.Pool(WORKERS, build)

    # the stage's targets narrowed to one role, in this process only
    own = fit.STAGES[stage]
    narrowed = tuple(dataclasses.replace(t, roles=(role,)) if role in t.roles or "all" in t.roles else t
                     for t in own.targets)
    fit.STAGES[stage] = dataclasses.replace(own, targets=narrowed)

    print(f"{flavour}, finished card of {build}")
    print("\n".join(geometry_table(curves, runner, values.values)))
    result = fit.fit_stage(stage, curves, values, runner)
    print(f"\n{stage} refitted on the {role} geometries alone: {result.runs} runs, "
          f"{'converged' if result.converged else 'unconverged'}")
    print("\n".join(geometry_table(curves, runner, values.values)))


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[4] not in ("large", "dits", "cells"):
        sys.exit("usage: python scripts/stage_alone.py FLAVOUR BUILD STAGE large|dits|cells")
    main(*sys.argv[1:])
