"""The sizer: M4, M3 and INV5's NMOS of the delay cell from a timing target."""

import copy
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import cellbench, compare, design as designs, model, seed, supply
from .cellbench import BenchError
from .design import KIT_DATA
from .netlist import cells

ITERATIONS = 3

# room kept at each budget, for what the corner runs leave out (mismatch, layout changes)
RANGE_GUARD = 0.02
M3_MARGIN_PS = 20.0          # row cell_m3_margin
M3_MARGIN_GUARD_PS = 2.0
SPG_MARGIN_PS = 0.0          # row cell_spg_margin

# ring-to-replica budget: 3 sigma of the stage delay over sqrt(stages / 2), plus the loop's phase
# error, under 3% of the stage less 0.5% kept for the layout offset that the line bench measures.
# We aim at 2% to leave room for the devices other than M4.
MATCH_LIMIT_PCT = 3.0
OFFSET_ROOM_PCT = 0.5
MATCH_AIM_PCT = 2.0
PHASE_PCT = 0.5

# sizes the sizer may choose, um
W_MIN = 0.42
W_MAX = 12.0
STEP = 0.05                  # sizes are rounded to this grid

# process of the corners that bound each budget
FAST_END = "ss"
SLOW_END = "ff"
SUPPLY_PROCESS = "ff"        # the supply budget is at the fast corners, at the nominal supply

# the project's files that a run of the cell bench needs, and the tool's source where the project has it
PROJECT = ("signoff", "benches")
SOURCE = "novtap"


class SizeError(Exception):
    pass


@dataclass
class Measured:
    """Worst cases of the cell bench at each corner of one candidate."""
    corners: dict                      # corner: worst cases of the cell bench and the lock point
    cpu_s: float = 0.0
    wiring: dict = None                # fF of wiring on every net of the extracted cells
    read_from: str = ""                # the folder of runs made before that stood in, if any

    def worst(self, figure, corners, pick):
        values = {c: self.corners[c][figure] for c in corners}
        corner = pick(values, key=values.get)
        return values[corner], corner


@dataclass
class Candidate:
    sizes: dict
    measured: Measured = None
    verdicts: list = field(default_factory=list)
    supply: tuple = None               # terms and totals of the supply estimate, for the chosen one

    @property
    def w4(self):
        return self.sizes["pwscdc"]["m4"]["w"]

    @property
    def w3(self):
        return self.sizes["pwscdc"]["m3"]["w"]

    @property
    def wn5(self):
        return self.sizes["pwscdc"]["inv5"]["wn"]


def start_path(kit):
    designs.check_kit(kit)
    return KIT_DATA / f"{kit}_start.toml"


def load_start(kit, path=None):
    path = Path(path) if path else start_path(kit)
    sizes = designs.read_toml(path, "start sizes", SizeError)
    try:
        for key, field_ in (("m4", "w"), ("m3", "w"), ("inv5", "wn")):
            float(sizes["pwscdc"][key][field_])
        sizes["spg"]
    except (KeyError, TypeError, ValueError):
        raise SizeError(f"start sizes {path} lack the sized devices (pwscdc m4, m3, inv5) or the spg") from None
    if sizes.get("kit") != kit:
        raise SizeError(f"start sizes {path} are for kit '{sizes.get('kit')}', not '{kit}'")
    return sizes


def corners_of(kit_data, process):
    found = sorted(name for name, corner in kit_data["corners"].items() if corner["process"] == process)
    if not found:
        raise SizeError(f"the kit has no {process} corner")
    return found


# budgets

@dataclass
class Verdict:
    budget: str
    value: float
    limit: float
    room: float          # the limit with the sizer's room added
    corner: str
    unit: str = "ps"
    held: bool = True    # a budget that its choice requires
    digits: int = 1

    @property
    def most(self):
        return self.budget in ("fast end", "ring-to-replica", "supply current")

    @property
    def met(self):
        return self.value <= self.limit if self.most else self.value >= self.limit

    @property
    def roomy(self):
        return self.value <= self.room if self.most else self.value >= self.room

    def describe(self):
        sense = "at most" if self.most else "at least"
        d = self.digits
        text = f"{self.budget}: {self.value:.{d}f} {self.unit} at {self.corner}, {sense} {self.limit:.{d}f}"
        if not self.held:
            text += " (reported, not held yet)"
        if not self.met:
            return text + f", missed by {abs(self.value - self.limit):.{d}f} {self.unit}"
        if not self.roomy:
            return text + f", short of the room to {self.room:.{d}f} by {abs(self.value - self.room):.{d}f} {self.unit}"
        return text


