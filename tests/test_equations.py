import json
import math
from pathlib import Path

import pytest

from novtap import equations, model

CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "kit_fixture.json"
SIZES = json.loads(FIXTURE.read_text())["sizes"]
KIT = model.load_kit("sky130", FIXTURE, sizes=SIZES)
WIRING = {
    "pwscdc": {"OUTB": 5.0, "OUT": 4.0, "SW1": 2.0, "A": 2.5, "SW3": 3.0, "G": 1.0, "SW2": 1.5},
    "spg": {"OUTB": 3.0, "OUT": 3.5, "F1": 1.0, "F2": 1.2, "FB": 1.4},
}


def test_lock_point_meets_the_target():
    vcn = equations.lock_vcn(SIZES, KIT, "tt", WIRING)
    params = model.corner_parameters(KIT, "tt")
    assert model.stage_delay(SIZES, params, vcn, WIRING) == pytest.approx(equations.TARGET_PS, abs=0.01)


def test_no_lock_point_when_the_target_is_out_of_reach(monkeypatch):
    monkeypatch.setattr(equations, "TARGET_PS", 1.0)
    assert equations.lock_vcn(SIZES, KIT, "tt", WIRING) is None


def margins(first, second):
    keys = [key for key, _ in equations.MARGINS]
    return {
        "tt": {key: 100.0 for key in keys} | {"margin_5": first},
        "ss_hot": {key: 100.0 for key in keys} | {"margin_5": second},
    }


@pytest.mark.parametrize("first, second, corner", [(19.9, 25.0, "tt"), (25.0, 19.9, "ss_hot")])
def test_thin_margin_at_its_worst_corner(first, second, corner):
    ((value, label, worst),) = equations.thin(margins(first, second))
    assert (value, worst) == (19.9, corner)
    assert label.startswith("(5)")


def test_margin_at_the_limit_is_not_thin():
    assert equations.thin(margins(20.0, 30.0)) == []


def test_negative_margin_first():
    found = equations.thin(margins(-5.0, 10.0) | {"ff_hot": {key: 1.0 for key, _ in equations.MARGINS}})
    assert found[0][0] == -5.0
    assert all(a[0] <= b[0] for a, b in zip(found, found[1:]))
