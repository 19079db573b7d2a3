"""VCN floor of the charge pump: the DN output branch swept over VCN at every corner."""

from dataclasses import dataclass
from pathlib import Path

from . import kit as kits
from .design import not_utf8, project
from .kit import KitError

DECK = Path("benches") / "pump_floor.sp"
RESULTS = ("i_mid_ua", "vcn_floor")


@dataclass
class Floor:
    corner: str
    i_mid_ua: float
    vcn: float


def deck(body, corner, root=None):
    """The bench deck with the corner's models and supply in place of signoff's."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise KitError(f"{DECK} must begin with its title line")
    return "\n".join([lines[0], *kits.header(corner, root=root), f".param vdd={corner.vdd:g}", *lines[1:]]) + "\n"


def read_body(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as err:
        raise KitError(f"cannot read the floor deck {path}: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise KitError(not_utf8("floor deck", path, err)) from None


def run(kit, folder, limits=None, deck_path=None):
    """The floor at every corner of the limits file, each run in its own folder."""
    body = read_body(deck_path or project() / DECK)
    corners = kits.read_corners(limits or kits.limits_path(kit))
    found = []
    for corner in corners:
        values = kits.simulate(Path(folder) / corner.name, "pump_floor", deck(body, corner), RESULTS,
                               f"novtap vcn-floor {kit}")
        found.append(Floor(corner.name, values["i_mid_ua"], values["vcn_floor"]))
    return found


def highest(floors):
    if not floors:
        raise KitError("no corner gave a floor")
    return max(floors, key=lambda floor: floor.vcn)


def check(floors, vcn_min):
    """The target's lowest VCN must not be under the pump's floor at any corner."""
    worst = highest(floors)
    if vcn_min < worst.vcn:
        raise KitError(f"the target's vcn_min of {vcn_min:g} V is below the pump's floor of "
                       f"{worst.vcn:.3f} V at {worst.corner}")
    return worst