def sigma_vt_mv(device, pelgrom, kind="n"):
    """Threshold mismatch of one device from the kit's Pelgrom figure."""
    return pelgrom[kind]["avt_mv_um"] / math.sqrt(device["w"] * device["l"])


def match_pct(slope_ps_v, sizes, pelgrom, target):
    """Ring-to-replica budget in % of the stage delay, from M4's threshold mismatch at lock.

    VCN is M4's gate, so a threshold step of M4 moves the stage delay as a VCN step does: the
    slope of the stage delay against VCN at lock times M4's sigma of threshold is its sigma.
    """
    sigma = abs(slope_ps_v) * sigma_vt_mv(sizes["pwscdc"]["m4"], pelgrom) / 1000 / target.stage_ps
    return 100 * 3 * sigma * math.sqrt(2 / target.stages) + PHASE_PCT


def judge(measured, target, fast_corners, slow_corners, sizes=None, pelgrom=None, match_corners=None):
    """Each budget from the worst corner that bounds it; the ring-to-replica budget over match_corners,
    the fast and slow corners unless named."""
    fast, fast_at = measured.worst("td_fast_ps", fast_corners, max)
    slow, slow_at = measured.worst("td_slow_ps", slow_corners, min)
    margin, margin_at = measured.worst("m3_margin_ps", slow_corners, min)
    spg, spg_at = measured.worst("spg_margin_ps", fast_corners + slow_corners, min)
    verdicts = [
        Verdict("fast end", fast, target.fast_ps, target.fast_ps * (1 - RANGE_GUARD), fast_at),
        Verdict("slow end", slow, target.slow_ps, target.slow_ps * (1 + RANGE_GUARD), slow_at),
        Verdict("constraint (5)", margin, M3_MARGIN_PS, M3_MARGIN_PS + M3_MARGIN_GUARD_PS, margin_at),
        Verdict("constraint (8)", spg, SPG_MARGIN_PS, SPG_MARGIN_PS, spg_at),
    ]
    if pelgrom is not None:
        match = {c: match_pct(measured.corners[c]["lock_slope_ps_v"], sizes, pelgrom, target)
                 for c in match_corners or fast_corners + slow_corners}
        # a corner without a lock point has no figure, and counts as the worst
        worst = max(match, key=lambda c: (math.isnan(match[c]), 0.0 if math.isnan(match[c]) else match[c]))
        verdicts.append(Verdict("ring-to-replica", match[worst], MATCH_LIMIT_PCT - OFFSET_ROOM_PCT, MATCH_AIM_PCT,
                                worst, "%"))
    return verdicts


def judge_supply(measured, sizes, kit_data, target, benches=None):
    """The supply budget at the worst fast corner, from the cell's charge at lock at the nominal supply;
    with the estimate's terms and totals by corner."""
    charges = {corner: figures.get("charge_fc", math.nan) for corner, figures in measured.corners.items()}
    missing = [corner for corner, charge in charges.items() if not charge > 0]
    if missing or not charges:
        raise SizeError(f"the cell bench at {target.vdd:g} V gave no charge at lock at {', '.join(missing) or 'any corner'}, "
                        "so the supply current cannot be estimated")
    if measured.wiring is None:
        raise SizeError("the supply estimate needs the wiring of the extracted cells")
    try:
        found, totals, worst = supply.estimate(charges, sizes, kit_data, measured.wiring, target, benches)
    except model.ModelError as err:
        raise SizeError(f"supply estimate: {err}") from None
    verdict = Verdict("supply current", totals[worst], target.supply_ma, target.supply_ma, worst, "mA",
                      held=False, digits=2)
    return verdict, (found, totals)


