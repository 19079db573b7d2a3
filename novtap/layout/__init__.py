"""Layouts of the vernier cells: Magic scripts and GDS in build/."""

import json
from pathlib import Path

from . import block, circuit, drawing, magic, tile
from .circuit import CircuitError
from .magic import MagicError
from .tile import LayoutError

# nets that run the full width of a tile so that abutted tiles share them
FULL_WIDTH = {"pwscdc": ("VCN", "EN")}

# nets whose wiring sets the delay, most sensitive first
TIMING = {
    "pwscdc": ("OUTB", "OUT", "X", "Y", "N2", "SW1", "A", "SW3", "G", "SW2", "S1", "S2"),
    "spg": ("OUTB", "OUT", "F1", "F2", "FB", "N1", "CLKD"),
}

# Tiles of a delay line abut top to bottom too, so their height does not follow the sizes.
# 6.5 um is the lowest tile that takes 2 um fingers in both rows (30 extracted devices a cell
# against 43 with 1 um fingers), and it has less wire between the rows than the first 8 um tile.
HEIGHT = {"pwscdc": 6500}


def _gate_order(gates):
    """Slots of gates in signal order, each NMOS with the PMOS of its own input."""
    slots = []
    for name, inputs in gates:
        if inputs == 1:
            slots.append((f"{name}N", f"{name}P"))
        else:
            slots += [(f"{name}N{k}", f"{name}P{k}") for k in range(inputs)]
    return tuple(slots)


# Slot orders of (NMOS, PMOS) for cells placed in a fixed order; any other cell is annealed.
# The arming of the ring SPG is gate logic of 50 devices: annealed, it took `novtap views` from 25 to
# 82 s. In signal order each latch sits beside its set term.
ORDER = {
    "ringarm": _gate_order([
        ("IT", 1), ("IE", 1),
        ("S1", 2), ("L1S", 2), ("L1R", 2),
        ("S2", 2), ("L2S", 2), ("L2R", 2),
        ("S3", 2), ("L3S", 2), ("L3R", 2),
        ("F", 3), ("IF1", 1), ("IF2", 1),
    ]),
}


def plan(kit, path=None, order=None):
    """Planned tiles of every cell, from the design sizes."""
    order = ORDER if order is None else order
    return {
        name: tile.plan(cell, FULL_WIDTH.get(name, ()), TIMING.get(name, ()), HEIGHT.get(name), order.get(name))
        for name, cell in circuit.load(kit, path).items()
    }


def _summary(planned):
    return {
        "cell": planned.name,
        "width_um": planned.width / 1000,
        "height_um": planned.height / 1000,
        "pins": {
            net: {"layer": "met2", "y_um": track / 1000, "x_um": [extent[0] / 1000, extent[1] / 1000]}
            for net, (track, extent) in planned.tracks.items()
            if net in planned.ports
        },
    }


def _draw(name, shapes, labels, size, summary, scripts, gds_dir, instances=()):
    """Write build/layout/NAME.tcl and NAME.json, run Magic on the script and leave build/gds/NAME.gds."""
    gds = (gds_dir / f"{name}.gds").resolve()
    script = scripts / f"{name}.tcl"
    script.write_text(magic.script(name, shapes, labels, gds, size, instances))
    (scripts / f"{name}.mag").unlink(missing_ok=True)
    try:
        magic.run(script, gds)
    except MagicError as err:
        raise LayoutError(str(err)) from None
    (scripts / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    return gds


def build(kit, build_dir, path=None):
    """Every cell as a tile, then the ring line from them, into build/layout and build/gds."""
    tiles = plan(kit, path)
    build_dir = Path(build_dir)
    scripts = build_dir / "layout"
    gds_dir = build_dir / "gds"
    scripts.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)

    written = {}
    for name, planned in tiles.items():
        shapes, labels = drawing.draw(planned)
        written[name] = _draw(name, shapes, labels, (planned.width, planned.height), _summary(planned),
                              scripts, gds_dir)

    # the ring line places the cells just drawn, whose .mag files are beside its script
    ring = block.plan(tiles)
    summary = {
        "cell": ring.name,
        "width_um": ring.width / 1000,
        "height_um": ring.height / 1000,
        "ports": {name: {"layer": layer, "um": [v / 1000 for v in rect]} for name, _, layer, *rect in ring.labels},
    }
    instances = [(p.cell.name, p.orient, p.x, p.y) for p in ring.placed]
    written[ring.name] = _draw(ring.name, ring.shapes, ring.labels, (ring.width, ring.height), summary,
                               scripts, gds_dir, instances)
    return written


__all__ = ["build", "plan", "CircuitError", "LayoutError", "MagicError"]
