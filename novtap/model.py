"""Stage delay, pulse width and constraint margins of the delay cell, after equations (2) to (9) of the reference paper."""

import bisect
import functools
import json
import math
from collections import namedtuple
from pathlib import Path

from . import design
from .design import KIT_DATA, DesignError, project
from .netlist import cells

STAGES = 32
KIT_CELLS = ("pwscdc", "spg")     # the cells whose sizes the kit figures are measured at
TAP_LOAD_FF = 2.0

Device = namedtuple("Device", "name kind drain gate source width length")


class ModelError(DesignError):
    pass


# kit file

# what the model reads from every corner
NUMBERS = ("vdd", "i_m5_ua", "i_m6_ua", "spg.i_m2_ua", "spg.i_keep_ua")
PAIRS = ("cg_ff_um2", "cov_ff_um", "cj_ff_um", "qch_fc_um2")
CURVES = ("i_stack_ua", "vm_inv1_v", "spg.vm_inv1_v")
STACK_GATE = "i_stack_gate"
GATES = ("gates.inv1_rise", "gates.inv2_rise", "gates.inv3_rise", "gates.inv4_fall", "gates.nand_rise",
         "gates.inv5_fall", "spg.f2_rise", "spg.f3_fall", "spg.inv1_rise")
STARVED_GATES = ("gates.inv1_fall", "gates.inv2_fall", "spg.f1_fall", "spg.inv1_fall")
GATE_FITS = ("t0_ps", "ps_per_ff", "slew0_ps", "slew_ps_per_ff")


def kit_path(kit_name):
    return KIT_DATA / f"{kit_name}.json"


def corner_names(kit_name):
    path = project() / "signoff" / f"vernier_{kit_name}.limits.toml"
    spec = design.read_toml(path, "limits file", ModelError)
    try:
        return [corner["name"] for corner in spec["corner"]]
    except (KeyError, TypeError) as err:
        raise ModelError(f"cannot read the corners of {path}: {err}") from None


def load_kit(kit_name, path=None, sizes=None):
    """Kit parameters of `novtap kit`, checked against the limits file's corners and the design's sizes."""
    design.check_kit(kit_name)
    path = Path(path) if path else kit_path(kit_name)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as err:
        raise ModelError(f"cannot read kit file {path}: {err.strerror} (`novtap kit {kit_name}` writes it)") from None
    except UnicodeDecodeError as err:
        raise ModelError(design.not_utf8("kit file", path, err)) from None
    try:
        kit = json.loads(text)
    except json.JSONDecodeError as err:
        raise ModelError(f"kit file {path} is not valid JSON: {err}") from None
    if not isinstance(kit, dict):
        raise ModelError(f"kit file {path} holds no table")
    if kit.get("kit") != kit_name:
        raise ModelError(f"kit file {path} is for kit '{kit.get('kit')}', not '{kit_name}'")

    # corners
    corners = kit.get("corners")
    if not isinstance(corners, dict):
        raise ModelError(f"kit file {path} has no corners table")
    for name in corner_names(kit_name):
        if name not in corners:
            raise ModelError(f"kit file {path} has no corner '{name}'")
        _check_corner(corners[name], f"kit file {path}, corner {name}")

    # sizes the kit's currents and gate delays were measured at
    if sizes is None:
        sizes = design.load(kit_name)
    wanted = {cell: sizes.get(cell) for cell in KIT_CELLS}
    if kit.get("sizes") != wanted:
        changed = ", ".join(_differences(kit.get("sizes"), wanted))
        raise ModelError(f"kit file {path} was made for other sizes than the design ({changed}); "
                         f"run `novtap kit {kit_name}` again")
    return kit


def _differences(found, wanted):
    found = found if isinstance(found, dict) else {}
    names = []
    for cell, table in wanted.items():
        have = found.get(cell)
        if not isinstance(have, dict) or not isinstance(table, dict):
            names.append(cell)
            continue
        names += [f"{cell}.{key}" for key in sorted(set(table) | set(have)) if table.get(key) != have.get(key)]
    return names