def snap(width, up):
    """Width on the grid, rounded the way that keeps the budget's room; the kit minimum as it is."""
    if width <= W_MIN:
        return W_MIN
    steps = min(max(width, W_MIN), W_MAX) / STEP
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
    return round(min(max(steps * STEP, W_MIN), W_MAX), 6)


def next_sizes(candidate, target, fast_corners, slow_corners, previous=None):
    """Sizes of the next candidate from the misses of this one.

    The slow end at the lowest VCN is M4's current alone, so the stage delay scales as 1/W4. The
    fast end and the margin of (5) move with M3 and INV5 through more than one path, so they step
    by the slope between the last two candidates, or by a first slope of the kind without one.
    """
    m = candidate.measured
    sizes = copy.deepcopy(candidate.sizes)
    cell = sizes["pwscdc"]

    slow, _ = m.worst("td_slow_ps", slow_corners, min)
    cell["m4"]["w"] = snap(candidate.w4 * slow / (target.slow_ps * (1 + RANGE_GUARD)), up=False)

    fast, _ = m.worst("td_fast_ps", fast_corners, max)
    want = target.fast_ps * (1 - RANGE_GUARD)
    slope = _slope(candidate, previous, "td_fast_ps", fast_corners, max, "w3", default=-0.1 * fast / candidate.w3)
    cell["m3"]["w"] = snap(candidate.w3 + (want - fast) / slope, up=True)

    margin, _ = m.worst("m3_margin_ps", slow_corners, min)
    want = M3_MARGIN_PS + M3_MARGIN_GUARD_PS
    slope = _slope(candidate, previous, "m3_margin_ps", slow_corners, min, "wn5", default=10.0 / candidate.wn5)
    cell["inv5"]["wn"] = snap(candidate.wn5 + (want - margin) / slope, up=True)
    return sizes


def _slope(candidate, previous, figure, corners, pick, size, default):
    if previous is None or previous.measured is None:
        return default
    step = getattr(candidate, size) - getattr(previous, size)
    change = candidate.measured.worst(figure, corners, pick)[0] - previous.measured.worst(figure, corners, pick)[0]
    if abs(step) < STEP / 2 or change == 0:
        return default
    slope = change / step
    # other devices moved too, so a slope of the wrong sense is theirs and not this device's
    return slope if (slope > 0) == (default > 0) else default


# held budgets whose miss can be accepted by name, after analysis and recorded attempts show it out of reach
ACCEPTABLE = ("ring-to-replica",)


def short(candidate, accepted=()):
    """Held budgets, but the accepted ones, that the candidate misses or meets without its room."""
    return [v for v in candidate.verdicts if v.held and not v.roomy and v.budget not in accepted]


def choose(candidates, accepted=()):
    """The smallest candidate that meets every budget with its room, but the accepted ones, or None."""
    passing = [c for c in candidates if c.verdicts and not short(c, accepted)]
    if not passing:
        return None
    return min(passing, key=lambda c: (c.w3 + c.wn5, -c.w4))


def accepted_misses(chosen, accepted):
    """The verdicts of the accepted budgets; an accepted budget that the chosen candidate meets with
    its room is no miss, and its name must be dropped."""
    found = []
    for name in accepted:
        verdicts = [v for v in chosen.verdicts if v.budget == name]
        if not verdicts:
            raise SizeError(f"no budget '{name}' was judged, so its miss cannot be accepted")
        if verdicts[0].roomy:
            raise SizeError(f"the accepted miss of {name} is met: {verdicts[0].describe()}; drop --accept-miss {name}")
        found.append(verdicts[0])
    return found


def nearest(candidates, accepted=()):
    """The candidate with the fewest held budgets short of their room, and what it missed."""
    best = min(candidates, key=lambda c: len(short(c, accepted)))
    return best, short(best, accepted)


# runs

