"""novtap command line."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import cellbench, holdbench, kit, views
from .cellbench import BenchError
from . import design
from .design import DesignError, project
from .kit import KitError
from .sizer import ACCEPTABLE, SizeError


def cmd_views(args):
    build = args.build or project() / "build"
    for path in views.write_netlists(args.kit, build, args.design):
        print(f"wrote {path}")
    from . import layout
    layout.build(args.kit, build, path=args.design)


def cmd_kit(args):
    path, cpu = kit.build(args.kit, args.build, args.design, args.limits, args.out)
    print(f"wrote {path}")
    print(f"ngspice CPU time {cpu:.1f} s")


def cmd_cell_report(args):
    benches, runs = project() / "benches", Path(args.runs)
    vcns = cellbench.vcn_points(benches / "cell.sp")
    supplies = cellbench.corner_supplies(project() / "signoff" / f"vernier_{args.kit}.limits.toml")
    corners = cellbench.read_runs(runs, vcns, supplies)
    netlist = runs / f"{corners[0].name}.cells.spice"
    chain = cellbench.transistors(netlist, "spg") + 4 * cellbench.transistors(netlist, "pwscdc")

    # against the 2 ps reference at tt
    setting = cellbench.read_setting(benches / "cell.sp")
    tt = {corner.name: corner for corner in corners}["tt"]
    reference = cellbench.read_corner(runs, "ref_cell_tt", "tt", vcns, supplies)
    cell_check = cellbench.StepCheck(
        "cell", setting,
        cellbench.read_setting(runs / "ref_cell_tt" / "benches" / "cell.sp"),
        cellbench.compare_points(reference, tt), (tt.cpu, reference.cpu))
    hold = cellbench.read_run(runs, "hold_tt")
    hold_reference = cellbench.read_run(runs, "ref_hold_tt")
    hold_check = cellbench.StepCheck(
        "hold", cellbench.read_setting(benches / "hold.sp"),
        cellbench.read_setting(runs / "ref_hold_tt" / "benches" / "hold.sp"),
        cellbench.compare_cases(holdbench.parse_cases(hold_reference.text, hold_reference.source),
                                holdbench.parse_cases(hold.text, hold.source)),
        (hold.cpu, hold_reference.cpu))

    # before and after
    before = cellbench.read_before(args.before or project() / "runs" / f"cell_{args.kit}_before.toml")
    wiring, area = cellbench.signoff_figures(args.signoff or project() / "build" / "signoff" / f"vernier_{args.kit}" / "report.json")
    from . import compare
    charge_runs = Path(args.charge) if args.charge else project() / "build" / "signoff" / f"vernier_{args.kit}" / "spec" / "cell_charge"
    logs = compare.signoff_logs(charge_runs, [corner.name for corner in corners], cellbench.NOMINAL_VDD)
    charged = compare.simulated(logs, vcns, {name: cellbench.NOMINAL_VDD for name in logs})
    after = cellbench.Cell(
        wiring, cellbench.transistors(netlist, "pwscdc"), area,
        {corner.name: cellbench.or_nan(cellbench.td_fast, corner.points) for corner in corners},
        {name: cellbench.charge_at_lock(corner.points) for name, corner in charged.items()},
        {corner.name: corner.cpu for corner in corners})

    text = cellbench.report(corners, chain * len(vcns), "make cell-runs", setting, cell_check, hold_check, before, after)
    out = Path(args.out) if args.out else project() / "runs" / f"cell_{args.kit}.md"
    out.write_text(text)
    print(f"wrote {out}")


def cmd_cell_charge(args):
    from . import compare
    corners = cellbench.CORNERS
    if args.runs:
        logs = compare.signoff_logs(args.runs, corners, cellbench.NOMINAL_VDD)
    else:
        logs = compare.simulate(args.kit, project() / "build" / "charge", corners, vdd=cellbench.NOMINAL_VDD)
    vcns = cellbench.vcn_points(project() / "benches" / "cell.sp")
    supplies = {corner: cellbench.NOMINAL_VDD for corner in corners}
    print(f"charge per stage event at lock, supply at {cellbench.NOMINAL_VDD:g} V")
    for corner, run in compare.simulated(logs, vcns, supplies).items():
        print(f"  {corner:8} {cellbench.charge_at_lock(run.points):7.1f} fC")


def cmd_compare(args):
    from . import compare
    failures = compare.run(args.kit, args.runs, args.pending)
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        raise BenchError(f"model comparison failed: {len(failures)} points against signoff/pending")


def cmd_charge_split(args):
    from . import chargesplit
    runs = Path(args.runs) if args.runs else project() / "build" / "signoff" / f"vernier_{args.kit}" / "spec" / "cell"
    folder = runs / args.corner
    vcns = cellbench.vcn_points(project() / "benches" / "cell.sp")
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as err:
        raise BenchError(f"cannot read the cell bench run at {args.corner}: {err.strerror}: {folder / 'run.log'}") from None
    vdd = cellbench.corner_supplies(project() / "signoff" / f"vernier_{args.kit}.limits.toml").get(args.corner)
    if vdd is None:
        raise BenchError(f"no corner {args.corner} in the limits of {args.kit}")
    lock = cellbench.at_lock(cellbench.parse_corner(args.corner, text, vcns, vdd, str(folder / "run.log")))
    if lock is None:
        raise BenchError(f"the cell bench at {args.corner} does not bracket the stage delay target")
    vcn = args.vcn if args.vcn is not None else round(lock["vcn"], 3)
    total, branches, charges = chargesplit.run(folder, vcn, project() / "build" / "charge_split" / args.corner)
    schematic = project() / "build" / "spice" / "pwscdc.spice"
    try:
        schematic = schematic.read_text()
    except OSError as err:
        raise BenchError(f"cannot read the schematic netlist: {err.strerror}: {schematic}") from None
    print(chargesplit.report(args.kit, args.corner, vcn, vdd, total, branches, charges, lock["charge"],
                             f"novtap charge-split {args.kit}" + (f" --corner {args.corner}" if args.corner != "tt" else ""),
                             schematic))


def cmd_size(args):
    from . import sizer, target as targets
    wanted = targets.load(args.target)
    design.check_kit(args.kit)
    if wanted.kit != args.kit:
        raise sizer.SizeError(f"the target {args.target} is for kit '{wanted.kit}', not '{args.kit}'")
    if args.iterations < 1:
        raise sizer.SizeError("--iterations must be at least 1")
    kit_data = sizer.read_kit(args.kit)
    sizer.reach(wanted, kit_data)
    build = project() / "build" / "size"
    accepted = tuple(args.accept_miss or ())
    candidates, chosen = sizer.size(wanted, args.kit, kit_data, project(), build, args.iterations,
                                    charges=Path(args.charge) if args.charge else None,
                                    reuse=Path(args.reuse) if args.reuse else None, accepted=accepted)
    if chosen is None:
        best, missed = sizer.nearest(candidates, accepted)
        cell = best.sizes["pwscdc"]
        raise sizer.SizeError(
            f"no candidate met every budget in {len(candidates)} iterations; nearest, iteration "
            f"{candidates.index(best)} (M4 {best.w4:g}/{cell['m4']['l']:g} um, M3 {best.w3:g} um, INV5 NMOS "
            f"{best.wn5:g} um): " + "; ".join(v.describe() for v in missed))
    misses = sizer.accepted_misses(chosen, accepted)
    out = Path(args.out) if args.out else project() / "design" / f"{args.kit}.toml"
    command = f"novtap size {args.target} --kit {args.kit}"
    sizer.write_atomic(out, sizer.write_design(chosen.sizes, args.kit, f"the timing target {args.target}", command))
    print(f"chose iteration {candidates.index(chosen)}: " + "; ".join(v.describe() for v in chosen.verdicts))
    for verdict in misses:
        print(f"accepted miss: {verdict.describe()}")
    for verdict in chosen.verdicts:
        if not verdict.held and not verdict.met:
            print(f"budget not held yet and missed: {verdict.describe()}")
    found, totals, supply_cpu = chosen.supply
    from . import supply
    print(f"supply estimate at {wanted.vdd:g} V, charge per stage event from the cell bench at lock:")
    print("\n".join(supply.table(found, totals, wanted)))
    print(f"ngspice and extraction CPU time {sum(c.measured.cpu_s for c in candidates) + supply_cpu:.0f} s")
    print(f"wrote {out}")


def cmd_equations(args):
    from . import compare, equations
    out = Path(args.out) if args.out else project() / "doc" / f"equations_{args.kit}.md"
    out.write_text(equations.write(args.kit, compare.extract_wiring(args.kit), f"novtap equations {args.kit}"))
    print(f"wrote {out}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def supply():
    value = environment("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {value} is not a number") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD = {value} is not a supply")
    return vdd


def cmd_post(args):
    log = Path(environment("SIGNOFF_DIR")) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as err:
        raise BenchError(f"cannot read the run's output {log}: {err.strerror}") from None

    if args.bench == "cell":
        vcns = cellbench.vcn_points(args.deck)
        vdd = supply() if None in vcns else math.nan
        corner = cellbench.parse_corner(os.environ.get("SIGNOFF_CORNER", ""), text, vcns, vdd, str(log))
        figures = cellbench.worst_cases(corner.points)
    else:
        figures = holdbench.worst_cases(holdbench.parse_cases(text, str(log)))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cmd_vcn_floor(args):
    from . import floor, target as targets
    wanted = targets.load(args.target)
    if wanted.kit != args.kit:
        raise KitError(f"the target {args.target} is for kit '{wanted.kit}', not '{args.kit}'")
    floors = floor.run(args.kit, args.runs or project() / "build" / "floor")
    for found in floors:
        print(f"{found.corner}: DN current {found.i_mid_ua:.2f} uA at half the supply, "
              f"90% of it down to {found.vcn:.3f} V")
    worst = floor.check(floors, wanted.vcn_min)
    print(f"vcn_min {wanted.vcn_min:g} V is at or above the highest floor, {worst.vcn:.3f} V at {worst.corner}")


def cmd_ring_lock(args):
    from . import ringlock
    found, missed, text = ringlock.run(args.kit, args.runs or project() / "build" / "ringlock", args.corner)
    for corner in found:
        for vcn, period in corner.points:
            print(f"{corner.name}: VCN {vcn:.4f} V, period {period:.1f} ps")
    out = Path(args.out) if args.out else project() / ringlock.TABLE
    out.write_text(text)
    print(f"wrote {out}")
    if missed:
        names = ", ".join(corner.name for corner in missed)
        raise BenchError(f"the ring period is not within {ringlock.TOLERANCE_PCT:g}% after "
                         f"{ringlock.RUNS} runs at {names}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novtap")
    parser.add_argument("--project", help="project folder with design/ and build/, the working folder by default")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("views", help="schematic netlists and layouts in build/")
    p.add_argument("kit")
    p.add_argument("--build", help="build folder, PROJECT/build by default")
    p.add_argument("--design", help="design file in place of design/KIT.toml")
    p.set_defaults(func=cmd_views)

    p = sub.add_parser("kit", help="kit parameters from ngspice runs at every corner, into novtap/kits/KIT.json")
    p.add_argument("kit")
    p.add_argument("--build", help="run folders go in BUILD/kit/CORNER, PROJECT/build by default")
    p.add_argument("--design", help="design file in place of design/KIT.toml")
    p.add_argument("--limits", help="limits file in place of signoff/vernier_KIT.limits.toml")
    p.add_argument("--out", help="kit file in place of novtap/kits/KIT.json")
    p.set_defaults(func=cmd_kit)

    p = sub.add_parser("cell-report", help="corner table of the cell bench")
    p.add_argument("kit")
    p.add_argument("runs", help="folder with RUN.txt, RUN.time and RUN.cpu of every run of make cell-runs")
    p.add_argument("--out", help="report file, runs/cell_KIT.md by default")
    p.add_argument("--before", help="figures of the cell before, runs/cell_KIT_before.toml by default")
    p.add_argument("--signoff", help="signoff's report.json, build/signoff/vernier_KIT/report.json by default")
    p.add_argument("--charge", help="runs of bench cell_charge of signoff run, at 1.8 V, "
                                    "build/signoff/vernier_KIT/spec/cell_charge by default")
    p.set_defaults(func=cmd_cell_report)

    p = sub.add_parser("cell-charge", help="charge per stage event at lock, at the nominal supply at every corner")
    p.add_argument("kit")
    p.add_argument("--runs", help="runs of bench cell_charge of signoff run at the nominal supply "
                                  "(build/signoff/vernier_KIT/spec/cell_charge); without it the bench is simulated")
    p.set_defaults(func=cmd_cell_charge)

    p = sub.add_parser("compare", help="predicted stage delay and pulse width against the cell bench")
    p.add_argument("kit")
    p.add_argument("--runs", help="cell bench runs of signoff run (CORNER/run.log); without it the bench is simulated")
    p.add_argument("--pending", help="open-items file in place of signoff/pending")
    p.set_defaults(func=cmd_compare)

    p = sub.add_parser("size", help="sizes of the delay cell from a timing target, into design/KIT.toml")
    p.add_argument("target", help="timing target, for example targets/vernier.toml")
    p.add_argument("--kit", required=True)
    p.add_argument("--out", help="design file in place of PROJECT/design/KIT.toml")
    p.add_argument("--iterations", type=int, default=3, help="candidates drawn and simulated")
    p.add_argument("--charge", help="runs of bench cell_charge of signoff run at the nominal supply "
                                    "(build/signoff/vernier_KIT/spec/cell_charge), read for the supply estimate of the "
                                    "chosen sizes in place of running them")
    p.add_argument("--reuse", help="cell bench runs of signoff run (build/signoff/vernier_KIT/spec/cell) to read for "
                                   "a candidate whose extracted cells they simulated, in place of running it")
    p.add_argument("--accept-miss", action="append", choices=ACCEPTABLE, metavar="BUDGET",
                   help="a held budget that may miss, after recorded attempts show it out of reach "
                        f"(repeatable; {', '.join(ACCEPTABLE)}); the design is written and the miss printed")
    p.set_defaults(func=cmd_size)

    p = sub.add_parser("charge-split", help="supply charge of the extracted delay cell, node by node, at lock")
    p.add_argument("kit")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vcn", type=float, help="VCN in place of the lock point of the cell bench run")
    p.add_argument("--runs", help="cell bench runs of signoff run, build/signoff/vernier_KIT/spec/cell by default")
    p.set_defaults(func=cmd_charge_split)

    p = sub.add_parser("equations", help="the study of equations (2) to (9) at each corner's lock point")
    p.add_argument("kit")
    p.add_argument("--out", help="study file in place of doc/equations_KIT.md")
    p.set_defaults(func=cmd_equations)

    p = sub.add_parser("ring-lock", help="VCN at which the drawn ring runs at the period, every corner, "
                                        "into the ring bench's lock table")
    p.add_argument("kit")
    p.add_argument("--corner", action="append", help="search this corner only (repeatable); the others keep "
                                                     "no entry in the table written")
    p.add_argument("--runs", help="run folders, PROJECT/build/ringlock by default")
    p.add_argument("--out", help="table in place of benches/ring_lock.inc")
    p.set_defaults(func=cmd_ring_lock)

    p = sub.add_parser("vcn-floor", help="the charge pump's DN floor at every corner, against the target's vcn_min")
    p.add_argument("kit")
    p.add_argument("--target", default="targets/vernier.toml", help="timing target with vcn_min")
    p.add_argument("--runs", help="run folders, PROJECT/build/floor by default")
    p.set_defaults(func=cmd_vcn_floor)

    p = sub.add_parser("post", help="worst-case figures of one signoff run, from $SIGNOFF_DIR/run.log")
    p.add_argument("bench", choices=["cell", "hold"])
    p.add_argument("--deck", default="benches/cell.sp", help="cell deck with the VCN sources")
    p.set_defaults(func=cmd_post)

    args = parser.parse_args(argv)
    design.set_project(args.project)
    try:
        if args.project and not Path(args.project).is_dir():
            raise DesignError(f"project folder {args.project} does not exist")
        args.func(args)
    except (DesignError, BenchError, KitError, SizeError) as err:
        print(f"novtap: {err}", file=sys.stderr)
        return 2
    finally:
        design.set_project(None)
    return 0
