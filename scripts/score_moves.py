import json
import sys

LIMIT = 0.10


def worst_id(entry):
    found = [m["Id error"]["worst"] for m in entry["marks"].values() if m["Id error"]["points"]]
    if not found:
        raise SystemExit(f"L = {entry['l_um']:g}, W = {entry['w_um']:g} um judged no point above threshold")
    return max(found, key=abs)


def points(path):
    score = json.loads(open(path).read())["score"]
    if not score:
        raise SystemExit(f"{path} holds no scaling score")
    return {(name, entry["l_um"], entry["w_um"]): worst_id(entry) for name, entries in score.items()
            for entry in entries}


def main(before_path, after_path):
    before, after = points(before_path), points(after_path)
    if set(before) != set(after):
        raise SystemExit("the two reports score other geometries")
    print("| set | L (um) | W (um) | worst Id before | worst Id after | change (points) |")
    print("|---|---|---|---|---|---|")
    for key in before:
        change = abs(after[key]) - abs(before[key])
        if abs(change) > LIMIT:
            name, l_um, w_um = key
            print(f"| {name} | {l_um:g} | {w_um:g} | {100 * before[key]:+.2f}% | {100 * after[key]:+.2f}% | "
                  f"{100 * change:+.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/score_moves.py BEFORE/fit.json AFTER/fit.json")
    main(*sys.argv[1:])
