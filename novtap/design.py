"""Design files: the sizes of every cell of one kit."""

import os
import tomllib
from pathlib import Path

# the source tree, where the tests find their cases
ROOT = Path(__file__).resolve().parent.parent
# kit figures, which ship with the package
KIT_DATA = Path(__file__).resolve().parent / "kits"
KITS = {"sky130"}

_project = None


def project():
    """The project folder: design files, benches and build. --project, NOVTAP_PROJECT or the working folder."""
    return Path(_project or os.environ.get("NOVTAP_PROJECT") or os.getcwd()).resolve()


def set_project(path):
    global _project
    _project = path


class DesignError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise DesignError(f"unknown kit '{kit}': known kits are {', '.join(sorted(KITS))}")


def design_path(kit):
    check_kit(kit)
    return project() / "design" / f"{kit}.toml"


def not_utf8(what, path, err):
    """The message for a file that does not decode as UTF-8, as TOML and JSON files must."""
    return f"{what} {path} is not UTF-8 text ({err.reason} at byte {err.start})"


def read_toml(path, what, error=DesignError):
    """A TOML file as a table, or error naming what it is and why it cannot be read."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as err:
        raise error(f"cannot read {what} {path}: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise error(not_utf8(what, path, err)) from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise error(f"{what} {path} is not valid TOML: {err}") from None


def load(kit, path=None):
    check_kit(kit)
    path = Path(path) if path else design_path(kit)
    design = read_toml(path, "design file")
    if "kit" not in design:
        raise DesignError(f"design file {path} names no kit")
    if design["kit"] != kit:
        raise DesignError(f"design file {path} is for kit '{design['kit']}', not '{kit}'")
    return design
