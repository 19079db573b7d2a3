import math

import pytest

from novtap import cellbench
from novtap.cellbench import BenchError, Corner, Point
from novtap.design import ROOT

CASES = ROOT / "tests" / "cases"
VCNS = [0.75, 0.85, 0.95, 1.05, None]
SUPPLIES = {"tt": 1.8}
FAST = cellbench.TARGET_PS * 0.85
SLOW = cellbench.TARGET_PS * 1.15


def sample():
    return (CASES / "cell_tt.txt").read_text()


def point(vcn, td, width=None, spg=None, m5_on=100.0, pulses=1):
    width = 2.5 * cellbench.TARGET_PS if width is None else width
    spg = 1.3 * width if spg is None else spg
    p = Point(vcn, pulses >= 1, pulses > 1, spg)
    if p.fired:
        p.td, p.width, p.m5_on = td, width, m5_on
    return p


def good(name="tt"):
    return Corner(name, [point(0.75, 200.0), point(0.95, 150.0), point(1.2, 120.0)])


# parsing

def test_parse_sample():
    corner = cellbench.parse_corner("tt", sample(), VCNS, 1.8)
    assert [p.fired for p in corner.points] == [False, True, True, True, True]
    assert corner.points[2].td == 120.0
    assert math.isnan(corner.points[0].td)


