import json
import shutil
import time
from pathlib import Path

from . import card as cards
from . import fit
from . import form as forms
from . import kit, oracle, pool, reach, report, sweep, terms, validate

PUBLISHED = Path("cards")


def card_path(build, flavour_name):
    return Path(build) / "cards" / f"{flavour_name}.spice"


def report_path(build, flavour_name, kind):
    return Path(build) / "reports" / flavour_name / f"{kind}.md"


def card_figures(curves, values, runner):
    """Threshold shift, Rout and the 10x10 device's Cgg at 1.8 V, for the kit and for the card, on the fit grid."""
    everything = list(range(len(curves.geometries)))
    names = list(sweep.GRIDS["fit"])
    judged = fit.evaluate(runner, curves, values, {t: (names, everything) for t in sweep.FIT_TEMPS}, "fit")
    kit_rows = {f"{t:g}": sweep.kit_figures(curves.fit[t], curves.geometries) for t in sweep.FIT_TEMPS}
    card_rows = {f"{t:g}": sweep.kit_figures(judged[t], curves.geometries, card=True) for t in sweep.FIT_TEMPS}
    large = curves.geometries.index(sweep.LARGE)
    cgg = {}
    for who, data in (("kit", curves.fit[fit.ROOM]), ("card", judged[fit.ROOM])):
        drain = list(data["cgg_vds_v"]).index(0.0)
        top = list(data["cgg_vgs_v"]).index(sweep.VDD)
        cgg[who] = float(data["cgg_cgg_f"][drain, top, large])
    return kit_rows, card_rows, cgg


def reached_thresholds(curves, judged):
    """Worst card less kit threshold on the points of each set of geometries of the reach, in mV and as a multiple
    of its unit shift."""
    name = curves.flavour.name
    cells = [curves.geometries[i] for i in curves.roles(("cells",))]
    sets = reach.geometry_sets(curves.flavour, cells)
    temps = reach.temperatures()
    kit_vth = reach.thresholds(name, sets["judged"], {t: curves.check[t] for t in temps})
    card_vth = reach.thresholds(name, sets["judged"], {t: judged[t] for t in temps}, units=False)
    return {set_name: reach.card_worst(kit_vth.subset(geometries), card_vth.subset(geometries))
            for set_name, geometries in sets.items()}


def reach_section(build, flavour_name, reached):
    path = Path(build) / "reports" / flavour_name / "sweep.json"
    if not path.is_file():
        raise fit.FitError(f"{path} is missing, so the fit report cannot give the reach of the card form")
    found = json.loads(path.read_text()).get("reach")
    if not found or not found.get("measured"):
        reason = found.get("reason") if found else "the sweep report holds no reach"
        raise fit.FitError(f"{path}: the reach of the card form was not measured ({reason})")
    lines = ["## Reach of the card form", "",
             "The least worst threshold error that each form could reach against the kit, from the sweep report, "
             "with the drain part of the threshold with temperature and apart from it, beside the card's own worst "
             "error on the same points. The card has no programme, so its figures stand under both. A multiple of 1 "
             "uses up the Id mark at 0.1 V overdrive.", ""]
    try:
        missing = sorted(set(reach.SETS) - set(found["sets"]) | set(reached) - set(found["sets"]))
        if missing:
            raise KeyError(", ".join(missing))
        for name, mine in reached.items():
            swept = [tuple(g) for g in found["sets"][name]["geometries"]]
            if swept != list(mine["geometries"]):
                raise fit.FitError(f"{path}: the reach over {reach.SETS[name]} holds {swept}, but the card was "
                                   f"judged on {list(mine['geometries'])}; run kicard sweep again")
        lines += reach.tables(found, reached) + reach.committed_lines(found)
    except (KeyError, TypeError) as error:
        raise fit.FitError(f"{path}: the reach entry lacks {error}; run kicard sweep again") from None
    return lines + [""]


SCORE_SETS = (("L array", "length"), ("W array", "width"), ("between", "score"))


def geometry_marks(curves, judged, roles):
    """Marks of each geometry of the roles alone, at every check-grid temperature."""
    chosen = curves.roles(roles)
    temps = sorted(curves.check)
    return validate.by_geometry({t: fit.subset(curves.check[t], chosen) for t in temps},
                                {t: fit.subset(judged[t], chosen) for t in temps},
                                [curves.geometries[i] for i in chosen])