def _find(table, key):
    for part in key.split("."):
        if not isinstance(table, dict) or part not in table:
            raise KeyError(key)
        table = table[part]
    return table


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_corner(corner, label):
    def fail(key, what):
        raise ModelError(f"{label}: '{key}' {what}")

    def get(key):
        try:
            return _find(corner, key)
        except KeyError:
            fail(key, "is missing")

    def number(key):
        if not _number(get(key)):
            fail(key, "is not a number")

    def points(key, count=None):
        values = get(key)
        if not isinstance(values, list) or not values or not all(_number(value) for value in values):
            fail(key, "is not a list of numbers")
        if count is not None and len(values) != count:
            fail(key, f"has {len(values)} points, not {count}")
        return values

    grid = points("vcn_v")
    if any(high <= low for low, high in zip(grid, grid[1:])):
        fail("vcn_v", "is not ascending")
    for key in NUMBERS:
        number(key)
    for key in PAIRS:
        number(f"{key}.n")
        number(f"{key}.p")
    for key in CURVES:
        points(key, len(grid))
    volts = points(f"{STACK_GATE}.gate_v")
    if any(high <= low for low, high in zip(volts, volts[1:])):
        fail(f"{STACK_GATE}.gate_v", "is not ascending")
    rows = get(f"{STACK_GATE}.ua")
    if not isinstance(rows, list) or len(rows) != len(volts):
        fail(f"{STACK_GATE}.ua", f"does not have one row for each of the {len(volts)} gate voltages")
    for row in rows:
        if not isinstance(row, list) or len(row) != len(grid) or not all(_number(x) for x in row):
            fail(f"{STACK_GATE}.ua", "holds a row that is not a curve over vcn_v")
    for key in GATES + STARVED_GATES:
        ramps = points(f"{key}.ramp_ps")
        if any(high <= low for low, high in zip(ramps, ramps[1:])):
            fail(f"{key}.ramp_ps", "is not ascending")
        for fit in GATE_FITS:
            values = get(f"{key}.{fit}")
            if not isinstance(values, list) or len(values) != len(ramps):
                fail(f"{key}.{fit}", f"does not have one entry for each of the {len(ramps)} ramps")
            for item in values:
                starved = isinstance(item, list) and len(item) == len(grid) and all(_number(x) for x in item)
                if not (starved if key in STARVED_GATES else _number(item)):
                    fail(f"{key}.{fit}", "holds an entry of the wrong shape")


def corner_parameters(kit, corner):
    try:
        return kit["corners"][corner]
    except (KeyError, TypeError):
        raise ModelError(f"kit '{kit.get('kit')}' has no corner '{corner}'") from None


# lookups

def _interpolate(xs, ys, x):
    if len(xs) == 1:
        return ys[0]
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def above_floor(params, vcn):
    """Whether the kit's figures reach down to this VCN; the charge pump's floor lies under them."""
    return vcn >= params["vcn_v"][0] - 1e-9


def _at(params, values, vcn):
    # The grid stops at its last step under the supply, so the end segment is extended up to the supply.
    grid = params["vcn_v"]
    top = max(grid[-1], params["vdd"])
    if not above_floor(params, vcn) or vcn > top + 1e-9:
        raise ModelError(f"VCN {vcn:g} V is outside the kit's range of {grid[0]:g} to {top:g} V")
    return _interpolate(grid, values, vcn)


def _gate(params, key, load, vcn, ramp):
    """Delay and output ramp (0 to 100%) of one gate, in ps, at its load and input ramp.

    Inputs faster than the kit's fastest ramp take its value; slower ones are extrapolated along
    the last segment, because a slow input adds about linearly to both figures.
    """
    fit = _find(params, key)

    def at(name, index):
        value = fit[name][index]
        return _at(params, value, vcn) if isinstance(value, list) else value

    ramps = fit["ramp_ps"]
    delays = [at("t0_ps", k) + at("ps_per_ff", k) * load for k in range(len(ramps))]
    slews = [at("slew0_ps", k) + at("slew_ps_per_ff", k) * load for k in range(len(ramps))]
    ramp = max(ramp, ramps[0])
    return _interpolate(ramps, delays, ramp), _interpolate(ramps, slews, ramp)


def _time(charge, current):
    # fC over uA is ns
    return 1000 * charge / current


