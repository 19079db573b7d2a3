"""Cell bench figures: worst cases of one run, and the corner table of tuning range and widths."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .design import not_utf8, read_toml

PERIOD_PS = 5000.0
STAGES = 32
TARGET_PS = PERIOD_PS / STAGES
SIM_NS = 16.0

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VCN_LINE = re.compile(rf"^\s*VCN(\d+)\s+VCN(\d+)\s+0\s+(\{{vdd\}}|{NUMBER})\s*$", re.I)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
CHAIN_FIGURES = ("spg_width_ps", "pulses", "spg_stuck", "out_stuck", "busy", "lost", "td_ps", "width_ps", "m5_on_ps",
                 "m3_margin_ps", "charge_fc")
CELL_FIGURES = re.compile(rf"(?:{'|'.join(CHAIN_FIGURES)})_\d+|m3_off_v|m5_on_v")


class BenchError(Exception):
    pass


@dataclass
class Point:
    vcn: float
    pulses: int
    spg_width: float
    spg_stuck: bool = False
    out_stuck: bool = False
    busy: bool = False         # still carrying its power-up pulse at the trigger
    lost: bool = False         # the trigger's edges not all seen at stages 1 and 3
    td: float = math.nan
    width: float = math.nan
    m5_on: float = math.nan
    m3_margin: float = math.nan
    charge: float = math.nan
    at_supply: bool = False

    @property
    def fired(self):
        return self.pulses >= 1 and not self.busy and not self.lost

    @property
    def extra(self):
        return self.pulses > 1

    @property
    def bad(self):
        return self.pulses != 1 or self.spg_stuck or self.out_stuck or self.busy or self.lost


@dataclass
class Corner:
    name: str
    points: list
    seconds: float = math.nan
    cpu: float = math.nan


def read_deck(deck):
    try:
        return Path(deck).read_text(encoding="utf-8")
    except OSError as err:
        raise BenchError(f"cannot read the deck {deck}: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise BenchError(not_utf8("deck", deck, err)) from None


def vcn_points(deck):
    """VCN of each chain in V, or None where the chain runs at the supply."""
    text = read_deck(deck)
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"\s*VCN", line, re.I):
            continue
        match = VCN_LINE.match(line)
        if not match or match[1] != match[2]:
            raise BenchError(f"{deck}:{number}: '{line.strip()}' is not a source 'VCNn VCNn 0 value'")
        n = int(match[1])
        if n in points:
            raise BenchError(f"{deck}:{number}: VCN{n} is defined twice")
        points[n] = None if match[3].lower() == "{vdd}" else float(match[3])
    if not points:
        raise BenchError(f"{deck}: no VCN sources")
    if sorted(points) != list(range(1, len(points) + 1)):
        found = ", ".join(str(n) for n in sorted(points))
        raise BenchError(f"{deck}: VCN sources must be numbered 1..n without gaps, found {found}")
    return [points[n] for n in sorted(points)]


def read_figures(text, source, known):
    """Figures whose names fullmatch known, each printed once as 'name = number'."""
    # Only lines with '=' are figures: the node table of the transient also
    # starts lines with net names, which can match a figure name.
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        assignment = ASSIGNMENT.match(line)
        if not assignment or not known.fullmatch(assignment[1].lower()):
            continue
        name = assignment[1].lower()
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"{source}:{number}: '{line.strip()}' is not '{name} = number'")
        if name in figures:
            raise BenchError(f"{source}:{number}: {name} is printed twice")
        figures[name] = float(match[2])
    return figures


def numbered(figures, names, source):
    """Figures 'name_k' grouped by k."""
    groups = {}
    for key, value in figures.items():
        name, _, k = key.rpartition("_")
        if name in names:
            group = groups.setdefault(int(k), {})
            # pulses_01 and pulses_1 are one figure
            if name in group:
                raise BenchError(f"{source}: {name}_{int(k)} is printed twice")
            group[name] = value
    return groups


def parse_corner(name, text, vcns, vdd, source="bench output"):
    figures = read_figures(text, source, CELL_FIGURES)
    chains = numbered(figures, CHAIN_FIGURES, source)
    beyond = sorted(n for n in chains if not 1 <= n <= len(vcns))
    if beyond:
        raise BenchError(f"{source}: chain {beyond[0]} is printed but the deck has {len(vcns)} VCN sources")

    points = []
    for n, vcn in enumerate(vcns, 1):
        chain = chains.get(n, {})

        def get(figure):
            if figure not in chain:
                raise BenchError(f"{source}: {figure}_{n} missing")
            return chain[figure]

        pulses = get("pulses")
        if pulses < 0 or pulses != int(pulses):
            raise BenchError(f"{source}: pulses_{n} = {pulses:g} is not a count")
        flags = {flag: get(flag) for flag in ("spg_stuck", "out_stuck", "busy", "lost")}
        for flag, value in flags.items():
            if value not in (0.0, 1.0):
                raise BenchError(f"{source}: {flag}_{n} = {value:g} must be 0 or 1")
        point = Point(vdd if vcn is None else vcn, int(pulses), get("spg_width_ps"),
                      flags["spg_stuck"] == 1.0, flags["out_stuck"] == 1.0, flags["busy"] == 1.0,
                      flags["lost"] == 1.0, at_supply=vcn is None)
        if point.fired:
            point.td = get("td_ps")
            point.width = get("width_ps")
            point.m5_on = get("m5_on_ps")
            point.m3_margin = get("m3_margin_ps")
            point.charge = get("charge_fc")
            for figure, value in (("spg_width_ps", point.spg_width), ("td_ps", point.td),
                                  ("width_ps", point.width), ("m5_on_ps", point.m5_on), ("charge_fc", point.charge)):
                if not value > 0:
                    raise BenchError(f"{source}: chain {n} carried a pulse but {figure}_{n} = {value:g} is not positive")
        points.append(point)
    return Corner(name, points)


# worst cases over the chains of one run

def carried(points):
    found = [p for p in points if p.fired]
    if not found:
        raise BenchError("no chain carried a pulse")
    return found


def td_fast(points):
    """Stage delay of the chain at the supply."""
    supply = [p for p in points if p.at_supply]
    if len(supply) != 1:
        raise BenchError(f"expected one chain at the supply, found {len(supply)}")
    if not supply[0].fired:
        raise BenchError("the chain at the supply carried no pulse")
    return supply[0].td


def td_slow(points):
    return max(p.td for p in carried(points))


def m3_margin(points):
    return min(p.m3_margin for p in carried(points))


def spg_margin(points):
    return min(p.spg_width - p.width for p in carried(points))


def bad_chains(points):
    return sum(1 for p in points if p.bad)


def lowest_carried(points):
    """VCN of the lowest chain that carries its one pulse."""
    good = [p.vcn for p in points if p.fired and not p.bad]
    if not good:
        raise BenchError("no chain carried exactly one pulse")
    return min(good)


def lock_point(points):
    lock = at_lock(Corner("", points))
    if lock is None:
        raise BenchError("no pair of chains brackets the stage delay target, so there is no lock point")
    return lock


def charge_at_lock(points):
    """Charge per stage event in fC, interpolated to the stage delay target."""
    return lock_point(points)["charge"]


# worst cases that need no lock point
RANGE_CASES = {
    "td_fast_ps": td_fast,
    "td_slow_ps": td_slow,
    "m3_margin_ps": m3_margin,
    "spg_margin_ps": spg_margin,
    "bad_chains": bad_chains,
    "lowest_carried_v": lowest_carried,
}


def lock_cases(points):
    """Charge and pulse width at the stage delay target. The width floor is the pulse width less a
    stage delay and the time from OUT rising to M5 turning on, positive when the input is still
    high as M5 turns on. The carry margin is the lock VCN less the lowest VCN that carries one
    pulse, positive when the line still runs below its lock point."""
    lock = lock_point(points)
    return {
        "carry_margin_v": lock["vcn"] - lowest_carried(points),
        "charge_fc": lock["charge"],
        "lock_width_ps": lock["width"],
        "lock_width_stages": lock["width"] / TARGET_PS,
        "width_floor_ps": lock["width"] - TARGET_PS - lock["m5_on"],
    }


def worst_cases(points):
    return {name: figure(points) for name, figure in RANGE_CASES.items()} | lock_cases(points)


# the supply at which the charge per stage event is held (row cell_charge)
NOMINAL_VDD = 1.8


def or_nan(figure, points):
    try:
        return figure(points)
    except BenchError:
        return math.nan


def at_lock(corner, target=TARGET_PS):
    """Figures at the stage delay target, interpolated linearly in VCN between fired points,
    and the slope of the stage delay against VCN there (ps/V, positive)."""
    fired = [p for p in sorted(corner.points, key=lambda p: p.vcn) if p.fired]
    for slow, fast in zip(fired, fired[1:]):
        if slow.td >= target >= fast.td and slow.td > fast.td:
            f = (slow.td - target) / (slow.td - fast.td)
            def mix(a, b):
                return a + f * (b - a)
            return {
                "vcn": mix(slow.vcn, fast.vcn),
                "slope_ps_v": (slow.td - fast.td) / (fast.vcn - slow.vcn),
                "td": target,
                "width": mix(slow.width, fast.width),
                "m5_on": mix(slow.m5_on, fast.m5_on),
                "spg_width": mix(slow.spg_width, fast.spg_width),
                "charge": mix(slow.charge, fast.charge),
            }
    return None


def corner_supplies(limits):
    spec = read_toml(limits, "limits file", BenchError)
    try:
        return {corner["name"]: float(corner["vdd"]) for corner in spec["corner"]}
    except (KeyError, TypeError, ValueError) as err:
        raise BenchError(f"cannot read the corners of {limits}: {err}") from None


def one_figure(found, name, source, error, noun):
    """The one finite, positive value a run printed for a figure, or error naming what is wrong."""
    if len(found) != 1:
        raise error(f"{source}: expected one {name} in the output, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{source}: {name} = {found[0]} is not a number") from None
    if not 0 < value < math.inf:
        raise error(f"{source}: {name} = {found[0]} is not a {noun}")
    return value


# runs of make cell-runs

# signoff sim exits 1 when a run misses a row of the project. That is signoff run's verdict, and
# the run is still read; any other non-zero status is a run that failed.
READ_STATUSES = (0, 1)


@dataclass
class Run:
    name: str
    text: str
    seconds: float
    cpu: float
    source: str


def read_cpu(path):
    """User plus system seconds, as /usr/bin/time -f "%U %S" writes them.

    After a command that exits non-zero, time writes a line that says so first; a run that fails
    a row still took its time, so that line is passed over and the figures still read.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise BenchError(f"cannot read the CPU time {path}: {err.strerror}") from None
    if lines and re.fullmatch(r"Command exited with non-zero status \d+", lines[0].strip()):
        lines = lines[1:]
    words = " ".join(lines).split()
    try:
        user, system = (float(word) for word in words)
    except ValueError:
        raise BenchError(f"{path}: expected 'user system' in seconds") from None
    if not (0 <= user < math.inf and 0 <= system < math.inf):
        raise BenchError(f"{path}: expected 'user system' in seconds")
    return user + system


