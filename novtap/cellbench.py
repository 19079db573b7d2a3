"""Corner table of the cell bench: tuning range, pulse width and SPG width."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PERIOD_PS = 5000.0
STAGES = 32
TARGET_PS = PERIOD_PS / STAGES
RANGE_MARGIN = 0.15
WIDTH_STAGES = (2.0, 3.0)
SIM_NS = 16.0

# min_pulse_width of CLK high, sky130_fd_sc_hd__dfxtp_1 at ss_n40C_1v60 (fastest slew)
FLOP_PULSE_PS = 414.8
SLOW_CORNERS = ("ss_cold", "ss_hot")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VCN_LINE = re.compile(r"^VCN(\d+)\s+VCN\1\s+0\s+([0-9.]+|\{vdd\})\s*$", re.M)
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


@dataclass
class Point:
    vcn: float
    fired: bool
    extra: bool
    spg_width: float
    spg_stuck: bool = False
    out_stuck: bool = False
    td: float = math.nan
    width: float = math.nan
    m5_on: float = math.nan


@dataclass
class Corner:
    name: str
    points: list
    seconds: float = math.nan
    misses: list = field(default_factory=list)


def vcn_points(deck):
    """VCN of each chain in V, or None where the chain runs at the supply."""
    points = {int(n): None if v == "{vdd}" else float(v) for n, v in VCN_LINE.findall(Path(deck).read_text())}
    if not points or sorted(points) != list(range(1, len(points) + 1)):
        raise BenchError(f"{deck}: VCN sources VCN1..VCNn not found")
    return [points[n] for n in sorted(points)]


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{source}: '{name}' has no number: {value}") from None
    return figures


def parse_corner(name, text, vcns, vdd, source="bench output"):
    figures = parse_figures(text, source)
    points = []
    for n, vcn in enumerate(vcns, 1):
        vcn = vdd if vcn is None else vcn
        def get(figure, required=True):
            key = f"{figure}_{n}"
            if key not in figures:
                if required:
                    raise BenchError(f"{source}: {key} missing")
                return math.nan
            return figures[key]

        pulses = get("pulses")
        if pulses < 0 or pulses != int(pulses):
            raise BenchError(f"{source}: pulses_{n} = {pulses} is not a count")
        flags = [get("spg_stuck"), get("out_stuck")]
        if any(flag not in (0.0, 1.0) for flag in flags):
            raise BenchError(f"{source}: spg_stuck_{n} and out_stuck_{n} must be 0 or 1")
        point = Point(vcn, pulses >= 1, pulses > 1, get("spg_width_ps"), flags[0] == 1.0, flags[1] == 1.0)
        if point.fired:
            point.td = get("td_ps")
            point.width = get("width_ps")
            point.m5_on = get("m5_on_ps")
        for value in (point.spg_width, point.td, point.width, point.m5_on):
            if point.fired and not value > 0:
                raise BenchError(f"{source}: chain {n} fired but a figure is not positive")
        points.append(point)
    return Corner(name, points)


def at_lock(corner):
    """Figures at the stage delay target, interpolated linearly in VCN between fired points."""
    fired = [p for p in sorted(corner.points, key=lambda p: p.vcn) if p.fired]
    for slow, fast in zip(fired, fired[1:]):
        if slow.td >= TARGET_PS >= fast.td and slow.td > fast.td:
            f = (slow.td - TARGET_PS) / (slow.td - fast.td)
            def mix(a, b):
                return a + f * (b - a)
            return {
                "vcn": mix(slow.vcn, fast.vcn),
                "td": TARGET_PS,
                "width": mix(slow.width, fast.width),
                "m5_on": mix(slow.m5_on, fast.m5_on),
                "spg_width": mix(slow.spg_width, fast.spg_width),
            }
    return None


def judge(corner):
    misses = []
    fired = [p for p in corner.points if p.fired]
    fastest = min((p.td for p in fired), default=math.nan)
    slowest = max((p.td for p in fired), default=math.nan)
    if not fastest <= TARGET_PS * (1 - RANGE_MARGIN):
        misses.append(f"fastest stage delay {fastest:.1f} ps is above {TARGET_PS * (1 - RANGE_MARGIN):.1f} ps")
    if not slowest >= TARGET_PS * (1 + RANGE_MARGIN):
        misses.append(f"slowest stage delay {slowest:.1f} ps is below {TARGET_PS * (1 + RANGE_MARGIN):.1f} ps")
    for p in corner.points:
        if p.spg_stuck:
            misses.append(f"the SPG pulse did not end within the run at VCN {p.vcn:.3f} V")
        if p.out_stuck:
            misses.append(f"the cell pulse did not end within the run at VCN {p.vcn:.3f} V")
        if p.extra:
            misses.append(f"a second pulse left the chain at VCN {p.vcn:.3f} V")
        if p.fired and not p.spg_width > p.width:
            misses.append(f"SPG pulse {p.spg_width:.0f} ps is not wider than the cell's {p.width:.0f} ps at VCN {p.vcn:.3f} V")
    lock = at_lock(corner)
    if lock is None:
        misses.append("no VCN point pair brackets the target stage delay")
    else:
        ratio = lock["width"] / TARGET_PS
        if not WIDTH_STAGES[0] <= ratio <= WIDTH_STAGES[1]:
            misses.append(f"pulse width at lock is {ratio:.2f} stage delays")
        if not lock["width"] > TARGET_PS + lock["m5_on"]:
            misses.append(f"pulse width at lock {lock['width']:.0f} ps does not exceed a stage delay plus M5 turn-on ({TARGET_PS + lock['m5_on']:.0f} ps)")
        if corner.name in SLOW_CORNERS and not lock["width"] >= FLOP_PULSE_PS:
            misses.append(f"pulse width at lock {lock['width']:.0f} ps is below the flip-flop's {FLOP_PULSE_PS:.0f} ps")
    corner.misses = misses
    return misses


def corner_supplies(limits):
    try:
        spec = tomllib.loads(Path(limits).read_text())
        return {corner["name"]: float(corner["vdd"]) for corner in spec["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as err:
        raise BenchError(f"cannot read the corners of {limits}: {err}") from None


def read_runs(folder, vcns, supplies, corners=CORNERS):
    folder = Path(folder)
    result = []
    for name in corners:
        if name not in supplies:
            raise BenchError(f"corner {name} is not in the specification")
        out, timing = folder / f"{name}.txt", folder / f"{name}.time"
        try:
            text = out.read_text()
            status, start, end = timing.read_text().split()
        except OSError as err:
            raise BenchError(f"cannot read the {name} run: {err.strerror}: {err.filename}") from None
        except ValueError:
            raise BenchError(f"{timing}: expected 'status start end'") from None
        if status != "0":
            raise BenchError(f"{out}: signoff sim exited with {status}")
        corner = parse_corner(name, text, vcns, supplies[name], str(out))
        corner.seconds = float(end) - float(start)
        result.append(corner)
    return result


def transistors(netlist, cell):
    """Devices in one subcircuit of the netlist that a run simulated."""
    count, inside, found = 0, False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and line[:1] in "XxMm":
            count += 1
    if not found or count == 0:
        raise BenchError(f"{netlist}: no devices in subcircuit {cell}")
    return count


def cost_ms(seconds, devices, sim_ns=SIM_NS):
    """Wall time per transistor per simulated ns, in ms."""
    return seconds * 1e3 / (devices * sim_ns)


def fmt(value, digits=0):
    return "no pulse" if math.isnan(value) else f"{value:.{digits}f}"


def report(corners, devices, command):
    lines = [
        "# Cell bench on SKY130",
        "",
        "Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. "
        "The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. "
        "Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. "
        "VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, "
        "where the start switch can hold it during reset.",
        "",
        f"Made by `{command}` (benches/cell.sp through `signoff sim` at each corner).",
        "",
        "| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | SPG width (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for p in corner.points:
            ratio = p.width / p.td if p.fired else math.nan
            spg = f"{p.spg_width:.0f}" + (" (still high)" if p.spg_stuck else "")
            lines.append(
                f"| {corner.name} | {p.vcn:.3f} | {fmt(p.td, 1)} | {fmt(p.width)} | {fmt(ratio, 2)} | "
                f"{fmt(p.m5_on)} | {spg} |"
            )
    lines += [
        "",
        "## At the stage delay target",
        "",
        f"Interpolated linearly in VCN to {TARGET_PS} ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.",
        "",
        "| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lock = at_lock(corner)
        verdict = "pass" if not corner.misses else "miss"
        if lock is None:
            lines.append(f"| {corner.name} | none | | | | | {verdict} |")
            continue
        lines.append(
            f"| {corner.name} | {lock['vcn']:.3f} | {lock['width']:.0f} | {lock['width'] / TARGET_PS:.2f} | "
            f"{TARGET_PS + lock['m5_on']:.0f} | {lock['spg_width'] / lock['width']:.2f} | {verdict} |"
        )
    lines += [
        "",
        "## Tuning range",
        "",
        f"The range must reach {TARGET_PS * (1 - RANGE_MARGIN):.1f} ps and {TARGET_PS * (1 + RANGE_MARGIN):.1f} ps "
        "(the target less and more 15%) at every corner, with the chain still carrying the pulse.",
        "",
        "| corner | fastest (ps) | slowest carried (ps) | misses |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        fired = [p.td for p in corner.points if p.fired]
        lines.append(
            f"| {corner.name} | {min(fired, default=math.nan):.1f} | {max(fired, default=math.nan):.1f} | "
            f"{'; '.join(corner.misses) or 'none'} |"
        )
    lines += [
        "",
        "## Cost",
        "",
        f"Each corner simulates {SIM_NS:.0f} ns of {devices} transistors on one thread at a 2 ps maximum step. "
        "The wall time includes the extraction that `signoff sim` runs first and the model set-up, and the five corners ran at once on this machine.",
        "",
        "| corner | wall time (s) | ms per transistor per simulated ns |",
        "|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.seconds:.0f} | {cost_ms(corner.seconds, devices):.2f} |")
    return "\n".join(lines) + "\n"
