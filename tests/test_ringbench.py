"""The ring bench's own counting, run by ngspice on a made-up ring whose taps replay given passes."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ring.sp"
PERIOD = 5e-9
WIDTH = 500e-12
FIRST = 33e-9
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def _pwl(passes, edge=15e-12, vdd=1.8):
    points = [(0.0, 0.0)]
    for rise, width in sorted(passes):
        points += [(rise - edge, 0), (rise + edge, vdd), (rise + width - edge, vdd), (rise + width + edge, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def _ring(passes, period=PERIOD, extra=None):
    # every tap replays tap 1's passes, one thirty-second of a period later per stage
    ports = " ".join(f"TAP{k}" for k in range(1, 33))
    lines = [f".subckt ring_line TRIG RING_EN VCN {ports} VDD VSS"]
    for k in range(1, 33):
        shift = (k - 1) * period / 32
        shifted = [(rise + shift, width) for rise, width in passes] + (extra or {}).get(k, [])
        lines.append(f"V{k} TAP{k} VSS PWL({_pwl(shifted)})")
    lines.append(".ends ring_line")
    return "\n".join(lines)


def run(tmp_path, passes, period=PERIOD, extra=None):
    shutil.copy(ROOT / "benches" / "ring_lock.inc", tmp_path)
    body = DECK.read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(f"* made-up ring\n.param vdd=1.8\n.temp 27\n{_ring(passes, period, extra)}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def passes(count=70, period=PERIOD, width=WIDTH, first=FIRST):
    return [(first + k * period, width) for k in range(count)]


def test_steady_ring_counts_64(tmp_path):
    found = run(tmp_path, passes())
    assert found["good_cycles"] == 64
    assert found["idle_pulses"] == 0
    assert found["width_change_pct"] == pytest.approx(0, abs=1e-6)
    assert found["period_ps"] == pytest.approx(5000, abs=0.5)
    assert found["first_width_ps"] == pytest.approx(500, abs=0.5)


@pytest.mark.parametrize("period", [0.97 * PERIOD, 1.03 * PERIOD])
def test_ring_three_percent_off_still_counts_64(tmp_path, period):
    found = run(tmp_path, passes(period=period), period)
    assert found["good_cycles"] == 64
    assert found["period_ps"] == pytest.approx(period * 1e12, abs=0.5)
    assert found["period_error_pct"] == pytest.approx((period / PERIOD - 1) * 100, abs=0.01)


def test_missing_pass_ends_the_count(tmp_path):
    ring = passes()
    del ring[9]
    assert run(tmp_path, ring)["good_cycles"] == 8


def test_second_pulse_ends_the_count(tmp_path):
    extra = {1: [(FIRST + 4.25 * PERIOD, WIDTH)]}
    assert run(tmp_path, passes(), extra=extra)["good_cycles"] == 3


@pytest.mark.parametrize("scale, good", [(1.16, 5), (1.14, 64), (0.84, 5), (0.86, 64)])
def test_width_limit_is_fifteen_percent_of_the_first(tmp_path, scale, good):
    ring = passes()
    ring[6] = (ring[6][0], WIDTH * scale)
    found = run(tmp_path, ring)
    assert found["good_cycles"] == good
    if good == 64:
        assert found["width_change_pct"] == pytest.approx(abs(scale - 1) * 100, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.10, 0.88), (0.88, 1.10)])
def test_largest_width_change_in_both_orders(tmp_path, first, second):
    ring = passes()
    ring[4] = (ring[4][0], WIDTH * first)
    ring[9] = (ring[9][0], WIDTH * second)
    assert run(tmp_path, ring)["width_change_pct"] == pytest.approx(12, abs=0.01)


def test_idle_and_power_up_pulses_are_counted_apart(tmp_path):
    extra = {5: [(20e-9, WIDTH)], 9: [(5e-9, WIDTH)]}
    found = run(tmp_path, passes(), extra=extra)
    assert found["idle_pulses"] == 1
    assert found["powerup_pulses"] == 1
    assert found["good_cycles"] == 64


def test_dead_ring_counts_nothing(tmp_path):
    found = run(tmp_path, passes(count=1))
    assert found["good_cycles"] == 0
    assert "period_ps" not in found
