"""The arming of the ring SPG at switch level: each device a switch, each net driven to the rail it
has a conducting path to, held where it has none. A second reading of the netlist beside the arm
bench's ngspice runs."""

import pytest

from novtap import design
from novtap.layout import circuit
from novtap.netlist import cells

SIZES = design.load("sky130")


class Switches:
    def __init__(self, text):
        self.devices = circuit.parse(text).devices
        self.nets = {"VDD": 1, "VSS": 0}
        for d in self.devices:
            for net in (d.drain, d.source, d.gate):
                self.nets.setdefault(net, 0)

    def _on(self, d):
        gate = self.nets[d.gate]
        return gate == 1 if d.kind == "n" else gate == 0

    def _reaches(self, start, rail):
        seen, todo = {start}, [start]
        while todo:
            net = todo.pop()
            if net == rail:
                return True
            if net in ("VDD", "VSS"):
                continue
            for d in self.devices:
                if self._on(d) and net in (d.drain, d.source):
                    other = d.source if net == d.drain else d.drain
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        return False

    def settle(self, **inputs):
        self.nets.update(inputs)
        for _ in range(100):
            changed = False
            for net in list(self.nets):
                if net in ("VDD", "VSS") or net in inputs:
                    continue
                up, down = self._reaches(net, "VDD"), self._reaches(net, "VSS")
                if up and down:
                    raise AssertionError(f"{net} is driven both ways")
                value = 1 if up else 0 if down else self.nets[net]
                if value != self.nets[net]:
                    self.nets[net], changed = value, True
            if not changed:
                return self
        raise AssertionError("the nets do not settle")


def fires(steps, text=None):
    """FIRE's rising edges over a list of (TRIG, RING_EN), from a power-up with every net low."""
    arm = Switches(text or cells.ringarm(SIZES))
    count, last = 0, 0
    for trig, enable in steps:
        fire = arm.settle(TRIG=trig, RING_EN=enable).nets["FIRE"]
        count += fire == 1 and last == 0
        last = fire
    return count


PULSES = [(0, 1), (1, 1)] * 4


def test_first_trig_edge_fires_once():
    assert fires([(0, 0), (0, 1)] + PULSES) == 1


def test_enable_during_trig_waits_for_the_next_edge():
    steps = [(1, 0), (1, 1)]
    assert fires(steps) == 0
    assert fires(steps + PULSES) == 1


def test_disabled_never_fires():
    assert fires([(0, 0), (1, 0)] * 4) == 0


def test_restart_fires_again():
    run = [(0, 1)] + PULSES
    stopped = [(0, 0), (1, 0), (0, 0)]
    assert fires([(0, 0)] + run + stopped + run) == 2


def test_stop_during_fire_ends_it():
    arm = Switches(cells.ringarm(SIZES))
    arm.settle(TRIG=0, RING_EN=0).settle(TRIG=0, RING_EN=1)
    assert arm.settle(TRIG=1, RING_EN=1).nets["FIRE"] == 1
    assert arm.settle(TRIG=1, RING_EN=0).nets["FIRE"] == 0


def test_without_the_fired_latch_every_edge_fires():
    # the bug that tests/faults/spg_rearm.patch plants, read at switch level
    text = cells.ringarm(SIZES).replace("XFN0 FA Q3 ", "XFN0 FA VSS ").replace("XFP0 FP0 Q3 ", "XFP0 FP0 VSS ")
    assert text != cells.ringarm(SIZES)
    assert fires([(0, 0), (0, 1)] + PULSES, text) == 4


def test_ports_and_devices():
    parsed = circuit.parse(cells.ringarm(SIZES))
    assert list(parsed.ports) == cells.PORTS["ringarm"]
    assert len(parsed.devices) == 50
    assert {d.kind for d in parsed.devices} == {"n", "p"}


def test_missing_sizes_fail():
    with pytest.raises(design.DesignError, match=r"no \[ringarm\] table"):
        cells.ringarm({"pwscdc": SIZES["pwscdc"]})
    with pytest.raises(design.DesignError, match="size 'nor3'"):
        cells.ringarm({"ringarm": {k: v for k, v in SIZES["ringarm"].items() if k != "nor3"}})