def _cell_wiring(wiring, cell):
    try:
        return wiring[cell]
    except (KeyError, TypeError):
        raise ModelError(f"wiring has no cell '{cell}'") from None


# loads

def devices(cell, sizes):
    """Devices of the cell by name, from the netlist writer; a new table for each call."""
    return dict(_devices(cell, _key(sizes, cell)))


def _key(sizes, cell):
    try:
        return json.dumps(sizes[cell], sort_keys=True)
    except KeyError:
        raise DesignError(f"the sizes have no cell '{cell}'") from None


# the sizer's searches ask for the same sizes many times over
@functools.lru_cache(maxsize=256)
def _devices(cell, key):
    sizes = {cell: json.loads(key)}
    found = {}
    for line in cells.CELLS[cell](sizes).splitlines():
        if line.startswith("X"):
            name, drain, gate, source, _, model, *values = line.split()
            values = dict(value.split("=") for value in values)
            kind = "p" if model == cells.PFET else "n"
            found[name[1:]] = Device(name[1:], kind, drain, gate, source, float(values["w"]), float(values["l"]))
    return found


def fanout(cell, sizes):
    """Every net of the cell with the (device, terminal) pairs on it, from the netlist writer.

    The table is shared between calls with the same sizes, so callers only read it.
    """
    return _fanout(cell, _key(sizes, cell), _key(sizes, "pwscdc"))


@functools.lru_cache(maxsize=256)
def _fanout(cell, key, cell_key):
    sizes = {cell: json.loads(key), "pwscdc": json.loads(cell_key)}
    table = {}
    for device in devices(cell, sizes).values():
        for terminal in ("drain", "gate", "source"):
            table.setdefault(getattr(device, terminal), []).append((device, terminal))

    # the next stage's input device on the output
    following = devices("pwscdc", sizes)["M2" if cell == "pwscdc" else "M1"]
    table["OUT"].append((following, "gate"))
    return table


def gate_cap(device, params):
    side = device.kind
    return params["cg_ff_um2"][side] * device.width * device.length + 2 * params["cov_ff_um"][side] * device.width


def junction_cap(device, params):
    return params["cj_ff_um"][device.kind] * device.width


def net_cap(cell, net, sizes, params, wiring, junctions=True):
    """fF on a net: gates on it, junctions of the drains and sources on it, and its wiring.

    The kit's gate delays were measured with the driver's own junctions in place, so a gate's
    load leaves junctions out (every junction on a gate output of these cells is its driver's).
    """
    total = _cell_wiring(wiring, cell).get(net, 0.0)
    for device, terminal in fanout(cell, sizes).get(net, []):
        if terminal == "gate":
            total += gate_cap(device, params)
        elif junctions:
            total += junction_cap(device, params)

    # bench's tap load
    if cell == "pwscdc" and net == "OUT":
        total += TAP_LOAD_FF
    return total


def outb_cap(cell, sizes, params, wiring, shares, nets=()):
    """fF on OUT_ for its fall or rise, with a share of the channel of each device named in shares
    and the whole of each net in nets."""
    table = devices(cell, sizes)
    total = net_cap(cell, "OUTB", sizes, params, wiring)
    for net in nets:
        total += net_cap(cell, net, sizes, params, wiring)
    for device, terminal in fanout(cell, sizes)["OUTB"]:
        if terminal == "drain":
            total += params["cov_ff_um"][device.kind] * device.width
    for name, share in shares.items():
        device = table[name]
        total += share * params["cg_ff_um2"][device.kind] * device.width * device.length
    return total


# Gate shares on OUT_. The ring fires M2, so M2 takes the paper's 2/3 of the fired input and
# M1 the 1/2 of the idle one. The keeper is on until A rises, so in the fall its switch M6 and
# the long M6B behind it keep the paper's 1/2 and its inner node K moves with OUT_, while M5 is
# off there and counts with its overlap only.
FALL_SHARES = {"M2": 2 / 3, "M1": 1 / 2, "M6": 1 / 2, "M6B": 1 / 2}
FALL_NETS = ("K",)
RISE_SHARES = {"M1": 1 / 2, "M2": 1 / 2}


