import copy
import json
from pathlib import Path

import pytest

from novtap import model
from novtap.model import ModelError
from novtap.design import DesignError

CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "kit_fixture.json"
SIZES = json.loads(FIXTURE.read_text())["sizes"]
KIT = model.load_kit("sky130", FIXTURE, sizes=SIZES)
TT = KIT["corners"]["tt"]
WIRING = {
    "pwscdc": {"OUTB": 5.0, "OUT": 4.0, "SW1": 2.0, "A": 2.5, "SW3": 3.0, "G": 1.0, "SW2": 1.5},
    "spg": {"OUTB": 3.0, "OUT": 3.5, "F1": 1.0, "F2": 1.2, "FB": 1.4},
}


# fixture at tt: cg 10 and 8 fF/um2, cov 0.3 and 0.2 fF/um, cj 1.0 and 0.5 fF/um (n, p)
def n_gate(width, length=0.15):
    return 10 * width * length + 2 * 0.3 * width


def p_gate(width, length=0.15):
    return 8 * width * length + 2 * 0.2 * width


# cell nets by hand; gate loads leave out their driver's junctions
OUTB = (0.3 * (0.84 + 2.0) + 0.2 * (1.5 + 0.42) + 1.0 * (0.84 + 2.0) + 0.5 * (1.5 + 0.42)
        + n_gate(0.6) + p_gate(3.0) + 5.0)
# the fall adds the keeper behind its switch: half of M6B's channel and the junctions on K
KEEPER_NODE = 0.5 * (0.42 + 0.42)
FALL = (OUTB + 2 / 3 * 10 * 2.0 * 0.15 + 1 / 2 * 10 * 0.84 * 0.15 + 1 / 2 * 8 * 0.42 * 3.0
        + 1 / 2 * 8 * 0.42 * 3.0 + KEEPER_NODE)
RISE = OUTB + 1 / 2 * 10 * 0.84 * 0.15 + 1 / 2 * 10 * 2.0 * 0.15
# X (M1, MEN sources, M4 drain) and N2 (M2 source, MEN drain), junctions only
SHARE = 1.0 * (0.84 + 2.0 + 3.0) + 1.0 * (2.0 + 2.0)
OUT = n_gate(0.64) + p_gate(0.84) + n_gate(2.0) + 2.0 + 4.0
SW1 = n_gate(0.84) + p_gate(1.2) + n_gate(0.42) + p_gate(1.2) + 2.0
A = n_gate(0.84) + p_gate(1.2) + p_gate(0.42, 3.0) + 2.5
SW3 = p_gate(1.5) + n_gate(0.42) + p_gate(1.2) + 3.0
G = n_gate(2.0) + p_gate(0.42) + 1.0
SW2 = n_gate(3.0) + 1.5

# SPG nets by hand
FEEDBACK_GATES = n_gate(0.42, 0.35) + p_gate(0.42, 0.35)
F1 = FEEDBACK_GATES + 1.0
F2 = FEEDBACK_GATES + 1.2
FB = p_gate(1.0) + 1.4
SPG_OUT = n_gate(0.42, 1.0) + p_gate(0.42, 1.0) + FEEDBACK_GATES + n_gate(0.84) + 3.5
SPG_OUTB = (n_gate(0.65) + p_gate(1.0) + 1.3 * 0.84 + 0.7 * 1.0 + 1.3 * 0.42 + 0.7 * 0.42
            + 1 / 2 * 10 * 0.84 * 0.15 + 3.0)


def close(value):
    return pytest.approx(value, rel=1e-9)


# equations at VCN 1.0 V, tt: stack 200 uA, keeper 20 uA, M5 500 uA, VM1 0.95 V

def test_fall_of_outb():
    # IN2 rises over INV1's 60 ps output ramp and the stack opens between 0.4 and 0.6 of the supply,
    # so the keeper's 20 uA moves the mean start by 0.1 * 60 * 20 / 200 ps past half the supply
    expected = 1000 * (FALL * (1.8 - 0.95) - SHARE * 0.95 + 10 * 2.0 * 0.15) / (200 - 20) + 0.1 * 60 * 20 / 200
    assert model.t_phl_out(SIZES, TT, 1.0, WIRING) == close(expected)


