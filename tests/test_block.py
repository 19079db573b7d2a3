import pytest

from novtap import design, layout
from novtap.design import ROOT
from novtap.layout import block, circuit
from novtap.netlist import cells


@pytest.fixture(scope="module")
def tiles():
    return layout.plan("sky130")


@pytest.fixture(scope="module")
def ring(tiles):
    return block.plan(tiles)


def _length(wire):
    # metal3 from the tap input past OUT to the level, metal4 along it, metal3 down to IN2
    tap, out, level, in2 = wire
    ys = (tap[1], out[1], level[1])
    return max(ys) - min(ys) + abs(level[0] - out[0]) + abs(level[1] - in2[1])


def test_ports_in_schematic_order(ring):
    assert [label[0] for label in ring.labels] == cells.PORTS["ring_line"]
    assert [label[1] for label in ring.labels] == list(range(1, 38))


def test_taps_leave_at_the_edge_of_their_row(ring):
    taps = {label[0]: label for label in ring.labels if label[0].startswith("TAP")}
    for k in range(1, 17):
        assert taps[f"TAP{k}"][4] == 0
    for k in range(17, 33):
        assert taps[f"TAP{k}"][6] == ring.height


def test_every_stage_has_the_same_wire_to_the_next(ring):
    straight = {k: _length(ring.chain[k]) for k in ring.chain if k not in (16, 32)}
    assert len(straight) == 30
    assert len(set(straight.values())) == 1
    assert _length(ring.chain[16]) == _length(ring.chain[32])


def test_return_wire_is_shorter_than_a_stage(ring, tiles):
    _, (x0, _), (x1, _), _ = ring.chain[32]
    assert abs(x1 - x0) < tiles["pwscdc"].width / 2


def test_stage_one_enable_stands_apart(ring, tiles):
    stage = tiles["pwscdc"]
    en = ring.stages[1].point(0, stage.tracks["EN"][0])[1]
    gap_left = ring.stages[1].x + stage.width
    gap_right = ring.stages[2].x
    across = [s for s in ring.shapes if s[0] == "m2" and s[1] <= gap_left and s[3] >= gap_right and s[2] < en < s[4]]
    assert not across
    # the next gap is bridged
    later = ring.stages[3].x
    bridged = [s for s in ring.shapes if s[0] == "m2" and s[1] <= ring.stages[2].x + stage.width and s[3] >= later
               and s[2] < en < s[4]]
    assert bridged


def test_block_needs_every_cell(tiles):
    partial = {name: tile for name, tile in tiles.items() if name != "tapbuf"}
    with pytest.raises(layout.LayoutError, match="tapbuf"):
        block.plan(partial)


def test_crowded_pin_has_no_spot():
    text = (".subckt crowd A B Y VDD VSS\n"
            "XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XM2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
            "XM4 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n.ends crowd\n")
    cell = block._cell(layout.tile.plan(circuit.parse(text)))
    track, extent = cell.pins["A"]
    # a metal2 shape of another net over the whole track leaves no room
    cell.m2.append(("B", (extent[0] - 1000, track - 100, extent[1] + 1000, track + 100)))
    with pytest.raises(layout.LayoutError, match="no room for a via2 on A"):
        block.spot(cell, "A", 0)


def test_unknown_pin_fails(tiles):
    with pytest.raises(layout.LayoutError, match="no port NOPE"):
        block.spot(block._cell(tiles["tapbuf"]), "NOPE", 0)


def test_short_metal3_is_refused():
    drawn = block.Block("short", 1000, 1000)
    with pytest.raises(layout.LayoutError, match="least area"):
        drawn.metal3(0, 0, block.LEAST - 10)
    drawn.metal3(0, 0, block.LEAST)


def test_short_jog_is_drawn_at_least_length():
    drawn = block.Block("jog", 1000, 1000)
    drawn.jog4(700, 420, 300)
    drawn.jog4(420, 700, 900)
    drawn.jog4(0, block.LEAST + 100, 600)
    shapes = [shape[1:] for shape in drawn.shapes if shape[0] == "m4"]
    half = block.WIRE // 2
    assert shapes[0] == (560 - block.LEAST // 2, 300 - half, 560 + block.LEAST // 2, 300 + half)
    assert shapes[1] == (560 - block.LEAST // 2, 900 - half, 560 + block.LEAST // 2, 900 + half)
    assert shapes[2] == (0, 600 - half, block.LEAST + 100, 600 + half)


def test_ring_netlist_closes_on_stage_one():
    text = cells.ring_line(design.load("sky130"))
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    assert lines["X1"] == ["P0", "O32", "RING_EN", "VCN", "O1", "VDD", "VSS", "pwscdc"]
    for k in range(2, 33):
        assert lines[f"X{k}"] == ["VSS", f"O{k - 1}", "VDD", "VCN", f"O{k}", "VDD", "VSS", "pwscdc"]
    for k in range(1, 33):
        assert lines[f"XT{k}"] == [f"O{k}", f"TAP{k}", "VDD", "VSS", "tapbuf"]
    assert lines["XA"] == ["TRIG", "RING_EN", "FIRE", "VDD", "VSS", "ringarm"]
    assert lines["XS"] == ["FIRE", "VCN", "P0", "VDD", "VSS", "spg"]
    assert len(lines) == 66


def test_jogs_that_would_join_are_refused(tmp_path):
    # M4, M8 and M9 as long as 0.3 um and wider in proportion put OUT 27 um from the next IN2,
    # more than the 25 um pitch of that cell
    text = (ROOT / "design" / "sky130.toml").read_text()
    cell = text.index("[pwscdc]"), text.index("[spg]")
    part = text[cell[0]:cell[1]]
    for old, new in (("m4 = {w = 3.1, l = 0.15}", "m4 = {w = 6.2, l = 0.3}"),
                     ("m8 = {w = 4.0, l = 0.15}", "m8 = {w = 8.0, l = 0.3}"),
                     ("m9 = {w = 2.5, l = 0.15}", "m9 = {w = 5.0, l = 0.3}")):
        assert old in part
        part = part.replace(old, new)
    path = tmp_path / "sky130.toml"
    path.write_text(text[:cell[0]] + part + text[cell[1]:])
    with pytest.raises(layout.LayoutError, match="jogs of stages 1 and 32 at y .* overlap"):
        block.plan(layout.plan("sky130", path))


@pytest.mark.parametrize("order", [1, -1])
def test_short_jog_counts_at_its_drawn_length(order):
    # a 100 nm jog is drawn 500 nm long, which brings it within 290 nm of the next one
    drawn = block.Block("spacing", 10000, 1000)
    jogs = [((1000, 0), (1100, 500)), ((1755, 0), (4000, 500))][::order]
    drawn.chain = {k: (None, out_at, target, None) for k, (out_at, target) in enumerate(jogs, 1)}
    with pytest.raises(layout.LayoutError, match="290 nm apart"):
        block._jogs_apart(drawn)
    drawn.chain[2 if order == 1 else 1] = (None, (1790, 0), (4000, 500), None)
    block._jogs_apart(drawn)