# equations (2) to (4)

def shared_cap(sizes, params, wiring):
    """fF of the nodes X and N2 under the inputs, which sit at 0 V in an idle cell.

    They are not in the paper's cell, where M3 and M4 lie below the inputs' node. In ours an
    input edge connects them to OUT_, which gives them part of its charge at once, and on the
    rise through M5 the still-high input makes OUT_ charge them again.
    """
    return sum(net_cap("pwscdc", net, sizes, params, wiring) for net in ("X", "N2"))


def discharge_current(params, vcn):
    # MEN, M2 and M3 in series take part of M4's overdrive, so the fall runs on the measured
    # stack current and not on M4 alone, and the keeper takes its own current off it until A rises.
    current = _at(params, params["i_stack_ua"], vcn) - params["i_m6_ua"]
    if current <= 0:
        raise ModelError(f"the keeper outweighs the discharge stack at VCN {vcn:g} V, so the cell does not fire")
    return current


def stack_current(params, vcn, gate):
    """Stack current in uA with M2's gate at `gate` V, none below the NMOS threshold."""
    table = params["i_stack_gate"]
    volts = [params["vt_v"]["n"]] + table["gate_v"]
    currents = [0.0] + [_at(params, row, vcn) for row in table["ua"]]
    if gate <= volts[0]:
        return 0.0
    return _interpolate(volts, currents, min(gate, volts[-1]))


def discharge_time(params, vcn, charge, ramp, steps=200):
    """ps from IN2's half-supply point until the stack has taken `charge` fC off OUT_.

    IN2 rises linearly over `ramp` ps, and M2 passes what its gate allows at each moment, less
    the keeper's current. A step input would make this the paper's charge over current.
    """
    keeper = params["i_m6_ua"]
    full = discharge_current(params, vcn)
    if ramp <= 0:
        return _time(charge, full)
    taken, previous = 0.0, max(stack_current(params, vcn, 0.0) - keeper, 0.0)
    for step in range(1, steps + 1):
        now = max(stack_current(params, vcn, params["vdd"] * step / steps) - keeper, 0.0)
        portion = (previous + now) / 2 * ramp / steps / 1000
        if taken + portion >= charge:
            return ramp * (step - 1 + (charge - taken) / portion) / steps - ramp / 2
        taken, previous = taken + portion, now
    return ramp / 2 + _time(charge - taken, full)


def t_phl_out(sizes, params, vcn, wiring):
    """Equation (2): OUT_ falls from VDD to INV1's threshold, in ps.

    The channel charge is M2's, because the ring fires every cell through IN2. Drain junctions of
    M1, M2, M5 and M6 are added to the paper's C_total, because at L = 0.15 um a drain is about as
    large as the gate.
    """
    threshold = _at(params, params["vm_inv1_v"], vcn)
    m2 = devices("pwscdc", sizes)["M2"]
    channel = params["qch_fc_um2"]["n"] * m2.width * m2.length

    # X and N2 rise with OUT_ to about the threshold, so their charge comes from OUT_ and not M4
    charge = (outb_cap("pwscdc", sizes, params, wiring, FALL_SHARES, FALL_NETS) * (params["vdd"] - threshold)
              - shared_cap(sizes, params, wiring) * threshold + channel)
    if charge <= 0:
        raise ModelError(f"charge sharing alone takes OUT_ through INV1's threshold at VCN {vcn:g} V")

    # IN2 is the previous stage's OUT, which rises at INV1's output ramp
    return discharge_time(params, vcn, charge, inv1_rise(sizes, params, vcn, wiring)[1])


def outb_ramp(sizes, params, vcn, wiring):
    """0 to 100% time of OUT_ in ps at its slope near INV1's threshold.

    The fall is a constant-current discharge, so the slope is the net current over C_total. The
    channel charge of M2 is drawn at the input edge and is not part of the slope.
    """
    charge = outb_cap("pwscdc", sizes, params, wiring, FALL_SHARES, FALL_NETS) * params["vdd"]
    return _time(charge, discharge_current(params, vcn))


