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

    if args.command == "build":
        from bandspread.cells import build
        for cell in args.cells:
            print(build(args.kit, cell, args.out))
    elif args.command == "netlist":
        from bandspread.netlist import write
        for cell in args.cells:
            print(write(args.kit, cell, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
