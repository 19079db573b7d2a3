import math
import os

import pytest

from novtap import compare
from novtap.cellbench import BenchError
from novtap.compare import Point
from novtap.design import ROOT

CASES = ROOT / "tests" / "cases"


def point(predicted, simulated, corner="tt", vcn=1.0, figure="stage_delay"):
    return Point(corner, vcn, figure, predicted, simulated)


# a miss is more than 20% off ngspice

@pytest.mark.parametrize("predicted", [120.01, 79.99])
def test_just_past_twenty_percent_misses(predicted):
    assert point(predicted, 100.0).miss


@pytest.mark.parametrize("predicted", [119.99, 80.01, 100.0])
def test_just_inside_twenty_percent(predicted):
    assert not point(predicted, 100.0).miss


@pytest.mark.parametrize("predicted", [120.0, 80.0])
def test_exactly_twenty_percent_is_within(predicted):
    assert abs(point(predicted, 100.0).error_pct) == 20.0
    assert not point(predicted, 100.0).miss


def test_error_against_ngspice_by_hand():
    # (150 - 120) / 120
    assert point(150.0, 120.0).error_pct == pytest.approx(25.0)
    assert point(120.0, 150.0).error_pct == pytest.approx(-20.0)


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 150.0), (150.0, math.nan)])
def test_pulse_on_one_side_only_misses(predicted, simulated):
    found = point(predicted, simulated)
    assert found.miss
    assert "no pulse" in found.figures()


def test_key_names_corner_figure_and_vcn():
    assert point(1.0, 1.0, "ss_hot", 0.85, "pulse_width").key == "ss_hot:pulse_width:0.850"


# against the open items

def test_unlisted_miss_fails():
    failures = compare.judge([point(130.0, 100.0), point(101.0, 100.0, vcn=1.2)], {})
    assert len(failures) == 1
    assert "tt:stage_delay:1.000 is not listed" in failures[0]
    assert "predicted 130.0 ps, ngspice 100.0 ps (+30.0%)" in failures[0]


def test_listed_miss_passes():
    assert compare.judge([point(130.0, 100.0)], {"tt:stage_delay:1.000": "row"}) == []


def test_listed_miss_that_no_longer_misses_fails():
    failures = compare.judge([point(110.0, 100.0)], {"tt:stage_delay:1.000": "row"})
    assert failures == ["listed novtap:model_miss:tt:stage_delay:1.000 no longer misses"]


def test_listed_miss_of_a_point_not_compared_fails():
    failures = compare.judge([], {"tt:stage_delay:0.700": "row"})
    assert "no longer misses" in failures[0]


def test_pending_rows_read_without_the_wildcard(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "novtap:model_miss:*         each corner where ...\n"
        "novtap:model_miss:tt:stage_delay:0.750   predicted 400.0 ps, ngspice 500.0 ps (-20.0%)\n"
        "novtap:miss:cell_width  other\n"
    )
    assert list(compare.listed_misses(pending)) == ["tt:stage_delay:0.750"]


def test_pending_in_utf16_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_bytes(b"\xff\xfe" + "novtap:model_miss:*  rows".encode("utf-16-le"))
    with pytest.raises(BenchError, match=f"{pending} is not UTF-8"):
        compare.listed_misses(pending)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        compare.listed_misses(tmp_path / "absent")


# ngspice side

def test_missing_run_fails(tmp_path):
    logs = compare.signoff_logs(tmp_path, ["tt"])
    with pytest.raises(BenchError, match="cannot read the cell bench run at tt"):
        compare.simulated(logs, [0.75, 0.85, 0.95, 1.05, None], {"tt": 1.8})


def test_garbled_run_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    text = (CASES / "cell_tt.txt").read_text().replace("td_ps_3 = 1.200000e+02", "td_ps_3 = 1.2x0e+02")
    (tmp_path / "tt" / "run.log").write_text(text)
    with pytest.raises(BenchError, match="td_ps_3"):
        compare.simulated(compare.signoff_logs(tmp_path, ["tt"]), [0.75, 0.85, 0.95, 1.05, None], {"tt": 1.8})


def test_run_reads_simulated_points(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text((CASES / "cell_tt.txt").read_text())
    corners = compare.simulated(compare.signoff_logs(tmp_path, ["tt"]), [0.75, 0.85, 0.95, 1.05, None], {"tt": 1.8})
    assert [p.td for p in corners["tt"].points][2] == 120.0


# runs through signoff sim, with a stand-in for signoff on the path

STAND_IN = """#!/bin/sh
# signoff sim stand-in: writes the case log where signoff sim leaves it, then exits with $STATUS
[ "$WRITE" = 1 ] && mkdir -p build/signoff/vernier_sky130.sim.cell/spec/cell/$5 && \\
  cp "$CASE" build/signoff/vernier_sky130.sim.cell/spec/cell/$5/run.log
exit $STATUS
"""


def stand_in(tmp_path, monkeypatch, status, write):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(STAND_IN)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("STATUS", str(status))
    monkeypatch.setenv("WRITE", "1" if write else "0")
    monkeypatch.setenv("CASE", str(CASES / "cell_tt.txt"))
    root = tmp_path / "project"
    for name in ("signoff", "benches", "design", "build/spice", "build/gds"):
        (root / name).mkdir(parents=True)
    return root


def test_run_that_fails_a_row_is_still_read(tmp_path, monkeypatch):
    # signoff sim exits 1 when the run fails a row of the project
    root = stand_in(tmp_path, monkeypatch, 1, write=True)
    logs = compare.simulate("sky130", tmp_path / "runs", ["tt"], root=root)
    assert logs["tt"].read_text() == (CASES / "cell_tt.txt").read_text()


def test_run_that_failed_with_a_log_fails(tmp_path, monkeypatch):
    root = stand_in(tmp_path, monkeypatch, 2, write=True)
    with pytest.raises(BenchError, match="at tt exited with 2: see"):
        compare.simulate("sky130", tmp_path / "runs", ["tt"], root=root)


def test_run_that_left_no_log_fails(tmp_path, monkeypatch):
    root = stand_in(tmp_path, monkeypatch, 2, write=False)
    with pytest.raises(BenchError, match="at tt exited with 2 and left no run.log"):
        compare.simulate("sky130", tmp_path / "runs", ["tt"], root=root)


def test_points_under_the_kit_figures_are_not_compared():
    import json
    from novtap.cellbench import Corner, Point as Chain
    kit = json.loads((CASES / "kit_fixture.json").read_text())
    wiring = {"pwscdc": {"OUTB": 5.0, "OUT": 4.0, "SW1": 2.0, "A": 2.5, "SW3": 3.0, "G": 1.0, "SW2": 1.5}, "spg": {}}
    lowest = kit["corners"]["tt"]["vcn_v"][0]
    chains = [Chain(lowest - 0.01, 1, 900.0, td=500.0, width=1500.0), Chain(lowest, 1, 900.0, td=150.0, width=450.0)]
    found = compare.points(kit["sizes"], kit, {"tt": Corner("tt", chains)}, wiring)
    assert {p.vcn for p in found} == {lowest}
