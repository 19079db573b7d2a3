"""Schematic netlists of the vernier cells, written from the design sizes."""

from ..design import DesignError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

PORTS = {
    "pwscdc": ["IN1", "IN2", "EN", "VCN", "OUT", "VDD", "VSS"],
    "spg": ["CLK", "VCN", "OUT", "VDD", "VSS"],
    "ringarm": ["TRIG", "RING_EN", "FIRE", "VDD", "VSS"],
    "tapbuf": ["IN", "OUT", "VDD", "VSS"],
    "ring_line": ["TRIG", "RING_EN", "VCN"] + [f"TAP{k}" for k in range(1, 33)] + ["VDD", "VSS"],
}


def _size(sizes, name, *keys):
    try:
        group = sizes[name]
        return [float(group[key]) for key in keys]
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"size '{name}' needs {', '.join(keys)}") from None


def _cell(sizes, name):
    try:
        return sizes[name]
    except (KeyError, TypeError):
        raise DesignError(f"the design has no [{name}] table") from None


def _mos(name, model, drain, gate, source, body, w, l):
    return f"X{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}"


def _inverter(name, sizes, key, a, y):
    wn, wp, l = _size(sizes, key, "wn", "wp", "l")
    return [
        _mos(f"{name}N", NFET, y, a, "VSS", "VSS", wn, l),
        _mos(f"{name}P", PFET, y, a, "VDD", "VDD", wp, l),
    ]


def _starved_inverter(name, sizes, key, starve, a, y, tail):
    wn, wp, l = _size(sizes, key, "wn", "wp", "l")
    return [
        _mos(f"{name}N", NFET, y, a, tail, "VSS", wn, l),
        _mos(f"{name}P", PFET, y, a, "VDD", "VDD", wp, l),
        _device(starve.upper(), sizes, starve, NFET, tail, "VCN", "VSS"),
    ]


def _device(name, sizes, key, model, drain, gate, source):
    w, l = _size(sizes, key, "w", "l")
    body = "VSS" if model == NFET else "VDD"
    return _mos(name, model, drain, gate, source, body, w, l)


def pwscdc(sizes):
    s = _cell(sizes, "pwscdc")
    lines = [f".subckt pwscdc {' '.join(PORTS['pwscdc'])}"]

    # input pull-downs, enable in series with M2
    lines.append(_device("M1", s, "m1", NFET, "OUTB", "IN1", "X"))
    lines.append(_device("M2", s, "m2", NFET, "OUTB", "IN2", "N2"))
    lines.append(_device("MEN", s, "men", NFET, "N2", "EN", "X"))

    # starving device right under the inputs, so that an input edge shares OUT_ with X and N2
    # only and not with Y, and the leakage break below it
    lines.append(_device("M4", s, "m4", NFET, "X", "VCN", "Y"))
    lines.append(_device("M3", s, "m3", NFET, "Y", "SW2", "VSS"))

    # reset pull-up, and the keeper: a small switch M6 on A over a long device M6B that is
    # always on and sets the keeper current, so that A switches only a minimum gate
    lines.append(_device("M5", s, "m5", PFET, "OUTB", "SW3", "VDD"))
    lines.append(_device("M6", s, "m6", PFET, "OUTB", "A", "K"))
    lines.append(_device("M6B", s, "m6b", PFET, "K", "VSS", "VDD"))

    # VCN decoupling
    lines.append(_device("M7", s, "m7", NFET, "VSS", "VCN", "VSS"))

    # output and pulse-width chain
    # INV1 and INV2 pull-downs starved from VCN, so the pulse width follows the stage delay
    lines += _starved_inverter("I1", s, "inv1", "m9", "OUTB", "OUT", "S1")
    lines += _starved_inverter("I2", s, "inv2", "m8", "OUT", "SW1", "S2")
    lines += _inverter("I3", s, "inv3", "SW1", "A")
    lines += _inverter("I4", s, "inv4", "A", "SW3")

    # M3 gate, SW2 = SW1 and SW3. It races INV3 and INV4 from SW1, so the NAND's PMOS and INV5's
    # NMOS are sized for SW2 to fall well before SW3 (constraint (5), row cell_m3_margin)
    wn, wp, l = _size(s, "nand", "wn", "wp", "l")
    lines.append(_mos("GNA", NFET, "G", "SW1", "NG", "VSS", wn, l))
    lines.append(_mos("GNB", NFET, "NG", "SW3", "VSS", "VSS", wn, l))
    lines.append(_mos("GPA", PFET, "G", "SW1", "VDD", "VDD", wp, l))
    lines.append(_mos("GPB", PFET, "G", "SW3", "VDD", "VDD", wp, l))
    lines += _inverter("I5", s, "inv5", "G", "SW2")

    lines.append(".ends pwscdc")
    return "\n".join(lines) + "\n"