def worst_cases(points, stage_ps):
    """The cell bench's worst cases of one run, and the lock point; NaN where there is none."""
    # the lowest chain that carries is reported beside the rows and budgets nothing here
    figures = {name: figure(points) for name, figure in cellbench.RANGE_CASES.items() if name != "lowest_carried_v"}
    lock = cellbench.at_lock(cellbench.Corner("", points), stage_ps)
    figures["lock_vcn_v"] = lock["vcn"] if lock else math.nan
    figures["lock_slope_ps_v"] = lock["slope_ps_v"] if lock else math.nan
    figures["charge_fc"] = lock["charge"] if lock else math.nan
    return figures


def draw(sizes, kit, folder, root):
    """A copy of the project in folder/base with the candidate's design file and views."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    base = folder / "base"
    for name in PROJECT:
        if not (root / name).exists():
            raise SizeError(f"the sizer runs the cell bench through signoff and needs {root / name}")
    for name in PROJECT + (SOURCE,):
        if (root / name).exists():
            shutil.copytree(root / name, base / name, ignore=shutil.ignore_patterns("__pycache__"))
    (base / "design").mkdir(parents=True)
    (base / "design" / f"{kit}.toml").write_text(write_design(sizes, kit, "the sizer's candidate", "novtap size"))
    done = subprocess.run(["python3", "-m", "novtap", "views", kit], cwd=base, capture_output=True, text=True,
                          env=dict(os.environ, NOVTAP_PROJECT=str(base)))
    if done.returncode:
        raise SizeError(f"the views of a candidate failed: {done.stderr.strip()[-300:]}")
    return base


def simulate(sizes, kit, folder, corners, root, supplies, stage_ps, vdd=None, reuse=None):
    """Draw the candidate in a copy of the project and run the cell bench there at the corners,
    each at its own supply or all at vdd. With reuse, a folder of cell bench runs laid out as
    signoff run leaves them, the runs are read from there instead when they are of the same
    extracted cells."""
    folder = Path(folder)
    base = draw(sizes, kit, folder, root)
    if reuse is not None and vdd is None:
        found = reused(Path(reuse), extracted_cells(base, kit), base, corners, supplies, stage_ps)
        if found is not None:
            return found

    logs = compare.simulate(kit, folder / "runs", corners, vdd=vdd, root=base)
    if vdd is not None:
        supplies = {corner: vdd for corner in corners}
    return measure(logs, base, folder / "runs", corners, supplies, stage_ps)


def measure(logs, base, runs, corners, supplies, stage_ps, timed=True):
    """Worst cases, CPU time and wiring from the cell bench runs of one candidate."""
    vcns = cellbench.vcn_points(base / "benches" / "cell.sp")
    figures = {}
    for corner in corners:
        try:
            points = compare.simulated({corner: logs[corner]}, vcns, supplies)[corner].points
            figures[corner] = worst_cases(points, stage_ps)
        except BenchError as err:
            raise SizeError(f"the cell bench at {corner} gave no figures ({err}): see {runs / f'{corner}.out'}") from None
    cpu = sum(cellbench.read_cpu(runs / f"{corner}.cpu") for corner in corners) if timed else 0.0
    # wiring of the cells as this run extracted them
    extracted = logs[corners[0]].parent / "cells.spice"
    try:
        wiring = model.read_wiring(extracted)
    except model.ModelError as err:
        raise SizeError(f"no wiring from the candidate's run: {err}") from None
    return Measured(figures, cpu, wiring)


def subckt(text, name):
    """Lines of one subcircuit of a netlist, or None."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] == [name]:
            inside = True
        if inside:
            lines.append(line.rstrip())
            if words[:1] == [".ends"]:
                return lines
    return None


def extracted_cells(base, kit):
    """The subcircuits of the cells drawn in base, extracted by signoff."""
    cells = ("pwscdc", "spg")
    try:
        done = subprocess.run(["signoff", "extract", f"signoff/vernier_{kit}.toml", *cells], cwd=base,
                              capture_output=True, text=True, env=dict(os.environ, NOVTAP_PROJECT=str(base)))
    except OSError as err:
        raise SizeError(f"cannot start signoff extract: {err.strerror}") from None
    if done.returncode:
        raise SizeError(f"signoff extract of a candidate exited with {done.returncode}: {done.stdout.strip()[-300:]}")
    drawn = {}
    for cell in cells:
        try:
            drawn[cell] = subckt((base / "build" / "extracted" / f"{cell}.spice").read_text(), cell)
        except OSError as err:
            raise SizeError(f"cannot read the candidate's extracted {cell}: {err.strerror}") from None
        if drawn[cell] is None:
            raise SizeError(f"the candidate's extracted netlist has no subcircuit {cell}")
    return drawn


