import math

import pytest

from novtap import sizer, supply, target as targets
from novtap.design import ROOT
from novtap.sizer import Measured, SizeError

TARGET = targets.load(ROOT / "targets" / "vernier.toml")
PARAMS = {"cg_ff_um2": {"n": 8.0, "p": 7.5}, "cov_ff_um": {"n": 0.18, "p": 0.12}, "cj_ff_um": {"n": 0.27, "p": 0.24}}
KIT = {"kit": "sky130", "corners": {"ff_cold": dict(PARAMS), "ff_hot": dict(PARAMS)}}
WIRING = {"pwscdc": {}, "spg": {}}
SIZES = sizer.load_start("sky130")
# no device capacitance, so C times V is the wiring's alone
BARE = {key: {"n": 0.0, "p": 0.0} for key in PARAMS}


def test_tap_buffer_by_hand():
    # inner: first drains 0.27*0.42 + 0.24*0.84, second gates 8*0.84*0.15 + 2*0.18*0.84 + 7.5*1.68*0.15
    # + 2*0.12*1.68, 1 fF wire; output: second drains 0.27*0.84 + 0.24*1.68, 5 fF load, 1 fF wire
    inner = 0.315 + 3.6036 + 1.0
    output = 0.63 + 5.0 + 1.0
    assert supply.tap_buffer_cv_fc(SIZES, PARAMS, WIRING, 1.8, 5.0) == pytest.approx((inner + output) * 1.8, rel=1e-9)
    # extracted wiring of the tap buffer in place of 1 fF a net
    wired = {"tapbuf": {"MID": 1.2, "OUT": 0.6}}
    assert supply.tap_buffer_cv_fc(SIZES, PARAMS, wired, 1.8, 5.0) == pytest.approx((inner + output - 0.2) * 1.8)


def test_measured_charges_stand_in_for_c_times_v():
    found = {t.name: t for t in supply.terms(100.0, SIZES, PARAMS, WIRING, TARGET, tap_fc=27.4, spg_fc=95.9)}
    assert found["tap buffers"].charge_fc == 27.4 and found["tap buffers"].source == "tap_charge bench"
    assert found["SPGs"].charge_fc == 95.9 and found["SPGs"].source == "spg_charge bench"
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(supply.SupplyError, match="tap buffer"):
            supply.terms(100.0, SIZES, PARAMS, WIRING, TARGET, tap_fc=bad)


def test_design_without_a_tap_buffer_fails():
    sizes = {k: v for k, v in SIZES.items() if k != "tapbuf"}
    with pytest.raises(supply.SupplyError, match="no tap buffer"):
        supply.terms(100.0, sizes, PARAMS, WIRING, TARGET)


def test_total_by_hand():
    found = supply.terms(100.0, SIZES, PARAMS, WIRING, TARGET)
    by_name = {term.name: term.microamps(TARGET.period_ns) for term in found}
    # 32 ring events and 16 replica events at 100 fC over 5 ns; 33 tap buffer events; 38 uA of pump
    assert by_name["ring"] == pytest.approx(640.0)
    assert by_name["replica"] == pytest.approx(320.0)
    assert by_name["dummy loads"] == 0.0
    assert by_name["tap buffers"] == pytest.approx(33 * 20.78748 / 5.0, rel=1e-6)
    assert by_name["pump"] == pytest.approx(38.0)
    assert 5.0 < by_name["SPGs"] < 100.0 and 0.0 < by_name["gates"] < by_name["SPGs"]
    assert supply.total_ma(found, TARGET) == pytest.approx(sum(by_name.values()) / 1000)


def test_spg_and_gates_fire_once_a_period_by_hand():
    # the SPG's D1 and OUTB carry 3 fF, and the gates their own 1 fF wire and the SPG's 0.5 fF CLK
    wiring = {"pwscdc": {}, "spg": {"CLK": 0.5, "D1": 1.0, "OUTB": 2.0}}
    found = {t.name: t.microamps(5.0) for t in supply.terms(100.0, SIZES, BARE, wiring, TARGET)}
    assert found["SPGs"] == pytest.approx(3.0 * 1.8 / 5.0)
    assert found["gates"] == pytest.approx(1.5 * 1.8 / 5.0)

    # a measured SPG fire of 95.9 fC
    found = {t.name: t.microamps(5.0) for t in supply.terms(100.0, SIZES, BARE, wiring, TARGET, spg_fc=95.9)}
    assert found["SPGs"] == pytest.approx(95.9 / 5.0)


def test_spg_counts_inner_wiring_and_not_the_supply():
    bare = supply.spg_cv_fc(SIZES, PARAMS, WIRING, 1.8)
    wired = supply.spg_cv_fc(SIZES, PARAMS, {"pwscdc": {}, "spg": {"OUT": 2.0, "D1": 1.0, "VDD": 5.0, "VCN": 4.0}}, 1.8)
    assert wired - bare == pytest.approx(3.0 * 1.8)


@pytest.mark.parametrize("order", [("ff_cold", "ff_hot"), ("ff_hot", "ff_cold")])
def test_worst_corner_either_order(order):
    charges = dict(zip(order, (110.0, 120.0)))
    _, totals, worst = supply.estimate(charges, SIZES, KIT, WIRING, TARGET)
    assert worst == order[1] and totals[order[1]] > totals[order[0]]


def run_at(fc):
    corners = {c: {"charge_fc": fc} for c in ("ff_cold", "ff_hot")}
    return Measured(corners, wiring=WIRING)


def test_budget_just_past():
    found = supply.terms(100.0, SIZES, PARAMS, WIRING, TARGET)
    others = supply.total_ma(found, TARGET) - 0.96          # all but the 48 cell events at 100 fC
    # the cell's charge that puts the total exactly at the budget
    edge = (TARGET.supply_ma - others) * 1000 * TARGET.period_ns / 48
    under, _ = sizer.judge_supply(run_at(edge - 0.01), SIZES, KIT, TARGET)
    over, _ = sizer.judge_supply(run_at(edge + 0.01), SIZES, KIT, TARGET)
    assert under.met and not over.met
    assert not over.held and "missed by" in over.describe()


def test_cell_allowance_by_hand():
    # tap buffers 33 * 27 fC, the SPGs 95 fC and the gates' 1 fF wire at 1.8 V, each in 5 ns, and the
    # pump's 38 uA come to 235.56 uA; the other 1064.44 uA over 5 ns is left to 48 cell events
    found = supply.terms(100.0, SIZES, BARE, WIRING, TARGET, tap_fc=27.0, spg_fc=95.0)
    assert supply.cell_allowance_fc(found, TARGET) == pytest.approx(1064.44 * 5 / 48)


@pytest.mark.parametrize("fc", [math.nan, 0.0, -5.0])
def test_no_charge_fails(fc):
    with pytest.raises(SizeError, match="no charge at lock"):
        sizer.judge_supply(run_at(fc), SIZES, KIT, TARGET)


def test_missing_corner_or_wiring_fails():
    with pytest.raises(SizeError, match="no corner"):
        sizer.judge_supply(Measured({"ff_warm": {"charge_fc": 100.0}}, wiring=WIRING), SIZES, KIT, TARGET)
    with pytest.raises(SizeError, match="wiring"):
        sizer.judge_supply(Measured({"ff_hot": {"charge_fc": 100.0}}), SIZES, KIT, TARGET)
    with pytest.raises(supply.SupplyError, match="no charge"):
        supply.terms(math.nan, SIZES, PARAMS, WIRING, TARGET)
