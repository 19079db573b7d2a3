"""The ring line as a block: the cells' tiles in two rows of 16 stages, joined in metal2 to metal4."""

from dataclasses import dataclass, field

from ..netlist.cells import PORTS
from . import rules as R
from .drawing import draw
from .tile import LayoutError

STAGES = 32
ROW = STAGES // 2

# Between every two stages, so that EN of stage 1 can stop apart from the rest while every
# stage keeps the same neighbours and the same wire to the next.
GAP = 1000

# metal2 to metal4, nm
VIA2 = 280
M2_PAD = VIA2 + 2 * 45
VIA3 = 320
M3_PAD = VIA3 + 2 * 30
WIRE = 330
M4_SPACE = 300
LEAST = 500
STRAP = 500
STRAP_SPACE = 500

# metal4 levels in a stage's frame (nm above its tile's bottom)
CHAIN = 1500
VCN_LEVEL = 2200
SPG_OUT = 5600

# metal4 level of RING_EN over the tap buffers, from the bottom of the block
ENABLE_LEVEL = 3000



@dataclass
class Cell:
    name: str
    width: int
    height: int
    well: int
    pins: dict
    m2: list


@dataclass
class Placed:
    cell: Cell
    orient: str
    x: int
    y: int

    def point(self, x, y):
        if self.orient in ("h", "180"):
            x = self.cell.width - x
        if self.orient in ("v", "180"):
            y = self.cell.height - y
        return self.x + x, self.y + y

    def pin(self, net, x):
        return self.point(x, self.cell.pins[net][0])


