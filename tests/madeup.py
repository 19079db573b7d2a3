"""A bench deck run by ngspice on a made-up ring_line whose nets replay given waveforms."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
PORTS = " ".join(f"TAP{k}" for k in range(1, 33))


def pwl(pulses, vdd=1.8, edge=15e-12):
    """Pulses given as (rise, width), each edge through half the supply at its time."""
    points = [(0.0, 0.0)]
    for rise, width in sorted(pulses):
        points += [(rise - edge, 0), (rise + edge, vdd), (rise + width - edge, vdd), (rise + width + edge, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def run(tmp_path, deck, sources):
    """Figures that the deck prints, with the ring_line made of the given source lines."""
    shutil.copy(ROOT / "benches" / "ring_lock.inc", tmp_path)
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    ring = "\n".join([f".subckt ring_line TRIG RING_EN VCN {PORTS} VDD VSS", *sources, ".ends ring_line"])
    (tmp_path / "run.sp").write_text(f"* made-up ring\n.param vdd=1.8\n.temp 27\n{ring}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
