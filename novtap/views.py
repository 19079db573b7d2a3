"""Views of every cell: schematic netlists and layouts in build/."""

from pathlib import Path

from . import design as designs
from .netlist import cells


def write_netlists(kit, build):
    sizes = designs.load(kit)
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, writer in cells.CELLS.items():
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}: written by novtap views from design/{kit}.toml\n" + writer(sizes))
        written.append(path)
    return written