def geometry_causes(curves, judged, roles):
    """Threshold and full-drive errors of each geometry of the roles at the room temperature."""
    chosen = curves.roles(roles)
    return validate.causes(fit.subset(curves.check[fit.ROOM], chosen), fit.subset(judged[fit.ROOM], chosen),
                           [curves.geometries[i] for i in chosen], fit.ROOM)


def score_json(score):
    return {name: [{"l_um": l_um, "w_um": w_um, "marks": {f"{t:g}": _marks_json(m) for t, m in by_temp.items()}}
                   for (l_um, w_um), by_temp in found.items()] for name, found in score.items()}


def mid_supply(curves, judged):
    """Mid-supply current of the cell geometries at every check-grid temperature, kit against card."""
    chosen = curves.roles(("cells",))
    temps = tuple(sorted(sweep.FIT_TEMPS + sweep.CHECK_TEMPS))
    return validate.mid_supply({t: fit.subset(curves.check[t], chosen) for t in temps if t in curves.check},
                               {t: fit.subset(judged[t], chosen) for t in temps if t in judged},
                               [curves.geometries[i] for i in chosen], temps)


def mid_json(found):
    rows = []
    for row, (l_um, w_um) in enumerate(found.geometries):
        rows.append({"l_um": l_um, "w_um": w_um,
                     "kit_ua": {f"{t:g}": 1e6 * float(a) for t, a in zip(found.temps, found.kit_a[row])},
                     "error": {f"{t:g}": float(e) for t, e in zip(found.temps, found.error[row])}})
    return {"worst": found.worst, "where": found.where, "rows": rows}


def judge_card(curves, values, runner, title, stamp, extra=(), build=None):
    marks, per_temp, judged = fit.pass_marks(curves, values, runner)
    kit_rows, card_rows, cgg = card_figures(curves, values, runner)
    lines = [f"# {title}", "", stamp, "", report.SCOPE, "",
             "The cards and the kit models are simulated in ngspice on the same decks. Cgg is the imaginary part of "
             "the gate current at 1 MHz over 2 pi f.", ""]
    lines += list(extra)
    lines += report.marks_section(marks, per_temp) + [""]
    lines += report.geometry_section(geometry_marks(curves, judged, sweep.JUDGED),
                                     geometry_causes(curves, judged, sweep.JUDGED)) + [""]
    mid = mid_supply(curves, judged)
    lines += report.mid_supply_section(mid, fit.ROOM) + [""]
    score = {name: geometry_marks(curves, judged, (role,)) for name, role in SCORE_SETS}
    causes = geometry_causes(curves, judged, tuple(role for _, role in SCORE_SETS))
    lines += report.score_section(score, causes) + [""]
    if build is not None:
        lines += reach_section(build, curves.flavour.name, reached_thresholds(curves, judged))
    lines += report.figures_section(kit_rows, card_rows) + [""]
    lines += ["## Gate capacitance of the 10x10 device", "",
              f"Cox W L of the 10x10 device, from the kit's oxide of {report.kit_toxe() * 1e9:.3f} nm, is "
              f"{report.hand_cgg() * 1e15:.1f} fF.", "",
              report.cgg_line("kit", cgg["kit"]), "", report.cgg_line("card", cgg["card"]), ""]
    return marks, "\n".join(lines) + "\n", score, mid


def estimate_lines(estimate):
    if estimate is None:
        return []
    return ["## Start estimate", "",
            f"The vth, swing and mobility stages started from one joint fit of their groups on their own targets, "
            f"from VTH0 = {estimate['estimates']['vth0']:.4g} V and U0 = {estimate['estimates']['u0']:.4g} m2/Vs "
            f"read off the kit's 10x10 linear sweep. It took {estimate['runs']} runs of its limit of "
            f"{estimate['limit']}, {estimate['jacobians']} Jacobians and {estimate['rounds']} rounds, stopped on "
            f"{estimate['stop']} with a last fall of {100 * estimate['fall']:.3f}%, and "
            f"{'converged' if estimate['converged'] else 'is unconverged'}.",
            ""]


