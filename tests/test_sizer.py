import json
import math
import tomllib

import pytest

from novtap import cli, sizer, target as targets
from novtap.design import KIT_DATA, ROOT
from novtap.sizer import Measured, SizeError

TARGET = targets.load(ROOT / "targets" / "vernier.toml")
FAST = ["ss_cold", "ss_hot"]
SLOW = ["ff_cold", "ff_hot"]
KIT = {"kit": "sky130", "pelgrom": {"n": {"avt_mv_um": 8.4}, "p": {"avt_mv_um": 5.6}}, "corners": {
    "tt": {"process": "tt", "vdd": 1.8, "gates": {"inv1_rise": {"t0_ps": [18.0]}}},
    "ss_cold": {"process": "ss", "vdd": 1.62, "gates": {"inv1_rise": {"t0_ps": [25.0]}}},
    "ss_hot": {"process": "ss", "vdd": 1.62, "gates": {"inv1_rise": {"t0_ps": [24.0]}}},
    "ff_cold": {"process": "ff", "vdd": 1.98, "gates": {"inv1_rise": {"t0_ps": [14.0]}}},
    "ff_hot": {"process": "ff", "vdd": 1.98, "gates": {"inv1_rise": {"t0_ps": [15.0]}}},
}}
# capacitance figures of the supply estimate, the same at both fast corners
for _corner in SLOW:
    KIT["corners"][_corner].update({"cg_ff_um2": {"n": 8.0, "p": 7.5}, "cov_ff_um": {"n": 0.18, "p": 0.12},
                                    "cj_ff_um": {"n": 0.27, "p": 0.24}})
WIRING = {"pwscdc": {}, "spg": {}}


def figures(fast=120.0, slow=200.0, margin=30.0, spg=100.0, slope=300.0):
    return {"td_fast_ps": fast, "td_slow_ps": slow, "m3_margin_ps": margin, "spg_margin_ps": spg, "bad_chains": 0,
            "lock_vcn_v": 1.0, "lock_slope_ps_v": slope}


def measured(**by_corner):
    corners = {c: figures() for c in FAST + SLOW}
    for corner, values in by_corner.items():
        corners[corner] = figures(**values)
    return Measured(corners)


def verdicts(m, sizes=None):
    sizes = sizes or sizer.load_start("sky130")
    return {v.budget: v for v in sizer.judge(m, TARGET, FAST, SLOW, sizes, KIT["pelgrom"])}


# budgets, a case just past each limit

def test_fast_end_just_past():
    assert verdicts(measured(ss_hot={"fast": 132.8125}))["fast end"].met
    assert not verdicts(measured(ss_hot={"fast": 132.82}))["fast end"].met


def test_slow_end_just_past():
    assert verdicts(measured(ff_hot={"slow": 179.6875}))["slow end"].met
    assert not verdicts(measured(ff_hot={"slow": 179.68}))["slow end"].met


def test_margin_5_just_past():
    assert verdicts(measured(ff_hot={"margin": 20.0}))["constraint (5)"].met
    assert not verdicts(measured(ff_hot={"margin": 19.99}))["constraint (5)"].met


def test_spg_margin_just_past():
    assert verdicts(measured(ss_cold={"spg": 0.0}))["constraint (8)"].met
    assert not verdicts(measured(ss_cold={"spg": -0.01}))["constraint (8)"].met


# the worst corner, in both orders

def test_worst_corner_either_order():
    assert verdicts(measured(ss_cold={"fast": 130.0}, ss_hot={"fast": 131.0}))["fast end"].corner == "ss_hot"
    assert verdicts(measured(ss_cold={"fast": 131.0}, ss_hot={"fast": 130.0}))["fast end"].corner == "ss_cold"
    assert verdicts(measured(ff_cold={"slow": 190.0}, ff_hot={"slow": 185.0}))["slow end"].corner == "ff_hot"
    assert verdicts(measured(ff_cold={"slow": 185.0}, ff_hot={"slow": 190.0}))["slow end"].corner == "ff_cold"
    assert verdicts(measured(ff_cold={"margin": 25.0}, ff_hot={"margin": 22.0}))["constraint (5)"].corner == "ff_hot"
    assert verdicts(measured(ff_cold={"margin": 22.0}, ff_hot={"margin": 25.0}))["constraint (5)"].corner == "ff_cold"


