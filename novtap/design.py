"""Design files: the sizes of every cell of one kit."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = {"sky130"}


class DesignError(Exception):
    pass


def design_path(kit):
    if kit not in KITS:
        raise DesignError(f"unknown kit '{kit}': known kits are {', '.join(sorted(KITS))}")
    return ROOT / "design" / f"{kit}.toml"


def load(kit, path=None):
    path = Path(path) if path else design_path(kit)
    try:
        text = path.read_text()
    except OSError as err:
        raise DesignError(f"cannot read design file {path}: {err.strerror}") from None
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"design file {path} is not valid TOML: {err}") from None
    if design.get("kit") != kit:
        raise DesignError(f"design file {path} is for kit '{design.get('kit')}', not '{kit}'")
    return design