def test_inv1_rise():
    ramp = 1000 * FALL * 1.8 / 180
    at_200, at_800 = 40 + 1.2 * OUT, 100 + 1.5 * OUT
    expected = at_200 + (ramp - 200) / 600 * (at_800 - at_200)
    assert model.t_inv1(SIZES, TT, 1.0, WIRING) == close(expected)
    assert model.stage_delay(SIZES, TT, 1.0, WIRING) == close(
        model.t_phl_out(SIZES, TT, 1.0, WIRING) + expected)


def test_rise_of_outb():
    assert model.t_plh_out(SIZES, TT, 1.0, WIRING) == close(1000 * (RISE + SHARE) * 0.95 / 500)


def test_pulse_width():
    # INV3 sees SW1 at INV2's 100 ps output ramp, a quarter of the way from 50 to 200 ps in the fixture's delays
    expected = (60 + 3 * SW1) + (30 + 2 * A) + (20 + 1.5 * SW3) + 1000 * (RISE + SHARE) * 0.95 / 500 + (50 + 2.5 * OUT)
    assert model.pulse_width(SIZES, TT, 1.0, WIRING) == close(expected)


def test_spg_width():
    expected = ((100 + 4 * F1) + (40 + 3 * F2) + (30 + 2 * FB) + 1000 * SPG_OUTB * 0.88 / (300 - 30)
                + (60 + 2.5 * SPG_OUT))
    terms = model.predict(SIZES, KIT, "tt", 1.0, WIRING)
    assert terms["spg_width"] == close(expected)


def test_vcn_between_grid_points():
    # stack 250 uA and VM1 0.925 V at 1.1 V
    expected = 1000 * (FALL * (1.8 - 0.925) - SHARE * 0.925 + 10 * 2.0 * 0.15) / (250 - 20) + 0.1 * 60 * 20 / 250
    # the keeper's kink falls inside one step of the integration
    assert model.t_phl_out(SIZES, TT, 1.1, WIRING) == pytest.approx(expected, abs=0.01)


def test_margin_5():
    expected = (30 + 2 * A) + (20 + 1.5 * SW3) - (30 + 2 * G) - (15 + 1 * SW2)
    assert model.predict(SIZES, KIT, "tt", 1.0, WIRING)["margin_5"] == close(expected)


def test_margins_reduce_to_their_terms():
    t = model.predict(SIZES, KIT, "tt", 1.0, WIRING)
    assert t["margin_6"] == close(t["stage_delay"] + t["t_nand_rise"] + 1.1 * t["t_inv2_rise"])
    assert t["margin_7"] == close(t["stage_delay"] + t["t_inv1"] + t["t_inv2_fall"] + t["t_inv5_fall"]
                                  - t["t_inv1_fall"])
    assert t["margin_8_width"] == close(t["spg_width"] - t["pulse_width"])
    assert t["margin_8_inv1"] == close(t["t_phl_out"] - t["t_inv1"])
    assert t["margin_9"] == close(31 * t["stage_delay"] - t["t_inv3_rise"] - t["t_plh_out"] - t["t_inv1"]
                                  - t["t_nand_rise"])


@pytest.mark.parametrize("margin, term, slope", [
    ("margin_5", "t_inv4_fall", 1),
    ("margin_6", "pulse_width", -1),
    ("margin_7", "pulse_width", -1),
    ("margin_8_width", "spg_width", 1),
    ("margin_8_inv1", "t_inv1", -1),
    ("margin_9", "t_plh_out", -1),
])
@pytest.mark.parametrize("target", [0.1, -0.1])
def test_margin_sign(margin, term, slope, target):
    terms = model.predict(SIZES, KIT, "tt", 1.0, WIRING)
    terms[term] += (target - terms[margin]) / slope
    assert model.margins(terms)[margin] == pytest.approx(target, abs=1e-9)


