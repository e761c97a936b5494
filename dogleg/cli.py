import argparse
import json
import sys
from pathlib import Path


def _size(args):
    from dogleg.sizing import unit
    unit.run(Path(args.out), Path(args.work))


def _netlist(args):
    from dogleg.netlist import render
    for path in render.write(args.sizing, args.out):
        print(f"wrote {path}")


def _layout(args):
    from dogleg.layout import cells
    from dogleg.netlist.render import load_sizing
    result = cells.write_all(load_sizing(args.sizing), Path(args.out))
    for cell, entry in result.items():
        print(f"wrote {entry['gds']}  {entry['width_um']:.2f} x {entry['height_um']:.2f} um"
              f"  {entry['area_um2']:.1f} um2")
    Path(args.out, "layout.json").write_text(json.dumps(result, indent=2, default=str) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dogleg")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the unit source and the steering cell")
    size.add_argument("--out", default="build/dac8/sizing.json")
    size.add_argument("--work", default="build/dac8/sizing_runs")
    size.set_defaults(handler=_size)

    netlist = commands.add_parser("netlist", help="render the cell netlists from sizing.json")
    netlist.add_argument("--sizing", default="build/dac8/sizing.json")
    netlist.add_argument("--out", default="build/dac8/netlist")
    netlist.set_defaults(handler=_netlist)

    layout = commands.add_parser("layout", help="draw the cells from sizing.json")
    layout.add_argument("--sizing", default="build/dac8/sizing.json")
    layout.add_argument("--out", default="build/dac8")
    layout.set_defaults(handler=_layout)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dogleg {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
