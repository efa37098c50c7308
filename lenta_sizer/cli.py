"""lenta-sizer: sizes, netlists and layouts of analog blocks on IHP SG13G2."""

import argparse
import sys
from pathlib import Path

from . import kit, sizes
from .blocks.bandgap import floorplan, hand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lenta-sizer", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, words in (("netlist", "render cells/bandgap_core.spice"), ("layout", "draw the GDS of bandgap_core"),
                        ("hand", "print the hand values of the core")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--sizes", default="sizes/bandgap.toml", type=Path)
        if name != "hand":
            command.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        found = sizes.load(args.sizes)
        if args.command == "netlist":
            from . import netlist

            write(args.out, netlist.bandgap_core(found, args.sizes))
        elif args.command == "layout":
            from .blocks.bandgap import core_layout

            layout, plan = core_layout.draw(found, args.sizes)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(args.out))
            box = layout.top_cell().dbbox()
            print(f"{args.out}: {len(plan.units)} units, {box.width():.2f} um x {box.height():.2f} um = {box.area():.0f} um2")
        else:
            for name, value in hand.core(found).items():
                print(f"{name} = {value:.6g}")
    except (sizes.SizesError, floorplan.DrawError, kit.KitError) as error:
        print(f"lenta-sizer: {error}", file=sys.stderr)
        return 1
    return 0


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: written")


if __name__ == "__main__":
    sys.exit(main())
