import re

import pytest

from novtap import design, views
from novtap.design import ROOT, DesignError
from novtap.netlist import cells


def trial(tmp_path, text):
    path = tmp_path / "trial.toml"
    path.write_text(text)
    return path


def test_one_netlist_per_cell(tmp_path):
    written = views.write_netlists("sky130", tmp_path)
    every = {**cells.CELLS, **cells.BLOCKS}
    assert sorted(path.name for path in written) == sorted(f"{name}.spice" for name in every)
    sizes = design.load("sky130")
    for name, writer in every.items():
        header, body = (tmp_path / "spice" / f"{name}.spice").read_text().split("\n", 1)
        assert header == f"* {name}: written by novtap views from design/sky130.toml"
        assert body == writer(sizes)


def test_design_file_option(tmp_path):
    text = (ROOT / "design" / "sky130.toml").read_text()
    text = re.sub(r"^m4 = \{.*\}$", "m4 = {w = 2.25, l = 0.15}", text, count=1, flags=re.M)
    path = trial(tmp_path, text)
    assert design.load("sky130", path)["pwscdc"]["m4"]["w"] == 2.25
    views.write_netlists("sky130", tmp_path, path)
    header, body = (tmp_path / "spice" / "pwscdc.spice").read_text().split("\n", 1)
    assert header == f"* pwscdc: written by novtap views from {path}"
    assert " w=2.25 " in next(line + " " for line in body.splitlines() if line.startswith("XM4 "))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        views.write_netlists("nokit", tmp_path)


def test_unknown_kit_with_design_file_fails(tmp_path):
    path = trial(tmp_path, (ROOT / "design" / "sky130.toml").read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        views.write_netlists("nokit", tmp_path, path)
    assert not (tmp_path / "spice").exists()


def test_design_file_without_kit_fails(tmp_path):
    path = trial(tmp_path, (ROOT / "design" / "sky130.toml").read_text().replace('kit = "sky130"\n', ""))
    with pytest.raises(DesignError, match="names no kit"):
        views.write_netlists("sky130", tmp_path, path)


def test_design_file_of_another_kit_fails(tmp_path):
    path = trial(tmp_path, 'kit = "nokit"\n')
    with pytest.raises(DesignError, match="is for kit 'nokit', not 'sky130'"):
        views.write_netlists("sky130", tmp_path, path)
