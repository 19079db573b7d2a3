import copy
import dataclasses
import json
from pathlib import Path

import pytest

from novtap import model, seed, target as targets
from novtap.design import ROOT

CASES = Path(__file__).parent / "cases"
KIT = json.loads((CASES / "kit_fixture.json").read_text())
SIZES = KIT["sizes"]
TARGET = dataclasses.replace(targets.load(ROOT / "targets" / "vernier.toml"), vcn_min=1.0)
WIRING = {"pwscdc": {"OUTB": 5.0, "OUT": 4.0, "SW1": 2.0, "A": 2.5, "SW3": 3.0, "G": 1.0, "SW2": 1.5}, "spg": {}}
VCNS = [1.0, 1.4, float("inf")]


def first(kit=KIT, margin_aim=0.0, fast=120.0, slow=250.0):
    start = {"pwscdc": copy.deepcopy(SIZES["pwscdc"]), "spg": copy.deepcopy(SIZES["spg"])}
    return seed.first_sizes(start, kit, WIRING, TARGET, ["ss_cold", "ss_hot"], ["ff_cold", "ff_hot"],
                            fast, slow, margin_aim, VCNS, 0.42, 12.0, 0.05)


def test_conductance_by_hand():
    # 1 / (1/2 + 1/2 + 1/3 + 1/3)
    assert seed.conductance(SIZES["pwscdc"]) == pytest.approx(0.6)


def test_stack_scale_meets_the_delay_asked():
    params = KIT["corners"]["tt"]
    slow = seed.stack_scale_m4(params, SIZES, 1.0, WIRING, 250.0)
    fast = seed.stack_scale_m4(params, SIZES, 1.0, WIRING, 200.0)
    assert model.stage_delay(SIZES, seed._scaled_stack(params, slow), 1.0, WIRING) == pytest.approx(250.0, abs=1e-6)
    assert fast > slow


@pytest.mark.parametrize("strong", ["ff_cold", "ff_hot"])
def test_m4_from_the_slower_corner_either_order(strong):
    kit = copy.deepcopy(KIT)
    kit["corners"]["ff_cold"] = copy.deepcopy(kit["corners"]["ff_hot"])
    kit["corners"][strong] = seed._scaled_stack(kit["corners"][strong], 2.0)
    sizes, notes = first(kit)
    widths, corner = notes["m4"]
    # the corner with twice the current asks half the width; M4 takes the narrower
    weak = "ff_hot" if strong == "ff_cold" else "ff_cold"
    assert corner == strong and widths[strong] == pytest.approx(widths[weak] / 2, rel=1e-6)
    assert sizes["pwscdc"]["m4"]["w"] == pytest.approx(widths[strong])


@pytest.mark.parametrize("weak", ["ss_cold", "ss_hot"])
def test_m3_from_the_slower_corner_either_order(weak):
    kit = copy.deepcopy(KIT)
    kit["corners"]["ss_cold"] = copy.deepcopy(kit["corners"]["ss_hot"])
    kit["corners"][weak] = seed._scaled_stack(kit["corners"][weak], 0.8)
    sizes, notes = first(kit, fast=190.0)
    widths, corner = notes["m3"]
    assert corner == weak and widths[weak] > widths["ss_hot" if weak == "ss_cold" else "ss_cold"]
    assert sizes["pwscdc"]["m3"]["w"] == pytest.approx(widths[weak])


def test_m3_by_the_series_stack():
    sizes, notes = first(fast=190.0)
    cell = sizes["pwscdc"]
    widths, corner = notes["m3"]
    params = KIT["corners"][corner]
    # the stack current that the fast end asks, against the one of the kit's sizes, is the ratio of conductances
    scale = seed.stack_scale_m4(params, dict(SIZES, pwscdc=dict(SIZES["pwscdc"], m4=cell["m4"])), params["vdd"], WIRING, 190.0)
    assert seed.conductance(cell) / seed.conductance(KIT["sizes"]["pwscdc"]) == pytest.approx(scale, rel=1e-3)


def test_inv5_narrowest_that_meets_or_the_peak():
    easy, notes = first(margin_aim=-1000.0)
    assert easy["pwscdc"]["inv5"]["wn"] == pytest.approx(0.42)
    hard, notes = first(margin_aim=1000.0)
    peak = notes["inv5"][0]
    assert peak < 1000.0 and hard["pwscdc"]["inv5"]["wn"] > 0.42


def test_kit_without_its_sizes_fails():
    kit = dict(KIT, sizes={})
    with pytest.raises(seed.SeedError, match="sizes"):
        first(kit)


def test_slow_end_out_of_reach_fails():
    with pytest.raises(seed.SeedError, match="no M4"):
        first(slow=1.0)


@pytest.mark.parametrize("floor, read_at", [(0.16, 0.9), (0.95, 0.95)])
def test_slow_end_read_at_the_floor_or_the_lowest_point_of_the_figures(floor, read_at):
    params = dict(KIT["corners"]["ff_hot"], vcn_v=[0.9, 1.0, 1.4])
    assert seed.lowest_vcn(params, floor) == read_at


def test_floor_under_the_figures_gives_the_sizes_of_the_lowest_point():
    low = dataclasses.replace(TARGET, vcn_min=0.16)
    start = {"pwscdc": copy.deepcopy(SIZES["pwscdc"]), "spg": copy.deepcopy(SIZES["spg"])}
    lowest = min(KIT["corners"][corner]["vcn_v"][0] for corner in ("ff_cold", "ff_hot"))
    at_floor = seed.first_sizes(start, KIT, WIRING, low, ["ss_cold", "ss_hot"], ["ff_cold", "ff_hot"],
                                120.0, 250.0, 0.0, [0.16, *VCNS], 0.42, 12.0, 0.05)
    at_lowest = seed.first_sizes(start, KIT, WIRING, dataclasses.replace(TARGET, vcn_min=lowest),
                                 ["ss_cold", "ss_hot"], ["ff_cold", "ff_hot"], 120.0, 250.0, 0.0, VCNS,
                                 0.42, 12.0, 0.05)
    # the floor's VCN point is past the figures, so constraint (5) is read at the others alone
    assert at_floor == at_lowest