@dataclass
class Block:
    name: str
    width: int
    height: int
    placed: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    stages: dict = field(default_factory=dict)
    chain: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via1(self, x, y):
        half = R.VIA // 2
        self.add("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        self.add("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        self.add("m2", x - M2_PAD // 2, y - VIA2 // 2, x + M2_PAD // 2, y + VIA2 // 2)
        self.add("m3", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)

    def via3(self, x, y):
        self.add("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
        self.add("m3", x - WIRE // 2, y - M3_PAD // 2, x + WIRE // 2, y + M3_PAD // 2)
        self.add("m4", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)

    def metal3(self, x, y0, y1):
        if abs(y1 - y0) < LEAST:
            raise LayoutError(f"{self.name}: metal3 at x {x} from y {y0} to {y1} is under its least area")
        self.add("m3", x - WIRE // 2, y0, x + WIRE // 2, y1)

    def metal4(self, x0, x1, y):
        if abs(x1 - x0) < LEAST:
            raise LayoutError(f"{self.name}: metal4 at y {y} from x {x0} to {x1} is under its least area")
        self.add("m4", x0, y - WIRE // 2, x1, y + WIRE // 2)

    def jog4(self, x0, x1, y):
        """A metal4 jog between two via3s; one shorter than the least area is drawn at that length,
        centred on the two."""
        if abs(x1 - x0) >= LEAST:
            self.metal4(x0, x1, y)
            return
        middle = (x0 + x1) // 2
        self.add("m4", middle - LEAST // 2, y - WIRE // 2, middle + LEAST // 2, y + WIRE // 2)


def _cell(tile):
    shapes, _ = draw(tile)
    m2 = [(_net_of(tile, rect), tuple(rect)) for layer, *rect in shapes if layer == "m2"]
    pins = {net: tile.tracks[net] for net in tile.ports if net in tile.tracks}
    return Cell(tile.name, tile.width, tile.height, tile.frame.p_bottom - R.NWELL_PDIFF, pins, m2)


def _net_of(tile, rect):
    x0, y0, x1, y1 = rect
    centre = (y0 + y1) // 2
    for net, (track, extent) in tile.tracks.items():
        if track == centre and x0 < extent[1] and extent[0] < x1:
            return net
    raise LayoutError(f"cell {tile.name}: metal2 at {rect} is on no track")


def _apart(a, b, space):
    return a[2] + space <= b[0] or b[2] + space <= a[0] or a[3] + space <= b[1] or b[3] + space <= a[1]


def spot(cell, net, prefer, low=None, high=None):
    """x of a via2 on a port's track, nearest prefer, clear of the other nets' metal2, in the cell's
    own coordinates. Contacts stack in this kit, so a via2 may sit on a via1."""
    if net not in cell.pins:
        raise LayoutError(f"cell {cell.name} has no port {net} on metal2")
    track, extent = cell.pins[net]
    low = extent[0] + VIA2 // 2 if low is None else max(low, extent[0] + VIA2 // 2)
    high = extent[1] - VIA2 // 2 if high is None else min(high, extent[1] - VIA2 // 2)
    found = [x for x in range(low + (-low) % 10, high + 1, 10) if _clear(cell, net, x)]
    if not found:
        raise LayoutError(f"cell {cell.name}: no room for a via2 on {net}")
    return min(found, key=lambda x: (abs(x - prefer), x))


def beside(cell, net, prefer, inside=False):
    """A via2 on the line of a short port's track, off its ends, for a pin with no room on its
    track: its x and the metal2 that joins it to the track. Unless inside, it may lie off the
    tile, where the block leaves room."""
    track, extent = cell.pins[net]
    half = R.M2_WIDTH // 2
    reach = -M2_PAD // 2 if inside else R.M2_SPACE + M2_PAD
    found = []
    for x in range(-reach, cell.width + reach + 1, 10):
        if extent[0] <= x <= extent[1]:
            continue
        if x < extent[0]:
            joint = (x, track - half, extent[0] + R.VIA // 2, track + half)
        else:
            joint = (extent[1] - R.VIA // 2, track - half, x, track + half)
        if _clear(cell, net, x) and all(_apart(joint, rect, R.M2_SPACE) for other, rect in cell.m2 if other != net):
            found.append((abs(x - prefer), x, joint))
    if not found:
        raise LayoutError(f"cell {cell.name}: no room for a via2 on the line of {net}")
    return min(found)[1:]


def _clear(cell, net, x):
    track = cell.pins[net][0]
    pad = (x - M2_PAD // 2, track - VIA2 // 2, x + M2_PAD // 2, track + VIA2 // 2)
    return all(_apart(pad, rect, R.M2_SPACE) for other, rect in cell.m2 if other != net)


def _jogs_apart(block):
    """Every chain jog runs on one metal4 level, so a cell whose OUT lies farther from the next IN2
    than the pitch allows would join the jogs of its row; that is refused."""
    spans = {}
    for k, (_, out_at, (target_x, target_y), _) in block.chain.items():
        low, high = sorted((out_at[0], target_x))
        middle = (low + high) // 2
        spans.setdefault(target_y, []).append((min(low - WIRE // 2, middle - LEAST // 2),
                                               max(high + WIRE // 2, middle + LEAST // 2), k))
    for y, row in spans.items():
        row.sort()
        for (_, high, k), (low, _, following) in zip(row, row[1:]):
            if low - high < M4_SPACE:
                gap = "overlap" if low < high else f"are {low - high} nm apart, under {M4_SPACE} nm"
                raise LayoutError(f"{block.name}: the metal4 jogs of stages {k} and {following} at y {y} {gap}: "
                                  "OUT is too far from the next IN2 for the pitch")


def plan(tiles, name="ring_line"):
    """Placement and wiring of the ring line from the planned tiles of its cells."""
    try:
        stage, tap, spg, arm = (_cell(tiles[cell]) for cell in ("pwscdc", "tapbuf", "spg", "ringarm"))
    except KeyError as err:
        raise LayoutError(f"{name} needs the tile of {err}") from None
    band = tap.height
    height = 2 * (band + stage.height)
    pitch = stage.width + GAP

    # arming under the SPG at the left end, FIRE straight up into CLK
    fire_x = spot(arm, "FIRE", sum(arm.pins["FIRE"][1]) // 2)
    clk_x = spot(spg, "CLK", sum(spg.pins["CLK"][1]) // 2)
    spg_x = fire_x - clk_x
    first = spg_x + spg.width + GAP
    last = first + (ROW - 1) * pitch + stage.width
    vdd_strap = last + GAP
    vss_strap = vdd_strap + STRAP + STRAP_SPACE
    width = vss_strap + STRAP + GAP // 2

    block = Block(name, width, height)
    arm_placed = Placed(arm, "v", 0, band - arm.height)
    spg_placed = Placed(spg, "0", spg_x, band)
    block.placed += [arm_placed, spg_placed]

    # Stage k sits in column k - 1 of the lower row, mirrored so that its OUT faces IN2 of the
    # next, or in column 32 - k of the upper row, turned half a circle, so that in its own frame
    # every stage is wired alike. Its tap buffer hangs under OUT.
    out_x = spot(stage, "OUT", stage.pins["OUT"][1][0])
    in1_x = spot(stage, "IN1", 0)
    in2_x = spot(stage, "IN2", 0)
    tap_in, tap_in_joint = beside(tap, "IN", -tap.width)
    tap_out, tap_out_joint = beside(tap, "OUT", 2 * tap.width)
    stages, taps = {}, {}
    for k in range(1, STAGES + 1):
        upper = k > ROW
        x = first + ((STAGES - k) if upper else (k - 1)) * pitch
        if upper:
            stages[k] = Placed(stage, "v", x, height - band - stage.height)
            taps[k] = Placed(tap, "h", stages[k].point(out_x, 0)[0] - tap.width + tap_in, height - band)
        else:
            stages[k] = Placed(stage, "h", x, band)
            taps[k] = Placed(tap, "v", stages[k].point(out_x, 0)[0] - tap_in, 0)
        block.placed += [stages[k], taps[k]]
        for joint in (tap_in_joint, tap_out_joint):
            corners = [taps[k].point(joint[0], joint[1]), taps[k].point(joint[2], joint[3])]
            block.add("m2", *corners[0], *corners[1])
    block.stages = stages

    _rails(block, stage, spg, band, first, pitch, last, vdd_strap, vss_strap)

    # stage chain, each output also into its tap buffer
    for k in range(1, STAGES + 1):
        following = k % STAGES + 1
        level = CHAIN
        source = stages[k]
        tap_in_at = taps[k].pin("IN", tap_in)
        out_at = source.pin("OUT", out_x)
        target_x, target_y = stages[following].point(in2_x, level)
        block.via2(*tap_in_at)
        block.via2(*out_at)
        ys = (tap_in_at[1], out_at[1], target_y)
        block.metal3(out_at[0], min(ys), max(ys))
        block.via3(out_at[0], target_y)
        block.jog4(out_at[0], target_x, target_y)
        block.via3(target_x, target_y)
        in2_at = stages[following].pin("IN2", in2_x)
        block.metal3(target_x, target_y, in2_at[1])
        block.via2(*in2_at)
        block.chain[k] = (tap_in_at, out_at, (target_x, target_y), in2_at)
    _jogs_apart(block)

    # IN1 of stages 2 to 32 to the VSS rail
    for k in range(2, STAGES + 1):
        in1_at = stages[k].pin("IN1", in1_x)
        rail = stages[k].point(in1_x, R.RAIL // 2)
        block.via2(*in1_at)
        block.metal3(in1_at[0], in1_at[1], rail[1])
        block.via2(*rail)
        contact = stages[k].point(in1_x + 2 * R.VIA, R.RAIL // 2)
        half = R.VIA // 2 + R.VIA_END
        block.add("m2", rail[0], rail[1] - half, contact[0], rail[1] + half)
        block.add("m2", contact[0] - half, rail[1] - half, contact[0] + half, rail[1] + half)
        block.via1(*contact)

    # taps to the block's bottom and top edges
    tap_ports = []
    for k in range(1, STAGES + 1):
        x, y = taps[k].pin("OUT", tap_out)
        edge = height if k > ROW else 0
        block.via2(x, y)
        block.metal3(x, y, edge)
        label = (x - WIRE // 2, min(edge, y), x + WIRE // 2, max(edge, y))
        tap_ports.append((f"TAP{k}", "m3", label))

    # SPG into IN1 of stage 1
    spg_out = spg_placed.pin("OUT", spot(spg, "OUT", sum(spg.pins["OUT"][1]) // 2))
    in1_first = stages[1].pin("IN1", in1_x)
    over = stages[1].point(0, SPG_OUT)[1]
    block.via2(*spg_out)
    block.metal3(spg_out[0], spg_out[1], over)
    block.via3(spg_out[0], over)
    block.metal4(spg_out[0], in1_first[0], over)
    block.via3(in1_first[0], over)
    block.metal3(in1_first[0], over, in1_first[1])
    block.via2(*in1_first)

    # FIRE to CLK
    fire = arm_placed.pin("FIRE", fire_x)
    clk = spg_placed.pin("CLK", clk_x)
    block.via2(*fire)
    block.metal3(fire[0], fire[1], clk[1])
    block.via2(*clk)

    # RING_EN from the left edge to the arming and EN of stage 1
    ring_en_x, ring_en_joint = beside(arm, "RING_EN", 0, inside=True)
    ring_en = arm_placed.pin("RING_EN", ring_en_x)
    block.add("m2", *arm_placed.point(*ring_en_joint[:2]), *arm_placed.point(*ring_en_joint[2:]))
    enable = stages[1].pin("EN", spot(stage, "EN", 2000, high=out_x - 1000))
    block.via2(*ring_en)
    block.metal3(ring_en[0], ring_en[1], ENABLE_LEVEL)
    block.via3(ring_en[0], ENABLE_LEVEL)
    block.metal4(0, enable[0], ENABLE_LEVEL)
    block.via3(enable[0], ENABLE_LEVEL)
    block.metal3(enable[0], ENABLE_LEVEL, enable[1])
    block.via2(*enable)

    # VCN from the left edge to the SPG and, in the first gap, to both rows
    vcn_x = first + stage.width + GAP // 2
    vcn_level = stages[1].point(0, VCN_LEVEL)[1]
    spg_vcn = spg_placed.pin("VCN", spot(spg, "VCN", sum(spg.pins["VCN"][1]) // 2))
    lower_vcn = stages[1].pin("VCN", 0)[1]
    upper_vcn = stages[STAGES].pin("VCN", 0)[1]
    block.via2(*spg_vcn)
    block.metal3(spg_vcn[0], spg_vcn[1], vcn_level)
    block.via3(spg_vcn[0], vcn_level)
    block.metal4(0, vcn_x, vcn_level)
    block.via3(vcn_x, vcn_level)
    block.metal3(vcn_x, vcn_level, upper_vcn)
    block.via2(vcn_x, lower_vcn)
    block.via2(vcn_x, upper_vcn)

    # TRIG on the arming's own track, which starts at the left edge
    trig_track, trig_extent = arm.pins["TRIG"]
    trig_y = arm_placed.point(0, trig_track)[1]
    half = R.M2_WIDTH // 2
    trig = (trig_extent[0], trig_y - half, trig_extent[0] + 2 * R.VIA, trig_y + half)
    block.add("m2", *trig)

    ports = [
        ("TRIG", "m2", trig),
        ("RING_EN", "m4", (0, ENABLE_LEVEL - WIRE // 2, 2 * R.VIA, ENABLE_LEVEL + WIRE // 2)),
        ("VCN", "m4", (0, vcn_level - WIRE // 2, 2 * R.VIA, vcn_level + WIRE // 2)),
        *tap_ports,
        ("VDD", "m2", (vdd_strap, 0, vdd_strap + STRAP, height)),
        ("VSS", "m2", (vss_strap, band, vss_strap + STRAP, height - band)),
    ]
    if [port for port, _, _ in ports] != PORTS[name]:
        raise LayoutError(f"{name}: ports drawn out of order")
    for index, (port, layer, rect) in enumerate(ports, start=1):
        block.labels.append((port, index, layer, *rect))
    return block


def _rails(block, stage, spg, band, first, pitch, last, vdd_strap, vss_strap):
    height = block.height
    right = block.width
    shared = band + stage.height

    # tap-buffer rails the whole length; the stage rows' rails across the gaps and on to the straps
    block.add("m1", 0, 0, right, R.RAIL)
    block.add("m1", 0, height - R.RAIL, right, height)
    for y0, y1 in ((band, band + R.RAIL), (shared - R.RAIL, shared + R.RAIL), (height - band - R.RAIL, height - band)):
        block.add("m1", first - GAP, y0, right, y1)

    # SPG's VDD rail up to the shared one, across the gap before stage 1
    spg_top = band + spg.height
    block.add("m1", first - GAP, spg_top - R.RAIL, first, shared)

    # nwell of the two PMOS rows across every gap, and to the SPG's
    low, high = band + stage.well, shared + stage.height - stage.well
    for column in range(1, ROW):
        x = first + column * pitch - GAP
        block.add("nwell", x, low, x + GAP, high)
    block.add("nwell", first - GAP, max(low, band + spg.well), first, spg_top)

    # VCN across every gap in both rows, EN too except between stages 1 and 2
    upper_row = height - band - stage.height
    for column in range(1, ROW):
        x = first + column * pitch - GAP
        for row_y, upper in ((band, False), (upper_row, True)):
            for net in ("VCN", "EN"):
                if net == "EN" and not upper and column == 1:
                    continue
                track = stage.pins[net][0]
                y = row_y + (stage.height - track if upper else track)
                block.add("m2", x, y - R.M2_WIDTH // 2, x + GAP, y + R.M2_WIDTH // 2)

    # EN of both rows on to the VDD strap
    for row_y, upper in ((band, False), (upper_row, True)):
        track = stage.pins["EN"][0]
        y = row_y + (stage.height - track if upper else track)
        block.add("m2", last, y - R.M2_WIDTH // 2, vdd_strap + STRAP // 2, y + R.M2_WIDTH // 2)

    # supply straps, each with a via1 on every rail of its net
    block.add("m2", vdd_strap, 0, vdd_strap + STRAP, height)
    block.add("m2", vss_strap, band, vss_strap + STRAP, height - band)
    for y in (R.RAIL // 2, shared, height - R.RAIL // 2):
        block.via1(vdd_strap + STRAP // 2, y)
    for y in (band + R.RAIL // 2, height - band - R.RAIL // 2):
        block.via1(vss_strap + STRAP // 2, y)
