import dataclasses
import sys

from kicard import fit, flow

WORKERS = 2


def main(flavour, build):
    # the mid-supply targets taken out of short and temp, in this process only
    for name in ("short", "temp"):
        stage = fit.STAGES[name]
        fit.STAGES[name] = dataclasses.replace(stage, targets=tuple(t for t in stage.targets if t.curve != "mid"))
    flow.run_fit(flavour, list(fit.ORDER), build, WORKERS, f"python scripts/fit_without_mid.py {flavour} {build}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/fit_without_mid.py FLAVOUR BUILD")
    main(*sys.argv[1:])
