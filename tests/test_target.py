import pytest

from novtap import target
from novtap.design import ROOT, DesignError

TEXT = (ROOT / "targets" / "vernier.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


def test_vernier_target():
    t = target.load(ROOT / "targets" / "vernier.toml")
    assert (t.kit, t.stages, t.period_ns, t.tap_load_ff) == ("sky130", 32, 5.0, 5.0)
    assert t.stage_ps == 156.25
    assert t.fast_ps == pytest.approx(132.8125) and t.slow_ps == pytest.approx(179.6875)


@pytest.mark.parametrize("edit, message", [
    (("stages = 32 ", ""), "field stages is missing"),
    (('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    (("period_ns = 5.0", 'period_ns = "5.0"'), "period_ns must be a number"),
    (("stages = 32", "stages = 32.5"), "stages must be an integer"),
    (("range_margin = 0.15", "range_margin = 0.95"), "range_margin = 0.95 is outside"),
    (("vdd = 1.8", "vdd = 0.4"), "vdd = 0.4 is outside"),
    (("vcn_min = 0.75", "vcn_min = 1.8"), "not below vdd"),
    (("vdd = 1.8", "vdd = 1.8\nvddd = 1.8"), "unknown field vddd"),
    (("vdd = 1.8", "vdd = [1.8"), "not valid TOML"),
])
def test_bad_target_fails(tmp_path, edit, message):
    old, new = edit
    assert old in TEXT
    with pytest.raises(DesignError, match=message):
        target.load(write(tmp_path, TEXT.replace(old, new, 1)))


def test_limits_just_inside_pass(tmp_path):
    text = TEXT.replace("range_margin = 0.15", "range_margin = 0.9").replace("vcn_min = 0.75", "vcn_min = 1.79")
    t = target.load(write(tmp_path, text))
    assert t.range_margin == 0.9 and t.vcn_min == 1.79


def test_missing_target_file_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read target file"):
        target.load(tmp_path / "absent.toml")