def inv1_rise(sizes, params, vcn, wiring):
    """INV1 rise into OUT at the input ramp of OUT_: delay and OUT's ramp, in ps."""
    load = net_cap("pwscdc", "OUT", sizes, params, wiring, junctions=False)
    return _gate(params, "gates.inv1_rise", load, vcn, outb_ramp(sizes, params, vcn, wiring))


def t_inv1(sizes, params, vcn, wiring):
    return inv1_rise(sizes, params, vcn, wiring)[0]


def stage_delay(sizes, params, vcn, wiring):
    return t_phl_out(sizes, params, vcn, wiring) + t_inv1(sizes, params, vcn, wiring)


def t_plh_out(sizes, params, vcn, wiring):
    """Equation (3): OUT_ rises from 0 V to INV1's threshold through M5, in ps.

    The keeper does not help here, because its gate A is high from the rise of OUT until OUT
    falls again. The input is still high, so M2 and MEN hold X and N2 on OUT_ as it rises.
    """
    threshold = _at(params, params["vm_inv1_v"], vcn)
    charge = (outb_cap("pwscdc", sizes, params, wiring, RISE_SHARES) + shared_cap(sizes, params, wiring)) * threshold
    return _time(charge, params["i_m5_ua"])


def outb_rise_ramp(sizes, params, vcn, wiring):
    """0 to 100% time of OUT_ rising through M5, in ps."""
    charge = (outb_cap("pwscdc", sizes, params, wiring, RISE_SHARES) + shared_cap(sizes, params, wiring)) * params["vdd"]
    return _time(charge, params["i_m5_ua"])


def slews(sizes, params, vcn, wiring):
    """Ramps in ps along the pulse-width chain, each the output ramp of the gate before.

    The starved fall of SW1 is slow, and INV3, INV4 and the NAND see it, so every gate's delay
    is read at its real input ramp and not at the kit's fastest one.
    """
    def load(net):
        return net_cap("pwscdc", net, sizes, params, wiring, junctions=False)

    found = {"OUT": inv1_rise(sizes, params, vcn, wiring)[1]}
    found["SW1"] = _gate(params, "gates.inv2_fall", load("SW1"), vcn, found["OUT"])[1]
    found["A"] = _gate(params, "gates.inv3_rise", load("A"), vcn, found["SW1"])[1]
    found["G"] = _gate(params, "gates.nand_rise", load("G"), vcn, found["SW1"])[1]
    found["OUTB_RISE"] = outb_rise_ramp(sizes, params, vcn, wiring)
    found["OUT_FALL"] = _gate(params, "gates.inv1_fall", load("OUT"), vcn, found["OUTB_RISE"])[1]
    return found


def width_terms(sizes, params, vcn, wiring):
    def load(net):
        return net_cap("pwscdc", net, sizes, params, wiring, junctions=False)

    ramp = slews(sizes, params, vcn, wiring)
    return {
        "t_inv2_fall": _gate(params, "gates.inv2_fall", load("SW1"), vcn, ramp["OUT"])[0],
        "t_inv3_rise": _gate(params, "gates.inv3_rise", load("A"), vcn, ramp["SW1"])[0],
        "t_inv4_fall": _gate(params, "gates.inv4_fall", load("SW3"), vcn, ramp["A"])[0],
        "t_plh_out": t_plh_out(sizes, params, vcn, wiring),
        "t_inv1_fall": _gate(params, "gates.inv1_fall", load("OUT"), vcn, ramp["OUTB_RISE"])[0],
    }


def pulse_width(sizes, params, vcn, wiring):
    """Equation (4) for our cell: OUT rising to OUT falling, in ps.

    The paper's (4) also counts t_PHL,OUT_ and t_d,INV1, which come before OUT rises, so in the
    width that our cell bench measures at OUT they belong to the stage delay.
    """
    return sum(width_terms(sizes, params, vcn, wiring).values())


