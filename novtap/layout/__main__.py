import argparse
import sys

from .. import design
from . import LayoutError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novtap.layout", description="Draw the vernier cells with Magic.")
    parser.add_argument("kit", nargs="?", default="sky130")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--design", help="design file to read instead of design/KIT.toml")
    args = parser.parse_args(argv)
    try:
        written = build(args.kit, args.build, args.design)
    except (design.DesignError, LayoutError) as err:
        print(f"novtap layout: {err}", file=sys.stderr)
        return 1
    for name, gds in written.items():
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
