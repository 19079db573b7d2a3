import math
import re

import pytest

from novtap import cellbench, target
from novtap.cellbench import BenchError, Corner, Point, Setting, StepCheck
from novtap.design import ROOT
from novtap.holdbench import Case

CASES = ROOT / "tests" / "cases"
VCNS = [0.75, 0.85, 0.95, 1.05, None]
SUPPLIES = {"tt": 1.8}

# 156.25 ps less and more 15%
FAST = 132.8125
SLOW = 179.6875


def sample():
    return (CASES / "cell_tt.txt").read_text()


def point(vcn, td, width=400.0, spg=None, m5_on=100.0, pulses=1, m3_margin=20.0, supply=False):
    spg = 1.3 * width if spg is None else spg
    p = Point(vcn, pulses, spg, at_supply=supply)
    if p.fired:
        p.td, p.width, p.m5_on, p.m3_margin = td, width, m5_on, m3_margin
    return p


def dead(vcn, td, supply=False, m3_margin=20.0):
    """A chain that carried no pulse, with figures left over that must not count."""
    p = Point(vcn, 0, 900.0, at_supply=supply)
    p.td, p.width, p.m5_on, p.m3_margin = td, 400.0, 100.0, m3_margin
    return p


def good(name="tt"):
    return Corner(name, [point(0.75, 200.0), point(0.95, 150.0), point(1.8, 120.0, supply=True)])


