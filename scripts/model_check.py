#!/usr/bin/env python3

import math
import sys
from pathlib import Path

DESIGN_MIRROR_RATIO = 11.0     # pass device 900 um over the 64 um gate diode and the capped 217 um one, at 5 mA
TOLERANCE = 0.125


class CheckError(Exception):
    pass


def figures(path):
    """The 'name = value' lines that the model bench printed."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file, so the model bench did not run")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise CheckError(f"{path.name}: '{line.strip()}' is not a number") from None
    return found


def check_mirror(found):
    """The pass device to gate diode ratio at 5 mA that the model fitted must be the design's."""
    ratio = found.get("mirror_ratio")
    if ratio is None or not math.isfinite(ratio):
        raise CheckError("the model bench printed no mirror ratio")
    if abs(ratio / DESIGN_MIRROR_RATIO - 1) > TOLERANCE:
        raise CheckError(f"the fitted mirror ratio is {ratio:.3g}, not {DESIGN_MIRROR_RATIO:g} "
                         f"within {TOLERANCE:.1%}")
    return ratio


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: model_check.py COMMAND_LOG", file=sys.stderr)
        return 2
    try:
        ratio = check_mirror(figures(argv[0]))
    except CheckError as error:
        print(f"error: model check: {error}", file=sys.stderr)
        return 1
    print(f"mirror_ratio = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
