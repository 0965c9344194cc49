import argparse
import hashlib
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kicard import fit, form, oracle, pool, report, selection, spread
from kicard.spread import figures

CANDIDATES = (
    ("mobility", ("LU0", "WU0", "PU0", "LUA", "PUA")),
    ("U0", ("LU0", "WU0", "PU0")),
    ("WU0", ("WU0",)),
    ("UA", ("LUA", "PUA")),
    ("mobility in temperature", ("LUTE", "LUA1", "LAT")),
    ("threshold in temperature", ("PKT1",)),
    ("threshold", ("LVTH0", "WVTH0", "PVTH0")),
    ("LVTH0", ("LVTH0",)),
    ("WVTH0", ("WVTH0",)),
    ("PVTH0", ("PVTH0",)),
    ("LK1", ("LK1",)),
    ("WK1", ("WK1",)),
    ("PK1", ("PK1",)),
    ("LK2", ("LK2",)),
    ("saturation", ("LVSAT", "WVSAT", "LRDSW", "WRDSW")),
    ("field", ("WUA", "LUB", "LUC")),
    ("drain", ("LETA0", "LETAB")),
    ("body in temperature", ("LKT2", "PKT2")),
    ("width in temperature", ("WUTE", "WAT")),
    ("LPCLM", ("LPCLM",)),
    ("flat band", ("LVTH0", "LK1", "LK2")),
)
REFIT = ("short", "dits", "cv", "overlap", "temp")
REPEATS = 2


def shaped(flavour, groups):
    data = {"flavour": flavour, "group": [{"terms": list(terms), "admitted": why} for terms, why in groups]}
    return form.parse(data, flavour, "candidate form")


def refit(curves, start, shape, folder, repeat=0):
    values = fit.Values(curves.flavour.polarity, dict(start), shape.stage_groups())
    runner = pool.Pool(1, folder)
    runs = 0
    unconverged = []
    banded = fit.flat_band_start(curves, values, runner) if fit.wants_flat_band(values) else None
    if repeat:
        values.values.update(selection.nudged(values.values, values.groups, REFIT, curves.flavour.polarity))
    for stage in REFIT:
        result = fit.fit_stage(stage, curves, values, runner)
        runs += result.runs
        if not result.converged:
            unconverged.append(stage)
    found, where = figures(curves, values, runner, unconverged, ())
    terms = {t.name: values.values[t.name] for t in shape.terms}
    return {"figures": found.__dict__, "where": where, "runs": runner.runs, "stage_runs": runs, "terms": terms,
            "flat_band": banded,
            "on_bound": form.at_bound(shape, values.values), "values": values.values}


def whole(build, flavour, shape, folder, repeat=0):
    """The whole fit from the start with the form; a repeat starts every parameter nudged inwards."""
    return spread.whole(build, flavour, shape, folder, selection.NUDGE if repeat else 0.0)


class Probes:
    """Refits of candidate forms, each in a process of its own and kept in a file, so that a stopped selection picks
    up where it stopped."""

    def __init__(self, flavour, build, concurrent):
        self.flavour = flavour
        self.build = build
        self.curves, finished = fit.finished(build, flavour)
        self.start = finished.values
        self.start_digest = oracle.card_digest(flavour, self.curves.flavour.polarity, self.start)
        self.folder = Path(build) / "select" / flavour
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / "probes.json"
        self.done = json.loads(self.path.read_text()) if self.path.is_file() else {}
        self.executor = ProcessPoolExecutor(concurrent)

    def key(self, names, repeat):
        """A refit holds only on the curves and the start card that it was made from."""
        return f"{'+'.join(names)}#{repeat}@{self.curves.digest[:12]}:{self.start_digest[:12]}"

    def whole_key(self, names, repeat):
        """A whole fit starts from the card defaults and so holds on the curves alone."""
        return f"whole:{'+'.join(names)}#{repeat}@{self.curves.digest[:12]}"

    def run(self, forms_by_label):
        """Every repeat of every form given as label to term names, side by side."""
        wanted = [(label, names, repeat) for label, names in forms_by_label.items() for repeat in range(REPEATS)]
        futures = {}
        for label, names, repeat in wanted:
            key = self.key(names, repeat)
            if key not in self.done:
                folder = self.folder / f"run-{hashlib.sha256(key.encode()).hexdigest()[:10]}"
                shape = shaped(self.flavour, [(names, "candidate")])
                futures[key] = self.executor.submit(refit, self.curves, self.start, shape, folder, repeat)
        self.gather(futures)
        return {label: [self.figures(self.key(names, r)) for r in range(REPEATS)]
                for label, names in forms_by_label.items()}

    def wholes(self, groups_by_label):
        """Every repeat of the whole fit of every form, given as label to its groups of terms, side by side."""
        keys = {label: [self.whole_key([t for terms, _ in groups for t in terms], r) for r in range(REPEATS)]
                for label, groups in groups_by_label.items()}
        futures = {}
        for label, groups in groups_by_label.items():
            for repeat, key in enumerate(keys[label]):
                if key not in self.done:
                    folder = self.folder / f"whole-{hashlib.sha256(key.encode()).hexdigest()[:10]}"
                    futures[key] = self.executor.submit(whole, self.build, self.flavour, shaped(self.flavour, groups),
                                                        folder, repeat)
        self.gather(futures)
        return {label: [self.figures(key) for key in found] for label, found in keys.items()}

    def figures(self, key):
        try:
            return selection.Figures.stored(self.done[key]["figures"])
        except selection.SelectionError as error:
            raise selection.SelectionError(f"{self.path} {key}: {error}") from None

    def gather(self, futures):
        """Waits for each future in turn and keeps its result in the probe file."""
        for key, future in futures.items():
            self.done[key] = future.result()
            self.path.write_text(json.dumps(self.done, indent=1))
            entry = self.done[key]
            stopped = entry["figures"]["unconverged"]
            print(f"{self.flavour} {key}: Id {100 * entry['figures']['id']:.2f}%, {entry['runs']} runs"
                  + (f", unconverged in {', '.join(stopped)}" if stopped else ""), flush=True)


