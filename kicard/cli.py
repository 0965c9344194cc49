import argparse
import shlex
import sys
import traceback
from pathlib import Path

from . import card as cards
from . import deck, fit, flow, kit, measure, pending, pool, report, selection, spread, sweep

EXPECTED = (kit.KitError, sweep.PlanError, fit.FitError, cards.CardError, cards.FrozenParameterError,
            deck.GeometryError, pool.SimulationError, report.ReadbackError, pending.PendingError,
            measure.MeasureError, selection.SelectionError, spread.SpreadError, FileNotFoundError)


# a measured miss exits 1, a crash 2, and an unconverged refit of a published card 3
UNCONVERGED = 3


def _temps(text):
    try:
        return [float(t) for t in text.split(",") if t.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of temperatures in C") from None


def _common(parser):
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: one a core)")
    parser.add_argument("--build", default=str(pool.BUILD), help="build folder (default: build)")


def _command():
    return "kicard " + " ".join(shlex.quote(a) for a in sys.argv[1:])


def _devices(args):
    if bool(args.device) == bool(args.cells):
        raise kit.KitError("name either --device or --cells")
    return [args.device] if args.device else kit.cell_flavours(_cell_list(args.cells))


def _cell_list(text):
    return [c.strip() for c in text.replace(",", " ").split() if c.strip()]


def cmd_sweep(args):
    extra = sweep.parse_lw(args.lw) if args.lw else []
    temps = args.temps if args.temps else list(sweep.FIT_TEMPS + sweep.CHECK_TEMPS)
    for device in _devices(args):
        plan = sweep.make_plan(device, extra, temps)
        for geometry, why in plan.refused:
            print(f"refused L = {geometry[0]:g}, W = {geometry[1]:g} um: {why}", file=sys.stderr)
        summary = sweep.run(plan, args.jobs, args.build)
        print(sweep.report(plan, args.build, summary))
    return 0


def cmd_flavours(args):
    print(" ".join(kit.cell_flavours(_cell_list(" ".join(args.cells)))))
    return 0


def cmd_pending(args):
    rows = pending.read(args.file)
    print(f"{args.file} holds {len(rows)} rows")
    for key, reason in rows:
        print(f"{key:48s} {reason}")
    cells = _cell_list(args.cells)
    found = pending.problems(rows, args.cards, cells, args.build)
    for problem in found:
        print(f"kicard pending: {problem}", file=sys.stderr)
    return 1 if found else 0


def cmd_model_sets(args):
    empty = pending.library_empty(_cell_list(" ".join(args.cells)), args.cards)
    print("kitref" if empty else "kitref,kicard")
    return 0


def _swept(device, jobs, build):
    plan = sweep.make_plan(device)
    missing = [t for t in plan.temps for g in sweep.grids_for(t) if not sweep.curves_path(build, device, t, g).is_file()]
    if missing:
        print(f"{device}: no kit curves at {', '.join(f'{t:g} C' for t in sorted(set(missing)))}; sweeping first")
        print(sweep.report(plan, build, sweep.run(plan, jobs, build)))


def cmd_fit(args):
    stages = [s.strip() for s in args.stages.split(",") if s.strip()] if args.stages else list(fit.ORDER)
    _swept(args.device, args.jobs, args.build)
    summary, card_file, report_file = flow.run_fit(args.device, stages, args.build, args.jobs or 1, _command())
    print(f"card {card_file}, report {report_file}")
    # where a stage stops on its run limit depends on its path, so the refit of a published card must converge
    stopped = summary["unconverged"]
    if stopped and (flow.PUBLISHED / f"{args.device}.spice").is_file():
        print(f"{args.device}: the refit of a published flavour stopped unconverged in {', '.join(stopped)}",
              file=sys.stderr)
        return UNCONVERGED
    if summary["missed_stages"]:
        print(f"{args.device}: stage {', '.join(summary['missed_stages'])} missed its acceptance figure",
              file=sys.stderr)
        return 1
    if summary["complete"]:
        print(f"{args.device}: pass marks {'met' if summary['marks_met'] else 'missed'}")
        if args.publish:
            published = flow.publish_card(args.build, args.device)
            print(f"{args.device}: {'published into cards/' if published else 'not published, the pass marks missed'}")
            return 0 if published else 1
    return 0


