import argparse
import shlex
import sys
from pathlib import Path

from . import card as cards
from . import deck, fit, flow, kit, pool, report, sweep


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


def cmd_sweep(args):
    extra = sweep.parse_lw(args.lw) if args.lw else []
    temps = args.temps if args.temps else list(sweep.FIT_TEMPS + sweep.CHECK_TEMPS)
    plan = sweep.make_plan(args.device, extra, temps)
    for geometry, why in plan.refused:
        print(f"refused L = {geometry[0]:g}, W = {geometry[1]:g} um: {why}", file=sys.stderr)
    summary = sweep.run(plan, args.jobs, args.build)
    print(sweep.report(plan, args.build, summary))
    return 0


def cmd_fit(args):
    stages = [s.strip() for s in args.stages.split(",") if s.strip()] if args.stages else list(fit.ORDER)
    summary, card_file, report_file = flow.run_fit(args.device, stages, args.build, args.jobs or 1, _command())
    print(f"card {card_file}, report {report_file}")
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


def cmd_cells(argv):
    from . import cells
    return cells.main_cells(argv)


def cmd_publish(args):
    from . import publish
    return publish.main(args)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["cells"]:
        return _guarded(lambda: cmd_cells(argv[1:]))
    parser = argparse.ArgumentParser(prog="kicard")
    commands = parser.add_subparsers(dest="command", required=True)

    p = commands.add_parser("sweep", help="simulate the kit models of one flavour into device curves")
    p.add_argument("--device", required=True)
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

    commands.add_parser("cells", help="characterise cells (kicard cells --help)")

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
    try:
        return action()
    except (kit.KitError, sweep.PlanError, fit.FitError, cards.CardError, cards.FrozenParameterError,
            deck.GeometryError, pool.SimulationError, report.ReadbackError, FileNotFoundError) as error:
        print(f"kicard: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