def test_predict_matches_the_equations():
    terms = model.predict(SIZES, KIT, "ss_hot", 1.3, WIRING)
    params = KIT["corners"]["ss_hot"]
    assert terms["t_phl_out"] == close(model.t_phl_out(SIZES, params, 1.3, WIRING))
    assert terms["stage_delay"] == close(model.stage_delay(SIZES, params, 1.3, WIRING))
    assert terms["pulse_width"] == close(model.pulse_width(SIZES, params, 1.3, WIRING))


# limits

def test_vcn_range():
    model.t_phl_out(SIZES, TT, 0.8, WIRING)
    with pytest.raises(ModelError, match="outside"):
        model.t_phl_out(SIZES, TT, 0.79, WIRING)

    # ss grid stops at 1.6 V, extended to the 1.62 V supply
    ss = KIT["corners"]["ss_cold"]
    model.t_phl_out(SIZES, ss, 1.62, WIRING)
    with pytest.raises(ModelError, match="outside"):
        model.t_phl_out(SIZES, ss, 1.63, WIRING)


def test_keeper_against_the_stack():
    params = copy.deepcopy(TT)
    params["i_m6_ua"] = 199.9
    model.t_phl_out(SIZES, params, 1.0, WIRING)
    params["i_m6_ua"] = 200.0
    with pytest.raises(ModelError, match="does not fire"):
        model.t_phl_out(SIZES, params, 1.0, WIRING)


def test_spg_keeper_against_its_pull_up():
    params = copy.deepcopy(TT)
    params["spg"]["i_keep_ua"] = 299.9
    model.spg_width_terms(SIZES, params, 1.0, WIRING)
    params["spg"]["i_keep_ua"] = 300.0
    with pytest.raises(ModelError, match="does not end"):
        model.spg_width_terms(SIZES, params, 1.0, WIRING)


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="no corner 'tt_hot'"):
        model.predict(SIZES, KIT, "tt_hot", 1.0, WIRING)


def test_missing_wiring_cell_fails():
    with pytest.raises(ModelError, match="no cell 'spg'"):
        model.predict(SIZES, KIT, "tt", 1.0, {"pwscdc": {}})


# loads

def test_fanout_of_outb():
    table = model.fanout("pwscdc", SIZES)
    found = {(device.name, terminal) for device, terminal in table["OUTB"]}
    assert found == {("M1", "drain"), ("M2", "drain"), ("M5", "drain"), ("M6", "drain"),
                     ("I1N", "gate"), ("I1P", "gate")}
    assert ("M2", "gate") in {(device.name, terminal) for device, terminal in table["OUT"]}
    assert ("M1", "gate") in {(device.name, terminal) for device, terminal in model.fanout("spg", SIZES)["OUT"]}


@pytest.mark.parametrize("ramp, delay", [(125, 25 + 7.5), (20, 25), (50, 25), (1400, 25 + 75 + 60)])
def test_gate_reads_its_input_ramp(ramp, delay):
    # fixture: INV3 rise 25, 40 and 100 ps at ramps of 50, 200 and 800 ps, 2 ps/fF, slew 100 ps
    assert model._gate(TT, "gates.inv3_rise", 0.0, 1.0, ramp) == (pytest.approx(delay), 100.0)
    assert model._gate(TT, "gates.inv3_rise", 2.0, 1.0, ramp)[0] == pytest.approx(delay + 4.0)


def test_gate_entry_of_the_wrong_shape_fails(tmp_path):
    path = write_kit(tmp_path, lambda data: data["corners"]["tt"]["gates"]["inv2_fall"]["t0_ps"].__setitem__(1, 5.0))
    with pytest.raises(ModelError, match="inv2_fall.t0_ps"):
        model.load_kit("sky130", path, sizes=SIZES)


