"""Magic batch scripts: write one, run it, and check what it left."""

import os
import subprocess
from pathlib import Path

TIMEOUT = 300

# paint order: contacts last, so that no plain layer painted after them cuts them
LAYERS = (
    "nwell", "psd", "nsd", "ndiff", "pdiff", "poly", "li", "m1", "m2", "m3", "m4",
    "psc", "nsc", "ndc", "pdc", "pc", "mcon", "via1", "via2", "via3",
)


class MagicError(RuntimeError):
    pass


def _um(nm):
    return f"{nm / 1000:.3f}um"


def _box(x0, y0, x1, y1):
    return f"box values {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}"


def script(cell, shapes, labels, gds, size, instances=()):
    """Magic script of a cell; instances are (subcell, orientation, x, y) with the lower left
    corner of the placed subcell at x, y."""
    unknown = sorted({shape[0] for shape in shapes} - set(LAYERS))
    if unknown:
        raise MagicError(f"cell {cell}: no Magic layer named {', '.join(unknown)}")
    lines = ["drc off", f"load {cell} -silent"]
    for subcell, orient, x, y in instances:
        lines.append(_box(x, y, x, y))
        lines.append(f"getcell {subcell} {orient}")
    for layer, *rect in shapes:
        lines.append(_box(*rect))
        lines.append(f"paint {layer}")

    # ports
    for name, index, layer, *rect in labels:
        use = {"VSS": "ground", "VDD": "power"}.get(name, "signal")
        lines.append(_box(*rect))
        lines.append(f"label {name} c {layer}")
        lines.append(f"port make {index}")
        lines.append(f"port {name} use {use}")

    # Magic only prints a message for an unknown layer, a port it cannot make
    # or a GDS it cannot write, and goes on: check each, and exit non-zero on
    # any Tcl error.
    width, height = (f"{value / 1000:.3f}" for value in size)
    lines += [
        "units microns",
        "select top cell",
        "set bbox [box values]",
        f"if {{abs([lindex $bbox 2] - {width}) > 0.001 || abs([lindex $bbox 3] - {height}) > 0.001}} {{",
        f"    error \"bounding box $bbox, planned {width} x {height} um\"",
        "}",
    ]
    for name, index, *_ in labels:
        lines.append(f"if {{[port {name} index] != {index}}} {{error \"port {name} is not port {index}\"}}")
    lines += [
        f"save {cell}",
        f"gds write {gds}",
        f"if {{![file exists {gds}]}} {{error \"no GDS written to {gds}\"}}",
    ]

    body = "\n".join("    " + line for line in lines)
    return (
        f"if {{[catch {{\n{body}\n}} message]}} {{\n"
        f"    puts stderr \"novtap: $message\"\n"
        f"    exit 2\n"
        f"}}\n"
        f"quit -noprompt\n"
    )


def command(script_path):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)]


def run(script_path, gds=None, timeout=TIMEOUT):
    """Run a Magic script from its own folder; raise unless it exits 0 and writes the GDS."""
    script_path = Path(script_path).resolve()
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    if gds is not None:
        gds = Path(gds)
        gds.unlink(missing_ok=True)
    log = script_path.with_suffix(".log")
    try:
        result = subprocess.run(
            command(script_path),
            cwd=script_path.parent,
            env=env,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError as err:
        raise MagicError(f"cannot start magic: {err}") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic ran over {timeout} s on {script_path}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise MagicError(f"magic exited with {result.returncode} on {script_path}; see {log}\n{tail}")
    if gds is not None and not (gds.is_file() and gds.stat().st_size > 0):
        raise MagicError(f"magic wrote no GDS {gds}; see {log}")
    return log