def test_missed_budget_says_by_how_much():
    v = verdicts(measured(ss_hot={"fast": 140.0}))["fast end"]
    assert v.describe() == "fast end: 140.0 ps at ss_hot, at most 132.8, missed by 7.2 ps"


# a made-up cell: slow end c / W4, fast end a + b / W3, margin 40 * wn5 - 4 * W3, slope 500 ps/V at lock

def physics(sizes, folder):
    cell = sizes["pwscdc"]
    w4, w3, wn5 = cell["m4"]["w"], cell["m3"]["w"], cell["inv5"]["wn"]
    corners = {}
    for c in FAST + SLOW:
        hot = 1.0 if c.endswith("hot") else 0.98
        corners[c] = figures(fast=(100.0 + 100.0 / w3) * hot, slow=570.0 / w4 * hot,
                             margin=40.0 * wn5 - 4.0 * w3 - hot, spg=50.0, slope=500.0 * hot)
    return Measured(corners, cpu_s=60.0)


def START(sizes, wiring):
    """A seeder that keeps the start sizes, for the made-up cell."""
    return sizes, {}


def BENCHES(base, corners):
    """A bench runner: the tap buffer's and the SPG's charge per event, the same at every corner."""
    return {c: {"tap_fc": 27.0, "spg_fc": 95.0} for c in corners}, 14.0


def charges(fc):
    """A charge runner: the cell's charge at lock at the nominal supply, the same at every corner."""
    def run(sizes, folder, corners):
        found = {c: figures() for c in corners}
        for c in corners:
            found[c]["charge_fc"] = fc
        return Measured(found, cpu_s=30.0, wiring=WIRING)
    return run


def test_size_converges_on_the_made_up_cell(tmp_path):
    # at 500 ps/V the made-up cell misses the ring-to-replica budget, which is accepted here
    candidates, chosen = sizer.size(TARGET, "sky130", KIT, ROOT, tmp_path, iterations=4, runner=physics,
                                    charge_runner=charges(100.0), seeder=START, bench_runner=BENCHES,
                                    accepted=("ring-to-replica",), log=lambda s: None)
    assert len(candidates) == 4
    assert chosen is not None and all(v.roomy for v in chosen.verdicts if v.held and v.budget != "ring-to-replica")
    # the matching budget is held, the supply budget reported beside it
    assert [(v.budget, v.held) for v in chosen.verdicts][-2:] == [("ring-to-replica", True), ("supply current", False)]
    assert [v.budget for v in sizer.accepted_misses(chosen, ("ring-to-replica",))] == ["ring-to-replica"]
    assert chosen.supply[1].keys() == set(SLOW)
    assert chosen.sizes["pwscdc"]["m4"]["l"] == 0.15
    # as narrow an M3 as the fast end allows, within a step or two of the grid
    assert chosen.w3 <= 100.0 / (TARGET.fast_ps * (1 - sizer.RANGE_GUARD) - 100.0) + 3 * sizer.STEP


def test_missed_match_not_accepted_chooses_none(tmp_path):
    candidates, chosen = sizer.size(TARGET, "sky130", KIT, ROOT, tmp_path, iterations=2, runner=physics,
                                    charge_runner=charges(100.0), seeder=START, bench_runner=BENCHES,
                                    log=lambda s: None)
    assert chosen is None
    best, missed = sizer.nearest(candidates)
    assert [v.budget for v in missed] == ["ring-to-replica"]


def test_accepted_miss_that_is_met_fails(tmp_path):
    def matched(sizes, folder):
        m = physics(sizes, folder)
        for c in m.corners:
            m.corners[c]["lock_slope_ps_v"] = 100.0
        return m
    _, chosen = sizer.size(TARGET, "sky130", KIT, ROOT, tmp_path, iterations=2, runner=matched,
                           charge_runner=charges(100.0), seeder=START, bench_runner=BENCHES,
                           accepted=("ring-to-replica",), log=lambda s: None)
    with pytest.raises(sizer.SizeError, match="accepted miss of ring-to-replica is met"):
        sizer.accepted_misses(chosen, ("ring-to-replica",))


