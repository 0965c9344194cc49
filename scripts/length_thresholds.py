import dataclasses
import sys
from pathlib import Path

from kicard import fit, flow, pool, report, sweep

WORKERS = 2
REFIT = ("short", "dits", "temp")


def tables(curves, runner, values):
    temps = sorted(curves.check)
    everything = list(range(len(curves.geometries)))
    names = ["idvg_lin", "idvg_sat", "idvd", "cgg"]
    judged = fit.evaluate(runner, curves, values, {t: (names, everything) for t in temps}, "check")
    lines = report.geometry_section(flow.geometry_marks(curves, judged, sweep.JUDGED))[4:]
    score = {name: flow.geometry_marks(curves, judged, (role,)) for name, role in flow.SCORE_SETS}
    return lines + [""] + report.score_section(score)[4:4 + 2 + len(score)]


def main(flavour, build, variant):
    try:
        curves, values = fit.finished(build, flavour)
    except fit.FitError as error:
        sys.exit(str(error))
    runner = pool.Pool(WORKERS, Path(build))

    # threshold residuals of the L array added to the short stage, in this process only
    if variant == "length-thresholds":
        short = fit.STAGES["short"]
        extra = tuple(fit.Target(fit.ROOM, curve, ("length",), "threshold", fit.THRESHOLD_WEIGHT)
                      for curve in ("idvg_lin", "idvg_sat"))
        fit.STAGES["short"] = dataclasses.replace(short, targets=short.targets + extra)

    print(f"{flavour}, {variant}, refit of {', '.join(REFIT)} from the finished card of {build}")
    for stage in REFIT:
        result = fit.fit_stage(stage, curves, values, runner)
        print(f"{stage}: {result.runs} runs, {'converged' if result.converged else 'unconverged'}")
    print("\n".join(tables(curves, runner, values.values)))


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("unchanged", "length-thresholds"):
        sys.exit("usage: python scripts/length_thresholds.py FLAVOUR BUILD unchanged|length-thresholds")
    main(*sys.argv[1:])
