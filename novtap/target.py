"""Timing targets: what the sizer is asked for."""

from dataclasses import dataclass
from pathlib import Path

from .design import DesignError, check_kit, read_toml

# field: (type, lowest allowed, highest allowed), both ends allowed
FIELDS = {
    "kit": (str, None, None),
    "vdd": (float, 0.5, 5.0),
    "stages": (int, 2, 1024),
    "period_ns": (float, 0.1, 1000.0),
    "tap_load_ff": (float, 0.0, 1000.0),
    "supply_ma": (float, 0.0, 1000.0),
    "range_margin": (float, 0.0, 0.9),
    "vcn_min": (float, 0.0, 5.0),
}

# fields whose lowest value is refused, and why
ABOVE_LOWEST = {
    "supply_ma": "a budget of no current cannot be met",
    "range_margin": "a margin of zero leaves no tuning range, and the loop could not lock over the corners",
}


@dataclass(frozen=True)
class Target:
    kit: str
    vdd: float
    stages: int
    period_ns: float
    tap_load_ff: float
    supply_ma: float
    range_margin: float
    vcn_min: float
    source: str = ""

    @property
    def stage_ps(self):
        return 1000 * self.period_ns / self.stages

    @property
    def fast_ps(self):
        """The fast end that the range must reach."""
        return self.stage_ps * (1 - self.range_margin)

    @property
    def slow_ps(self):
        """The slow end that the range must reach."""
        return self.stage_ps * (1 + self.range_margin)


def load(path):
    path = Path(path)
    data = read_toml(path, "target file")
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise DesignError(f"target file {path}: unknown field {unknown[0]}")
    values = {}
    for name, (kind, low, high) in FIELDS.items():
        if name not in data:
            raise DesignError(f"target file {path}: field {name} is missing")
        value = data[name]
        if kind is str:
            if not isinstance(value, str):
                raise DesignError(f"target file {path}: field {name} must be a string")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise DesignError(f"target file {path}: field {name} must be {'an integer' if kind is int else 'a number'}")
        elif not low <= value <= high:
            raise DesignError(f"target file {path}: field {name} = {value} is outside {low:g} to {high:g}")
        elif name in ABOVE_LOWEST and value == low:
            raise DesignError(f"target file {path}: field {name} = {value} must be above {low:g}, "
                              f"because {ABOVE_LOWEST[name]}")
        values[name] = kind(value)
    check_kit(values["kit"])
    if values["vcn_min"] >= values["vdd"]:
        raise DesignError(f"target file {path}: vcn_min {values['vcn_min']:g} V is not below vdd {values['vdd']:g} V")
    return Target(**values, source=str(path))
