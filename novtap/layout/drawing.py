"""Magic layers of a planned tile."""

from . import rules as R
from .magic import LAYERS
from .tile import LayoutError, bridges


def _taps(tile, add):
    width, height = tile.width, tile.height
    inset = R.TAP_INSET
    cut = inset + R.TAP_CUT_END
    rows = [
        ("psd", "psc", R.TAP_BOTTOM, R.TAP_TOP),
        ("nsd", "nsc", height - R.TAP_TOP, height - R.TAP_BOTTOM),
    ]
    for diff, contact, low, high in rows:
        add(diff, inset, low, width - inset, high)
        add(contact, cut, low + R.TAP_CUT, width - cut, high - R.TAP_CUT)
        add("li", cut - R.LI_END, low + R.TAP_CUT, width - cut + R.LI_END, high - R.TAP_CUT)
        add("mcon", cut, low + R.TAP_CUT, width - cut, high - R.TAP_CUT)
    add("m1", 0, 0, width, R.RAIL)
    add("m1", 0, height - R.RAIL, width, height)
    add("nwell", 0, tile.frame.p_bottom - R.NWELL_PDIFF, width, height)


def _device(placed, frame, add):
    device = placed.device
    width = placed.finger_w
    half = R.CUT // 2
    if device.kind == "n":
        diff, contact = "ndiff", "ndc"
        bottom = frame.n_bottom
        pc = frame.pc_n
        bar = (pc - R.PC_POLY, pc - R.PC_POLY + R.POLY_WIDTH)
        gate = (bottom - R.GATE_END, bar[1])
    else:
        diff, contact = "pdiff", "pdc"
        bottom = frame.p_top - width
        pc = frame.pc_p
        bar = (pc + R.CUT + R.PC_POLY - R.POLY_WIDTH, pc + R.CUT + R.PC_POLY)
        gate = (bar[0], bottom + width + R.GATE_END)
    top = bottom + width
    edge = half + R.DIFF_CUT_END
    add(diff, placed.sd(0) - edge, bottom, placed.sd(placed.fingers) + edge, top)
    for k in range(placed.fingers + 1):
        x = placed.sd(k)
        add(contact, x - half, bottom + R.DIFF_CUT, x + half, top - R.DIFF_CUT)
        add("li", x - half, bottom + R.DIFF_CUT - R.LI_END, x + half, top - R.DIFF_CUT + R.LI_END)
    for k in range(placed.fingers):
        left = placed.gate_left(k)
        add("poly", left, gate[0], left + device.l, gate[1])
    column = placed.gate_column
    reach = half + R.PC_POLY_END
    last = placed.gate_left(placed.fingers - 1) + device.l
    add("poly", min(column, placed.gate_left(0)), bar[0], max(column, last), bar[1])
    add("poly", column - reach, pc - R.PC_POLY, column + reach, pc + R.CUT + R.PC_POLY)
    add("pc", column - half, pc, column + half, pc + R.CUT)
    add("li", column - half - R.LI_END, pc, column + half + R.LI_END, pc + R.CUT)


def _wiring(tile, add):
    half = R.CUT // 2
    stub = R.STUB // 2
    via = R.VIA // 2
    for column in tile.columns:
        add("mcon", column.x - half, column.mcon, column.x + half, column.mcon + R.CUT)
        if not column.track or column.rail:
            add("m1", column.x - stub, column.span[0], column.x + stub, column.span[1])
            if column.track:
                # rail contact that anchors a track of its rail net
                track = tile.tracks[column.net][0]
                add("via1", column.x - via, track - via, column.x + via, track + via)
            continue
        track = tile.tracks[column.net][0]
        add("via1", column.x - via, track - via, column.x + via, track + via)
        pads = [_pad(column.mcon, R.CUT, R.MCON_END), _pad(track - via, R.VIA, R.VIA_END)]
        for low, high in pads:
            add("m1", column.x - stub, max(low, column.span[0]), column.x + stub, min(high, column.span[1]))
        _body(add, "m1", column.x, R.STUB, R.M1_WIDTH, R.M1_SPACE, sorted(pads), column.span, vertical=True)
    for x0, y0, x1, y1 in bridges(tile.columns):
        add("m1", x0, y0, x1, y1)
    for net, (track, extent) in tile.tracks.items():
        xs = sorted(c.x for c in tile.columns if c.track and c.net == net)
        pads = sorted({(x - via - R.VIA_END, x + via + R.VIA_END) for x in xs})
        for low, high in pads:
            add("m2", max(low, extent[0]), track - via, min(high, extent[1]), track + via)
        _body(add, "m2", track, R.VIA, R.M2_WIDTH, R.M2_SPACE, pads, extent, vertical=False)


def _pad(low, cut, end):
    return (low - end, low + cut + end)


def _body(add, layer, centre, full, narrow, space, pads, extent, vertical):
    # Only the via and contact pads are drawn wide and a minimum-width body
    # joins them, which keeps the wire's own and coupling capacitance down. A
    # gap between pads under the spacing is filled at full width, since a
    # narrow neck there would leave a notch.
    runs = [(extent[0], pads[0][0])] + [(a[1], b[0]) for a, b in zip(pads, pads[1:])] + [(pads[-1][1], extent[1])]
    for low, high in runs:
        if high <= low:
            continue
        inner = low != extent[0] and high != extent[1]
        half = (full if inner and high - low < space else narrow) // 2
        if vertical:
            add(layer, centre - half, low, centre + half, high)
        else:
            add(layer, low, centre - half, high, centre + half)


def draw(tile):
    """Shapes as (layer, x0, y0, x1, y1) in nm, in paint order, and port labels."""
    shapes = []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, x0, y0, x1, y1))

    _taps(tile, add)
    for placed in tile.devices:
        _device(placed, tile.frame, add)
    _wiring(tile, add)
    shapes.sort(key=lambda shape: LAYERS.index(shape[0]))

    labels = []
    neck = R.M2_WIDTH // 2
    for index, port in enumerate(tile.ports, start=1):
        if port == "VSS":
            labels.append((port, index, "m1", 0, 0, tile.width, R.RAIL))
        elif port == "VDD":
            labels.append((port, index, "m1", 0, tile.height - R.RAIL, tile.width, tile.height))
        elif port in tile.tracks:
            track, extent = tile.tracks[port]
            labels.append((port, index, "m2", extent[0], track - neck, extent[1], track + neck))
        else:
            raise LayoutError(f"port {port} of {tile.name} has no wire")
    return shapes, labels
