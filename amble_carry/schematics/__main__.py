import argparse
import os
import sys

import hdl21 as h

from .. import catalogue
from . import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.schematics")
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or catalogue.cells()
    unknown = [name for name in names if name not in catalogue.cells()]
    if unknown:
        print(f"schematics: unknown cell {', '.join(unknown)}; known cells are {', '.join(catalogue.cells())}",
              file=sys.stderr)
        return 1
    os.makedirs(args.outdir, exist_ok=True)
    for name in names:
        module = build(name)
        path = os.path.join(args.outdir, name + ".spice")
        with open(path, "w") as handle:
            h.netlist(module, handle, fmt="spice")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
