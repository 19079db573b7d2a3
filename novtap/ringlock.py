"""Lock table of the ring bench: the VCN of each corner at which the drawn ring runs at the period."""

import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import target
from .cellbench import BenchError, one_figure
from .design import project, read_toml

# the search ends within this of the period, or after RUNS runs of a corner
TOLERANCE_PCT = 0.2
RUNS = 6
STEP_V = 0.02
VCN_RANGE = (0.5, 1.98)

PERIOD = re.compile(r"^period_ps\s*=\s*(\S+)", re.MULTILINE)
TABLE = "benches/ring_lock.inc"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: float
    points: list = field(default_factory=list)

    @property
    def best(self):
        return min(self.points, key=lambda point: abs(point[1] - self.target))

    target: float = 0.0


def read_period(text, where):
    """period_ps of a ring_period run log; a missing or unreadable figure fails."""
    return one_figure(PERIOD.findall(text), "period_ps", where, BenchError, "period")


def next_vcn(points, period_ps):
    """The next VCN to try: a step that shortens a long ring (VCN up) or lengthens a short one,
    then the secant through the last two points."""
    vcn, measured = points[-1]
    if len(points) == 1:
        step = STEP_V if measured > period_ps else -STEP_V
        return vcn + step
    (v0, p0), (v1, p1) = points[-2], points[-1]
    if p1 == p0:
        raise BenchError(f"the ring period does not move between VCN {v0:.4f} and {v1:.4f} V")
    guess = v1 + (period_ps - p1) * (v1 - v0) / (p1 - p0)
    low, high = VCN_RANGE
    return min(max(guess, low), high)


def done(points, period_ps):
    return abs(points[-1][1] / period_ps - 1) * 100 <= TOLERANCE_PCT


def corners(limits, table=None):
    """Corners of the limits file with their supply and temperature, seeded from the table."""
    spec = read_toml(limits, "limits file", BenchError)
    seeds = read_table(table) if table and Path(table).is_file() else {}
    found = []
    try:
        for corner in spec["corner"]:
            name = corner["name"]
            found.append(Corner(name, float(corner["vdd"]), float(corner["temp"]), seeds.get(name, 1.0)))
    except (KeyError, TypeError, ValueError) as err:
        raise BenchError(f"cannot read the corners of {limits}: {err}") from None
    return found


VALUE = re.compile(r"^\.param vcn_(\w+)\s*=\s*(\S+)\s*$")


def read_table(path):
    values = {}
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"cannot read the lock table {path}: {err}") from None
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: '{line}' has no VCN") from None
    return values


def table_text(found, period_ps):
    lines = [
        "* VCN of the ring bench at each corner, keyed on the supply and the temperature",
        f"* written by novtap ring-lock: the ring period searched to {period_ps:g} ps within "
        f"{TOLERANCE_PCT:g}% on the drawn ring (deck benches/ring_period.sp); do not edit",
    ]
    for corner in found:
        vcn, measured = corner.best
        lines.append(f"* {corner.name}: {len(corner.points)} runs, {measured:.1f} ps at {vcn:.4f} V")
    for corner in found:
        lines.append(f".param vcn_{corner.name} = {corner.best[0]:.4f}")
    lines.append("")
    lines.append("* .param cannot read the temperature, a B source can; no corner of the table gives 0 V")
    choice = "0"
    for corner in reversed(found):
        test = f"abs(vdd - {corner.vdd:g}) < 1m && abs(temper - ({corner.temp:g})) < 0.5"
        choice = f"({test}) ? vcn_{corner.name} : {choice}"
    lines.append(f"BVCN VCN 0 V = {choice}")
    return "\n".join(lines) + "\n"


def _simulate(kit, corner, vcn, folder):
    run = folder / f"{corner.name}_{len(corner.points)}"
    command = ["/usr/bin/time", "-f", "%U %S", "-o", str(run) + ".cpu", "signoff", "sim",
               f"signoff/vernier_{kit}.toml", "ring_period", "--corner", corner.name,
               "--at", f"vcn={vcn:.4f}", "--out", str(run)]
    with open(str(run) + ".out", "w") as log:
        try:
            status = subprocess.call(command, cwd=project(), stdout=log, stderr=subprocess.STDOUT)
        except OSError as err:
            raise BenchError(f"cannot start signoff sim: {err.strerror}") from None
    logs = list(run.glob("spec/ring_period/*/run.log"))
    if status != 0 or len(logs) != 1:
        raise BenchError(f"signoff sim of ring_period at {corner.name} exited with {status}: see {run}.out")
    return read_period(logs[0].read_text(errors="replace"), logs[0])


def search(corner, period_ps, simulate):
    """Points (VCN, period) of one corner until within the tolerance or RUNS runs."""
    corner.target = period_ps
    vcn = corner.seed
    while True:
        corner.points.append((vcn, simulate(corner, vcn)))
        if done(corner.points, period_ps) or len(corner.points) == RUNS:
            return corner
        vcn = next_vcn(corner.points, period_ps)


def run(kit, folder, only=None):
    """Search every corner side by side and write the table; returns the corners."""
    root = project()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period_ps = 1000 * target.load(root / "targets" / "vernier.toml").period_ns
    found = corners(root / "signoff" / f"vernier_{kit}.limits.toml", root / TABLE)
    chosen = [corner for corner in found if only is None or corner.name in only]
    errors = []

    def work(corner):
        try:
            search(corner, period_ps, lambda c, v: _simulate(kit, c, v, folder))
        except BenchError as err:
            errors.append(str(err))

    threads = [threading.Thread(target=work, args=(corner,)) for corner in chosen]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError("; ".join(errors))
    missed = [c for c in chosen if not done([c.best], period_ps)]
    text = table_text(found if only is None else chosen, period_ps)
    return chosen, missed, text