def same_cells(logs, drawn):
    """Whether every run simulated the extracted cells drawn (signoff leaves them beside run.log)."""
    for log in logs.values():
        try:
            ran = (log.parent / "cells.spice").read_text()
        except OSError:
            return False
        if any(subckt(ran, cell) != lines for cell, lines in drawn.items()):
            return False
    return True


def reused(runs, drawn, base, corners, supplies, stage_ps):
    """The candidate's figures from cell bench runs made before, laid out as signoff run leaves
    them, when every run simulated the candidate's extracted cells (drawn); otherwise None."""
    logs = compare.signoff_logs(runs, corners)
    if not same_cells(logs, drawn):
        return None
    found = measure(logs, base, runs, corners, supplies, stage_ps, timed=False)
    found.read_from = str(runs)
    return found


# benches of the supply estimate that measure one more cell's charge per event
CHARGE_BENCHES = {"tap_fc": "tap_charge", "spg_fc": "spg_charge"}
CHARGE_FIGURE = re.compile(r"\bcharge_fc=(\S+?),?(?:\s|$)")


def bench_charge(text, source):
    """charge_fc of a run of one of CHARGE_BENCHES, from what signoff sim printed."""
    return cellbench.one_figure(CHARGE_FIGURE.findall(text), "charge_fc", source, SizeError, "charge")


def bench_charges(base, kit, corners, vdd, folder):
    """The tap buffer's and the SPG's charge per event at vdd by corner, from their benches run on
    the candidate drawn in base, all at once; and their CPU time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = {}
    for corner in corners:
        for key, bench in CHARGE_BENCHES.items():
            name = f"{bench}_{corner}"
            command = ["/usr/bin/time", "-f", "%U %S", "-o", str(folder / f"{name}.cpu"), "signoff", "sim",
                       f"signoff/vernier_{kit}.toml", bench, "--corner", corner, "--at", f"vdd={vdd:g}",
                       "--out", str(folder / name)]
            try:
                runs[(corner, key, name)] = subprocess.Popen(command, cwd=base, stdout=subprocess.PIPE,
                                                             stderr=subprocess.STDOUT, text=True,
                                                             env=dict(os.environ, NOVTAP_PROJECT=str(base)))
            except OSError as err:
                raise SizeError(f"cannot start signoff sim: {err.strerror}") from None
    found, cpu = {}, 0.0
    for (corner, key, name), process in runs.items():
        text, _ = process.communicate()
        (folder / f"{name}.out").write_text(text)
        if process.returncode:
            raise SizeError(f"signoff sim of {name} exited with {process.returncode}: see {folder / f'{name}.out'}")
        found.setdefault(corner, {})[key] = bench_charge(text, str(folder / f"{name}.out"))
        cpu += cellbench.read_cpu(folder / f"{name}.cpu")
    return found, cpu


def charge_runs(folder, drawn, base, corners, vdd, stage_ps):
    """The chosen candidate's charge from the cell bench runs at vdd of a signoff run (row cell_charge),
    which must have simulated its extracted cells (drawn)."""
    folder = Path(folder)
    logs = compare.signoff_logs(folder, corners, vdd)
    if not same_cells(logs, drawn):
        raise SizeError(f"the charge runs in {folder} are missing or of other cells than the chosen ones")
    found = measure(logs, base, folder, corners, {corner: vdd for corner in corners}, stage_ps, timed=False)
    found.read_from = str(folder)
    return found


# the design file

def _number(value):
    value = float(value)
    return f"{value:.1f}" if value.is_integer() else f"{value:g}"


def _table(entries):
    return "{" + ", ".join(f"{key} = {_number(value)}" for key, value in entries.items()) + "}"


def write_design(sizes, kit, source, command):
    lines = [
        f"# Sizes of the vernier cells on {kit.upper() if kit == 'sky130' else kit} (1.8 V devices), W and L in um.",
        f"# Generated by `{command}` from {source}; do not edit.",
        f'kit = "{kit}"',
        f"vdd = {_number(sizes['vdd'])}",
    ]
    for cell in (name for name in cells.CELLS if name in sizes):
        lines += ["", f"[{cell}]"]
        lines += [f"{name} = {_table(entries)}" for name, entries in sizes[cell].items()]
    return "\n".join(lines) + "\n"


# the whole run

def first_sizes(sizes, kit_data, target, fast_corners, slow_corners, wiring, vcns):
    """The delay model's M4, M3 and INV5 NMOS on the grid, each rounded the way that keeps its room."""
    try:
        found, notes = seed.first_sizes(sizes, kit_data, wiring, target, fast_corners, slow_corners,
                                        target.fast_ps * (1 - RANGE_GUARD), target.slow_ps * (1 + RANGE_GUARD),
                                        M3_MARGIN_PS + M3_MARGIN_GUARD_PS, vcns, W_MIN, W_MAX, STEP)
    except (model.ModelError, KeyError, TypeError) as err:
        raise SizeError(f"the delay model gave no first sizes: {err}") from None
    cell = found["pwscdc"]
    cell["m4"]["w"] = snap(cell["m4"]["w"], up=False)
    cell["m3"]["w"] = snap(cell["m3"]["w"], up=True)
    cell["inv5"]["wn"] = snap(cell["inv5"]["wn"], up=True)
    return found, notes


