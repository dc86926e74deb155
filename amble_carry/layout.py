import argparse
import os
import sys

from . import stick


def drawn_cells():
    """Cells that have a stick diagram, in catalogue order."""
    from . import catalogue
    return [name for name in catalogue.cells() if os.path.isfile(stick.stick_path(name))]


def drawn_families(names=None):
    """{family: drawn cells}, both in catalogue order, of the cells named or of every drawn cell."""
    from . import catalogue
    found = {}
    for name in names or drawn_cells():
        found.setdefault(catalogue.cell(name).family, []).append(name)
    return found


def families_of(names):
    """The families of the cells named, in order; a bench deck holds exactly one."""
    return list(drawn_families(names)) if names else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.layout")
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for name in args.cells or drawn_cells():
        path = os.path.join(args.outdir, name + ".gds")
        try:
            stick.build(name, path)
        except (stick.StickError, ValueError, RuntimeError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