def spg(sizes):
    s = _cell(sizes, "spg")
    lines = [f".subckt spg {' '.join(PORTS['spg'])}"]

    # edge window: CLK high and CLKD not yet low
    lines += _inverter("D1", s, "dly", "CLK", "D1")
    lines += _inverter("D2", s, "dly", "D1", "D2")
    lines += _inverter("D3", s, "dly", "D2", "CLKD")
    lines.append(_device("M1", s, "m1", NFET, "OUTB", "CLK", "N1"))
    lines.append(_device("M4", s, "m4", NFET, "N1", "CLKD", "VSS"))

    # latch on OUTB, output pull-down starved from VCN as in the delay cell
    lines += _starved_inverter("I1", s, "inv1", "m9", "OUTB", "OUT", "S1")
    lines += _inverter("K", s, "keep", "OUT", "OUTB")

    # width feedback, first pull-down starved from VCN
    lines += _starved_inverter("F1", s, "fb", "m8", "OUT", "F1", "S2")
    lines += _inverter("F2", s, "fb", "F1", "F2")
    lines += _inverter("F3", s, "fb", "F2", "FB")
    lines.append(_device("M2", s, "m2", PFET, "OUTB", "FB", "VDD"))

    lines.append(".ends spg")
    return "\n".join(lines) + "\n"


def _nor(name, sizes, key, inputs, y):
    """NOR of the inputs: NMOS in parallel, PMOS in series from VDD, the first input at VDD."""
    wn, wp, l = _size(sizes, key, "wn", "wp", "l")
    lines = [_mos(f"{name}N{k}", NFET, y, a, "VSS", "VSS", wn, l) for k, a in enumerate(inputs)]
    top = "VDD"
    for k, a in enumerate(inputs):
        below = y if k == len(inputs) - 1 else f"{name}P{k}"
        lines.append(_mos(f"{name}P{k}", PFET, below, a, top, "VDD", wp, l))
        top = below
    return lines


def _latch(name, sizes, key, s, r, q, qb):
    """Set-reset latch of two NORs: Q = NOR(R, QB), QB = NOR(S, Q); reset wins."""
    return _nor(f"{name}R", sizes, key, (r, qb), q) + _nor(f"{name}S", sizes, key, (s, q), qb)


def ringarm(sizes):
    """Arming of the ring SPG.

    FIRE follows TRIG high once: on the first rising TRIG edge after RING_EN has risen with TRIG
    low, or after TRIG has fallen once with RING_EN high. Three latches, all reset while RING_EN is
    low, so also at power-up: L1 (ready) sets with RING_EN high and TRIG low, L2 (firing) with
    TRIG high and L1, L3 (fired) with TRIG low and L2. FIRE = TRIG and L1 and not L3, so no later
    TRIG edge fires, and every latch input changes while TRIG is low or as RING_EN falls.
    """
    s = _cell(sizes, "ringarm")
    lines = [f".subckt ringarm {' '.join(PORTS['ringarm'])}"]
    lines += _inverter("IT", s, "inv", "TRIG", "TB")
    lines += _inverter("IE", s, "inv", "RING_EN", "EB")

    # set terms: S1 = RING_EN and not TRIG, S2 = TRIG and Q1, S3 = not TRIG and Q2
    lines += _nor("S1", s, "nor", ("EB", "TRIG"), "S1")
    lines += _nor("S2", s, "nor", ("TB", "Q1B"), "S2")
    lines += _nor("S3", s, "nor", ("TRIG", "Q2B"), "S3")
    lines += _latch("L1", s, "nor", "S1", "EB", "Q1", "Q1B")
    lines += _latch("L2", s, "nor", "S2", "EB", "Q2", "Q2B")
    lines += _latch("L3", s, "nor", "S3", "EB", "Q3", "Q3B")

    # FIRE = TRIG and Q1 and not Q3, buffered for a sharp edge into the SPG
    lines += _nor("F", s, "nor3", ("Q3", "TB", "Q1B"), "FA")
    lines += _inverter("IF1", s, "inv", "FA", "FAB")
    lines += _inverter("IF2", s, "inv", "FAB", "FIRE")

    lines.append(".ends ringarm")
    return "\n".join(lines) + "\n"


def tapbuf(sizes):
    """Tap buffer: a stage output to its tap, an inverter whose input stands for the 2 fF tap load of
    the cell bench, into one of twice its width that drives the tap's 5 fF."""
    s = _cell(sizes, "tapbuf")
    lines = [f".subckt tapbuf {' '.join(PORTS['tapbuf'])}"]
    lines += _inverter("I1", s, "inv1", "IN", "MID")
    lines += _inverter("I2", s, "inv2", "MID", "OUT")
    lines.append(".ends tapbuf")
    return "\n".join(lines) + "\n"


def ring_line(sizes):
    """The ring: 32 delay cells, stage 32 back into IN2 of stage 1, the SPG fired by the arming
    into IN1 of stage 1, and a tap buffer on every stage. RING_EN drives EN of stage 1 alone."""
    lines = [f".subckt ring_line {' '.join(PORTS['ring_line'])}"]
    lines.append("XA TRIG RING_EN FIRE VDD VSS ringarm")
    lines.append("XS FIRE VCN P0 VDD VSS spg")
    lines.append("X1 P0 O32 RING_EN VCN O1 VDD VSS pwscdc")
    lines += [f"X{k} VSS O{k - 1} VDD VCN O{k} VDD VSS pwscdc" for k in range(2, 33)]
    lines += [f"XT{k} O{k} TAP{k} VDD VSS tapbuf" for k in range(1, 33)]
    lines.append(".ends ring_line")
    return "\n".join(lines) + "\n"


CELLS = {"pwscdc": pwscdc, "spg": spg, "ringarm": ringarm, "tapbuf": tapbuf}

# blocks of the cells above, drawn by placing their tiles
BLOCKS = {"ring_line": ring_line}