def flat_band_lines(banded):
    if banded is None:
        return []
    lines = ["## Flat-band start", "",
             f"The short stage started LK1, LK2 and LVTH0 from the gate shift between the kit's and the card's Cgg "
             f"in accumulation at Vds = 0, the median over the cell widths, {banded['shift_v']:+.4f} V. With phi = "
             f"{banded['phi_v']:.4f} V and Leff = {banded['leff_um']:.4f} um that asks for K1 to change by "
             f"{banded['delta_k1']:+.4f}, K2 by {banded['delta_k2']:+.4f} to keep the kit's body effect, and VTH0 by "
             f"{banded['delta_vth0']:+.4f} V to hold the zero-bias threshold. The start is LK1 = "
             f"{banded['terms']['lk1']:.4g}, LK2 = {banded['terms']['lk2']:.4g} and LVTH0 = "
             f"{banded['terms']['lvth0']:.4g}.", "",
             "| geometry | shift before the start (V) | shift with the start (V) |", "|---|---|---|"]
    for size, before, after in zip(banded["geometries"], banded["before_v"], banded["after_v"]):
        lines.append(f"| {size} | {before:+.4f} | {after:+.4f} |")
    lines.append("")
    if banded["clipped"]:
        lines += [f"Held at a bound: {', '.join(n.upper() for n in banded['clipped'])}.", ""]
    return lines


def form_section(shape, values, geometries):
    """The card form's size terms with their values and bounds, and the card's parameter count beside the kit's."""
    flagged = set(forms.at_bound(shape, values.values))
    admitted = {name: group.admitted for group in shape.groups for name in group.terms}
    lines = ["## Card form", "",
             f"The committed form of {shape.flavour} holds {len(shape.terms)} size terms of at most "
             f"{forms.MOST_TERMS}, with BINUNIT = 1, so an L term acts as 1/Leff, a W term as 1/Weff and a P term "
             "as 1/(Leff Weff), in um. A term on its bound is named in the last column.", "",
             "| term | stage | value | low | high | on its bound | admitted by |", "|---|---|---|---|---|---|---|"]
    for t in shape.terms:
        lines.append(f"| {t.name.upper()} | {t.stage} | {values.values[t.name]:.4g} | {t.parameter.low:.4g} | "
                     f"{t.parameter.high:.4g} | {'yes' if t.name in flagged else 'no'} | {admitted[t.name.upper()]} |")
    fitted = sum(len(group) for group in values.groups.values())
    bins = kit.bin_parameters(shape.flavour, geometries)
    lines += ["", f"The card fits {fitted} parameters, {len(shape.terms)} of them size terms, and writes "
                  f"{len(cards.card_values(values.polarity, values.values))} in one .model. The kit gives the "
                  f"judged geometries {len(bins)} bins ({', '.join(bins)}) with {sum(bins.values())} parameters "
                  f"in all, {min(bins.values())} to {max(bins.values())} a bin.", ""]
    if flagged:
        lines += [f"On a bound: {', '.join(n.upper() for n in sorted(flagged))}.", ""]
    return lines