def test_unknown_accepted_budget_fails():
    chosen = sizer.Candidate({}, verdicts=[sizer.Verdict("slow end", 190.0, 179.6875, 183.28125, "ff_hot")])
    with pytest.raises(sizer.SizeError, match="no budget 'ring-to-replica' was judged"):
        sizer.accepted_misses(chosen, ("ring-to-replica",))


def test_size_without_a_passing_candidate_chooses_none(tmp_path):
    def stuck(sizes, folder):
        m = physics(sizes, folder)
        for c in SLOW:
            m.corners[c]["m3_margin_ps"] = 5.0
        return m
    _, chosen = sizer.size(TARGET, "sky130", KIT, ROOT, tmp_path, iterations=2, runner=stuck,
                           charge_runner=charges(100.0), seeder=START, bench_runner=BENCHES, log=lambda s: None)
    assert chosen is None


def passing(w4, w3, wn5):
    sizes = {"pwscdc": {"m4": {"w": w4}, "m3": {"w": w3}, "inv5": {"wn": wn5}}}
    return sizer.Candidate(sizes, verdicts=[sizer.Verdict("slow end", 190.0, 179.6875, 183.28125, "ff_hot")])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_wider_m4_between_equal_switches(order):
    # M3 and INV5 NMOS add up to 5.25 um in both
    narrow, wide = passing(3.0, 3.5, 1.75), passing(3.2, 3.0, 2.25)
    assert sizer.choose([narrow, wide][::order]) is wide


def test_next_sizes_scale_m4_by_the_slow_end():
    candidate = sizer.Candidate(sizer.load_start("sky130"),
                                measured(ff_cold={"slow": 400.0}, ff_hot={"slow": 2 * 179.6875 * 1.02}))
    following = sizer.next_sizes(candidate, TARGET, FAST, SLOW)
    assert following["pwscdc"]["m4"]["w"] == pytest.approx(2 * candidate.w4)


def test_snap_keeps_the_room():
    assert sizer.snap(3.12, up=False) == 3.1 and sizer.snap(3.12, up=True) == 3.15
    assert sizer.snap(3.1, up=True) == 3.1 and sizer.snap(0.1, up=True) == sizer.W_MIN
    assert sizer.snap(99.0, up=False) == sizer.W_MAX


# before any run

def test_out_of_reach_target_fails_before_running(tmp_path):
    fast = targets.load(ROOT / "targets" / "vernier.toml")
    text = (ROOT / "targets" / "vernier.toml").read_text().replace("period_ns = 5.0", "period_ns = 0.64")
    path = tmp_path / "fast.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match="out of reach: the fast end needs a stage of 17.0 ps at ss_cold"):
        sizer.reach(targets.load(path), KIT)
    sizer.reach(fast, KIT)


@pytest.mark.parametrize("read, text, message", [
    (sizer.read_kit, None, "cannot read kit file"),
    (sizer.read_kit, "{", "not valid JSON"),
    (sizer.read_kit, '{"kit": "sky130"}', "lacks the corners"),
    (sizer.read_kit, '{"kit": "other", "corners": {}}', "not 'sky130'"),
    (sizer.load_start, None, "cannot read start sizes"),
    (sizer.load_start, "[pwscdc", "not valid TOML"),
    (sizer.load_start, 'kit = "sky130"\n[pwscdc]\nm4 = {w = 3.0}\n', "lack the sized devices"),
])
def test_bad_kit_or_start_file_fails(tmp_path, read, text, message):
    path = tmp_path / "input"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizeError, match=message):
        read("sky130", path)


@pytest.mark.parametrize("read, what", [(sizer.read_kit, "kit file"), (sizer.load_start, "start sizes")])
def test_kit_or_start_file_in_utf16_fails(tmp_path, read, what):
    path = tmp_path / "input"
    path.write_bytes(b"\xff\xfe" + 'kit = "sky130"\n'.encode("utf-16-le"))
    with pytest.raises(SizeError) as caught:
        read("sky130", path)
    assert str(caught.value) == f"{what} {path} is not UTF-8 text (invalid start byte at byte 0)"


