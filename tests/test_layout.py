import json

import pytest

from novtap import design, layout
from novtap.layout import circuit, magic
from novtap.netlist import cells


def test_build_writes_gds_per_cell(tmp_path):
    written = layout.build("sky130", tmp_path)

    assert set(written) == set(cells.CELLS) | set(cells.BLOCKS)
    for name, gds in written.items():
        assert gds == (tmp_path / "gds" / f"{name}.gds").resolve()
        assert gds.stat().st_size > 0
        assert (tmp_path / "layout" / f"{name}.tcl").is_file()
        summary = json.loads((tmp_path / "layout" / f"{name}.json").read_text())
        assert summary["width_um"] > 0 and summary["height_um"] > 0


def test_devices_come_from_netlist_writer():
    sizes = design.load("sky130")
    tiles = layout.plan("sky130")
    for name, writer in cells.CELLS.items():
        names = [line.split()[0][1:] for line in writer(sizes).splitlines() if line.startswith("X")]
        assert sorted(p.device.name for p in tiles[name].devices) == sorted(names)
        assert tiles[name].ports == tuple(cells.PORTS[name])


def test_missing_design_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        layout.build("sky130", tmp_path, path=tmp_path / "absent.toml")
    assert not (tmp_path / "gds").exists()


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "sky130.toml"
    garbled.write_text('kit = "sky130"\n[pwscdc\nm1 = {w = 0.84')
    with pytest.raises(design.DesignError, match="not valid TOML"):
        layout.build("sky130", tmp_path, path=garbled)


def test_design_without_sizes_fails(tmp_path):
    empty = tmp_path / "sky130.toml"
    empty.write_text('kit = "sky130"\nvdd = 1.8\n')
    with pytest.raises(design.DesignError):
        layout.build("sky130", tmp_path, path=empty)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(design.DesignError, match="nokit"):
        layout.build("nokit", tmp_path)


def test_device_under_kit_minimum_fails():
    text = ".subckt tiny A VDD VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.3 l=0.15\n.ends tiny\n"
    with pytest.raises(design.DesignError, match="kit minimum"):
        layout.tile.plan(circuit.parse(text))


def test_magic_error_raises(tmp_path):
    text = magic.script("broken", [("m1", 0, 0, 1000, 480)], [], tmp_path / "broken.gds", (1000, 480))
    script = tmp_path / "broken.tcl"
    script.write_text(text.replace("drc off", "drc off\n    no_such_command"))
    with pytest.raises(magic.MagicError, match="exited with 2"):
        magic.run(script, tmp_path / "broken.gds")


def test_unwritable_gds_raises(tmp_path):
    gds = tmp_path / "absent" / "cell.gds"
    script = tmp_path / "cell.tcl"
    script.write_text(magic.script("cell", [("m1", 0, 0, 1000, 480)], [], gds, (1000, 480)))
    with pytest.raises(magic.MagicError, match="no GDS"):
        magic.run(script, gds)


def test_magic_without_kit_raises(tmp_path, monkeypatch):
    # without its rc file Magic paints nothing and only says so
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(layout.LayoutError, match="bounding box"):
        layout.build("sky130", tmp_path)


def test_rail_net_on_a_far_gate_reaches_its_track():
    # M6B of the delay cell: a PMOS whose gate is on VSS, so VSS needs a track up from its rail
    text = (".subckt weak A VDD VSS\n"
            "XMN A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XMP A VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1\n.ends weak\n")
    planned = layout.tile.plan(circuit.parse(text))
    track, _ = planned.tracks["VSS"]
    anchors = [c for c in planned.columns if c.net == "VSS" and c.rail and c.track]
    assert len(anchors) == 1
    shapes, _ = layout.drawing.draw(planned)
    vias = [s for s in shapes if s[0] == "via1" and s[1] < anchors[0].x < s[3] and s[2] < track < s[4]]
    assert len(vias) == 1


PAIR = (".subckt pair A Y B VDD VSS\n"
        "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
        "XMB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends pair\n")


def test_given_order_is_kept():
    cell = circuit.parse(PAIR)
    for order in ([("MB", None), ("MN", "MP")], [("MN", "MP"), ("MB", None)]):
        planned = layout.tile.plan(cell, order=order)
        x = {p.device.name: p.x0 for p in planned.devices}
        first, second = order[0][0], order[1][0]
        assert x[first] < x[second]
        assert x["MN"] == x["MP"]


@pytest.mark.parametrize("order, message", [
    ([("MN", "MP")], "leaves out"),
    ([("MN", "MP"), ("MB", None), ("MX", None)], "unknown"),
    ([("MN", "MP"), ("MB", None), ("MB", None)], "doubles"),
    ([("MP", "MN"), ("MB", None)], "row"),
])
def test_bad_order_fails(order, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.tile.plan(circuit.parse(PAIR), order=order)


def _reference_spread(slots, weights, full_width):
    # the placement cost read through Placed's own properties, as the placer first did
    tile = layout.tile
    first = tile.R.TAP_INSET + tile.R.DIFF_CUT_END + tile.R.CUT // 2
    last, width = [None, None], 0
    for slot in slots:
        x = first
        for row, placed in enumerate(slot):
            if placed and last[row]:
                x = max(x, last[row].next_start(placed))
        for row, placed in enumerate(slot):
            if placed:
                placed.x0, last[row] = x, placed
                width = max(width, placed.right)
    pins = {}
    for placed in (p for slot in slots for p in slot if p):
        rail = tile.RAILS[placed.device.kind]
        for k in range(placed.fingers + 1):
            if placed.sd_net(k) != rail:
                pins.setdefault(placed.sd_net(k), []).append(placed.sd(k))
        if placed.device.gate != rail:
            pins.setdefault(placed.device.gate, []).append(placed.gate_column)
    cost = tile.AREA_WEIGHT * width
    for net, xs in pins.items():
        if net not in full_width and net not in tile.RAILS.values():
            cost += weights.get(net, tile.QUIET) * (max(xs) - min(xs))
    return cost


def test_placement_cost_matches_the_devices_own_figures():
    import random
    tile = layout.tile
    cell = circuit.parse(cells.pwscdc(design.load("sky130")))
    n = [d for d in cell.devices if d.kind == "n"]
    p = [d for d in cell.devices if d.kind == "p"]
    rng = random.Random(3)
    weights = {"OUTB": 3.0, "OUT": 2.0}
    for _ in range(50):
        rng.shuffle(n)
        rng.shuffle(p)
        state = [[a, rng.random() < 0.5, b, rng.random() < 0.5] for a, b in zip(n + [None] * len(p), p + [None] * len(n))]
        state = [slot for slot in state if slot[0] or slot[2]]
        fast = tile._spread(tile._slots(state), weights, ("VCN",))
        assert fast == _reference_spread(tile._slots(state), weights, ("VCN",))


def test_arming_order_names_every_device_once():
    names = [d.name for d in circuit.parse(cells.ringarm(design.load("sky130"))).devices]
    slots = layout.ORDER["ringarm"]
    placed = [name for slot in slots for name in slot]
    assert sorted(placed) == sorted(names)
    # each slot pairs an NMOS with the PMOS on the same input
    kinds = {d.name: d for d in circuit.parse(cells.ringarm(design.load("sky130"))).devices}
    assert all(kinds[n].kind == "n" and kinds[p].kind == "p" and kinds[n].gate == kinds[p].gate for n, p in slots)