def spg_width_terms(sizes, params, vcn, wiring):
    """The SPG's pulse at its OUT, built like (4) from its own gates.

    F1 to F3 stand for the paper's INV3 to INV5, and the output inverter's fall is added as in
    (4). The paper's -t_d,INV2 has no counterpart, because our width is read at OUT on both edges.
    The pull-up M2 works against the keeper inverter's NMOS, which holds OUT_ low.
    """
    def load(net):
        return net_cap("spg", net, sizes, params, wiring, junctions=False)

    spg = params["spg"]
    threshold = _at(params, spg["vm_inv1_v"], vcn)
    charge = outb_cap("spg", sizes, params, wiring, {"M1": 1 / 2}) * threshold
    current = spg["i_m2_ua"] - spg["i_keep_ua"]
    if current <= 0:
        raise ModelError("the SPG's keeper outweighs its pull-up M2, so the SPG pulse does not end")
    # OUT_ falls through the edge window at the kit's fastest ramp
    fastest = spg["inv1_rise"]["ramp_ps"][0]
    out = _gate(params, "spg.inv1_rise", load("OUT"), vcn, fastest)[1]
    f1, f1_ramp = _gate(params, "spg.f1_fall", load("F1"), vcn, out)
    f2, f2_ramp = _gate(params, "spg.f2_rise", load("F2"), vcn, f1_ramp)
    f3 = _gate(params, "spg.f3_fall", load("FB"), vcn, f2_ramp)[0]
    rise = _time(charge, current)
    return {
        "spg_f1_fall": f1,
        "spg_f2_rise": f2,
        "spg_f3_fall": f3,
        "spg_plh_out": rise,
        "spg_inv1_fall": _gate(params, "spg.inv1_fall", load("OUT"), vcn, rise * params["vdd"] / threshold)[0],
    }


# constraints (5) to (9)

def margins(terms, stages=STAGES):
    """Constraints (5) to (9) in ps from the terms of predict, each positive when met.

    The paper's t_d,AND is our NAND rising into G and its t_PHL,SW2 is INV5 falling into the M3
    gate. The kit holds delays at VDD/2 and no transition times, so the paper's t_PHL,SW1 is
    INV2's falling delay and its t_PLH,OUT is INV1's rising delay.
    """
    t = terms
    found = {}

    # (5) M3 off before M5 on
    found["margin_5"] = t["t_inv3_rise"] + t["t_inv4_fall"] - (t["t_nand_rise"] + t["t_inv5_fall"])

    # (6) input pulse gone before M3 is on again
    # Our M3 comes back only once SW3 has risen too, later than the paper's Delta_t, so its
    # Delta_t errs on the safe side.
    delta = (t["t_phl_out"] + t["t_inv1"] + t["t_inv2_fall"] + t["t_nand_rise"] + t["t_w_sw1"]
             + 0.1 * t["t_inv2_rise"])
    found["margin_6"] = delta - t["pulse_width"]

    # (7) width against the retrigger limit
    limit = (t["t_phl_out"] + t["t_inv1"] + t["t_inv2_fall"] + t["t_inv3_rise"] + t["t_inv4_fall"]
             + t["t_plh_out"] + t["t_inv1"] + t["t_inv2_fall"] + t["t_inv5_fall"])
    found["margin_7"] = limit - t["pulse_width"]

    # (8) SPG wider than the cell, INV1 faster than the OUT_ fall
    found["margin_8_width"] = t["spg_width"] - t["pulse_width"]
    found["margin_8_inv1"] = t["t_phl_out"] - t["t_inv1"]

    # (9) ring long enough for stage 1 to recover
    # Taken as printed: it adds and takes off t_PHL,INV2, and t_PLH,INV1 is INV1's rising output.
    recovery = (t["stage_delay"] + t["t_inv2_fall"] + t["t_inv3_rise"] + t["t_plh_out"] + t["t_inv1"]
                - t["t_inv2_fall"] + t["t_nand_rise"])
    found["margin_9"] = stages * t["stage_delay"] - recovery
    return found


