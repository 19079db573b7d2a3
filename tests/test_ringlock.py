import os

import pytest

from novtap import cli, ringlock
from novtap.cellbench import BenchError


def test_period_is_read():
    assert ringlock.read_period("vcn = 9.5e-01\nperiod_ps = 4.98e+03\n", "log") == 4980.0


@pytest.mark.parametrize("text, message", [
    ("vcn = 0.95\n", "found 0"),
    ("period_ps = 5000\nperiod_ps = 5001\n", "found 2"),
    ("period_ps = nan\n", "not a period"),
    ("period_ps = -12\n", "not a period"),
    ("period_ps = five\n", "not a number"),
])
def test_bad_period_fails(text, message):
    with pytest.raises(BenchError, match=message):
        ringlock.read_period(text, "log")


def test_first_step_follows_the_error():
    # a long ring needs more current in M4, so VCN rises; a short one, VCN falls
    assert ringlock.next_vcn([(0.95, 5200.0)], 5000.0) == pytest.approx(0.95 + ringlock.STEP_V)
    assert ringlock.next_vcn([(0.95, 4800.0)], 5000.0) == pytest.approx(0.95 - ringlock.STEP_V)


def test_secant_in_both_orders():
    # period falls 10 ps a millivolt
    assert ringlock.next_vcn([(0.90, 5500.0), (0.92, 5300.0)], 5000.0) == pytest.approx(0.95)
    assert ringlock.next_vcn([(0.92, 5300.0), (0.90, 5500.0)], 5000.0) == pytest.approx(0.95)


def test_flat_period_fails():
    with pytest.raises(BenchError, match="does not move"):
        ringlock.next_vcn([(0.90, 5100.0), (0.92, 5100.0)], 5000.0)


def test_tolerance_edge():
    inside = 5000.0 * (1 + ringlock.TOLERANCE_PCT / 100 * 0.999)
    outside = 5000.0 * (1 + ringlock.TOLERANCE_PCT / 100 * 1.001)
    assert ringlock.done([(1.0, inside)], 5000.0)
    assert not ringlock.done([(1.0, outside)], 5000.0)


def test_best_point_in_both_orders():
    for points in ([(0.90, 5030.0), (0.91, 4990.0)], [(0.91, 4990.0), (0.90, 5030.0)]):
        corner = ringlock.Corner("tt", 1.8, 27, 0.9, points, 5000.0)
        assert corner.best == (0.91, 4990.0)


def test_search_converges_on_a_linear_ring():
    corner = ringlock.Corner("tt", 1.8, 27, 0.95)
    found = ringlock.search(corner, 5000.0, lambda c, v: 5000.0 - 8000.0 * (v - 0.912))
    assert ringlock.done(found.points, 5000.0)
    assert found.best[0] == pytest.approx(0.912, abs=2e-4)
    assert len(found.points) <= 3


def test_search_stops_by_count():
    corner = ringlock.Corner("ss_hot", 1.62, 125, 1.0)
    slow = iter([5600.0, 5400.0, 5300.0, 5250.0, 5220.0, 5210.0, 5205.0])
    found = ringlock.search(corner, 5000.0, lambda c, v: next(slow))
    assert len(found.points) == ringlock.RUNS
    assert not ringlock.done([found.best], 5000.0)


def test_dead_control_fails_the_search():
    corner = ringlock.Corner("tt", 1.8, 27, 0.95)
    with pytest.raises(BenchError, match="does not move"):
        ringlock.search(corner, 5000.0, lambda c, v: 5200.0)


def test_table_keys_each_corner(tmp_path):
    corners = [ringlock.Corner("tt", 1.8, 27, 0.95, [(0.9312, 5001.0)], 5000.0),
               ringlock.Corner("ss_cold", 1.62, -40, 1.1, [(1.1, 5100.0), (1.1234, 4999.0)], 5000.0)]
    text = ringlock.table_text(corners, 5000.0)
    assert ".param vcn_tt = 0.9312" in text
    assert ".param vcn_ss_cold = 1.1234" in text
    assert "(abs(vdd - 1.62) < 1m && abs(temper - (-40)) < 0.5) ? vcn_ss_cold : 0" in text
    path = tmp_path / "lock.inc"
    path.write_text(text)
    assert ringlock.read_table(path) == {"tt": 0.9312, "ss_cold": 1.1234}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "lock.inc"
    path.write_text(".param vcn_tt = high\n")
    with pytest.raises(BenchError, match="has no VCN"):
        ringlock.read_table(path)
    with pytest.raises(BenchError, match="cannot read"):
        ringlock.read_table(tmp_path / "absent.inc")


# the whole search through signoff sim, with a stand-in for signoff on the path

STAND_IN = """#!/bin/sh
# signoff sim stand-in: a ring whose period falls 10 ps a millivolt through 5000 ps at 0.93 V
vcn=${7#vcn=}
mkdir -p "$9/spec/ring_period/$5"
awk -v v="$vcn" 'BEGIN { printf "vcn = %s\\nperiod_ps = %.3f\\n", v, 5000 - 10000 * (v - 0.93) }' \\
  > "$9/spec/ring_period/$5/run.log"
[ "$BROKEN" = 1 ] && echo "vcn = $vcn" > "$9/spec/ring_period/$5/run.log"
exit 0
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(STAND_IN)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("BROKEN", "0")
    return monkeypatch


def test_search_through_signoff_writes_the_table(tmp_path, stand_in):
    out = tmp_path / "lock.inc"
    assert cli.main(["ring-lock", "sky130", "--corner", "tt", "--runs", str(tmp_path / "runs"), "--out", str(out)]) == 0
    table = ringlock.read_table(out)
    assert list(table) == ["tt"]
    assert table["tt"] == pytest.approx(0.93, abs=2e-4)


def test_run_without_a_period_fails(tmp_path, stand_in, capsys):
    stand_in.setenv("BROKEN", "1")
    out = tmp_path / "lock.inc"
    assert cli.main(["ring-lock", "sky130", "--corner", "tt", "--runs", str(tmp_path / "runs"), "--out", str(out)]) == 2
    assert "expected one period_ps in the output, found 0" in capsys.readouterr().err
    assert not out.exists()
