import argparse
import shutil
import statistics
import string
import sys
from dataclasses import dataclass
from pathlib import Path

from kicard import cells, kit, transients
from kicard import deck as decks
from kicard.pool import Job, Output, Pool, workers_default

CELLS = ("inv_8", "fa_1")
CORNER = "typ25"
MODEL_SET = "kitref"
LOAD_RUNS = 3
KINDS = ("dc", "search", "grid", "centre")
# the bench empties its build folder, so it refuses one that holds anything the cell runs do not write
WRITTEN = {"run", "cache", "cells", "lib"}


@dataclass
class Row:
    cell: str
    counts: dict
    decks: int
    core_seconds: float
    wall: float


def empty(build):
    if build.exists():
        foreign = sorted(p.name for p in build.iterdir() if p.name not in WRITTEN)
        if foreign:
            sys.exit(f"bench: {build} holds {', '.join(foreign)}, which no cell run writes, so it is not emptied")
        shutil.rmtree(build)
    build.mkdir(parents=True)


# kit load

def load_deck(corner):
    """The model lines of the transient deck around a resistor and one op point."""
    template = decks.template("cell_tran.sp").template
    lines = [line for line in template.splitlines()
             if line.strip() == "${library}" or line.startswith((".option", ".temp"))]
    if "${library}" not in lines:
        sys.exit(f"bench: {decks.DECKS / 'cell_tran.sp'} has no line of its own for ${{library}}")
    head = string.Template("\n".join(lines))
    head = head.substitute(library=kit.model_include(corner.process), temp=f"{corner.temp:g}",
                           options=transients.PRODUCTION.options)
    return (f"* kicard bench: kit load at {corner.name}\n{head}\n\n"
            f"vpwr vpwr 0 dc {corner.vdd:g}\nr_load vpwr 0 1k\n\n"
            ".control\nop\nwrdata load.dat v(vpwr)\n.endc\n.end\n")


def kit_load(build, corner):
    runner = Pool(1, build)
    job = Job(f"kit load at {corner.name}", load_deck(corner), (Output("load", 1, 1),))
    seconds = []
    for _ in range(LOAD_RUNS):
        before = runner.core_seconds
        runner.run_one(job)
        seconds.append(runner.core_seconds - before)
    return seconds


# cell runs

def run_cell(name, build, jobs):
    runner = Pool(jobs, build)
    try:
        result = cells.characterise(name, CORNER, [MODEL_SET], pool=runner, workers=jobs, build=build)
    except cells.CRASHES as error:
        sys.exit(f"bench: {name} {CORNER}: {error}")
    cells.report(result)
    cells.write_results(result, build)

    # a deck served by the cache would leave its ngspice time out of the figures
    planned, cached = result.decks[MODEL_SET]
    if cached or runner.hits or runner.runs != planned:
        sys.exit(f"bench: {name} {CORNER}: {runner.runs} of {planned} decks ran in ngspice and "
                 f"{runner.hits} came from the cache of an emptied build folder")
    counts = {kind: n for (_, kind), n in result.counts.items()}
    return Row(kit.short_cell_name(result.cell), counts, runner.runs, runner.core_seconds, result.seconds["total"])


# figures

def table(rows, load, jobs):
    total = Row("total", {}, sum(r.decks for r in rows), sum(r.core_seconds for r in rows),
                sum(r.wall for r in rows))
    for row in rows:
        for kind, n in row.counts.items():
            total.counts[kind] = total.counts.get(kind, 0) + n
    kinds = [k for k in KINDS if k in total.counts] + sorted(set(total.counts) - set(KINDS))

    head = ["cell"] + kinds + ["transients", "decks", "core-seconds", "kit load", "wall s", "wall/cpu"]
    lines = []
    for row in rows + [total]:
        transients = sum(n for k, n in row.counts.items() if k != "dc")
        lines.append([row.cell] + [str(row.counts.get(k, 0)) for k in kinds] +
                     [str(transients), str(row.decks), f"{row.core_seconds:.1f}",
                      f"{load * row.decks / row.core_seconds:.3f}", f"{row.wall:.1f}",
                      f"{row.wall / row.core_seconds:.3f}"])
    widths = [max(len(line[i]) for line in [head] + lines) for i in range(len(head))]
    for line in [head] + lines:
        print("  ".join([line[0].ljust(widths[0])] + [w.rjust(n) for w, n in zip(line[1:], widths[1:])]))
    print(f"kit load is the median load time times the decks over the core-seconds, and wall/cpu "
          f"would be {1 / jobs:.3f} with all {jobs} workers busy throughout")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/bench.py", description=f"ngspice cost of kicard cells "
                                     f"{' and '.join(CELLS)} at {CORNER} with the {MODEL_SET} models")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores, at most 4)")
    parser.add_argument("--build", default="build/bench", help="build folder, emptied first (default build/bench)")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    jobs = args.jobs or min(4, workers_default())
    build = Path(args.build)
    corner = kit.corner(CORNER)
    empty(build)

    seconds = kit_load(build, corner)
    load = statistics.median(seconds)
    loaded = kit.model_include(corner.process).splitlines()[0].lstrip("* ")
    print(f"kit load at {CORNER}, {loaded}: {', '.join(f'{s:.2f}' for s in seconds)} core-seconds, median {load:.2f}")

    rows = [run_cell(name, build, jobs) for name in CELLS]
    print(f"\n{', '.join(CELLS)} at {CORNER}, {MODEL_SET} models, {jobs} workers, build folder {build}")
    table(rows, load, jobs)


if __name__ == "__main__":
    main()
