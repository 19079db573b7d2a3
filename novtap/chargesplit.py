"""Supply charge of the extracted delay cell, node by node."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .cellbench import BenchError

SUBCKT = "pwscdc"
SUPPLY = "VDD"
START_NS, STOP_NS, IDLE_NS = 9.9, 16.0, 9.8
EVENTS = 4
SUM_TOLERANCE = 0.02

KITS = {"sky130": "SKY130"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Branch:
    device: str
    gate: str
    node: str

    @property
    def tag(self):
        return self.device.lower()


def split(netlist):
    """The netlist with a supply branch for each PMOS of the cell on VDD, and the branches.

    A branch is a 0 V source from VDD, so it carries what the supply gives the node that its
    device pulls up, short-circuit share included."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {SUBCKT} ")]
    if len(starts) != 1:
        raise BenchError(f"the netlist has {len(starts)} subcircuits {SUBCKT}, not one")
    out, branches, inside = [], [], False
    for k, line in enumerate(lines):
        if k == starts[0]:
            inside = True
        elif inside and line.lower().startswith(".ends"):
            out += [f"V_{b.tag} {SUPPLY} {SUPPLY}_{b.tag} 0" for b in branches]
            inside = False
        elif inside and line.startswith("X") and "pfet" in line:
            fields = line.split()
            if len(fields) < 6:
                raise BenchError(f"cannot read device line: {line}")
            name, drain, gate, source = fields[:4]
            if SUPPLY in (drain, source):
                if drain == source:
                    raise BenchError(f"device {name} has {SUPPLY} on both drain and source")
                branch = Branch(name, gate, source if drain == SUPPLY else drain)
                branches.append(branch)
                fields[1] = f"{SUPPLY}_{branch.tag}" if drain == SUPPLY else drain
                fields[3] = f"{SUPPLY}_{branch.tag}" if source == SUPPLY else source
                line = " ".join(fields)
        out.append(line)
    if inside:
        raise BenchError(f"subcircuit {SUBCKT} has no .ends")
    if not branches:
        raise BenchError(f"no PMOS of {SUBCKT} draws from {SUPPLY}")
    return "\n".join(out) + "\n", branches


def chain(vcn, branches):
    """Deck body: the cell bench's chain (the SPG and four cells at VCN, 2 fF on every output), and
    the charge of every branch of cell 3 over the bench's own window."""
    body = [
        ".include cells_split.spice",
        "VDD VDD 0 PWL(0 0 0.5n {vdd})",
        "VCLK CLK 0 PULSE(0 {vdd} 10n 30p 30p 2.5n 20n)",
        "VDDC VDDC 0 PWL(0 0 0.5n {vdd})",
        f"VCN VCN 0 {vcn:g}",
        "XS CLK VCN P0 VDD 0 spg",
        "X1 P0 0 VDD VCN O1 VDDC 0 pwscdc",
        "X2 0 O1 VDD VCN O2 VDDC 0 pwscdc",
        "X3 0 O2 VDD VCN O3 VDDC 0 pwscdc",
        "X4 0 O3 VDD VCN O4 VDDC 0 pwscdc",
        *(f"CT{k} O{k} 0 2f" for k in range(1, 5)),
        "CN O4 0 2f",
        ".control",
        "set num_threads=1",
        "tran 10p 16n 0 10p",
        f"meas tran supply integ i(vddc) from={START_NS}n to={STOP_NS}n",
        f"meas tran idle find i(vddc) at={IDLE_NS}n",
        f"let total_fc = (idle * {STOP_NS - START_NS:g}e-9 - supply) / {EVENTS} * 1e15",
        "print total_fc",
    ]
    for b in branches:
        source = f"v.x3.v_{b.tag}"
        body += [
            f"meas tran q_{b.tag} integ i({source}) from={START_NS}n to={STOP_NS}n",
            f"meas tran i_{b.tag} find i({source}) at={IDLE_NS}n",
            f"let fc_{b.tag} = (i_{b.tag} * {STOP_NS - START_NS:g}e-9 - q_{b.tag}) * 1e15",
            f"print fc_{b.tag}",
        ]
    return body + [".endc"]


def assemble(run_deck, vcn, branches):
    """signoff's deck of the cell bench with its bench part replaced by the chain."""
    lines = run_deck.splitlines()
    try:
        include = lines.index(".include cells.spice")
        endc = lines.index(".endc")
    except ValueError:
        raise BenchError("the cell bench deck has no '.include cells.spice' or no '.endc'") from None
    if endc < include:
        raise BenchError("the cell bench deck has '.endc' before '.include cells.spice'")
    return "\n".join(lines[:include] + chain(vcn, branches) + lines[endc + 1:]) + "\n"