def test_design_file_round_trip():
    sizes = sizer.load_start("sky130")
    text = sizer.write_design(sizes, "sky130", "the timing target targets/vernier.toml", "novtap size x --kit sky130")
    assert text.splitlines()[1] == "# Generated by `novtap size x --kit sky130` from the timing target targets/vernier.toml; do not edit."
    back = tomllib.loads(text)
    assert back["pwscdc"] == sizes["pwscdc"] and back["spg"] == sizes["spg"] and back["kit"] == "sky130"


def test_shipped_kit_file_reads():
    assert set(sizer.read_kit("sky130")["corners"]) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert (KIT_DATA / "sky130_start.toml").is_file()


# the command: bad input exits non-zero and leaves the design file alone

@pytest.mark.parametrize("edit, args, message", [
    (None, ["--kit", "nokit"], "unknown kit 'nokit'"),
    (("period_ns = 5.0", "period_ns = 0.64"), ["--kit", "sky130"], "target out of reach"),
    (("stages = 32", "stages = many"), ["--kit", "sky130"], "not valid TOML"),
    (("tap_load_ff = 5.0", ""), ["--kit", "sky130"], "field tap_load_ff is missing"),
])
def test_bad_input_leaves_the_design_alone(tmp_path, capsys, edit, args, message):
    text = (ROOT / "targets" / "vernier.toml").read_text()
    if edit:
        text = text.replace(*edit)
    path = tmp_path / "target.toml"
    path.write_text(text)
    out = tmp_path / "design.toml"
    out.write_text("kept\n")
    assert cli.main(["size", str(path), *args, "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert out.read_text() == "kept\n"


# ring-to-replica budget

def test_match_by_hand():
    # M4 3.0/0.15 um: sigma VT 8.4 / sqrt(0.45) = 12.52 mV; at 500 ps/V that is 6.26 ps, 4.0% of 156.25 ps;
    # 3 sigma over sqrt(16) is 3.0%, and the phase error's 0.5% makes 3.5%
    sizes = sizer.load_start("sky130")
    assert sizer.match_pct(500.0, sizes, KIT["pelgrom"], TARGET) == pytest.approx(3.506, abs=0.002)


def test_match_just_past_and_worst_corner():
    sizes = sizer.load_start("sky130")
    # 3% less the 0.5% kept for the layout offset and the 0.5% of phase error leaves 2% to 3 sigma
    limit_slope = (3.0 - 0.5 - 0.5) / 100 / 3 / math.sqrt(2 / 32) * 156.25 / (sizer.sigma_vt_mv(sizes["pwscdc"]["m4"], KIT["pelgrom"]) / 1000)
    assert verdicts(measured(ff_hot={"slope": limit_slope * 0.999}), sizes)["ring-to-replica"].met
    assert not verdicts(measured(ff_hot={"slope": limit_slope * 1.001}), sizes)["ring-to-replica"].met
    assert verdicts(measured(ff_cold={"slope": 600.0}, ff_hot={"slope": 500.0}), sizes)["ring-to-replica"].corner == "ff_cold"
    assert verdicts(measured(ff_cold={"slope": 500.0}, ff_hot={"slope": 600.0}), sizes)["ring-to-replica"].corner == "ff_hot"


def test_lock_point_and_slope_from_bracketing_chains():
    from novtap.cellbench import Point
    def point(vcn, td, supply=False):
        return Point(vcn, 1, 900.0, td=td, width=3 * td, m5_on=100.0, m3_margin=30.0, charge=120.0, at_supply=supply)
    points = [point(0.75, 400.0), point(0.85, 200.0), point(1.0, 120.0), point(1.8, 90.0, supply=True)]
    figures = sizer.worst_cases(points, 156.25)
    slope = 80.0 / 0.15
    assert figures["lock_slope_ps_v"] == pytest.approx(slope)
    assert figures["lock_vcn_v"] == pytest.approx(0.85 + 43.75 / slope)
    # a target that no two chains bracket has no lock point
    assert math.isnan(sizer.worst_cases(points, 50.0)["lock_slope_ps_v"])


def test_worst_cases_without_a_lock_point():
    from novtap.cellbench import Point
    points = [Point(0.75, 1, 900.0, td=140.0, width=400.0, m5_on=200.0, m3_margin=30.0),
              Point(1.8, 1, 600.0, td=60.0, width=300.0, m5_on=150.0, m3_margin=25.0, at_supply=True)]
    figures = sizer.worst_cases(points, 156.25)
    assert figures["td_slow_ps"] == 140.0 and figures["td_fast_ps"] == 60.0 and figures["m3_margin_ps"] == 25.0
    assert math.isnan(figures["lock_slope_ps_v"])
    assert not verdicts(Measured({c: dict(figures) for c in FAST + SLOW}))["ring-to-replica"].met


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_corner_without_a_lock_point_is_the_worst_first_or_last(corner):
    # ss_hot at 600 ps/V would be the worst of the corners that lock, 4.1%
    v = verdicts(measured(ss_hot={"slope": 600.0}, **{corner: {"slope": math.nan}}))["ring-to-replica"]
    assert v.corner == corner and math.isnan(v.value) and not v.met


def test_missed_match_is_held():
    v = verdicts(measured(ff_hot={"slope": 900.0}))["ring-to-replica"]
    assert v.held and not v.met
    assert v.describe().startswith("ring-to-replica: ") and "at most 2.5" in v.describe()
    assert "(reported, not held yet)" not in v.describe()


@pytest.mark.parametrize("order", [1, -1])
def test_match_over_every_corner_measured(order):
    m = measured(ff_hot={"slope": 500.0})
    m.corners["tt"] = figures(slope=600.0)
    corners = (FAST + SLOW + ["tt"])[::order]
    v = {v.budget: v for v in sizer.judge(m, TARGET, FAST, SLOW, sizer.load_start("sky130"), KIT["pelgrom"],
                                          match_corners=corners)}["ring-to-replica"]
    assert v.corner == "tt"


# charge runs of signoff run at the nominal supply standing in for the sizer's own

CASES = ROOT / "tests" / "cases"
DECK = "VCN1 VCN1 0 0.75\nVCN2 VCN2 0 0.85\nVCN3 VCN3 0 0.95\nVCN4 VCN4 0 1.05\nVCN5 VCN5 0 {vdd}\n"


def charge_folder(tmp_path, ran=None):
    base, runs = tmp_path / "base", tmp_path / "charge"
    (base / "benches").mkdir(parents=True)
    (base / "benches" / "cell.sp").write_text(DECK)
    for corner in SLOW:
        log = runs / f"{corner}_vdd_1.8" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text((CASES / "cell_tt.txt").read_text())
        (log.parent / "cells.spice").write_text((ran or NETLIST) + (CASES / "wiring.spice").read_text())
    return base, runs, {cell: sizer.subckt(NETLIST, cell) for cell in ("pwscdc", "spg")}


def test_charge_runs_of_the_same_cells_read(tmp_path):
    base, runs, drawn = charge_folder(tmp_path)
    m = sizer.charge_runs(runs, drawn, base, SLOW, 1.8, TARGET.stage_ps)
    assert set(m.corners) == set(SLOW) and m.cpu_s == 0.0
    assert all(m.corners[c]["charge_fc"] > 0 for c in SLOW)
    assert m.wiring["spg"]["OUT"] == pytest.approx(3.0)


def test_charge_runs_of_other_cells_fail(tmp_path):
    base, runs, drawn = charge_folder(tmp_path, ran=NETLIST.replace("X1 a b c d nfet w=1", "X1 a b c d nfet w=2"))
    with pytest.raises(SizeError, match="other cells"):
        sizer.charge_runs(runs, drawn, base, SLOW, 1.8, TARGET.stage_ps)


def test_missing_charge_runs_fail(tmp_path):
    base, _, drawn = charge_folder(tmp_path)
    with pytest.raises(SizeError, match="missing"):
        sizer.charge_runs(tmp_path / "none", drawn, base, SLOW, 1.8, TARGET.stage_ps)


# runs of signoff run standing in for a candidate's own

NETLIST = ".subckt pwscdc IN1 OUT\nX1 a b c d nfet w=1 l=0.15\n.ends pwscdc\n.subckt spg CLK OUT\nX2 a b c d nfet w=1 l=0.15\n.ends spg\n"


def signoff_folder(tmp_path, ran=NETLIST, corners=SLOW):
    base, runs = tmp_path / "base", tmp_path / "cell"
    (base / "benches").mkdir(parents=True)
    (base / "benches" / "cell.sp").write_text(DECK)
    for corner in corners:
        (runs / corner).mkdir(parents=True)
        (runs / corner / "run.log").write_text((CASES / "cell_tt.txt").read_text())
        (runs / corner / "cells.spice").write_text("* header\n" + ran + (CASES / "wiring.spice").read_text())
    drawn = {cell: sizer.subckt(NETLIST, cell) for cell in ("pwscdc", "spg")}
    return base, runs, drawn


def test_subckt_lines():
    assert sizer.subckt(NETLIST, "spg") == [".subckt spg CLK OUT", "X2 a b c d nfet w=1 l=0.15", ".ends spg"]
    assert sizer.subckt(NETLIST, "nokit") is None


def test_signoff_runs_of_the_same_cells_read(tmp_path):
    base, runs, drawn = signoff_folder(tmp_path)
    m = sizer.reused(runs, drawn, base, SLOW, {c: 1.98 for c in SLOW}, TARGET.stage_ps)
    assert m is not None and set(m.corners) == set(SLOW) and m.cpu_s == 0.0


@pytest.mark.parametrize("ran", [NETLIST.replace("w=1 l=0.15\n.ends spg", "w=2 l=0.15\n.ends spg"),
                                 NETLIST.replace("X1 a b c d nfet w=1", "X1 a b c d nfet w=1.05")])
def test_signoff_runs_of_other_cells_are_not_read(tmp_path, ran):
    assert ran != NETLIST
    base, runs, drawn = signoff_folder(tmp_path, ran=ran)
    assert sizer.reused(runs, drawn, base, SLOW, {c: 1.98 for c in SLOW}, TARGET.stage_ps) is None


def test_signoff_runs_missing_a_corner_are_not_read(tmp_path):
    base, runs, drawn = signoff_folder(tmp_path, corners=["ff_cold"])
    assert sizer.reused(runs, drawn, base, SLOW, {c: 1.98 for c in SLOW}, TARGET.stage_ps) is None


# charge per event from the tap buffer and SPG benches

@pytest.mark.parametrize("text, value", [
    ("tap_charge ff_hot vdd=1.8: tap_delay_ps=92.37, tap_width_ps=588.75, charge_fc=27.401\nNot a sign-off.\n", 27.401),
    ("spg_charge ff_cold vdd=1.8: rise=1e-08, width_ps=926.82, charge_fc=95.907\n", 95.907),
])
def test_bench_charge_reads(text, value):
    assert sizer.bench_charge(text, "run") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("tap_charge ff_hot vdd=1.8: tap_delay_ps=92.37\n", "found 0"),
    ("a: charge_fc=1.0\nb: charge_fc=2.0\n", "found 2"),
    ("tap_charge ff_hot: charge_fc=abc\n", "not a number"),
    ("tap_charge ff_hot: charge_fc=-3.1\n", "not a charge"),
    ("tap_charge ff_hot: charge_fc=inf\n", "not a charge"),
])
def test_bench_charge_garbled_fails(text, message):
    with pytest.raises(SizeError, match=message):
        sizer.bench_charge(text, "run")


def test_accept_miss_of_an_unknown_budget_is_refused(capsys):
    from novtap import cli
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "targets/vernier.toml", "--kit", "sky130", "--accept-miss", "slow end"])
    assert stop.value.code == 2
    assert "invalid choice: 'slow end'" in capsys.readouterr().err
