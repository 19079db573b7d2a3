"""Supply-current estimate of the whole vernier, for the sizer."""

from dataclasses import dataclass

from . import model

# launch and reference gate, not drawn yet: a minimum NAND into a minimum inverter
GATE = {"wn": 0.42, "wp": 0.42, "l": 0.15}
WIRE_FF = 1.0                 # wiring of each net of a cell without extracted wiring
PUMP_UA = 38.0                # least steered current of the pump, until the pump is sized
SPG_INPUTS = ("CLK", "VCN", "VDD", "VSS")


class SupplyError(model.ModelError):
    pass


@dataclass
class Term:
    name: str
    events: float            # per reference period
    charge_fc: float         # per event; 0 for a current
    current_ua: float = 0.0  # a steady current
    source: str = ""

    def microamps(self, period_ns):
        # fC over ns is uA
        return self.events * self.charge_fc / period_ns + self.current_ua


def _inverter_caps(size, params):
    """Input and output junction capacitance of one inverter, fF."""
    gate = sum(params["cg_ff_um2"][k] * size["w" + k] * size["l"] + 2 * params["cov_ff_um"][k] * size["w" + k]
               for k in ("n", "p"))
    drain = sum(params["cj_ff_um"][k] * size["w" + k] for k in ("n", "p"))
    return gate, drain


def tap_buffer_cv_fc(sizes, params, wiring, vdd, load_ff):
    """Charge of one tap buffer event, C times V: its inner node and its output with the tap load."""
    try:
        first, second = sizes["tapbuf"]["inv1"], sizes["tapbuf"]["inv2"]
    except (KeyError, TypeError):
        raise SupplyError("the design has no tap buffer (tapbuf inv1, inv2)") from None
    wires = (wiring or {}).get("tapbuf", {})
    _, first_drain = _inverter_caps(first, params)
    second_gate, second_drain = _inverter_caps(second, params)
    inner = first_drain + second_gate + wires.get("MID", WIRE_FF)
    output = second_drain + load_ff + wires.get("OUT", WIRE_FF)
    return (inner + output) * vdd


def spg_cv_fc(sizes, params, wiring, vdd):
    """Charge of one SPG fire: every inner net and its output, each once up, at full swing."""
    nets = model.fanout("spg", sizes)
    total = sum(model.net_cap("spg", net, sizes, params, wiring) for net in nets if net not in SPG_INPUTS)
    return total * vdd


def gate_cv_fc(sizes, params, wiring, vdd):
    """Charge of one launch or reference gate passing an edge: the NAND's output and the SPG's CLK."""
    nand_drain = params["cj_ff_um"]["n"] * GATE["wn"] + 2 * params["cj_ff_um"]["p"] * GATE["wp"]
    inverter_gate, inverter_drain = _inverter_caps(GATE, params)
    clk = model.net_cap("spg", "CLK", sizes, params, wiring)
    return (nand_drain + inverter_gate + WIRE_FF + inverter_drain + clk) * vdd


def _measured(value, name):
    if value is not None and not value > 0:
        raise SupplyError(f"no charge of the {name} to count (got {value})")
    return value


def terms(cell_fc, sizes, params, wiring, target, tap_fc=None, spg_fc=None):
    """Every term of the estimate at one corner, from the cell's measured charge per stage event, and
    the tap buffer's and the SPG's per event where their benches measured them. IBIAS and the VCN
    copy come with the charge pump and are not counted yet."""
    if not cell_fc > 0:
        raise SupplyError(f"no charge per stage event to count (got {cell_fc})")
    n, vdd = target.stages, target.vdd
    tap_fc, spg_fc = _measured(tap_fc, "tap buffer"), _measured(spg_fc, "SPG")

    # the replica, REF_TAP, REP_TAP32 and the launch and reference SPGs and gates fire every second period
    tap = (Term("tap buffers", n + 1, tap_fc, source="tap_charge bench") if tap_fc is not None else
           Term("tap buffers", n + 1, tap_buffer_cv_fc(sizes, params, wiring, vdd, target.tap_load_ff),
                source="kit capacitance"))
    spg = (Term("SPGs", 1, spg_fc, source="spg_charge bench") if spg_fc is not None else
           Term("SPGs", 1, spg_cv_fc(sizes, params, wiring, vdd), source="kit capacitance, extracted wiring"))
    return [
        Term("ring", n, cell_fc, source="cell bench at lock"),
        Term("replica", n / 2, cell_fc, source="cell bench at lock"),
        Term("dummy loads", (n - 2) / 2, 0.0, source="inside the cell's charge"),
        tap,
        spg,
        Term("gates", 1, gate_cv_fc(sizes, params, wiring, vdd), source="kit capacitance"),
        Term("pump", 0, 0.0, PUMP_UA, source="least steered current in the plan's supply budget"),
    ]


def total_ma(found, target):
    return sum(term.microamps(target.period_ns) for term in found) / 1000


CELL_TERMS = ("ring", "replica")


def cell_allowance_fc(found, target):
    """Charge per stage event that the budget leaves the cell once every other term is counted."""
    others = sum(t.microamps(target.period_ns) for t in found if t.name not in CELL_TERMS)
    events = sum(t.events for t in found if t.name in CELL_TERMS)
    return (1000 * target.supply_ma - others) * target.period_ns / events


def table(found, totals, target):
    """Lines of the estimate, a term a row and a corner a column, in uA."""
    corners = list(found)
    lines = ["| term | events a period | " + " | ".join(f"{c} (uA)" for c in corners) + " | source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for k, term in enumerate(found[corners[0]]):
        values = " | ".join(f"{found[c][k].microamps(target.period_ns):.1f}" for c in corners)
        events = f"{term.events:g}" if term.charge_fc or term.events else "steady"
        lines.append(f"| {term.name} | {events} | {values} | {term.source} |")
    lines.append("| total (mA) |  | " + " | ".join(f"{totals[c]:.3f}" for c in corners) + f" | at most {target.supply_ma:g} |")
    lines.append("| cell charge that the budget leaves (fC) |  | "
                 + " | ".join(f"{cell_allowance_fc(found[c], target):.1f}" for c in corners) + " |  |")
    return lines


def estimate(cell_fc_by_corner, sizes, kit, wiring, target, benches=None):
    """Terms and total in mA at each corner named; the worst corner and its total. benches holds,
    by corner, the tap buffer's and the SPG's charge per event where their benches ran."""
    found = {}
    for corner, charge in cell_fc_by_corner.items():
        params = model.corner_parameters(kit, corner)
        measured = (benches or {}).get(corner, {})
        found[corner] = terms(charge, sizes, params, wiring, target, measured.get("tap_fc"), measured.get("spg_fc"))
    if not found:
        raise SupplyError("no corner to estimate the supply current at")
    totals = {corner: total_ma(found[corner], target) for corner in found}
    worst = max(totals, key=totals.get)
    return found, totals, worst