def ramp_params():
    # current rises linearly with M2's gate from 0 to 100 uA over a 1 V supply
    return {"vdd": 1.0, "vt_v": {"n": 0.0}, "i_m6_ua": 0.0, "vcn_v": [0.0, 1.0], "i_stack_ua": [100.0, 100.0],
            "i_stack_gate": {"gate_v": [1.0], "ua": [[100.0, 100.0]]}}


@pytest.mark.parametrize("charge, delay", [
    (2.0, (2000 * 2.0 * 100 / 100) ** 0.5 - 50),   # taken during the 100 ps ramp, 100 t^2 / 2s
    (10.0, 150 - 50),                               # 5 fC in the ramp, 5 fC at 100 uA after it
])
def test_discharge_over_the_input_ramp(charge, delay):
    assert model.discharge_time(ramp_params(), 0.5, charge, 100.0, steps=2000) == pytest.approx(delay, abs=0.05)


def test_discharge_with_a_step_input():
    assert model.discharge_time(ramp_params(), 0.5, 10.0, 0.0) == pytest.approx(100.0)


def test_stack_gate_table_of_the_wrong_shape_fails(tmp_path):
    path = write_kit(tmp_path, lambda data: data["corners"]["tt"]["i_stack_gate"]["ua"].pop())
    with pytest.raises(ModelError, match="i_stack_gate.ua"):
        model.load_kit("sky130", path, sizes=SIZES)


def test_net_caps():
    assert model.net_cap("pwscdc", "OUT", SIZES, TT, WIRING, junctions=False) == close(OUT)
    assert model.net_cap("pwscdc", "SW1", SIZES, TT, WIRING, junctions=False) == close(SW1)
    assert model.net_cap("spg", "FB", SIZES, TT, WIRING, junctions=False) == close(FB)

    # with junctions: INV1's drains on OUT, M1, MEN and M4 on X
    assert model.net_cap("pwscdc", "OUT", SIZES, TT, WIRING) == close(OUT + 1.0 * 0.6 + 0.5 * 3.0)
    assert model.net_cap("pwscdc", "X", SIZES, TT, WIRING) == close(1.0 * (0.84 + 2.0 + 3.0))


def test_shared_cap():
    assert model.shared_cap(SIZES, TT, WIRING) == close(SHARE)


def test_sharing_alone_past_the_threshold_fails():
    params = copy.deepcopy(TT)
    params["cj_ff_um"]["n"] = 10.0
    with pytest.raises(ModelError, match="charge sharing"):
        model.t_phl_out(SIZES, params, 1.0, WIRING)


# kit file

def write_kit(tmp_path, change):
    data = json.loads(FIXTURE.read_text())
    change(data)
    path = tmp_path / "kit.json"
    path.write_text(json.dumps(data))
    return path


def test_unknown_kit_fails():
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        model.load_kit("nokit", FIXTURE)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read kit file"):
        model.load_kit("sky130", tmp_path / "none.json")