def read_run(folder, name):
    folder = Path(folder)
    out, timing = folder / f"{name}.txt", folder / f"{name}.time"
    try:
        words = timing.read_text().split()
    except OSError as err:
        raise BenchError(f"cannot read the {name} run: {err.strerror}: {err.filename}") from None
    try:
        status, start, end = words
        seconds = float(end) - float(start)
    except ValueError:
        raise BenchError(f"{timing}: expected 'status start end' with times in seconds") from None
    if status not in (str(s) for s in READ_STATUSES):
        raise BenchError(f"{out}: signoff sim exited with {status}")
    try:
        text = out.read_text(errors="replace")
    except OSError as err:
        raise BenchError(f"cannot read the {name} run: {err.strerror}: {err.filename}") from None
    return Run(name, text, seconds, read_cpu(folder / f"{name}.cpu"), str(out))


def read_corner(folder, name, corner, vcns, supplies):
    """One run of the cell bench at a corner."""
    if corner not in supplies:
        raise BenchError(f"corner {corner} is not in the specification")
    run = read_run(folder, name)
    result = parse_corner(corner, run.text, vcns, supplies[corner], run.source)
    result.seconds, result.cpu = run.seconds, run.cpu
    return result


def read_runs(folder, vcns, supplies, corners=CORNERS):
    return [read_corner(folder, name, name, vcns, supplies) for name in corners]