def size(target, kit, kit_data, root, build, iterations=ITERATIONS, start=None, runner=None, charge_runner=None,
         seeder=None, charges=None, reuse=None, bench_runner=None, accepted=(), log=print):
    """Candidates in order, and the chosen one or None.

    runner(sizes, folder) measures a candidate at every corner, seeder(sizes,
    wiring) gives the delay model's first sizes, which are printed, and charge_runner(sizes, folder,
    corners) measures the chosen one at the nominal supply for the supply estimate; with charges, a
    folder of such runs made before stands in for that. bench_runner(base, corners) gives the tap
    buffer's and the SPG's charge per event by corner, from their benches on the chosen candidate
    drawn in base. With reuse, a candidate whose extracted cells signoff run has simulated already
    is read from that run. The held budgets named in accepted may miss in the chosen candidate.
    """
    if target.kit != kit:
        raise SizeError(f"the target is for kit '{target.kit}', not '{kit}'")
    sizes = load_start(kit, start)
    sizes["vdd"] = target.vdd
    fast_corners = corners_of(kit_data, FAST_END)
    slow_corners = corners_of(kit_data, SLOW_END)
    supplies = {name: corner["vdd"] for name, corner in kit_data["corners"].items()}
    # every corner is run, as the ring-to-replica budget holds at each
    every_corner = list(kit_data["corners"])
    runner = runner or (lambda s, folder: simulate(s, kit, folder, every_corner, root, supplies,
                                                   target.stage_ps, reuse=reuse))
    charge_runner = charge_runner or (lambda s, folder, corners: simulate(s, kit, folder, corners, root, supplies,
                                                                          target.stage_ps, vdd=target.vdd))
    bench_runner = bench_runner or (lambda base, corners: bench_charges(base, kit, corners, target.vdd,
                                                                        Path(build) / "supply_benches"))
    if seeder is None:
        for name in PROJECT:
            if not (Path(root) / name).exists():
                raise SizeError(f"the sizer runs the cell bench through signoff and needs {Path(root) / name}")
        vcns = [math.inf if v is None else v for v in cellbench.vcn_points(Path(root) / "benches" / "cell.sp")]

        def seeder(s, wiring):
            return first_sizes(s, kit_data, target, fast_corners, slow_corners, wiring, vcns)

    candidates, previous = [], None
    for k in range(iterations):
        candidate = Candidate(sizes)
        candidate.measured = runner(sizes, Path(build) / f"iteration{k}")
        if k == 0:
            # the model's first sizes, from the start sizes as drawn, are printed beside them; the runs
            # start from the start sizes, because from the model's the sizer did not converge in three
            # iterations (Sizing the delay cell from a timing target, section The delay model's first sizes)
            first, notes = seeder(sizes, candidate.measured.wiring)
            if notes:
                log(f"delay model's first sizes: M4 {first['pwscdc']['m4']['w']:g} um for the slow end at "
                    f"{notes['m4'][1]}, M3 {first['pwscdc']['m3']['w']:g} um for the fast end at {notes['m3'][1]}, "
                    f"INV5 NMOS {first['pwscdc']['inv5']['wn']:g} um for constraint (5) "
                    f"({notes['inv5'][0]:.1f} ps at the thresholds in the model); the runs start from the start sizes")
        candidate.verdicts = judge(candidate.measured, target, fast_corners, slow_corners, sizes, kit_data.get("pelgrom"),
                                   match_corners=list(candidate.measured.corners))
        candidates.append(candidate)
        read = f" (read from {candidate.measured.read_from})" if candidate.measured.read_from else ""
        log(f"iteration {k}{read}: M4 {candidate.w4:g}/{candidate.sizes['pwscdc']['m4']['l']:g} um, M3 {candidate.w3:g} um, "
            f"INV5 NMOS {candidate.wn5:g} um; "
            + "; ".join(v.describe() for v in candidate.verdicts))
        for verdict in candidate.verdicts:
            if verdict.budget == "fast end" and candidate.w3 >= W_MAX and not verdict.met:
                raise SizeError(f"target out of reach: {verdict.describe()} with M3 at its largest, {W_MAX:g} um")
        sizes = next_sizes(candidate, target, fast_corners, slow_corners, previous)
        previous = candidate
        if not math.isfinite(sizes["pwscdc"]["m3"]["w"]):
            raise SizeError("the sizes did not stay finite")

    chosen = choose(candidates, accepted)
    if chosen is not None:
        corners = corners_of(kit_data, SUPPLY_PROCESS)
        base = Path(build) / f"iteration{candidates.index(chosen)}" / "base"
        if charges is not None:
            measured = charge_runs(charges, extracted_cells(base, kit), base, corners, target.vdd, target.stage_ps)
        else:
            measured = charge_runner(chosen.sizes, Path(build) / "supply", corners)
        benches, bench_cpu = bench_runner(base, corners)
        verdict, chosen.supply = judge_supply(measured, chosen.sizes, kit_data, target, benches)
        chosen.supply += (measured.cpu_s + bench_cpu,)
        chosen.verdicts.append(verdict)
        read = f" (charge read from {measured.read_from})" if measured.read_from else ""
        log(f"supply{read}: {verdict.describe()}")
    return candidates, chosen


