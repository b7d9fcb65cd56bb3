# ---------------------------------------------------------------------------
# __main__.py : command line of arorampbias
# ---------------------------------------------------------------------------

import argparse
import sys

from . import Error, cells, kit, netlist, spec

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arorampbias")
    commands = parser.add_subparsers(dest="command", required=True)

    size_command = commands.add_parser("size", help="size every cell and write the sizes and the sizing report")
    size_command.add_argument("--point", default=kit.DEFAULT_POINT, help="spec point (TOML)")
    size_command.add_argument("--out", default=spec.SIZES_FOLDER, help="output folder")

    netlist_command = commands.add_parser("netlist", help="write the schematic netlists of every cell")
    netlist_command.add_argument("--point", default=kit.DEFAULT_POINT, help="spec point (TOML)")
    netlist_command.add_argument("--sizes", help="sizes file (default: build/sizes/NAME.json)")
    netlist_command.add_argument("--out", default="build/netlist", help="output folder")

    layout_command = commands.add_parser("layout", help="write the Magic Tcl and draw every cell")
    layout_command.add_argument("--point", default=kit.DEFAULT_POINT, help="spec point (TOML)")
    layout_command.add_argument("--sizes", help="sizes file (default: build/sizes/NAME.json)")
    layout_command.add_argument("--out", default="build/layout", help="output folder")
    layout_command.add_argument("--cell", action="append", help="draw only this cell (repeat)")
    layout_command.add_argument("--tcl-only", action="store_true", help="write the Tcl, do not run Magic")

    args = parser.parse_args(argv)
    try:
        listed = cells.names()
        if args.command == "size":
            from . import record, sizer, sizing_report
            point = spec.load(args.point)
            sizing = sizer.size(point)
            for path in sizing_report.write(sizing, args.out, args.point, record.load()):
                print(f"wrote {path}")
            return 0
        design = spec.load_design(args.point, args.sizes)
        if args.command == "netlist":
            for path in netlist.write(design, args.out, source=args.point):
                print(f"wrote {path}")
        elif args.command == "layout":
            from . import layout
            for name in args.cell or listed:
                for path in layout.write(cells.cell(name), design, args.out, draw=not args.tcl_only):
                    print(f"wrote {path}")
    except Error as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
