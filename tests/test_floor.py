import pytest

from novtap import cli, floor, kit
from novtap.design import ROOT
from novtap.floor import Floor
from novtap.kit import KitError

CORNER = kit.Corner("ss_hot", "ss", 1.62, 100.0)


def floors(*values):
    return [Floor(f"c{k}", 40.0, value) for k, value in enumerate(values)]


# the deck as run

def test_deck_takes_the_corner_models_and_supply():
    text = floor.deck((ROOT / floor.DECK).read_text(), CORNER)
    lines = text.splitlines()
    assert lines[0].startswith("* pump floor")
    assert ".temp 100" in lines and ".param vdd=1.62" in lines
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert lines[-1] == ".end"


def test_deck_without_title_fails():
    with pytest.raises(KitError, match="title line"):
        floor.deck("VDD VDD 0 {vdd}\n.end\n", CORNER)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read the floor deck"):
        floor.run("sky130", tmp_path, deck_path=tmp_path / "none.sp")


def test_deck_in_utf16_fails(tmp_path):
    path = tmp_path / "pump_floor.sp"
    path.write_bytes(b"\xff\xfe" + "* floor\n".encode("utf-16-le"))
    with pytest.raises(KitError, match="not UTF-8"):
        floor.read_body(path)


# results

def test_results_of_a_run():
    text = "i_mid               =  4.000600e-05\ni_mid_ua = 4.0006000000e+01\nvcn_floor           =  1.533900e-01\n"
    assert kit.parse(text, floor.RESULTS, "run") == {"i_mid_ua": 40.006, "vcn_floor": 0.15339}


def test_run_without_floor_fails():
    # the measure finds no crossing of the 90% line, so ngspice prints no floor
    text = "i_mid_ua = 4.0006000000e+01\nError: measure  vcn_floor  when(WHEN) : out of interval\n"
    with pytest.raises(KitError, match="no value for vcn_floor .*out of interval"):
        kit.parse(text, floor.RESULTS, "run")


def test_garbled_floor_fails():
    with pytest.raises(KitError, match="vcn_floor has no number"):
        kit.parse("i_mid_ua = 40.0\nvcn_floor = x0.15\n", floor.RESULTS, "run")


# the target against the floor

@pytest.mark.parametrize("order", [1, -1])
def test_highest_floor_of_the_corners(order):
    assert floor.highest(floors(0.106, 0.153, 0.148)[::order]).vcn == 0.153


def test_no_corner_fails():
    with pytest.raises(KitError, match="no corner gave a floor"):
        floor.highest([])


def test_target_at_the_floor_passes():
    assert floor.check(floors(0.12, 0.153), 0.153).corner == "c1"


def test_target_just_under_the_floor_fails():
    with pytest.raises(KitError, match=r"vcn_min of 0.152 V is below the pump's floor of 0.153 V at c1"):
        floor.check(floors(0.12, 0.153), 0.152)


def test_wrong_kit_target_fails(tmp_path, capsys):
    path = tmp_path / "target.toml"
    path.write_text((ROOT / "targets" / "vernier.toml").read_text())
    assert cli.main(["vcn-floor", "nokit", "--target", str(path)]) == 2
    assert "is for kit 'sky130', not 'nokit'" in capsys.readouterr().err
