import pytest

from novtap import design
from novtap.layout import circuit
from novtap.netlist import cells


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            found[name[1:]] = (drain, gate, source, body, model, dict(p.split("=") for p in params))
    return found


def test_ports():
    sizes = design.load("sky130")
    assert cells.pwscdc(sizes).splitlines()[0] == ".subckt pwscdc IN1 IN2 EN VCN OUT VDD VSS"
    assert cells.spg(sizes).splitlines()[0] == ".subckt spg CLK VCN OUT VDD VSS"


def test_discharge_path_order():
    cell = devices(cells.pwscdc(design.load("sky130")))
    assert cell["M1"][:3] == ("OUTB", "IN1", "X")
    assert cell["M2"][:3] == ("OUTB", "IN2", "N2")
    assert cell["MEN"][:3] == ("N2", "EN", "X")
    assert cell["M4"][:3] == ("X", "VCN", "Y")
    assert cell["M3"][:3] == ("Y", "SW2", "VSS")
    assert cell["M5"][:3] == ("OUTB", "SW3", "VDD")
    assert cell["M6"][:3] == ("OUTB", "A", "K")
    assert cell["M6B"][:3] == ("K", "VSS", "VDD")


def test_sizes_reach_the_netlist():
    sizes = design.load("sky130")
    cell = devices(cells.pwscdc(sizes))
    assert float(cell["M4"][5]["w"]) == sizes["pwscdc"]["m4"]["w"]
    assert float(cell["M4"][5]["l"]) == sizes["pwscdc"]["m4"]["l"]
    assert float(cell["I1P"][5]["w"]) == sizes["pwscdc"]["inv1"]["wp"]


def test_bodies_on_rails():
    for writer in cells.CELLS.values():
        for drain, gate, source, body, model, _ in devices(writer(design.load("sky130"))).values():
            assert body == ("VSS" if "nfet" in model else "VDD")


def test_missing_size_fails():
    sizes = design.load("sky130")
    del sizes["pwscdc"]["m9"]
    with pytest.raises(design.DesignError, match="m9"):
        cells.pwscdc(sizes)


def test_garbled_size_fails():
    sizes = design.load("sky130")
    sizes["spg"]["m2"] = {"w": "wide", "l": 0.15}
    with pytest.raises(design.DesignError, match="m2"):
        cells.spg(sizes)


def test_wrong_kit_file_fails(tmp_path):
    other = tmp_path / "nokit.toml"
    other.write_text('kit = "nokit"\n')
    with pytest.raises(design.DesignError, match="nokit"):
        design.load("sky130", other)


def test_tap_buffer():
    sizes = design.load("sky130")
    parsed = circuit.parse(cells.tapbuf(sizes))
    assert list(parsed.ports) == ["IN", "OUT", "VDD", "VSS"]
    by_name = {d.name: d for d in parsed.devices}
    assert set(by_name) == {"I1N", "I1P", "I2N", "I2P"}
    assert by_name["I1N"].gate == "IN" and by_name["I2P"].drain == "OUT" and by_name["I2N"].gate == "MID"
    # the second inverter twice the first, so the input stays the 2 fF that the cell bench loads a stage with
    assert by_name["I2N"].w == 2 * by_name["I1N"].w and by_name["I2P"].w == 2 * by_name["I1P"].w
    with pytest.raises(design.DesignError, match=r"no \[tapbuf\] table"):
        cells.tapbuf({"pwscdc": sizes["pwscdc"]})