def cmd_marks(args):
    path = Path(args.card or flow.PUBLISHED / f"{args.device}.spice")
    summary, out = flow.run_marks(args.device, path, args.build, args.jobs, _command())
    print(out.read_text())
    return 0 if summary["marks_met"] else 1


def cmd_reach(args):
    from . import oracle
    summary = oracle.run(args.build, args.device, args.jobs, _command())
    print(oracle.write(summary, args.build).read_text())
    return 0


def cmd_spread(args):
    found, missed, path = spread.run(args.build, args.device, args.jobs or len(spread.NUDGES), _command())
    print(path.read_text())
    return 1 if missed else 0


def cmd_cells(argv):
    from . import cells
    return cells.main_cells(argv)


def cmd_publish(args):
    from . import publish
    return publish.main(args)


def _joined(argv):
    # a value such as -40,27,125 reads to argparse as an option, so it is joined to its option first
    out = []
    for index, word in enumerate(argv):
        if index > 0 and argv[index - 1] == "--temps" and word.startswith("-"):
            out[-1] = f"--temps={word}"
        else:
            out.append(word)
    return out


def main(argv=None):
    argv = _joined(list(sys.argv[1:] if argv is None else argv))
    if argv[:1] == ["cells"]:
        return _guarded(lambda: cmd_cells(argv[1:]))
    parser = argparse.ArgumentParser(prog="kicard")
    commands = parser.add_subparsers(dest="command", required=True)

    p = commands.add_parser("sweep", help="simulate the kit models of one flavour into device curves")
    p.add_argument("--device")
    p.add_argument("--cells", help="sweep every flavour that these cells instantiate")
    p.add_argument("--lw", help="more geometries as L x W in um, such as 0.15x1,0.5x1")
    p.add_argument("--temps", type=_temps, help="temperatures in C (default: -40,27,125 and 0,100)")
    _common(p)
    p.set_defaults(run=cmd_sweep)

    p = commands.add_parser("fit", help="fit the card of one flavour, stage by stage")
    p.add_argument("--device", required=True)
    p.add_argument("--stages", help=f"stages to run, from {','.join(fit.ORDER)} (default: all)")
    p.add_argument("--publish", action="store_true", help="copy the card into cards/ if it meets every pass mark")
    _common(p)
    p.set_defaults(run=cmd_fit)

    p = commands.add_parser("marks", help="judge a card file against the swept kit curves")
    p.add_argument("--device", required=True)
    p.add_argument("--card", help="card file (default: the published one in cards/)")
    _common(p)
    p.set_defaults(run=cmd_marks)

    p = commands.add_parser("reach", help="fit the oracle cards of one flavour, one a judged geometry")
    p.add_argument("--device", required=True)
    _common(p)
    p.set_defaults(run=cmd_reach)

    p = commands.add_parser("spread", help="repeat the whole fit of one flavour from nudged starts")
    p.add_argument("--device", required=True)
    _common(p)
    p.set_defaults(run=cmd_spread)

    commands.add_parser("cells", help="characterise cells (kicard cells --help)")

    p = commands.add_parser("flavours", help="print the flavours that the cells instantiate")
    p.add_argument("cells", nargs="+")
    p.set_defaults(run=cmd_flavours)

    p = commands.add_parser("model-sets", help="print the model sets that can be built for the cells")
    p.add_argument("cells", nargs="+")
    p.add_argument("--cards", default=str(pending.CARDS))
    p.set_defaults(run=cmd_model_sets)

    p = commands.add_parser("pending", help="print the list of unmet figures and check its rules")
    p.add_argument("--file", default=str(pending.PENDING))
    p.add_argument("--cards", default=str(pending.CARDS))
    p.add_argument("--cells", default="inv_8", help="cells of the sample whose flavours need a card")
    p.add_argument("--build", default=str(pool.BUILD))
    p.set_defaults(run=cmd_pending)

    p = commands.add_parser("publish", help="write the published views")
    p.add_argument("--liberty", action="store_true")
    p.add_argument("--specify", action="store_true")
    p.add_argument("--sdf", action="store_true")
    p.add_argument("--plots", action="store_true")
    _common(p)
    p.set_defaults(run=cmd_publish)

    args = parser.parse_args(argv)
    return _guarded(lambda: args.run(args))


def _guarded(action):
    """Exit 2 on any error, so that make never reads a crash as the exit 1 of a measured miss."""
    try:
        return action()
    except EXPECTED as error:
        print(f"kicard: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"kicard: stopped by {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
