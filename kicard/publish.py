import sys
from pathlib import Path

from . import kit, liberty

NOT_BUILT = {"specify": "scope:format:verilog_specify", "sdf": "scope:format:sdf", "plots": "scope:format:plots"}
# ABC stops with "ABC failed with status B" on a library with no two-input NAND and no buffer
MAPPING_CELLS = ("nand2_1", "buf_1")


def merge_libraries(build, say=print):
    """One library per corner and model set from the per-cell libraries that kicard cells wrote. A corner whose
    library would lack a cell that ABC needs is withheld whole."""
    merged = []
    for corner in kit.CORNERS:
        for model_set in ("kitref", "kicard"):
            inputs = sorted((Path(build) / "lib" / corner / model_set).glob("*.lib"))
            if not inputs:
                say(f"{model_set} at {corner}: no cell library, nothing to merge")
                continue
            lacking = [cell for cell in MAPPING_CELLS if cell not in {path.stem for path in inputs}]
            if lacking:
                say(f"{model_set} at {corner}: withheld, since the library would lack {' and '.join(lacking)}, "
                    f"without which ABC cannot map onto it; its row is {model_set}:liberty:{corner}/present")
                continue
            out = Path(build) / "lib" / corner / f"{liberty.library_name(model_set, kit.corner(corner))}.lib"
            liberty.write_merged(out, inputs)
            say(f"{out}: {len(inputs)} cell libraries merged")
            merged.append(out)
    return merged


def main(args):
    wanted = [name for name in ("liberty", "specify", "sdf", "plots") if getattr(args, name)]
    if not wanted:
        print("kicard publish: name a view, such as --liberty", file=sys.stderr)
        return 2
    missing = [name for name in wanted if name in NOT_BUILT]
    for name in missing:
        print(f"kicard publish: --{name} is not built yet, see {NOT_BUILT[name]} in signoff/pending", file=sys.stderr)
    if "liberty" in wanted:
        try:
            merged = merge_libraries(args.build)
        except (liberty.LibertyError, OSError) as error:
            print(f"kicard publish: {error}", file=sys.stderr)
            return 2
        if not merged:
            print(f"kicard publish: no cell library in {Path(args.build) / 'lib'} at any corner, so there is "
                  "nothing to publish; run kicard cells first", file=sys.stderr)
            return 2
    return 2 if missing else 0