def margin_5_threshold(sizes, params, vcn, wiring):
    """Constraint (5) as the cell bench reads it (row cell_m3_margin), in ps.

    From SW2 falling through the NMOS threshold, when M3 is off, to SW3 falling through the supply
    less the PMOS threshold, when M5 is on. Each gate's delay is at half the supply, so its ramp
    moves the crossing by the share of the swing between half the supply and the threshold: later
    for SW2, earlier for SW3.
    """
    def load(net):
        return net_cap("pwscdc", net, sizes, params, wiring, junctions=False)

    vdd = params["vdd"]
    ramp = slews(sizes, params, vcn, wiring)
    inv3 = _gate(params, "gates.inv3_rise", load("A"), vcn, ramp["SW1"])[0]
    inv4, sw3 = _gate(params, "gates.inv4_fall", load("SW3"), vcn, ramp["A"])
    nand = _gate(params, "gates.nand_rise", load("G"), vcn, ramp["SW1"])[0]
    inv5, sw2 = _gate(params, "gates.inv5_fall", load("SW2"), vcn, ramp["G"])
    late = (vdd / 2 - params["vt_v"]["n"]) / vdd * sw2
    early = (vdd / 2 - params["vt_v"]["p"]) / vdd * sw3
    return inv3 + inv4 - early - (nand + inv5 + late)


def predict(sizes, kit, corner, vcn, wiring):
    """Every term of (2) to (4) in ps, the loads behind them in fF, and the margins of (5) to (9)."""
    params = corner_parameters(kit, corner)

    def load(net):
        return net_cap("pwscdc", net, sizes, params, wiring, junctions=False)

    terms = {
        "c_outb_fall_ff": outb_cap("pwscdc", sizes, params, wiring, FALL_SHARES, FALL_NETS),
        "c_outb_rise_ff": outb_cap("pwscdc", sizes, params, wiring, RISE_SHARES),
        "c_out_ff": load("OUT"),
        "i_discharge_ua": discharge_current(params, vcn),
        "outb_ramp_ps": outb_ramp(sizes, params, vcn, wiring),
        "t_phl_out": t_phl_out(sizes, params, vcn, wiring),
        "t_inv1": t_inv1(sizes, params, vcn, wiring),
    }
    terms["stage_delay"] = terms["t_phl_out"] + terms["t_inv1"]

    # width and the gates the margins need
    width = width_terms(sizes, params, vcn, wiring)
    terms.update(width)
    terms["pulse_width"] = sum(width.values())
    ramp = slews(sizes, params, vcn, wiring)
    terms["t_inv2_rise"] = _gate(params, "gates.inv2_rise", load("SW1"), vcn, ramp["OUT_FALL"])[0]
    terms["t_nand_rise"] = _gate(params, "gates.nand_rise", load("G"), vcn, ramp["SW1"])[0]
    terms["t_inv5_fall"] = _gate(params, "gates.inv5_fall", load("SW2"), vcn, ramp["G"])[0]
    terms["t_w_sw1"] = (width["t_inv3_rise"] + width["t_inv4_fall"] + width["t_plh_out"] + width["t_inv1_fall"]
                        + terms["t_inv2_rise"])

    spg = spg_width_terms(sizes, params, vcn, wiring)
    terms.update(spg)
    terms["spg_width"] = sum(spg.values())

    terms.update(margins(terms))
    terms["margin_5_threshold"] = margin_5_threshold(sizes, params, vcn, wiring)
    return terms


# wiring

def read_wiring(path=None):
    """fF of wiring on every net of every subcircuit in an extracted netlist.

    Every capacitor is counted in full on each net it touches, coupling capacitors too, as if the
    other net were still. Net names are upper-cased, because Magic writes inner nets in lower case.
    """
    path = Path(path) if path else project() / "build" / "extracted" / "pwscdc.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise ModelError(f"cannot read extracted netlist {path}: {err.strerror}") from None

    found, cell = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1]
            found[cell] = {}
        elif head == ".ends":
            cell = None
        elif head.startswith("c"):
            if cell is None:
                raise ModelError(f"{path}:{number}: capacitor outside a subcircuit")
            try:
                if len(words) != 4:
                    raise ValueError
                value = float(words[3]) * 1e15
                if not math.isfinite(value) or value < 0:
                    raise ValueError
            except ValueError:
                raise ModelError(f"{path}:{number}: garbled capacitor line '{line.strip()}'") from None
            for net in (words[1].upper(), words[2].upper()):
                found[cell][net] = found[cell].get(net, 0.0) + value
    if not found:
        raise ModelError(f"extracted netlist {path} has no subcircuit")
    return found