def test_garbled_kit_file_fails(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text(FIXTURE.read_text()[:200])
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_kit("sky130", path)


def test_kit_file_in_utf16_fails(tmp_path):
    path = tmp_path / "kit.json"
    path.write_bytes(b"\xff\xfe" + FIXTURE.read_text().encode("utf-16-le"))
    with pytest.raises(ModelError) as caught:
        model.load_kit("sky130", path, sizes=SIZES)
    assert str(caught.value) == f"kit file {path} is not UTF-8 text (invalid start byte at byte 0)"


def test_limits_file_in_utf16_fails(tmp_path, monkeypatch):
    limits = tmp_path / "signoff" / "vernier_sky130.limits.toml"
    limits.parent.mkdir()
    limits.write_bytes(b"\xff\xfe" + "[[corner]]\nname = 'tt'\n".encode("utf-16-le"))
    monkeypatch.setenv("NOVTAP_PROJECT", str(tmp_path))
    with pytest.raises(ModelError) as caught:
        model.corner_names("sky130")
    assert str(caught.value) == f"limits file {limits} is not UTF-8 text (invalid start byte at byte 0)"


def test_kit_file_for_another_kit_fails(tmp_path):
    path = write_kit(tmp_path, lambda data: data.update(kit="nokit"))
    with pytest.raises(ModelError, match="for kit 'nokit', not 'sky130'"):
        model.load_kit("sky130", path, sizes=SIZES)


def test_missing_corner_fails(tmp_path):
    path = write_kit(tmp_path, lambda data: data["corners"].pop("ss_hot"))
    with pytest.raises(ModelError, match="no corner 'ss_hot'"):
        model.load_kit("sky130", path, sizes=SIZES)


def test_short_curve_fails(tmp_path):
    path = write_kit(tmp_path, lambda data: data["corners"]["ff_hot"]["i_stack_ua"].pop())
    with pytest.raises(ModelError, match="ff_hot: 'i_stack_ua' has 5 points, not 6"):
        model.load_kit("sky130", path, sizes=SIZES)


def test_other_sizes_fail(tmp_path):
    sizes = copy.deepcopy(SIZES)
    sizes["pwscdc"]["m4"]["w"] = 3.5
    with pytest.raises(ModelError, match=r"other sizes .*pwscdc\.m4"):
        model.load_kit("sky130", FIXTURE, sizes=sizes)

    # against the design file itself
    path = write_kit(tmp_path, lambda data: data["sizes"]["spg"]["m2"].update(w=99.0))
    with pytest.raises(ModelError, match=r"other sizes .*spg\.m2"):
        model.load_kit("sky130", path)


# wiring

def test_wiring_reader():
    wiring = model.read_wiring(CASES / "wiring.spice")
    assert wiring["pwscdc"] == pytest.approx({"OUTB": 3.25, "OUT": 1.5, "VSS": 2.0, "VDD": 0.5, "SW1": 0.25})
    assert wiring["spg"] == pytest.approx({"OUT": 3.0, "VSS": 3.0})


@pytest.mark.parametrize("case", ["wiring_short.spice", "wiring_value.spice"])
def test_garbled_wiring_fails(case):
    with pytest.raises(ModelError, match=f"{case}:4: garbled capacitor line"):
        model.read_wiring(CASES / case)


def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read extracted netlist"):
        model.read_wiring(tmp_path / "pwscdc.spice")


def test_margin_5_threshold_by_hand():
    kit = copy.deepcopy(KIT)
    tt = kit["corners"]["tt"]
    tt["vt_v"] = {"n": 0.3, "p": 0.6}
    tt["gates"]["inv5_fall"]["slew0_ps"] = [60.0, 60.0, 60.0]
    t = model.predict(SIZES, kit, "tt", 1.0, WIRING)
    # SW2 (60 ps ramp) crosses 0.3 V (0.9 - 0.3) / 1.8 * 60 = 20 ps after half the supply, and SW3
    # (100 ps ramp) crosses 1.2 V (0.9 - 0.6) / 1.8 * 100 ps before it
    assert t["margin_5_threshold"] == close(t["margin_5"] - 20.0 - 100 / 6)


def test_margin_5_threshold_reads_the_nand_at_sw1s_ramp():
    params = copy.deepcopy(TT)
    nand = params["gates"]["nand_rise"]
    nand["t0_ps"] = [30.0, 60.0, 180.0]
    nand["slew0_ps"] = [250.0, 250.0, 250.0]
    # the NAND takes 40 ps at SW1's 100 ps ramp (70 ps at G's own 250 ps); SW2 and SW3, both 100 ps
    # ramps, cross their thresholds (0.9 - 0.5) / 1.8 * 100 ps after and before half the supply
    expected = (30 + 2 * A) + (20 + 1.5 * SW3) - (40 + 2 * G) - (15 + 1 * SW2) - 2 * 0.4 / 1.8 * 100
    assert model.margin_5_threshold(SIZES, params, 1.0, WIRING) == close(expected)


def test_figures_reach_down_to_their_first_point_only():
    params = {"vcn_v": [0.7, 0.8, 1.0], "vdd": 1.8}
    assert model.above_floor(params, 0.7)
    assert not model.above_floor(params, 0.7 - 1e-6)
