"""novtap command line."""

import argparse
import sys
from pathlib import Path

from . import cellbench, views
from .design import ROOT, DesignError


def cmd_views(args):
    for path in views.write_netlists(args.kit, args.build):
        print(f"wrote {path}")
    from . import layout
    layout.build(args.kit, args.build)


def cmd_cell_report(args):
    vcns = cellbench.vcn_points(ROOT / "benches" / "cell.sp")
    supplies = cellbench.corner_supplies(ROOT / "signoff" / f"vernier_{args.kit}.limits.toml")
    corners = cellbench.read_runs(args.runs, vcns, supplies)
    for corner in corners:
        cellbench.judge(corner)
    netlist = Path(args.runs) / f"{corners[0].name}.cells.spice"
    chain = cellbench.transistors(netlist, "spg") + 4 * cellbench.transistors(netlist, "pwscdc")
    text = cellbench.report(corners, chain * len(vcns), "make cell-runs")
    out = ROOT / "runs" / f"cell_{args.kit}.md"
    out.write_text(text)
    print(f"wrote {out}")
    for corner in corners:
        for miss in corner.misses:
            print(f"miss: {corner.name}: {miss}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novtap")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("views", help="schematic netlists and layouts in build/")
    p.add_argument("kit")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(func=cmd_views)

    p = sub.add_parser("cell-report", help="corner table of the cell bench")
    p.add_argument("kit")
    p.add_argument("runs", help="folder with CORNER.txt and CORNER.time")
    p.set_defaults(func=cmd_cell_report)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (DesignError, cellbench.BenchError) as err:
        print(f"novtap: {err}", file=sys.stderr)
        return 2
    return 0
