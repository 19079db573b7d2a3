"""Devices and ports of a cell, read from the schematic netlist text."""

from dataclasses import dataclass

from .. import design as designs
from ..netlist import cells

MODELS = {cells.NFET: "n", cells.PFET: "p"}
RAILS = {"n": "VSS", "p": "VDD"}


class CircuitError(designs.DesignError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple


def _nanometres(text, device, key):
    try:
        value = float(text)
    except ValueError:
        raise CircuitError(f"device {device}: {key}={text} is not a number") from None
    nm = round(value * 1000)
    if nm % 5:
        raise CircuitError(f"device {device}: {key}={text} um is off the 5 nm grid")
    return nm


def parse(text):
    """Read one .subckt of MOS instances as the netlist writer prints them."""
    name, ports, devices = None, (), []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], tuple(words[2:])
        elif head == ".ends":
            break
        elif name and not head.startswith("x"):
            raise CircuitError(f"cell {name}: the layout draws MOS instances only, not '{raw.strip()}'")
        elif name:
            if len(words) < 6 or words[5] not in MODELS:
                raise CircuitError(f"line '{raw.strip()}' is not a 1.8 V MOS instance")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise CircuitError(f"device {words[0]} needs w and l")
            kind = MODELS[words[5]]
            count = params.get("m", "1")
            if not count.isdigit() or int(count) < 1:
                raise CircuitError(f"device {words[0]}: m={count} is not a device count")
            device = Device(
                name=words[0][1:],
                kind=kind,
                drain=words[1],
                gate=words[2],
                source=words[3],
                body=words[4],
                w=_nanometres(params["w"], words[0], "w") * int(count),
                l=_nanometres(params["l"], words[0], "l"),
            )
            if device.body != RAILS[kind]:
                raise CircuitError(f"device {device.name}: body {device.body}, the layout ties it to {RAILS[kind]}")
            devices.append(device)
    if name is None:
        raise CircuitError("no .subckt in the netlist text")
    if not devices:
        raise CircuitError(f"cell {name} has no devices")
    return Circuit(name, ports, tuple(devices))


def load(kit, path=None):
    """Every cell of the kit, written by the netlist writer from the design sizes."""
    sizes = designs.load(kit, path)
    circuits = {}
    for name, writer in cells.CELLS.items():
        try:
            text = writer(sizes)
        except KeyError as err:
            raise designs.DesignError(f"design has no sizes for {err}") from None
        circuits[name] = parse(text)
    return circuits