def test_missing_figure_fails():
    text = sample().replace("width_ps_3 = 3.800000e+02\n", "")
    with pytest.raises(BenchError, match="width_ps_3 missing"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_garbled_number_fails():
    text = sample().replace("td_ps_4 = 1.000000e+02", "td_ps_4 = 1.0x0e+02")
    with pytest.raises(BenchError, match="td_ps_4"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


@pytest.mark.parametrize("value", ["1.5", "-1"])
def test_pulse_count_must_be_a_count(value):
    text = sample().replace("pulses_3 = 1.000000e+00", f"pulses_3 = {value}")
    with pytest.raises(BenchError, match="not a count"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="missing"):
        cellbench.parse_corner("tt", "", VCNS, 1.8)


def test_deck_vcn_points():
    assert cellbench.vcn_points(ROOT / "benches" / "cell.sp") == [0.75, 0.85, 1.0, 1.2, None]


def test_supply_point_takes_the_corner_supply():
    corner = cellbench.parse_corner("ss_cold", sample(), VCNS, 1.62)
    assert corner.points[-1].vcn == 1.62


def test_corner_supplies_from_the_specification():
    supplies = cellbench.corner_supplies(ROOT / "signoff" / "vernier_sky130.limits.toml")
    assert supplies == {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


def test_garbled_specification_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(BenchError, match="corners"):
        cellbench.corner_supplies(limits)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="not in the specification"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["ss_cold"])


def test_deck_without_vcn_fails(tmp_path):
    deck = tmp_path / "cell.sp"
    deck.write_text("* no sources\n")
    with pytest.raises(BenchError, match="VCN"):
        cellbench.vcn_points(deck)


# lock point, against a hand calculation

def test_lock_interpolation_by_hand():
    corner = cellbench.parse_corner("tt", sample(), VCNS, 1.8)
    lock = cellbench.at_lock(corner)
    # between (0.85 V, 200 ps) and (0.95 V, 120 ps): f = 43.75 / 80 = 0.546875
    assert lock["vcn"] == pytest.approx(0.9046875, abs=1e-9)
    assert lock["width"] == pytest.approx(500 - 0.546875 * 120, abs=1e-9)
    assert lock["m5_on"] == pytest.approx(150 - 0.546875 * 20, abs=1e-9)
    assert lock["spg_width"] == pytest.approx(800 - 0.546875 * 200, abs=1e-9)


def test_lock_ignores_point_order():
    corner = cellbench.parse_corner("tt", sample(), VCNS, 1.8)
    reverse = Corner("tt", list(reversed(corner.points)))
    assert cellbench.at_lock(reverse) == cellbench.at_lock(corner)


def test_no_lock_is_a_miss():
    corner = Corner("tt", [point(0.75, 170.0), point(1.2, 120.0)])
    corner.points[0].td = 150.0
    assert any("brackets" in m for m in cellbench.judge(corner))


# tuning range

def test_good_corner_passes():
    assert cellbench.judge(good()) == []


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_just_past_limit(order):
    corner = good()
    corner.points[2].td = FAST + 0.01
    corner.points = corner.points[::order]
    assert any("fastest" in m for m in cellbench.judge(corner))
    corner.points[::order][2].td = FAST - 0.01
    assert cellbench.judge(corner) == []


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_just_past_limit(order):
    corner = good()
    corner.points[0].td = SLOW - 0.01
    corner.points = corner.points[::order]
    assert any("slowest" in m for m in cellbench.judge(corner))
    corner.points[::order][0].td = SLOW + 0.01
    assert cellbench.judge(corner) == []


def test_dropped_pulse_does_not_count_as_slow():
    corner = good()
    corner.points[0] = point(0.75, math.nan, pulses=0)
    misses = cellbench.judge(corner)
    assert any("slowest" in m for m in misses)


def test_second_pulse_is_a_miss():
    corner = good()
    corner.points[1] = point(0.95, 150.0, pulses=2)
    assert any("second pulse" in m for m in cellbench.judge(corner))


# pulse width

def lock_corner(width, spg=None, m5_on=100.0, name="tt"):
    return Corner(name, [point(0.75, 200.0, width, spg, m5_on), point(0.95, 150.0, width, spg, m5_on),
                         point(1.2, 120.0, width, spg, m5_on)])


def test_width_just_above_three_stages():
    assert any("stage delays" in m for m in cellbench.judge(lock_corner(3.0 * cellbench.TARGET_PS + 0.1)))
    assert cellbench.judge(lock_corner(3.0 * cellbench.TARGET_PS - 0.1)) == []


def test_width_just_below_two_stages():
    assert any("stage delays" in m for m in cellbench.judge(lock_corner(2.0 * cellbench.TARGET_PS - 0.1)))
    assert cellbench.judge(lock_corner(2.0 * cellbench.TARGET_PS + 0.1, m5_on=50.0)) == []


def test_width_floor_of_stage_delay_and_m5():
    width = 400.0
    m5_on = width - cellbench.TARGET_PS
    assert any("M5" in m for m in cellbench.judge(lock_corner(width, m5_on=m5_on)))
    assert cellbench.judge(lock_corner(width, m5_on=m5_on - 0.1)) == []


def test_flop_floor_at_slow_corner_only():
    width = cellbench.FLOP_PULSE_PS - 0.1
    assert any("flip-flop" in m for m in cellbench.judge(lock_corner(width, name="ss_cold")))
    assert cellbench.judge(lock_corner(width, name="ff_hot")) == []
    assert cellbench.judge(lock_corner(cellbench.FLOP_PULSE_PS + 0.1, name="ss_hot")) == []


def test_spg_must_be_wider_than_cell():
    width = 400.0
    assert any("SPG" in m for m in cellbench.judge(lock_corner(width, spg=width)))
    assert cellbench.judge(lock_corner(width, spg=width + 0.1)) == []


# runs and cost

def write_run(folder, name, text, timing):
    (folder / f"{name}.txt").write_text(text)
    (folder / f"{name}.time").write_text(timing)


def test_read_runs(tmp_path):
    write_run(tmp_path, "tt", sample(), "0 100.0 160.5\n")
    (corner,) = cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])
    assert corner.seconds == pytest.approx(60.5)


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the tt run"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_failed_run_fails(tmp_path):
    write_run(tmp_path, "tt", sample(), "1 100.0 160.5\n")
    with pytest.raises(BenchError, match="exited with 1"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_garbled_time_fails(tmp_path):
    write_run(tmp_path, "tt", sample(), "0 100.0\n")
    with pytest.raises(BenchError, match="status start end"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_cost_by_hand():
    # 120 s for 600 transistors over 16 ns
    assert cellbench.cost_ms(120.0, 600) == pytest.approx(12.5)


def test_report_names_command_and_misses():
    corner = good()
    corner.points[2].td = FAST + 1.0
    cellbench.judge(corner)
    corner.seconds = 100.0
    text = cellbench.report([corner], 500, "make cell-runs")
    assert "`make cell-runs`" in text
    assert "fastest stage delay" in text


@pytest.mark.parametrize("flag", ["spg_stuck_4", "out_stuck_4"])
def test_pulse_still_high_is_a_miss(flag):
    text = sample().replace(f"{flag} = 0.000000e+00", f"{flag} = 1.000000e+00")
    corner = cellbench.parse_corner("tt", text, VCNS, 1.8)
    assert any("did not end" in m for m in cellbench.judge(corner))


def test_garbled_flag_fails():
    text = sample().replace("spg_stuck_2 = 0.000000e+00", "spg_stuck_2 = 5.000000e-01")
    with pytest.raises(BenchError, match="must be 0 or 1"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_transistors_counted_per_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt spg A Y VDD VSS\nX0 Y A VSS VSS n w=1 l=1\nX1 Y A VDD VDD p w=1 l=1\nC0 Y VSS 1f\n.ends spg\n"
        ".subckt pwscdc A Y VDD VSS\nX0 Y A VSS VSS n w=1 l=1\n.ends pwscdc\n"
    )
    assert cellbench.transistors(netlist, "spg") == 2
    assert cellbench.transistors(netlist, "pwscdc") == 1


def test_transistors_of_a_missing_subcircuit_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt spg A Y\n.ends spg\n")
    with pytest.raises(BenchError, match="pwscdc"):
        cellbench.transistors(netlist, "pwscdc")
    with pytest.raises(BenchError, match="spg"):
        cellbench.transistors(netlist, "spg")
