import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("build", "draw a cell and write build/KIT/gds/CELL.gds"),
                       ("netlist", "map a cell's xschem netlist to the kit, build/KIT/netlist/CELL.spice")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", required=True)
        command.add_argument("--out", default="build")
        command.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    from bandspread.kits import KitError
    from bandspread.netlist.xschem import NetlistError, write
    from bandspread.layout.drawing import LayoutError
    from bandspread.layout.cells import build
    step = build if args.command == "build" else write
    try:
        for cell in args.cells:
            print(step(args.kit, cell, args.out))
    except (KitError, NetlistError, LayoutError) as error:
        print(f"bandspread {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
