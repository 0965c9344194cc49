import json
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import fit, flow, form, pool, report, selection, validate

NUDGES = (selection.NUDGE, 2 * selection.NUDGE)
# the spread that a fit may show between its plain and nudged starts, in the unit of each figure
LIMITS = {"id": 0.01, "decade": 0.01, "cgg": 0.01, "cgd": 0.01, "mid": 0.01}
NAMES = {"id": "Id", "decade": "log10(Id)", "cgg": "Cgg", "cgd": "Cgd", "mid": "mid-supply current"}
# two repeats part at the first stage whose cost differs by more than this share between them
PARTING = 0.01
SECTION = "## Spread of nudged starts"


class SpreadError(Exception):
    pass


def figures(curves, values, runner, unconverged, missed):
    """Worst judged figures of a finished card, with the scaling scores and the mid-supply current."""
    marks, _, judged = fit.pass_marks(curves, values.values, runner)
    for mark in marks.all():
        if not mark.points:
            raise selection.SelectionError(f"the {mark.figure} judged no point")
    scores = {}
    for name, role in flow.SCORE_SETS:
        found = [m.id for by_temp in flow.geometry_marks(curves, judged, (role,)).values() for m in by_temp.values()
                 if m.id.points]
        if not found:
            raise selection.SelectionError(f"the {name} set judged no point above threshold")
        scores[name] = max(abs(m.worst) for m in found)
    cells = curves.roles(("cells",))
    temps = tuple(sorted(curves.check))
    mid = validate.mid_supply({t: fit.subset(curves.check[t], cells) for t in temps},
                              {t: fit.subset(judged[t], cells) for t in temps},
                              [curves.geometries[i] for i in cells], temps)
    found = selection.Figures(abs(marks.id.worst), abs(marks.decade.worst), abs(marks.cgg.worst),
                              abs(marks.cgd.worst), abs(mid.worst), scores, tuple(unconverged), tuple(missed))
    return found, {"id": marks.id.where, "mid": mid.where}


def whole(build, flavour, shape, folder, nudge):
    """The whole fit from the start, nudged by the given share of each range, in a folder of its own that holds a
    copy of the kit curves of build."""
    target = Path(folder) / "curves" / flavour
    if not target.is_dir():
        shutil.copytree(Path(build) / "curves" / flavour, target)
    # a fit carries on from the state in its folder, so a repeat must lose that state to start afresh
    fit.state_path(folder, flavour).unlink(missing_ok=True)
    started = time.monotonic()
    curves, values, results, _, missed, runs = fit.fit(flavour, list(fit.ORDER), folder, 1, log=lambda line: None,
                                                       shape=shape, nudge=nudge)
    unconverged = [s for s in fit.ORDER if s in results and not results[s].converged]
    found, where = figures(curves, values, pool.Pool(1, folder), unconverged, missed)
    return {"figures": found.__dict__, "where": where, "runs": runs["all"], "nudge": nudge,
            "minutes": round((time.monotonic() - started) / 60, 2), "trace": runs.get("trace", []),
            "terms": {t.name: values.values[t.name] for t in shape.terms}, "on_bound": form.at_bound(shape, values.values)}


def finished(build, flavour):
    """The figures of the finished fit in build, with the trace of its report."""
    curves, values = fit.finished(build, flavour)
    summary_path = flow.report_path(build, flavour, "fit").with_suffix(".json")
    if not summary_path.is_file():
        raise SpreadError(f"{summary_path} is missing; run kicard fit --device {flavour} first")
    try:
        summary = json.loads(summary_path.read_text())
    except json.JSONDecodeError as error:
        raise SpreadError(f"{summary_path} is no JSON file: {error}") from None
    if "trace" not in summary or "unconverged" not in summary:
        raise SpreadError(f"{summary_path} holds no stage trace; run kicard fit --device {flavour} again")
    found, where = figures(curves, values, pool.Pool(1, build), summary["unconverged"], summary["missed_stages"])
    return {"figures": found.__dict__, "where": where, "runs": summary["runs"], "nudge": 0.0,
            "minutes": summary["core_minutes"], "trace": summary["trace"]}


def spreads(runs):
    """How far each figure lies apart over the runs, in its own unit."""
    if len(runs) < 2:
        raise SpreadError("a spread needs two runs")
    return {name: max(r[name] for r in runs) - min(r[name] for r in runs) for name in LIMITS}


def misses(found):
    return [name for name, limit in LIMITS.items() if found[name] > limit]