def read_kit(kit, path=None):
    """Corners and gate figures of the kit file; the sizer does not need it to match any design."""
    path = Path(path) if path else KIT_DATA / f"{kit}.json"
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except OSError as err:
        raise SizeError(f"cannot read kit file {path}: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise SizeError(designs.not_utf8("kit file", path, err)) from None
    except json.JSONDecodeError as err:
        raise SizeError(f"kit file {path} is not valid JSON: {err}") from None
    try:
        if data["kit"] != kit:
            raise SizeError(f"kit file {path} is for kit '{data['kit']}', not '{kit}'")
        for name, corner in data["corners"].items():
            corner["process"], float(corner["gates"]["inv1_rise"]["t0_ps"][0])
    except (KeyError, TypeError, ValueError, IndexError):
        raise SizeError(f"kit file {path} lacks the corners, their process or INV1's rise") from None
    return data


def reach(target, kit_data):
    """The fast end against the fastest INV1 rise of the kit at the fast-end corners, before any run."""
    for name in corners_of(kit_data, FAST_END):
        floor = kit_data["corners"][name]["gates"]["inv1_rise"]["t0_ps"][0]
        if target.fast_ps <= floor:
            raise SizeError(f"target out of reach: the fast end needs a stage of {target.fast_ps:.1f} ps at {name}, "
                            f"but INV1's rise alone takes {floor:.1f} ps there (kit figures)")


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    temporary.replace(path)