def transistors(netlist, cell):
    """Devices in one subcircuit of the netlist that a run simulated."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as err:
        raise BenchError(f"cannot read the netlist {netlist}: {err.strerror}") from None
    count, inside, found = 0, False, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "XxMm":
            count += 1
    if not found or count == 0:
        raise BenchError(f"{netlist}: no devices in subcircuit {cell}")
    return count


def cost_ms(seconds, devices, sim_ns=SIM_NS):
    """Time per transistor per simulated ns, in ms."""
    return seconds * 1e3 / (devices * sim_ns)


# transient setting of a deck

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_TIME = re.compile(rf"({NUMBER})([fpnum]?)s?", re.I)


@dataclass
class Setting:
    tran: str
    options: list

    @property
    def stop_ns(self):
        words = self.tran.split()
        match = SPICE_TIME.fullmatch(words[2]) if len(words) > 2 else None
        if not match:
            raise BenchError(f"'{self.tran}' has no stop time")
        return float(match[1]) * SPICE_SCALE[match[2].lower()] * 1e9

    def describe(self):
        if not self.options:
            return f"`{self.tran}` at the default tolerances"
        return f"`{self.tran}` with " + " and ".join(f"`{line}`" for line in self.options)


def read_setting(deck):
    """The one tran line of a deck and its .options lines."""
    trans, options = [], []
    for line in read_deck(deck).splitlines():
        word = line.split()[:1]
        if word == ["tran"]:
            trans.append(line.strip())
        elif word == [".options"]:
            options.append(line.strip())
    if len(trans) != 1:
        raise BenchError(f"{deck}: expected one tran line, found {len(trans)}")
    return Setting(trans[0], options)


# step and tolerance against the 2 ps reference at tt

STEP_FIGURES = {"td": "stage delay", "width": "width", "m3_margin": "M3 margin"}
HOLD_FIGURES = {"outb_final": "outb_final_pct", "out_peak": "out_peak_pct"}


@dataclass
class Difference:
    at: object
    figure: str
    reference: float
    setting: float

    @property
    def change(self):
        return self.setting - self.reference

    @property
    def percent(self):
        if not self.reference:
            return math.nan
        return self.change / abs(self.reference) * 100


def carried_figure(point, figure):
    return getattr(point, figure) if point.fired else math.nan


def compare_points(reference, setting):
    """Setting less reference at each VCN point of two cell runs."""
    if [p.vcn for p in reference.points] != [p.vcn for p in setting.points]:
        raise BenchError(f"the {reference.name} and {setting.name} runs have other VCN points")
    return [Difference(ours.vcn, figure, carried_figure(theirs, figure), carried_figure(ours, figure))
            for theirs, ours in zip(reference.points, setting.points) for figure in STEP_FIGURES]


def compare_cases(reference, setting):
    """Setting less reference, in points of the supply, at each hold case."""
    if [(c.vcn, c.stop) for c in reference] != [(c.vcn, c.stop) for c in setting]:
        raise BenchError("the hold runs have other cases")
    return [Difference((ours.vcn, ours.stop), figure, getattr(theirs, figure), getattr(ours, figure))
            for theirs, ours in zip(reference, setting) for figure in HOLD_FIGURES]


def largest(differences, measure):
    """Per figure, the difference of largest size by measure, skipping points without a pulse."""
    result = {}
    for difference in differences:
        size = abs(measure(difference))
        if math.isnan(size):
            continue
        best = result.get(difference.figure)
        if best is None or size > abs(measure(best)):
            result[difference.figure] = difference
    return result


@dataclass
class StepCheck:
    """One bench at tt, as set and at the reference setting."""
    bench: str
    setting: Setting
    reference: Setting
    differences: list
    cpu: tuple


def fmt(value, digits=0):
    return "no pulse" if math.isnan(value) else f"{value:.{digits}f}"


def signed(value, digits):
    return "" if math.isnan(value) else f"{value:+.{digits}f}"


def cell_steps(check):
    lines = [
        "| VCN (V) | figure | reference (ps) | setting (ps) | difference (ps) | difference (%) |",
        "|---|---|---|---|---|---|",
    ]
    for difference in check.differences:
        lines.append(
            f"| {difference.at:.3f} | {STEP_FIGURES[difference.figure]} | {fmt(difference.reference, 1)} | "
            f"{fmt(difference.setting, 1)} | {signed(difference.change, 1)} | {signed(difference.percent, 2)} |"
        )

    # largest by size
    by_ps = largest(check.differences, lambda d: d.change)
    by_percent = largest(check.differences, lambda d: d.percent)
    lines += [
        "",
        "| figure | largest difference (ps) | at VCN (V) | largest difference (%) | at VCN (V) |",
        "|---|---|---|---|---|",
    ]
    for figure, name in STEP_FIGURES.items():
        ps, percent = by_ps.get(figure), by_percent.get(figure)
        cells = [f"{signed(ps.change, 1)} | {ps.at:.3f}" if ps else "no pulse | ",
                 f"{signed(percent.percent, 2)} | {percent.at:.3f}" if percent else " | "]
        lines.append(f"| {name} | {' | '.join(cells)} |")
    return lines


def hold_steps(check):
    lines = [
        "| case | VCN (V) | stop (ps) | " + " | ".join(
            f"{name} reference | {name} setting | difference (points)" for name in HOLD_FIGURES.values()) + " |",
        "|---|---|---|" + "---|---|---|" * len(HOLD_FIGURES),
    ]
    cases = {}
    for difference in check.differences:
        cases.setdefault(difference.at, []).append(difference)
    for k, ((vcn, stop), row) in enumerate(cases.items(), 1):
        cells = " | ".join(f"{d.reference:.3f} | {d.setting:.3f} | {signed(d.change, 3)}" for d in row)
        lines.append(f"| {k} | {vcn:.2f} | {stop:.0f} | {cells} |")

    # largest by size
    lines += [
        "",
        "| figure | largest difference (points) | at VCN (V) | stop (ps) |",
        "|---|---|---|---|",
    ]
    for figure, worst in largest(check.differences, lambda d: d.change).items():
        vcn, stop = worst.at
        lines.append(f"| {HOLD_FIGURES[figure]} | {signed(worst.change, 3)} | {vcn:.2f} | {stop:.0f} |")
    return lines


def report(corners, devices, command, setting, cell_check, hold_check, before=None, after=None):
    points = corners[0].points
    floor = min(p.vcn for p in points)
    lines = [
        "# Cell bench on SKY130",
        "",
        f"Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at {len(points)} VCN points. "
        "The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. "
        "Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. "
        f"VCN spans the range the loop can use, from the charge pump's floor of {floor:g} V up to the supply, "
        "where the start switch can hold it during reset. "
        "The M3 margin is the time in cell 3 from M3 turning off to M5 turning on, positive when M3 is off first. "
        "The charge is what the chain's four cells draw from their own supply over the pulse, less their idle current, "
        "per stage event, at the corner's own supply (the row cell_charge holds it at 1.8 V).",
        "",
        f"Made by `{command}` (benches/cell.sp through `signoff sim` at each corner).",
        "",
        "| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | M3 margin (ps) | charge (fC) | SPG width (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for p in corner.points:
            ratio = p.width / p.td if p.fired else math.nan
            spg = f"{p.spg_width:.0f}" + (" (still high)" if p.spg_stuck else "")
            lines.append(
                f"| {corner.name} | {p.vcn:.3f} | {fmt(p.td, 1)} | {fmt(p.width)} | {fmt(ratio, 2)} | "
                f"{fmt(p.m5_on)} | {fmt(p.m3_margin)} | {fmt(p.charge)} | {spg} |"
            )
    lines += [
        "",
        "## At the stage delay target",
        "",
        f"Interpolated linearly in VCN to {TARGET_PS} ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.",
        "",
        "| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | charge (fC) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lock = at_lock(corner)
        if lock is None:
            lines.append(f"| {corner.name} | none | | | | | |")
            continue
        lines.append(
            f"| {corner.name} | {lock['vcn']:.3f} | {lock['width']:.0f} | {lock['width'] / TARGET_PS:.2f} | "
            f"{TARGET_PS + lock['m5_on']:.0f} | {lock['spg_width'] / lock['width']:.2f} | {lock['charge']:.0f} |"
        )
    lines += [
        "",
        "## Tuning range",
        "",
        "The fast end is the chain with VCN at the supply, the slow end the slowest chain that still carries the pulse "
        "(rows cell_range_fast and cell_range_slow).",
        "",
        "| corner | at the supply (ps) | slowest carried (ps) |",
        "|---|---|---|",
    ]
    for corner in corners:
        fastest = or_nan(td_fast, corner.points)
        slowest = or_nan(td_slow, corner.points)
        lines.append(f"| {corner.name} | {fmt(fastest, 1)} | {fmt(slowest, 1)} |")
    lines += [
        "",
        "## Cost",
        "",
        f"Each corner simulates {setting.stop_ns:g} ns of {devices} transistors on one thread with {setting.describe()}. "
        "The CPU time is the user and system time of `signoff sim` and the programs it starts, "
        "so it includes the extraction that `signoff sim` runs first and the model set-up. "
        "The five corners and the three runs of the next section ran at once on this machine. "
        "The hold bench runs only at tt here, so it has no row in this table, and its CPU time is given below.",
        "",
        "| corner | wall time (s) | CPU time (s) | ms of CPU per transistor per simulated ns |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.seconds:.0f} | {corner.cpu:.0f} | "
                     f"{cost_ms(corner.cpu, devices, setting.stop_ns):.2f} |")

    lines += [
        "",
        "## Step and tolerance",
        "",
        "Both benches were set against a run of the same deck at tt with a 2 ps step and a tighter tolerance, "
        "the reference below. Each difference is the setting less the reference, and the percentage is of the reference.",
        "",
        "### Cell bench",
        "",
        f"The setting is {cell_check.setting.describe()}, the tt rows above. "
        f"The reference is {cell_check.reference.describe()}.",
        "",
        *cell_steps(cell_check),
        "",
        "### Hold bench",
        "",
        f"The setting is {hold_check.setting.describe()} and the reference {hold_check.reference.describe()}. "
        "Both figures are a share of the supply, so their differences are in points.",
        "",
        *hold_steps(hold_check),
        "",
        "### CPU time at tt",
        "",
        "| bench | setting (s) | reference (s) | reference / setting |",
        "|---|---|---|---|",
    ]
    for check in (cell_check, hold_check):
        ours, theirs = check.cpu
        ratio = f"{theirs / ours:.1f}" if ours else ""
        lines.append(f"| {check.bench} | {ours:.0f} | {theirs:.0f} | {ratio} |")
    if before is not None:
        lines += [
            "",
            "## Before and after",
            "",
            f"Before is {before.source} After is the cell of design/sky130.toml as this report was made: "
            "the fastest stage and the CPU time from the corner runs above, the charge from the cell bench "
            "with the supply at 1.8 V at every corner (the runs of row cell_charge), and wiring and area from the same "
            "`signoff run`. CPU times depend on how many runs shared the machine.",
            "",
            *before_after(before, after),
        ]
    return "\n".join(lines) + "\n"


# Before and after a change of the cell: figures of the cell as it stood, from a committed
# file, against the same figures of the cell today.

BEFORE_FIGURES = ("wiring_ff", "devices", "area_um2")
BEFORE_TABLES = ("fastest_ps", "charge_fc", "cpu_s")


@dataclass
class Cell:
    """Figures of one version of the delay cell."""
    wiring_ff: float
    devices: int
    area_um2: float
    fastest_ps: dict
    charge_fc: dict
    cpu_s: dict
    source: str = ""


def read_before(path, corners=CORNERS):
    data = read_toml(path, "before figures", BenchError)
    try:
        figures = {name: float(data[name]) for name in BEFORE_FIGURES}
        tables = {name: {corner: float(data[name][corner]) for corner in corners} for name in BEFORE_TABLES}
        source = str(data["source"])
    except (KeyError, TypeError, ValueError) as err:
        raise BenchError(f"{path}: missing or not a number: {err}") from None
    return Cell(figures["wiring_ff"], int(figures["devices"]), figures["area_um2"], **tables, source=source)


def signoff_figures(report, cell="pwscdc"):
    """Wiring and area of a cell from signoff's report.json."""
    import json
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures[f"{cell}.wiring_fF"]), float(figures[f"{cell}.area_um2"])
    except OSError as err:
        raise BenchError(f"cannot read {report}: {err.strerror}: run signoff first") from None
    except (KeyError, TypeError, ValueError) as err:
        raise BenchError(f"{report}: no {cell} wiring or area figure ({err})") from None


def before_after(before, after, corners=CORNERS):
    def change(old, new):
        return f"{100 * (new - old) / old:+.1f}" if old else ""

    rows = [
        ("wiring of pwscdc, signoff pex (fF)", before.wiring_ff, after.wiring_ff, 1),
        ("extracted devices of pwscdc", before.devices, after.devices, 0),
        ("area of pwscdc, signoff lvs (um2)", before.area_um2, after.area_um2, 1),
    ]
    for corner in corners:
        rows.append((f"fastest stage, VCN at the supply, {corner} (ps)", before.fastest_ps[corner],
                     after.fastest_ps[corner], 1))
    for corner in corners:
        rows.append((f"charge per stage event at lock, 1.8 V, {corner} (fC)", before.charge_fc[corner],
                     after.charge_fc[corner], 1))
    for corner in corners:
        rows.append((f"CPU time of the cell bench, {corner} (s)", before.cpu_s[corner], after.cpu_s[corner], 0))
    lines = ["| figure | before | after | change (%) |", "|---|---|---|---|"]
    for name, old, new, digits in rows:
        lines.append(f"| {name} | {fmt(old, digits)} | {fmt(new, digits)} | {change(old, new)} |")
    return lines