def parting(first, second):
    """The first stage of two traces whose cost differs by more than PARTING, with both costs, or None."""
    for one, other in zip(first, second):
        if (one["pass"], one["stage"]) != (other["pass"], other["stage"]):
            raise SpreadError(f"the traces run pass {one['pass']} stage {one['stage']} against pass "
                              f"{other['pass']} stage {other['stage']}")
        larger = max(one["cost"], other["cost"])
        if larger > 0 and abs(one["cost"] - other["cost"]) / larger > PARTING:
            return one["pass"], one["stage"], one["cost"], other["cost"]
    return None


def show(name, value):
    return f"{value:.3f} decade" if name == "decade" else f"{100 * value:.2f}%"


def points(name, value):
    return f"{value:.3f} decade" if name == "decade" else f"{100 * value:.2f} points"


def lines(flavour, runs, command):
    found = spreads([r["figures"] for r in runs])
    labels = ["plain start"] + [f"nudged {r['nudge']:g}" for r in runs[1:]]
    out = [SECTION, "", f"Made by `{command}`. Each repeat is the whole fit from the start with every fitted "
           "parameter moved inwards by the given share of its range. The spread is the largest less the smallest "
           "figure of the three fits.", "",
           "| figure | " + " | ".join(labels) + " | spread | limit | met |",
           "|---|" + "---|" * (len(labels) + 3)]
    for name, limit in LIMITS.items():
        out.append(f"| {NAMES[name]} | " + " | ".join(show(name, r["figures"][name]) for r in runs)
                   + f" | {points(name, found[name])} | {points(name, limit)} | "
                   f"{'yes' if found[name] <= limit else 'no'} |")
    out += ["", "| fit | ngspice runs | minutes | unconverged stages |", "|---|---|---|---|"]
    for label, r in zip(labels, runs):
        stopped = ", ".join(r["figures"]["unconverged"]) or "none"
        out.append(f"| {label} | {r['runs']} | {r['minutes']:.1f} | {stopped} |")
    out.append("")
    for label, r in zip(labels[1:], runs[1:]):
        parted = parting(runs[0]["trace"], r["trace"])
        if parted is None:
            out.append(f"The {label} fit keeps every stage's cost within {100 * PARTING:g}% of the plain fit's.")
        else:
            number, stage, plain, nudged = parted
            out.append(f"The {label} fit first parts from the plain fit in pass {number}, stage {stage}, with a cost "
                       f"of {nudged:.6g} against {plain:.6g}.")
    missed = misses(found)
    out += ["", f"{flavour} {'meets' if not missed else 'misses'} the spread limits"
            + (f": {', '.join(f'{NAMES[n]} by {points(n, found[n])}' for n in missed)}." if missed else "."), ""]
    return out, found, missed


def insert(report_text, section):
    """The fit report with its spread section replaced or, where it has none, added at its end."""
    if SECTION in report_text:
        head, _, rest = report_text.partition(SECTION)
        following = rest.find("\n## ")
        tail = rest[following + 1:] if following >= 0 else ""
        return head + section + ("\n" + tail if tail else "")
    return report_text.rstrip("\n") + "\n\n" + section


def run(build, flavour, concurrent, command):
    build = Path(build)
    shape = form.load(flavour)
    curves = build / "curves" / flavour
    if not curves.is_dir():
        raise SpreadError(f"{curves} is missing; run kicard sweep --device {flavour} first")
    folder = build / "spread" / flavour
    # the finished fit is read after the repeats, so that they may run beside the fit that they are compared with
    with ProcessPoolExecutor(max(1, min(concurrent, len(NUDGES)))) as executor:
        futures = [executor.submit(whole, build, flavour, shape, folder / f"nudge-{nudge:g}", nudge)
                   for nudge in NUDGES]
        repeats = [f.result() for f in futures]
    runs = [finished(build, flavour)] + repeats
    out, found, missed = lines(flavour, runs, command)
    section = "\n".join(out)
    fit_report = flow.report_path(build, flavour, "fit")
    fit_report.write_text(insert(fit_report.read_text(), section))
    path = flow.report_path(build, flavour, "spread")
    head = [f"# Spread of {flavour}", "", report.run_stamp(command), "", report.SCOPE, ""]
    path.write_text("\n".join(head + out[4:]) + "\n")
    path.with_suffix(".json").write_text(json.dumps({"flavour": flavour, "runs": runs, "spread": found,
                                                     "missed": missed}, indent=1, default=str))
    return found, missed, path
