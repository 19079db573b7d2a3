"""Predicted stage delay and pulse width against the cell bench, at every corner and VCN point."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import cellbench, design, model
from .cellbench import BenchError
from .design import project

MISS_PCT = 20.0
FIGURES = ("stage_delay", "pulse_width")
ROW = re.compile(r"^novtap:model_miss:(\S+)")

# a copy of these is what signoff sim needs to run the cell bench
PROJECT = ("novtap", "signoff", "benches", "design")


@dataclass
class Point:
    corner: str
    vcn: float
    figure: str
    predicted: float
    simulated: float

    @property
    def key(self):
        return f"{self.corner}:{self.figure}:{self.vcn:.3f}"

    @property
    def error_pct(self):
        if math.isnan(self.predicted) or math.isnan(self.simulated):
            return math.inf
        return 100 * (self.predicted - self.simulated) / self.simulated

    @property
    def miss(self):
        return not abs(self.error_pct) <= MISS_PCT

    def figures(self):
        def text(value):
            return "no pulse" if math.isnan(value) else f"{value:.1f} ps"

        error = "" if math.isinf(self.error_pct) else f" ({self.error_pct:+.1f}%)"
        return f"predicted {text(self.predicted)}, ngspice {text(self.simulated)}{error}"


# ngspice side

def run_log(folder, kit, corner, vdd=None):
    """run.log of one corner that simulate leaves in folder."""
    where = corner if vdd is None else f"{corner}_vdd_{vdd:g}"
    return Path(folder) / corner / "build" / "signoff" / f"vernier_{kit}.sim.cell" / "spec" / "cell" / where / "run.log"


def simulate(kit, folder, corners, vdd=None, root=None):
    """The cell bench at every corner through signoff sim, each in its own copy of the project.

    With vdd, every corner runs at that supply in place of its own. root is the project copied,
    the project folder by default; its tool source is copied where it has one. Each run's CPU time
    is left in folder/CORNER.cpu. A run that missed a row of the project is still read (see
    cellbench.READ_STATUSES); a log without its figures fails where it is read.
    """
    folder, root = Path(folder), Path(root) if root else project()
    config = f"signoff/vernier_{kit}.toml"
    for name in PROJECT:
        if name != "novtap" and not (root / name).exists():
            raise BenchError(f"the cell bench runs through signoff and needs {root / name}")
    for name in ("spice", "gds"):
        if not (root / "build" / name).is_dir():
            raise BenchError(f"{root / 'build' / name} is missing: run `novtap views {kit}` first")
    runs = {}
    for corner in corners:
        copy = folder / corner
        shutil.rmtree(copy, ignore_errors=True)
        copy.mkdir(parents=True)
        for name in PROJECT:
            if (root / name).exists():
                shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        for name in ("spice", "gds"):
            shutil.copytree(root / "build" / name, copy / "build" / name)
        log = open(folder / f"{corner}.out", "w")
        command = ["/usr/bin/time", "-f", "%U %S", "-o", str(folder / f"{corner}.cpu"),
                   "signoff", "sim", config, "cell", "--corner", corner]
        if vdd is not None:
            command += ["--at", f"vdd={vdd:g}"]
        try:
            runs[corner] = (subprocess.Popen(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT,
                                             env=dict(os.environ, NOVTAP_PROJECT=str(copy))), log)
        except OSError as err:
            raise BenchError(f"cannot start signoff sim: {err.strerror}") from None

    logs = {}
    for corner, (process, log) in runs.items():
        status = process.wait()
        log.close()
        logs[corner] = run_log(folder, kit, corner, vdd)
        if status not in cellbench.READ_STATUSES or not logs[corner].is_file():
            raise BenchError(f"signoff sim of the cell bench at {corner} exited with {status}"
                             f"{'' if logs[corner].is_file() else ' and left no run.log'}: see {log.name}")
    return logs


def signoff_logs(folder, corners, vdd=None):
    """run.log of every corner in a folder laid out as signoff run leaves it; with vdd, of the runs
    that a row held at that supply made."""
    return {corner: Path(folder) / (corner if vdd is None else f"{corner}_vdd_{vdd:g}") / "run.log" for corner in corners}


def simulated(logs, vcns, supplies):
    result = {}
    for corner, log in logs.items():
        try:
            text = log.read_text(errors="replace")
        except OSError as err:
            raise BenchError(f"cannot read the cell bench run at {corner}: {err.strerror}: {log}") from None
        result[corner] = cellbench.parse_corner(corner, text, vcns, supplies[corner], str(log))
    return result


def extract_wiring(kit):
    command = ["signoff", "extract", f"signoff/vernier_{kit}.toml", "pwscdc", "spg"]
    try:
        done = subprocess.run(command, cwd=project(), capture_output=True, text=True)
    except OSError as err:
        raise BenchError(f"cannot start signoff extract: {err.strerror}") from None
    if done.returncode:
        raise BenchError(f"signoff extract exited with {done.returncode}: {done.stdout.strip()[-300:]}")
    wiring = {}
    for cell in ("pwscdc", "spg"):
        wiring.update(model.read_wiring(project() / "build" / "extracted" / f"{cell}.spice"))
    return wiring


# comparison

def predicted(sizes, kit, corner, vcn, wiring, figure):
    params = model.corner_parameters(kit, corner)
    function = model.stage_delay if figure == "stage_delay" else model.pulse_width
    try:
        return function(sizes, params, vcn, wiring)
    except model.ModelError:
        # the model says the cell does not fire at this VCN
        return math.nan


def covered(kit, corner, vcn):
    return model.above_floor(model.corner_parameters(kit, corner), vcn)


def points(sizes, kit, corners, wiring):
    found = []
    for name, corner in corners.items():
        for point in corner.points:
            if not covered(kit, name, point.vcn):
                continue
            sim = {"stage_delay": point.td, "pulse_width": point.width} if point.fired else {}
            for figure in FIGURES:
                prediction = predicted(sizes, kit, name, point.vcn, wiring, figure)
                value = sim.get(figure, math.nan)
                if math.isnan(prediction) and math.isnan(value):
                    continue
                found.append(Point(name, point.vcn, figure, prediction, value))
    return found


def listed_misses(pending):
    try:
        lines = Path(pending).read_text(encoding="utf-8").splitlines()
    except OSError as err:
        raise BenchError(f"cannot read {pending}: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise BenchError(design.not_utf8("open-items file", pending, err)) from None
    listed = {}
    for line in lines:
        match = ROW.match(line)
        if match and match[1] != "*":
            listed[match[1]] = line
    return listed


def judge(found, listed):
    """Failures: a miss that is not listed, and a listed miss that no longer misses."""
    misses = {point.key for point in found if point.miss}
    failures = [f"novtap:model_miss:{point.key} is not listed: {point.figures()}"
                for point in found if point.miss and point.key not in listed]
    failures += [f"listed novtap:model_miss:{key} no longer misses" for key in sorted(listed) if key not in misses]
    return failures


def table(found):
    lines = [f"{'corner':8} {'figure':12} {'VCN (V)':>8} {'model (ps)':>11} {'ngspice (ps)':>13} {'error':>8}  result"]
    for point in found:
        error = "" if math.isinf(point.error_pct) else f"{point.error_pct:+.1f}%"
        model_ps = "no pulse" if math.isnan(point.predicted) else f"{point.predicted:.1f}"
        sim_ps = "no pulse" if math.isnan(point.simulated) else f"{point.simulated:.1f}"
        lines.append(f"{point.corner:8} {point.figure:12} {point.vcn:8.3f} {model_ps:>11} {sim_ps:>13} {error:>8}  "
                     f"{'miss' if point.miss else 'within'}")
    return "\n".join(lines)


def run(kit, runs=None, pending=None, folder=None):
    """Print the comparison and return the failures."""
    sizes = design.load(kit)
    kit_data = model.load_kit(kit)
    corners = model.corner_names(kit)
    vcns = cellbench.vcn_points(project() / "benches" / "cell.sp")
    supplies = cellbench.corner_supplies(project() / "signoff" / f"vernier_{kit}.limits.toml")

    wiring = extract_wiring(kit)
    if runs:
        logs = signoff_logs(runs, corners)
    else:
        logs = simulate(kit, folder or project() / "build" / "compare", corners)
    corners_run = simulated(logs, vcns, supplies)
    found = points(sizes, kit_data, corners_run, wiring)
    print(table(found))
    under = sorted({p.vcn for corner in corners_run.values() for p in corner.points
                    if not covered(kit_data, corner.name, p.vcn)})
    if under:
        print(f"not compared: VCN {', '.join(f'{v:g}' for v in under)} V, under the kit's figures")

    listed = listed_misses(pending or project() / "signoff" / "pending")
    for point in found:
        if point.miss and point.key in listed:
            print(f"listed miss: {point.key}: {point.figures()}")
    return judge(found, listed)
