"""Views of every cell: schematic netlists and layouts in build/."""

from pathlib import Path

from . import design as designs
from .netlist import cells


def write_netlists(kit, build, path=None):
    sizes = designs.load(kit, path)
    source = path or f"design/{kit}.toml"
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, writer in {**cells.CELLS, **cells.BLOCKS}.items():
        netlist = folder / f"{name}.spice"
        netlist.write_text(f"* {name}: written by novtap views from {source}\n" + writer(sizes))
        written.append(netlist)
    return written