def stage_table(results, stages, groups=None):
    lines = ["## Stages", "",
             "Each stage restarts the solver from its best card until a round lowers the cost by no more than "
             f"{100 * fit.STALL:g}%. The last fall is that round's relative fall of the cost, and a stage that ends "
             "on its run limit is unconverged.", "",
             "| stage | parameters | runs of its last pass | limit | Jacobians | rounds | last fall | stop | pass | "
             "acceptance figure | met |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in stages:
        r = results[name]
        params = ", ".join(f"{k.upper()} = {v:.4g}" for k, v in r.values.items())
        stop = r.stop or ("converged" if r.converged else "unconverged")
        lines.append(f"| {name} | {params} | {r.runs} | {fit.run_limit(name, groups, r.passes)} | {r.jacobians} | "
                     f"{r.rounds} | "
                     f"{100 * r.fall:.3f}% | {stop}{'' if r.converged else ', unconverged'} | {r.passes} | "
                     f"{r.figure['text']} | {'yes' if r.figure['passed'] else 'no'} |")
    return lines + [""]


def run_fit(flavour_name, stages, build, workers, command, log=print):
    build = Path(build)
    started = time.monotonic()
    curves, values, results, ran, missed, runs = fit.fit(flavour_name, stages, build, workers, log)
    digests = ", ".join(sorted(p.name for p in (build / "curves" / flavour_name).glob("kit_*.npz")))
    header = [f"generated by kicard: {command}",
              f"fitted to the kit curves {digests} (sha256 of all {curves.digest[:16]})",
              f"stages with a current result: {', '.join(s for s in fit.ORDER if s in results and results[s].current)}"]
    text = cards.card_text(flavour_name, curves.flavour.polarity, values.values, header)
    path = card_path(build, flavour_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)

    runner = pool.Pool(workers, build)
    extra = estimate_lines(runs["start"]) + flat_band_lines(runs["flat_band"])
    extra += stage_table(results, ran, values.groups)
    extra += form_section(runs["form"], values, [curves.geometries[i] for i in curves.roles(sweep.JUDGED)])
    extra += [f"ngspice runs of the fit: {runs['all']}, of which the stages of every pass counted "
              f"{runs['counted']} against their limits.", ""]
    marks = score = scanned = mid = None
    if fit.complete(results):
        marks, body, score, mid = judge_card(curves, values.values, runner, f"Fit of {flavour_name}",
                                             report.run_stamp(command), extra, build)
        shortest = min(curves.geometries[i][0] for i in curves.roles(sweep.JUDGED + ("length",)))
        scanned = terms.scan(values.values, curves.flavour.polarity, terms.card_figures(curves, runner), shortest)
        body += "\n" + "\n".join(terms.section(scanned))
        body += "\n" + "\n".join(oracle.section(flavour_name, curves, values.values, runs["form"]))
    else:
        head = [f"# Fit of {flavour_name}", "", report.run_stamp(command), "", report.SCOPE, ""]
        body = "\n".join(head + extra + ["The card is not complete, so no pass marks were judged.", ""])
    minutes = (time.monotonic() - started) / 60
    body += (f"\nThe fit took {minutes:.1f} min of wall time with {max(1, workers)} ngspice "
             f"{'worker' if max(1, workers) == 1 else 'workers'}, {minutes * max(1, workers):.1f} core-minutes.\n")
    out = report_path(build, flavour_name, "fit")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    summary = {"flavour": flavour_name, "missed_stages": missed, "complete": fit.complete(results),
               "core_minutes": round(minutes * max(1, workers), 2), "start_estimate": runs["start"],
               "flat_band_start": runs["flat_band"],
               "marks_met": bool(marks and marks.passed), "runs": runs["all"],
               "counted_runs": runs["counted"], "trace": runs["trace"],
               "unconverged": (["start estimate"] if runs["start"] and not runs["start"]["converged"] else [])
                              + [s for s in ran if not results[s].converged],
               "marks": _marks_json(marks) if marks else None,
               "score": score_json(score) if score else None,
               "mid_supply": mid_json(mid) if mid else None,
               "length_terms": terms.scan_json(scanned) if scanned else None}
    (out.parent / "fit.json").write_text(json.dumps(summary, indent=1))
    if marks is not None:
        report.check_cgg(out)
    return summary, path, out


def _marks_json(marks):
    return {m.figure: {"worst": m.worst, "bound": m.bound, "where": m.where, "points": m.points,
                       "met": m.passed} for m in marks.all()}


def run_marks(flavour_name, path, build, workers, command):
    """Pass marks of a card file, such as a committed one, against the swept kit curves."""
    build = Path(build)
    curves = fit.load(build, flavour_name)
    text, written = cards.read_card(path)
    forms.check_card(written, forms.load(flavour_name), path)
    marks, body, score, mid = judge_card(curves, text, pool.Pool(workers, build), f"Pass marks of {path}",
                                         report.run_stamp(command), build=build)
    out = report_path(build, flavour_name, "marks")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    report.check_cgg(out)
    summary = {"flavour": flavour_name, "card": str(path), "marks_met": marks.passed, "marks": _marks_json(marks),
               "score": score_json(score), "mid_supply": mid_json(mid)}
    (out.parent / "marks.json").write_text(json.dumps(summary, indent=1))
    return summary, out


def publish_card(build, flavour_name, target=PUBLISHED):
    summary_path = report_path(build, flavour_name, "fit").with_suffix(".json")
    summary = json.loads(summary_path.read_text())
    if not summary["marks_met"]:
        return False
    target.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(card_path(build, flavour_name), target / f"{flavour_name}.spice")
    return True
