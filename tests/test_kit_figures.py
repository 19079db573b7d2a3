import json
from pathlib import Path

import pytest

KIT = json.loads((Path(__file__).parent.parent / "novtap" / "kits" / "sky130.json").read_text())
TT = KIT["corners"]["tt"]

# oxide of the 1.8 V devices in the kit's model cards, 4.148 nm
OXIDE_FF_UM2 = 3.9 * 8.854e-3 / 4.148e-3


def test_gate_capacitance_against_the_oxide():
    # inversion-layer and poly depletion take a few percent off the oxide's own capacitance
    for kind in ("n", "p"):
        assert TT["cg_ff_um2"][kind] == pytest.approx(OXIDE_FF_UM2, rel=0.12)


def test_threshold_against_the_cell_bench_reference():
    # the cell bench's own diode references read 0.6377 and 0.6537 V at tt (M3 and M5 thresholds)
    assert TT["vt_v"]["n"] == pytest.approx(0.6377, abs=0.005)
    assert TT["vt_v"]["p"] == pytest.approx(1.8 - 1.1463, abs=0.005)


def test_stack_current_rises_with_vcn_at_every_corner():
    for corner in KIT["corners"].values():
        currents = corner["i_stack_ua"]
        assert all(high > low for low, high in zip(currents, currents[1:]))