def deck(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text("* cell bench\n" + text)
    return path


# parsing

def test_parse_sample():
    corner = cellbench.parse_corner("tt", sample(), VCNS, 1.8)
    assert [p.pulses for p in corner.points] == [0, 1, 1, 1, 1]
    assert corner.points[2].td == 120.0
    assert corner.points[2].m3_margin == 15.0
    assert math.isnan(corner.points[0].td)
    assert [p.at_supply for p in corner.points] == [False, False, False, False, True]


def test_parse_log_among_ngspice_lines():
    text = (CASES / "cell_run.txt").read_text()
    corner = cellbench.parse_corner("ss_cold", text, [0.75, 0.85, 1.0, 1.2, None], 1.62)
    assert [p.pulses for p in corner.points] == [0, 1, 1, 1, 1]
    assert corner.points[0].spg_stuck and not corner.points[0].out_stuck
    assert corner.points[3].m3_margin == -8.5
    assert corner.points[4].vcn == 1.62


def test_missing_figure_fails():
    text = sample().replace("width_ps_3 = 3.800000e+02\n", "")
    with pytest.raises(BenchError, match="width_ps_3 missing"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_missing_m3_margin_fails():
    text = sample().replace("m3_margin_ps_4 = 1.000000e+01\n", "")
    with pytest.raises(BenchError, match="m3_margin_ps_4 missing"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


@pytest.mark.parametrize("value", ["1.0x0e+02", "nan", "", "1.0e+02 from= 9.9e-09"])
def test_garbled_number_fails(value):
    text = sample().replace("td_ps_4 = 1.000000e+02", f"td_ps_4 = {value}")
    with pytest.raises(BenchError, match="is not 'td_ps_4 = number'"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_figure_printed_twice_fails():
    text = sample() + "td_ps_4 = 1.100000e+02\n"
    with pytest.raises(BenchError, match="td_ps_4 is printed twice"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_chain_beyond_the_deck_fails():
    text = sample() + "spg_width_ps_6 = 4.500000e+02\n"
    with pytest.raises(BenchError, match="chain 6 is printed but the deck has 5"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


@pytest.mark.parametrize("value", ["1.5", "-1"])
def test_pulse_count_must_be_a_count(value):
    text = sample().replace("pulses_3 = 1.000000e+00", f"pulses_3 = {value}")
    with pytest.raises(BenchError, match="not a count"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="missing"):
        cellbench.parse_corner("tt", "", VCNS, 1.8)


@pytest.mark.parametrize("flag", ["spg_stuck_2", "out_stuck_2", "busy_2", "lost_2"])
@pytest.mark.parametrize("value", ["5.000000e-01", "2.000000e+00", "-1.000000e+00"])
def test_garbled_flag_fails(flag, value):
    text = sample().replace(f"{flag} = 0.000000e+00", f"{flag} = {value}")
    with pytest.raises(BenchError, match=f"{flag} = .* must be 0 or 1"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_stuck_flags_keep_their_own_pulse():
    text = sample().replace("spg_stuck_4 = 0.000000e+00", "spg_stuck_4 = 1.000000e+00")
    corner = cellbench.parse_corner("tt", text, VCNS, 1.8)
    assert (corner.points[3].spg_stuck, corner.points[3].out_stuck) == (True, False)
    text = sample().replace("out_stuck_4 = 0.000000e+00", "out_stuck_4 = 1.000000e+00")
    corner = cellbench.parse_corner("tt", text, VCNS, 1.8)
    assert (corner.points[3].spg_stuck, corner.points[3].out_stuck) == (False, True)


@pytest.mark.parametrize("flag", ["busy_3", "lost_3"])
def test_missing_busy_or_lost_flag_fails(flag):
    text = "\n".join(line for line in sample().splitlines() if not line.startswith(flag))
    with pytest.raises(BenchError, match=f"{flag} missing"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


@pytest.mark.parametrize("flag", ["busy", "lost"])
def test_busy_or_lost_chain_carries_nothing(flag):
    # a busy or lost chain prints no timing figures, and a pulse at stage 4 does not make it carry
    text = "\n".join(line for line in sample().splitlines()
                     if not re.match(r"(td_ps|width_ps|m5_on_ps|m3_margin_ps|charge_fc)_3 ", line))
    text = text.replace(f"{flag}_3 = 0.000000e+00", f"{flag}_3 = 1.000000e+00")
    point = cellbench.parse_corner("tt", text, VCNS, 1.8).points[2]
    assert point.pulses == 1
    assert not point.fired
    assert point.bad


def test_fired_chain_with_zero_delay_fails():
    text = sample().replace("td_ps_3 = 1.200000e+02", "td_ps_3 = 0.000000e+00")
    with pytest.raises(BenchError, match="td_ps_3 = 0 is not positive"):
        cellbench.parse_corner("tt", text, VCNS, 1.8)


def test_negative_m3_margin_is_a_figure():
    text = sample().replace("m3_margin_ps_3 = 1.500000e+01", "m3_margin_ps_3 = -2.000000e+00")
    assert cellbench.parse_corner("tt", text, VCNS, 1.8).points[2].m3_margin == -2.0


def test_supply_point_takes_the_corner_supply():
    corner = cellbench.parse_corner("ss_cold", sample(), VCNS, 1.62)
    assert corner.points[-1].vcn == 1.62


# VCN sources of the deck

def test_deck_vcn_points():
    assert cellbench.vcn_points(ROOT / "benches" / "cell.sp") == [0.16, 0.75, 0.85, 1.0, 1.2, None]


def test_lowest_point_is_the_target_floor():
    lowest = cellbench.vcn_points(ROOT / "benches" / "cell.sp")[0]
    assert lowest == target.load(ROOT / "targets" / "vernier.toml").vcn_min


def test_vcn_sources_in_any_case(tmp_path):
    path = deck(tmp_path, "VCN1 VCN1 0 0.75\nvcn2 vcn2 0 {VDD}\n* VCN3 is not a source\n")
    assert cellbench.vcn_points(path) == [0.75, None]


def test_deck_without_vcn_fails(tmp_path):
    with pytest.raises(BenchError, match="no VCN sources"):
        cellbench.vcn_points(deck(tmp_path, "VDD VDD 0 1.8\n"))


def test_vcn_gap_fails(tmp_path):
    path = deck(tmp_path, "VCN1 VCN1 0 0.75\nVCN3 VCN3 0 0.95\n")
    with pytest.raises(BenchError, match="without gaps, found 1, 3"):
        cellbench.vcn_points(path)


@pytest.mark.parametrize("line", ["VCN2 VCN3 0 0.85", "VCN2 VCN2 0 0.8x5", "VCN2 VCN2 VSS 0.85", "VCN2 VCN2 0 DC 0.85"])
def test_vcn_line_off_the_pattern_fails(tmp_path, line):
    path = deck(tmp_path, f"VCN1 VCN1 0 0.75\n{line}\n")
    with pytest.raises(BenchError, match="is not a source 'VCNn VCNn 0 value'"):
        cellbench.vcn_points(path)


def test_vcn_defined_twice_fails(tmp_path):
    path = deck(tmp_path, "VCN1 VCN1 0 0.75\nVCN1 VCN1 0 0.85\n")
    with pytest.raises(BenchError, match="VCN1 is defined twice"):
        cellbench.vcn_points(path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the deck"):
        cellbench.vcn_points(tmp_path / "absent.sp")


def test_deck_in_utf16_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_bytes(b"\xff\xfe" + "* cell bench\nVCN1 VCN1 0 0.75\n".encode("utf-16-le"))
    with pytest.raises(BenchError, match="is not UTF-8"):
        cellbench.vcn_points(path)


# worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_the_chains_that_carried(order):
    points = [point(0.85, 300.0), dead(0.75, 900.0), point(1.0, 200.0), point(1.8, 100.0, supply=True)][::order]
    assert cellbench.td_slow(points) == 300.0


def test_fast_end_is_the_supply_chain():
    points = [point(0.75, 300.0), point(1.8, 110.0, supply=True), point(1.2, 105.0)]
    assert cellbench.td_fast(points) == 110.0


def test_supply_chain_without_pulse_fails():
    points = [point(0.75, 300.0), dead(1.8, 90.0, supply=True)]
    with pytest.raises(BenchError, match="chain at the supply carried no pulse"):
        cellbench.td_fast(points)


@pytest.mark.parametrize("supplies", [0, 2])
def test_one_supply_chain(supplies):
    points = [point(0.75, 300.0)] + [point(1.8, 100.0, supply=True)] * supplies
    with pytest.raises(BenchError, match=f"one chain at the supply, found {supplies}"):
        cellbench.td_fast(points)


@pytest.mark.parametrize("order", [1, -1])
def test_least_m3_margin(order):
    points = [point(0.85, 300.0, m3_margin=12.0), dead(0.75, 900.0, m3_margin=-50.0),
              point(1.0, 200.0, m3_margin=-3.5), point(1.8, 100.0, m3_margin=7.0, supply=True)][::order]
    assert cellbench.m3_margin(points) == -3.5


@pytest.mark.parametrize("order", [1, -1])
def test_least_spg_margin(order):
    points = [point(0.85, 300.0, width=700.0, spg=900.0), dead(0.75, 900.0),
              point(1.0, 200.0, width=450.0, spg=560.0), point(1.8, 100.0, width=420.0, spg=600.0, supply=True)][::order]
    assert cellbench.spg_margin(points) == 110.0


def test_bad_chains_by_cause():
    stuck_spg, stuck_out = point(1.0, 200.0), point(1.1, 180.0)
    stuck_spg.spg_stuck, stuck_out.out_stuck = True, True
    points = [point(0.85, 300.0), Point(0.75, 0, 900.0), point(0.9, 250.0, pulses=2),
              stuck_spg, stuck_out, point(1.8, 100.0, supply=True)]
    assert cellbench.bad_chains(points) == 4
    assert cellbench.bad_chains(points[:1] + points[-1:]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_chain_that_carries_one_pulse(order):
    busy, lost = point(0.5, 900.0), point(0.6, 700.0)
    busy.busy, lost.lost = True, True
    points = [busy, lost, point(0.7, 400.0, pulses=2), point(0.85, 300.0), point(0.75, 350.0),
              point(1.8, 100.0, supply=True)][::order]
    assert cellbench.lowest_carried(points) == 0.75


def test_no_chain_with_one_pulse_fails():
    with pytest.raises(BenchError, match="no chain carried exactly one pulse"):
        cellbench.lowest_carried([point(0.75, 300.0, pulses=2), Point(1.8, 0, 900.0, at_supply=True)])


def test_no_chain_carried_fails():
    with pytest.raises(BenchError, match="no chain carried a pulse"):
        cellbench.td_slow([Point(0.75, 0, 900.0), Point(1.8, 0, 900.0, at_supply=True)])


def test_worst_cases_of_the_case_log():
    text = (CASES / "cell_run.txt").read_text()
    corner = cellbench.parse_corner("ss_cold", text, [0.75, 0.85, 1.0, 1.2, None], 1.62)
    assert cellbench.worst_cases(corner.points) == {
        "td_fast_ps": 137.4,
        "td_slow_ps": 732.4,
        "m3_margin_ps": -8.5,
        # 1820 - 1665 at 0.85 V
        "spg_margin_ps": 155.0,
        "bad_chains": 1,
        # chain 1 at 0.75 V carried nothing
        "lowest_carried_v": 0.85,
        # lock at 1.0 + 0.2 * 82.75 / 86.2 V, less 0.85 V
        "carry_margin_v": pytest.approx(0.15 + 0.2 * 82.75 / 86.2, abs=1e-9),
        # lock between 1.0 V (239.0 ps, 155 fC) and 1.2 V (152.8 ps, 159 fC), f = 82.75 / 86.2
        "charge_fc": pytest.approx(155 + 82.75 / 86.2 * 4, abs=1e-9),
        # 681 and 650 ps wide, M5 on after 385 and 347 ps
        "lock_width_ps": pytest.approx(681 - 82.75 / 86.2 * 31, abs=1e-9),
        "lock_width_stages": pytest.approx((681 - 82.75 / 86.2 * 31) / 156.25, abs=1e-9),
        "width_floor_ps": pytest.approx(681 - 82.75 / 86.2 * 31 - 156.25 - (385 - 82.75 / 86.2 * 38), abs=1e-9),
    }


# lock point, against a hand calculation

LOCK = {
    # between (0.85 V, 200 ps) and (0.95 V, 120 ps): f = 43.75 / 80 = 0.546875
    "vcn": 0.9046875,
    "width": 500 - 0.546875 * 120,
    "m5_on": 150 - 0.546875 * 20,
    "spg_width": 800 - 0.546875 * 200,
    # 80 ps over 0.1 V
    "slope_ps_v": 800.0,
}


@pytest.mark.parametrize("order", [1, -1])
def test_lock_interpolation_by_hand(order):
    corner = cellbench.parse_corner("tt", sample(), VCNS, 1.8)
    corner.points = corner.points[::order]
    lock = cellbench.at_lock(corner)
    for key, value in LOCK.items():
        assert lock[key] == pytest.approx(value, abs=1e-9)


def test_lock_at_another_target():
    # 180 ps lies between (0.85 V, 200 ps) and (0.95 V, 120 ps) too: f = 20 / 80
    lock = cellbench.at_lock(cellbench.parse_corner("tt", sample(), VCNS, 1.8), target=180.0)
    assert lock["vcn"] == pytest.approx(0.875) and lock["td"] == 180.0


@pytest.mark.parametrize("points, vcn, slope", [
    ([point(0.85, 200.0), point(0.95, 156.25)], 0.95, 437.5),
    ([point(0.85, 156.25), point(0.95, 120.0)], 0.85, 362.5),
])
def test_chain_exactly_at_the_target_locks(points, vcn, slope):
    lock = cellbench.at_lock(Corner("tt", points))
    assert lock["vcn"] == pytest.approx(vcn) and lock["slope_ps_v"] == pytest.approx(slope)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_without_a_pulse_inside_the_bracket_is_passed_over(order):
    # between (0.8 V, 200 ps) and (1.0 V, 120 ps): f = 43.75 / 80, 400 ps/V
    corner = Corner("tt", [point(0.8, 200.0), dead(0.9, 900.0), point(1.0, 120.0)][::order])
    lock = cellbench.at_lock(corner)
    assert lock["vcn"] == pytest.approx(0.8 + 0.2 * 43.75 / 80) and lock["slope_ps_v"] == pytest.approx(400.0)


def test_no_lock_point_fails():
    points = [point(0.75, 150.0), point(1.8, 120.0, supply=True)]
    with pytest.raises(BenchError, match="no lock point"):
        cellbench.worst_cases(points)


# figures at the stage delay target, which rows cell_width, cell_width_floor and cell_flop_width hold

def lock_corner(width, spg=None, m5_on=100.0, name="tt"):
    return Corner(name, [point(0.75, 200.0, width, spg, m5_on), point(0.95, 150.0, width, spg, m5_on),
                         point(1.8, 120.0, width, spg, m5_on, supply=True)])


@pytest.mark.parametrize("order", [1, -1])
def test_width_figures_at_lock_by_hand(order):
    # lock between (0.75 V, 200 ps, 500 ps wide, M5 on 120 ps) and (0.95 V, 150 ps, 400 ps, 100 ps): f = 43.75 / 50
    f = 43.75 / 50
    points = [point(0.75, 200.0, 500.0, m5_on=120.0), point(0.95, 150.0, 400.0, m5_on=100.0),
              point(1.8, 120.0, supply=True)][::order]
    figures = cellbench.lock_cases(points)
    assert figures["lock_width_ps"] == pytest.approx(500 - 100 * f)
    assert figures["lock_width_stages"] == pytest.approx((500 - 100 * f) / 156.25)
    assert figures["width_floor_ps"] == pytest.approx(500 - 100 * f - 156.25 - (120 - 20 * f))


def test_width_in_stage_delays_is_over_the_target_stage():
    # 468.75 ps is three stage delays of 156.25 ps
    assert cellbench.lock_cases(lock_corner(468.75).points)["lock_width_stages"] == pytest.approx(3.0)
    assert cellbench.lock_cases(lock_corner(312.5).points)["lock_width_stages"] == pytest.approx(2.0)


@pytest.mark.parametrize("m5_on, floor", [(243.75, 0.0), (243.85, -0.1), (243.65, 0.1)])
def test_width_floor_of_stage_delay_and_m5(m5_on, floor):
    # 400 ps less 156.25 ps and the M5 turn-on
    assert cellbench.lock_cases(lock_corner(400.0, m5_on=m5_on).points)["width_floor_ps"] == pytest.approx(floor)


def test_carry_margin_below_zero_when_only_chains_above_lock_carry_one_pulse():
    # the 0.75 V chain fires twice, so it brackets the lock point but does not carry
    points = [point(0.75, 200.0, pulses=2), point(0.95, 150.0), point(1.8, 120.0, supply=True)]
    # lock at 0.75 + 0.2 * 43.75 / 50 = 0.925 V, lowest carried 0.95 V
    assert cellbench.lock_cases(points)["carry_margin_v"] == pytest.approx(-0.025)


def test_post_figures_of_one_run():
    figures = cellbench.worst_cases(lock_corner(400.0, spg=420.0).points)
    assert set(figures) == {"td_fast_ps", "td_slow_ps", "m3_margin_ps", "spg_margin_ps", "bad_chains",
                            "lowest_carried_v", "carry_margin_v", "charge_fc", "lock_width_ps", "lock_width_stages", "width_floor_ps"}
    assert figures["spg_margin_ps"] == pytest.approx(20.0) and figures["lock_width_ps"] == pytest.approx(400.0)


# runs and cost

def write_run(folder, name, text, timing, cpu="52.25 3.5\n"):
    (folder / f"{name}.txt").write_text(text)
    (folder / f"{name}.time").write_text(timing)
    if cpu is not None:
        (folder / f"{name}.cpu").write_text(cpu)


def test_read_runs(tmp_path):
    write_run(tmp_path, "tt", sample(), "0 100.0 160.5\n")
    (corner,) = cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])
    assert corner.seconds == pytest.approx(60.5)
    assert corner.cpu == pytest.approx(55.75)


def test_reference_run_under_its_own_name(tmp_path):
    write_run(tmp_path, "ref_cell_tt", sample(), "0 100.0 400.0\n", "280.5 1.5\n")
    corner = cellbench.read_corner(tmp_path, "ref_cell_tt", "tt", VCNS, SUPPLIES)
    assert (corner.name, corner.seconds, corner.cpu) == ("tt", 300.0, 282.0)
    assert corner.points[2].td == 120.0


def test_missing_cpu_time_fails(tmp_path):
    write_run(tmp_path, "tt", sample(), "0 100.0 160.5\n", cpu=None)
    with pytest.raises(BenchError, match="cannot read the CPU time .*tt.cpu"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


@pytest.mark.parametrize("cpu", ["", "52.25\n", "52.25 3.5 1.0\n", "52.25 x3.5\n", "-1.0 3.5\n", "nan 3.5\n",
                                 "Command exited with non-zero status 1\n52.25 3.5\n"])
def test_garbled_cpu_time_fails(tmp_path, cpu):
    write_run(tmp_path, "tt", sample(), "0 100.0 160.5\n", cpu)
    with pytest.raises(BenchError, match="tt.cpu: expected 'user system' in seconds"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_failed_run_without_log_names_the_status(tmp_path):
    (tmp_path / "tt.time").write_text("2 100.0 160.5\n")
    with pytest.raises(BenchError, match="exited with 2"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="not in the specification"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["ss_cold"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the tt run"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_failed_run_fails(tmp_path):
    write_run(tmp_path, "tt", sample(), "2 100.0 160.5\n")
    with pytest.raises(BenchError, match="exited with 2"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_run_that_missed_a_row_is_read(tmp_path):
    # signoff sim exits 1 when a row misses, and the run is still a measurement
    write_run(tmp_path, "tt", sample(), "1 100.0 160.5\n")
    assert len(cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])[0].points) == len(VCNS)


@pytest.mark.parametrize("timing", ["0 100.0\n", "0 100.0 160.5 7\n", "0 start 160.5\n", "0 100.0 1.6e2x\n"])
def test_garbled_time_fails(tmp_path, timing):
    write_run(tmp_path, "tt", sample(), timing)
    with pytest.raises(BenchError, match="expected 'status start end'"):
        cellbench.read_runs(tmp_path, VCNS, SUPPLIES, corners=["tt"])


def test_corner_supplies_from_the_specification():
    supplies = cellbench.corner_supplies(ROOT / "signoff" / "vernier_sky130.limits.toml")
    assert supplies == {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


def test_garbled_specification_fails(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(BenchError, match="cannot read the corners"):
        cellbench.corner_supplies(limits)


def test_specification_in_utf16_fails(tmp_path):
    limits = tmp_path / "utf16.limits.toml"
    limits.write_bytes(b"\xff\xfe" + "[[corner]]\nname = 'tt'\nvdd = 1.8\n".encode("utf-16-le"))
    with pytest.raises(BenchError) as caught:
        cellbench.corner_supplies(limits)
    assert str(caught.value) == f"limits file {limits} is not UTF-8 text (invalid start byte at byte 0)"


def test_cost_by_hand():
    # 120 s for 600 transistors over 16 ns
    assert cellbench.cost_ms(120.0, 600) == pytest.approx(12.5)
    assert cellbench.cost_ms(120.0, 600, 20.0) == pytest.approx(10.0)


def test_transistors_counted_per_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt spg A Y VDD VSS\nX0 Y A VSS VSS n w=1 l=1\n\nX1 Y A VDD VDD p w=1 l=1\n   \nC0 Y VSS 1f\n.ends spg\n"
        ".subckt pwscdc A Y VDD VSS\n\nX0 Y A VSS VSS n w=1 l=1\n.ends pwscdc\n"
    )
    assert cellbench.transistors(netlist, "spg") == 2
    assert cellbench.transistors(netlist, "pwscdc") == 1


def test_subcircuit_of_blank_lines_has_no_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt spg A Y\n\n\n.ends spg\n")
    with pytest.raises(BenchError, match="no devices in subcircuit spg"):
        cellbench.transistors(netlist, "spg")


def test_transistors_of_a_missing_subcircuit_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt spg A Y\nX0 Y A VSS VSS n w=1 l=1\n.ends spg\n")
    with pytest.raises(BenchError, match="no devices in subcircuit pwscdc"):
        cellbench.transistors(netlist, "pwscdc")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        cellbench.transistors(tmp_path / "absent.spice", "spg")


# transient setting of a deck

def test_deck_tran_line(tmp_path):
    path = deck(tmp_path, "VCN1 VCN1 0 0.75\n.control\ntran 10p 16n 0 10p\n  meas tran a when v(x)=1 rise=1\n.endc\n")
    assert cellbench.read_setting(path) == Setting("tran 10p 16n 0 10p", [])


def test_tran_line_with_options(tmp_path):
    path = deck(tmp_path, ".options reltol=1e-4\n.control\n  tran 2p 16n 0 2p  \n.endc\n")
    setting = cellbench.read_setting(path)
    assert setting == Setting("tran 2p 16n 0 2p", [".options reltol=1e-4"])
    assert setting.describe() == "`tran 2p 16n 0 2p` with `.options reltol=1e-4`"


@pytest.mark.parametrize("body, found", [
    (".control\n* tran 10p 16n 0 10p\nmeas tran a when v(x)=1\n.endc\n", 0),
    (".control\ntran 10p 16n 0 10p\ntran 2p 16n 0 2p\n.endc\n", 2),
])
def test_tran_line_missing_or_doubled_fails(tmp_path, body, found):
    with pytest.raises(BenchError, match=f"expected one tran line, found {found}"):
        cellbench.read_setting(deck(tmp_path, body))


def test_tran_line_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the deck"):
        cellbench.read_setting(tmp_path / "absent.sp")


@pytest.mark.parametrize("line, stop", [("tran 10p 16n 0 10p", 16.0), ("tran 10p 20.2n 0 20p", 20.2),
                                        ("tran 1e-11 1.6e-8", 16.0), ("tran 10ps 0.016us", 16.0)])
def test_stop_time_of_tran_line(line, stop):
    assert Setting(line, []).stop_ns == pytest.approx(stop)


@pytest.mark.parametrize("line", ["tran 10p", "tran 10p 16x"])
def test_tran_line_without_stop_fails(line):
    with pytest.raises(BenchError, match="has no stop time"):
        Setting(line, []).stop_ns


# against the reference setting

def reference_pair():
    reference = Corner("tt", [point(0.75, 500.0, width=1600.0, m3_margin=150.0),
                              point(1.8, 92.5, width=428.0, m3_margin=-4.0, supply=True)])
    setting = Corner("tt", [point(0.75, 501.5, width=1596.0, m3_margin=148.0),
                            point(1.8, 92.9, width=428.0, m3_margin=-3.0, supply=True)])
    return reference, setting


def test_cell_differences_by_hand():
    differences = cellbench.compare_points(*reference_pair())
    found = [(d.at, d.figure, d.change, d.percent) for d in differences]
    # percent of the reference, by size so that a negative margin keeps the sign of the change
    expected = [
        (0.75, "td", 1.5, 0.3), (0.75, "width", -4.0, -0.25), (0.75, "m3_margin", -2.0, -2.0 / 150.0 * 100),
        (1.8, "td", 0.4, 0.4 / 92.5 * 100), (1.8, "width", 0.0, 0.0), (1.8, "m3_margin", 1.0, 25.0),
    ]
    assert [f[:2] for f in found] == [e[:2] for e in expected]
    for (_, _, change, percent), (_, _, want_change, want_percent) in zip(found, expected):
        assert change == pytest.approx(want_change, abs=1e-9)
        assert percent == pytest.approx(want_percent, abs=1e-9)


def test_largest_cell_differences():
    differences = cellbench.compare_points(*reference_pair())
    by_ps = cellbench.largest(differences, lambda d: d.change)
    by_percent = cellbench.largest(differences, lambda d: d.percent)
    assert {figure: (d.at, round(d.change, 6)) for figure, d in by_ps.items()} == {
        "td": (0.75, 1.5), "width": (0.75, -4.0), "m3_margin": (0.75, -2.0)}
    assert {figure: d.at for figure, d in by_percent.items()} == {"td": 1.8, "width": 0.75, "m3_margin": 1.8}


def test_point_without_pulse_is_left_out_of_the_largest():
    reference, setting = reference_pair()
    setting.points[0] = dead(0.75, 900.0, m3_margin=-50.0)
    differences = cellbench.compare_points(reference, setting)
    assert math.isnan(differences[0].change)
    by_ps = cellbench.largest(differences, lambda d: d.change)
    assert by_ps["td"].at == 1.8 and by_ps["m3_margin"].change == pytest.approx(1.0)


def test_cell_runs_with_other_vcn_points_fail():
    reference, setting = reference_pair()
    setting.points[0].vcn = 0.85
    with pytest.raises(BenchError, match="other VCN points"):
        cellbench.compare_points(reference, setting)


def hold_pair():
    reference = [Case(0.8, 20.0, 99.9, 98.5, 1.25), Case(1.0, 40.0, 99.9, 99.0, 60.0)]
    setting = [Case(0.8, 20.0, 99.9, 98.512, 1.24), Case(1.0, 40.0, 99.9, 98.99, 60.125)]
    return reference, setting


def test_hold_differences_by_hand():
    differences = cellbench.compare_cases(*hold_pair())
    assert [(d.at, d.figure) for d in differences] == [
        ((0.8, 20.0), "outb_final"), ((0.8, 20.0), "out_peak"), ((1.0, 40.0), "outb_final"), ((1.0, 40.0), "out_peak")]
    assert [d.change for d in differences] == pytest.approx([0.012, -0.01, -0.01, 0.125])
    by_points = cellbench.largest(differences, lambda d: d.change)
    assert (by_points["outb_final"].at, by_points["out_peak"].at) == ((0.8, 20.0), (1.0, 40.0))


def test_hold_runs_with_other_cases_fail():
    reference, setting = hold_pair()
    setting[1].stop = 60.0
    with pytest.raises(BenchError, match="other cases"):
        cellbench.compare_cases(reference, setting)
    with pytest.raises(BenchError, match="other cases"):
        cellbench.compare_cases(reference, setting[:1])


# report

SETTING = Setting("tran 10p 16n 0 10p", [])


def checks():
    cell = StepCheck("cell", SETTING, Setting("tran 2p 16n 0 2p", [".options reltol=1e-4"]),
                     cellbench.compare_points(*reference_pair()), (60.0, 480.0))
    hold = StepCheck("hold", Setting("tran 10p 20.2n 0 20p", []), Setting("tran 2p 20.2n 0 2p", [".options reltol=1e-4"]),
                     cellbench.compare_cases(*hold_pair()), (20.0, 150.0))
    return cell, hold


def report(corners, setting=SETTING):
    for corner in corners:
        corner.seconds, corner.cpu = 100.0, 80.0
    return cellbench.report(corners, 500, "make cell-runs", setting, *checks())


def test_report_names_command_and_gives_no_verdict():
    corner = good()
    corner.points[2].td = 140.0
    text = report([corner])
    assert "`make cell-runs`" in text
    assert "| tt | 140.0 | 200.0 |" in text
    assert "miss" not in text and "pass" not in text


@pytest.mark.parametrize("order", [1, -1])
def test_report_tuning_range_ends(order):
    corner = good()
    corner.points = [dead(0.6, 950.0)] + corner.points
    corner.points = corner.points[::order]
    assert "| tt | 120.0 | 200.0 |" in report([corner])


def test_report_tuning_range_without_supply_pulse():
    corner = good()
    corner.points[2] = dead(1.8, 90.0, supply=True)
    assert "| tt | no pulse | 200.0 |" in report([corner])


def test_report_point_rows():
    corner = good()
    corner.points[1].m3_margin = -4.0
    corner.points[1].charge = 141.0
    corner.points.insert(0, Point(0.6, 0, 2000.0, spg_stuck=True))
    text = report([corner])
    assert "| tt | 0.950 | 150.0 | 400 | 2.67 | 100 | -4 | 141 | 520 |" in text
    assert "| tt | 0.600 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 2000 (still high) |" in text


def test_report_states_the_deck_tran_line():
    setting = cellbench.read_setting(ROOT / "benches" / "cell.sp")
    text = report([good()], setting)
    assert f"`{setting.tran}`" in text
    assert "2 ps maximum step" not in text


def test_report_cost_from_cpu_time():
    # 80 s of CPU for 500 transistors over 20 ns
    text = report([good()], Setting("tran 10p 20n 0 10p", []))
    assert "| tt | 100 | 80 | 8.00 |" in text
    assert "extraction" in text


def test_report_step_and_tolerance():
    text = report([good()])
    assert "## Step and tolerance" in text
    assert "`tran 2p 16n 0 2p` with `.options reltol=1e-4`" in text
    assert "| 0.750 | stage delay | 500.0 | 501.5 | +1.5 | +0.30 |" in text
    assert "| 1.800 | M3 margin | -4.0 | -3.0 | +1.0 | +25.00 |" in text
    assert "| M3 margin | -2.0 | 0.750 | +25.00 | 1.800 |" in text
    assert "| 2 | 1.00 | 40 | 99.000 | 98.990 | -0.010 | 60.000 | 60.125 | +0.125 |" in text
    assert "| cell | 60 | 480 | 8.0 |" in text
    assert "| hold | 20 | 150 | 7.5 |" in text


def test_report_figure_without_pulse_in_either_run():
    reference, setting = reference_pair()
    for corner in (reference, setting):
        corner.points = [dead(p.vcn, 900.0, supply=p.at_supply) for p in corner.points]
    cell, hold = checks()
    cell.differences = cellbench.compare_points(reference, setting)
    text = cellbench.report([good()], 500, "make cell-runs", SETTING, cell, hold)
    assert "| 0.750 | stage delay | no pulse | no pulse |  |  |" in text
    assert "| stage delay | no pulse |  |  |  |" in text


BEFORE = """source = "the old cell."
wiring_ff = 40.0
devices = 40
area_um2 = 150.0
[fastest_ps]
tt = 90.0
ss_cold = 130.0
ss_hot = 135.0
ff_cold = 60.0
ff_hot = 70.0
[charge_fc]
tt = 150.0
ss_cold = 150.0
ss_hot = 155.0
ff_cold = 145.0
ff_hot = 155.0
[cpu_s]
tt = 80.0
ss_cold = 80.0
ss_hot = 80.0
ff_cold = 80.0
ff_hot = 80.0
"""


def test_before_figures_read(tmp_path):
    path = tmp_path / "before.toml"
    path.write_text(BEFORE)
    before = cellbench.read_before(path)
    assert before.devices == 40 and before.charge_fc["ss_hot"] == 155.0


@pytest.mark.parametrize("text", [BEFORE.replace("ff_hot = 70.0\n", ""), BEFORE.replace("40.0", "forty", 1),
                                  BEFORE.replace("[cpu_s]", "[cpu_s"), BEFORE.replace('source = "the old cell."\n', "")])
def test_before_figures_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "before.toml"
    path.write_text(text)
    with pytest.raises(BenchError):
        cellbench.read_before(path)


def test_before_figures_absent_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        cellbench.read_before(tmp_path / "none.toml")


def test_before_figures_in_utf16_fail(tmp_path):
    path = tmp_path / "before.toml"
    path.write_bytes(b"\xff\xfe" + BEFORE.encode("utf-16-le"))
    with pytest.raises(BenchError) as caught:
        cellbench.read_before(path)
    assert str(caught.value) == f"before figures {path} is not UTF-8 text (invalid start byte at byte 0)"


def test_before_after_signs_each_change(tmp_path):
    path = tmp_path / "before.toml"
    path.write_text(BEFORE)
    before = cellbench.read_before(path)
    after = cellbench.Cell(30.0, 29, 160.0, dict(before.fastest_ps, tt=99.0), dict(before.charge_fc, tt=120.0),
                           before.cpu_s)
    lines = cellbench.before_after(before, after)
    assert "| wiring of pwscdc, signoff pex (fF) | 40.0 | 30.0 | -25.0 |" in lines
    assert "| area of pwscdc, signoff lvs (um2) | 150.0 | 160.0 | +6.7 |" in lines
    assert "| fastest stage, VCN at the supply, tt (ps) | 90.0 | 99.0 | +10.0 |" in lines
    assert "| charge per stage event at lock, 1.8 V, tt (fC) | 150.0 | 120.0 | -20.0 |" in lines


def test_signoff_figures(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"pwscdc.wiring_fF": 36.5, "pwscdc.area_um2": 127.5}}')
    assert cellbench.signoff_figures(report) == (36.5, 127.5)
    report.write_text('{"figures": {"pwscdc.area_um2": 127.5}}')
    with pytest.raises(BenchError, match="no pwscdc wiring"):
        cellbench.signoff_figures(report)
    with pytest.raises(BenchError, match="run signoff first"):
        cellbench.signoff_figures(tmp_path / "none.json")


def test_cpu_time_of_a_run(tmp_path):
    plain = tmp_path / "plain.cpu"
    plain.write_text("50.42 1.03\n")
    assert cellbench.read_cpu(plain) == pytest.approx(51.45)
    # a run that failed a row still took its time
    failed = tmp_path / "failed.cpu"
    failed.write_text("Command exited with non-zero status 1\n50.42 1.03\n")
    assert cellbench.read_cpu(failed) == pytest.approx(51.45)


@pytest.mark.parametrize("text", ["", "50.42\n", "Command terminated by signal 9\n50.42 1.03\n", "50.42 -1\n", "a b\n"])
def test_garbled_cpu_time_fails(tmp_path, text):
    path = tmp_path / "run.cpu"
    path.write_text(text)
    with pytest.raises(BenchError, match="expected 'user system'"):
        cellbench.read_cpu(path)


def test_missing_cpu_time_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the CPU time"):
        cellbench.read_cpu(tmp_path / "none.cpu")