def read(text, branches):
    """total_fc and each branch's charge in fC, as drawn from the supply (positive)."""
    values = {}
    for name in ["total"] + [b.tag for b in branches]:
        found = re.findall(rf"^fc_{re.escape(name)} = ({NUMBER})\s*$" if name != "total"
                           else rf"^total_fc = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"ngspice output has {len(found)} values of {name}, not one")
        values[name] = float(found[0])
    # a branch's current flows out of VDD into the source, so its charge reads negative
    return values["total"], {b.tag: -values[b.tag] for b in branches}


def by_node(branches, charges):
    nodes = {}
    for b in branches:
        nodes[b.node] = nodes.get(b.node, 0.0) + charges[b.tag]
    return dict(sorted(nodes.items(), key=lambda item: -item[1]))


def check_sum(total, charges):
    """The branches must add up to the cell's supply charge."""
    parts = sum(charges.values())
    if not total > 0:
        raise BenchError(f"supply charge {total:g} fC is not positive")
    if abs(parts - total) > SUM_TOLERANCE * total:
        raise BenchError(f"branches add up to {parts:.1f} fC, the supply gave {total:.1f} fC")
    return parts


def run(run_folder, vcn, out):
    """Split the extracted cell of a signoff run of the cell bench and simulate the chain."""
    run_folder, out = Path(run_folder), Path(out)
    try:
        netlist = (run_folder / "cells.spice").read_text()
        deck = (run_folder / "run.sp").read_text()
    except OSError as err:
        raise BenchError(f"cannot read the cell bench run: {err.strerror}: {err.filename}") from None
    cells, branches = split(netlist)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells_split.spice").write_text(cells)
    (out / "run.sp").write_text(assemble(deck, vcn, branches))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"ngspice did not run: {err}") from None
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}: see {out / 'run.log'}")
    total, charges = read(done.stdout, branches)
    check_sum(total, charges)
    return total, branches, charges


def names(schematic):
    """Schematic name of each PMOS pull-up by (node, gate), lower case."""
    found = {}
    for line in schematic.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].startswith("X") and "pfet" in fields[5]:
            drain, gate, source = fields[1:4]
            if SUPPLY in (drain, source):
                node = source if drain == SUPPLY else drain
                found[(node.lower(), gate.lower())] = fields[0][1:]
    return found


def report(kit, corner, vcn, vdd, total, branches, charges, bench_fc, command, schematic=""):
    nodes = by_node(branches, charges)
    known = names(schematic)
    parts = sum(charges.values())
    lines = [
        f"# Supply charge of the delay cell by node on {KITS.get(kit, kit)}",
        "",
        f"Generated by `{command}` from the cell bench run of `signoff run` at {corner}; do not edit.",
        "",
        f"Four extracted `pwscdc` cells in a chain behind the extracted `spg`, VCN {vcn:g} V (the lock point of the cell "
        f"bench run, interpolated), {vdd:g} V. Each PMOS of cell 3 that draws from VDD has a 0 V source of its own, so "
        "a branch carries what the supply gives the node that the device pulls up, with its short-circuit share, over "
        f"{START_NS:g} to {STOP_NS:g} ns less the idle current. Nodes without a pull-up to VDD (X, Y, N2, S1, S2, NG) are "
        "charged through one that has one, so they appear under it: X, N2 and Y under OUT_ through M5, while the input "
        "is still high. The equivalent capacitance is the charge over the supply.",
        "",
        "| node | pulled up by (fC) | charge (fC) | share (%) | equivalent C (fF) |",
        "|---|---|---|---|---|",
    ]
    for node, fc in nodes.items():
        by_device = {}
        for b in branches:
            if b.node == node:
                name = known.get((b.node.lower(), b.gate.lower()), f"PMOS with gate {b.gate.upper()}")
                by_device[name] = by_device.get(name, 0.0) + charges[b.tag]
        devices = ", ".join(f"{name} ({fc:.1f})" for name, fc in sorted(by_device.items(), key=lambda item: -item[1]))
        lines.append(f"| {node.upper()} | {devices} | {fc:.1f} | {100 * fc / parts:.1f} | {fc / vdd:.1f} |")
    lines += [
        f"| all branches | | {parts:.1f} | 100.0 | {parts / vdd:.1f} |",
        "",
        "| figure | charge per stage event (fC) |",
        "|---|---|",
        f"| cell 3's supply, this run | {total:.1f} |",
        f"| its branches added up | {parts:.1f} |",
        f"| cell bench at lock, cells 1 to 4, interpolated between chains | {bench_fc:.1f} |",
        "",
        f"The branches must add up to the supply charge within {100 * SUM_TOLERANCE:g}%, or the command fails.",
    ]
    return "\n".join(lines)
