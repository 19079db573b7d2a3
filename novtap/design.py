"""Design files: the sizes of every cell of one kit."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = {"sky130"}


class DesignError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise DesignError(f"unknown kit '{kit}': known kits are {', '.join(sorted(KITS))}")


def design_path(kit):
    check_kit(kit)
    return ROOT / "design" / f"{kit}.toml"


def load(kit, path=None):
    check_kit(kit)
    path = Path(path) if path else design_path(kit)
    try:
        text = path.read_text()
    except OSError as err:
        raise DesignError(f"cannot read design file {path}: {err.strerror}") from None
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"design file {path} is not valid TOML: {err}") from None
    if "kit" not in design:
        raise DesignError(f"design file {path} names no kit")
    if design["kit"] != kit:
        raise DesignError(f"design file {path} is for kit '{design['kit']}', not '{kit}'")
    return design