COLUMNS = ("step", "group", "terms", "worst Id of each run", "spread (points)", "gain (points)", "log10(Id)", "Cgg",
           "Cgd", "mid-supply", "L array", "W array", "between", "unconverged stages", "missed stages", "verdict")


def row(step, label, names, runs, verdict):
    worst = {n: selection.worse(runs, n) for n in ("id", "decade", "cgg", "cgd", "mid") + selection.SCORES}
    spread = f"{100 * selection.spread(runs):.2f}" if len(runs) > 1 else ""
    return ([step, label, ", ".join(names), " / ".join(f"{100 * r.id:.2f}%" for r in runs),
             spread, "" if verdict is None else f"{100 * verdict.gain:+.2f}",
             f"{worst['decade']:.3f}"] + [f"{100 * worst[n]:.2f}%" for n in ("cgg", "cgd", "mid") + selection.SCORES]
            + [stages(runs, "unconverged"), stages(runs, "missed"), "" if verdict is None else verdict.text()])


def stages(runs, name):
    """The stages of each run, or nothing when no run names any."""
    found = [getattr(r, name) for r in runs]
    return " / ".join(", ".join(s) or "none" for s in found) if any(found) else ""


def unmeasured(step, label, names, reason):
    return [step, label, ", ".join(names)] + [""] * (len(COLUMNS) - 4) + [reason]


def markdown(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def restructured(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [list(COLUMNS)] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def main():
    parser = argparse.ArgumentParser(prog="select_terms.py")
    parser.add_argument("flavour")
    parser.add_argument("build")
    parser.add_argument("--concurrent", type=int, default=2, help="refits side by side, one ngspice worker each")
    args = parser.parse_args()
    probes = Probes(args.flavour, args.build, args.concurrent)
    committed = form.load(args.flavour)
    base = [(g.terms, g.admitted) for g in committed.groups]
    base_names = [n.upper() for n in committed.names()]
    rows = []

    # each group alone on the committed form
    alone = {label: tuple(base_names) + terms for label, terms in CANDIDATES if not set(terms) & set(base_names)}
    found = probes.run({"committed form": tuple(base_names), **alone})
    reference = found["committed form"]
    rows.append(row("alone", "committed form", base_names, reference, None))
    verdicts = {}
    for label, terms in CANDIDATES:
        if label not in alone:
            continue
        verdicts[label] = selection.judge(reference, found[label])
        rows.append(row("alone", label, terms, found[label], verdicts[label]))

    # admitted groups in falling gain, each kept only if it still gains on the form so far
    kept = list(base_names)
    groups = list(base)
    labels = [None] * len(base)
    for label in selection.ranked(verdicts):
        terms = tuple(t for t in dict(CANDIDATES)[label] if t not in kept)
        if not terms:
            rows.append(unmeasured("added", label, dict(CANDIDATES)[label], "already in the form"))
            continue
        if len(kept) + len(terms) > form.MOST_TERMS:
            rows.append(unmeasured("added", label, terms, f"would pass {form.MOST_TERMS} terms"))
            continue
        trial = tuple(kept) + terms
        runs = probes.run({label: trial})[label]
        verdict = selection.judge(reference, runs)
        rows.append(row("added", label, terms, runs, verdict))
        if verdict.admitted:
            kept += list(terms)
            groups.append((terms, f"{100 * verdict.gain:.2f} points of worst judged Id error in the selection run"))
            labels.append(label)
            reference = runs

    # the screen refits from the finished card, so a form that it grew must keep its gain in whole fits from the
    # start, judged against whole fits of the committed form made in the same run
    if len(groups) > len(base):
        prefixes = {labels[count - 1]: groups[:count] for count in range(len(groups), len(base), -1)}
        found = probes.wholes({"committed form": base, **prefixes})
        reference = found["committed form"]
        rows.append(row("whole fit", "committed form", base_names, reference, None))
        confirmed = len(base)
        for label, prefix in prefixes.items():
            verdict = selection.confirm(reference, found[label])
            names = [t for terms, _ in prefix[len(base):] for t in terms]
            rows.append(row("whole fit", f"up to {label}", names, found[label], verdict))
            if verdict.admitted:
                confirmed = len(prefix)
                break
        groups = groups[:confirmed]

    command = f"python scripts/select_terms.py {args.flavour} {args.build}"
    stamp = report.run_stamp(command)
    text = "\n".join([f"# Selection of size terms for {args.flavour}", "", stamp, ""] + markdown(rows)) + "\n"
    (probes.folder / "selection.md").write_text(text)
    (probes.folder / "selection.rst").write_text("\n".join([f".. generated by {command}", ""] + restructured(rows)) + "\n")
    print(text)
    # the form goes beside the probes, since the committed one must stay that of the start fit until this ends
    out = [f"# generated by python scripts/select_terms.py {args.flavour} BUILD", f'flavour = "{args.flavour}"']
    for terms, why in groups:
        out += ["", "[[group]]", f"terms = [{', '.join(json.dumps(t) for t in terms)}]", f"admitted = {json.dumps(why)}"]
    form.path_of(args.flavour, probes.folder).write_text("\n".join(out) + "\n")
    form.load(args.flavour, probes.folder)
    print(f"selected form: {form.path_of(args.flavour, probes.folder)}")


if __name__ == "__main__":
    main()
