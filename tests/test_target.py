import pytest

from novtap import cli, sizer, target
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
    (("stages = 32", "stages = 1"), "stages = 1 is outside 2 to 1024"),
    (("vdd = 1.8", "vdd = true"), "vdd must be a number"),
    (("range_margin = 0.15", "range_margin = 0.95"), "range_margin = 0.95 is outside"),
    (("vdd = 1.8", "vdd = 0.4"), "vdd = 0.4 is outside"),
    (("vcn_min = 0.16", "vcn_min = 1.8"), "not below vdd"),
    (("vdd = 1.8", "vdd = 1.8\nvddd = 1.8"), "unknown field vddd"),
    (("vdd = 1.8", "vdd = [1.8"), "not valid TOML"),
])
def test_bad_target_fails(tmp_path, edit, message):
    old, new = edit
    assert old in TEXT
    with pytest.raises(DesignError, match=message):
        target.load(write(tmp_path, TEXT.replace(old, new, 1)))


def test_limits_just_inside_pass(tmp_path):
    text = TEXT.replace("range_margin = 0.15", "range_margin = 0.9").replace("vcn_min = 0.16", "vcn_min = 1.79")
    t = target.load(write(tmp_path, text))
    assert t.range_margin == 0.9 and t.vcn_min == 1.79


def test_fewest_stages_pass(tmp_path):
    assert target.load(write(tmp_path, TEXT.replace("stages = 32", "stages = 2"))).stages == 2


def test_budget_and_margin_just_above_zero_pass(tmp_path):
    text = TEXT.replace("supply_ma = 1.3", "supply_ma = 0.001").replace("range_margin = 0.15", "range_margin = 0.001")
    t = target.load(write(tmp_path, text))
    assert (t.supply_ma, t.range_margin) == (0.001, 0.001)


def test_other_fields_still_take_their_lowest(tmp_path):
    text = TEXT.replace("tap_load_ff = 5.0", "tap_load_ff = 0.0").replace("vcn_min = 0.16", "vcn_min = 0.0")
    t = target.load(write(tmp_path, text))
    assert (t.tap_load_ff, t.vcn_min) == (0.0, 0.0)


# the sizer's command: one line that names the file, and no design written

def size(path, capsys, monkeypatch):
    # the sizer is stubbed to fail, because a target let through would start its ngspice runs
    def reached(*args, **kwargs):
        raise AssertionError(f"{path} reached the sizer")

    monkeypatch.setattr(sizer, "size", reached)
    out = path.parent / "design.toml"
    status = cli.main(["size", str(path), "--kit", "sky130", "--out", str(out)])
    assert not out.exists()
    return status, capsys.readouterr().err


@pytest.mark.parametrize("line, field, reason", [
    ("supply_ma = 1.3", "supply_ma", "a budget of no current cannot be met"),
    ("range_margin = 0.15", "range_margin",
     "a margin of zero leaves no tuning range, and the loop could not lock over the corners"),
])
def test_zero_budget_or_margin_fails(tmp_path, capsys, monkeypatch, line, field, reason):
    path = write(tmp_path, TEXT.replace(line, f"{field} = 0.0"))
    expected = f"novtap: target file {path}: field {field} = 0.0 must be above 0, because {reason}\n"
    assert size(path, capsys, monkeypatch) == (2, expected)


def test_target_file_in_utf16_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "target.toml"
    path.write_bytes(b"\xff\xfe" + TEXT.encode("utf-16-le"))
    expected = f"novtap: target file {path} is not UTF-8 text (invalid start byte at byte 0)\n"
    assert size(path, capsys, monkeypatch) == (2, expected)


def test_missing_target_file_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read target file"):
        target.load(tmp_path / "absent.toml")
