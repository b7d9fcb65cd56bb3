# ---------------------------------------------------------------------------
# __main__.py : prints the cell list for the Makefile
# ---------------------------------------------------------------------------

import argparse
import sys

from . import CellError, cell, names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arorampbias.cells",
                                     description="the cells in build order, one a line")
    parser.add_argument("--checks", action="store_true",
                        help="print each cell with each of its layout checks instead")
    args = parser.parse_args(argv)
    try:
        listed = names()
        lines = ([f"{name} {check}" for name in listed for check in cell(name).LAYOUT_CHECKS]
                 if args.checks else list(listed))
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
