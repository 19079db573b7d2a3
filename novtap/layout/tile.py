"""Placement and routing of a cell as one tile: NMOS on the VSS rail, PMOS under VDD."""

import functools
import math
import random
from dataclasses import dataclass

from . import rules as R
from .circuit import RAILS, CircuitError

STEP = 20
GAP_STEP = 100
GAP_STEPS = 60
TRIES = 30

# wire cost weights: timing nets from 3 down to 1 with the first LEAD times
# that, any other net QUIET
QUIET = 0.3
LEAD = 3
AREA_WEIGHT = 1.0
AREA_SLACK = 1.25

# cost of a metal2 run beside another, by distance in track pitches
NEAR = {1: 2.0, 2: 0.5, 3: 0.15}

# placement and routing search
ROUTE_TRIES = 12
ANNEAL_RUNS = 6
ANNEAL_MOVES = 8000
FLIP_SWEEPS = 3


class LayoutError(RuntimeError):
    pass


def _next_start(end, over_rail, following_over_rail):
    """Smallest first column after a device whose last diffusion column is at end."""
    if over_rail:
        return end + R.CUT + 2 * R.DIFF_CUT_END + R.DIFF_SPACE
    gate_column = end + R.COLUMN
    if following_over_rail:
        pad = R.CUT // 2 + R.PC_POLY_END
        return gate_column + 2 * pad + R.POLY_SPACE
    return gate_column + R.COLUMN


def _right(end, over_rail):
    """Right edge of a device whose last diffusion column is at end."""
    if over_rail:
        return end + R.CUT // 2 + R.DIFF_CUT_END + R.NWELL_PDIFF
    return end + R.COLUMN + R.CUT // 2 + R.PC_POLY_END + R.POLY_SPACE // 2


@dataclass
class Placed:
    device: object
    x0: int = 0
    flip: bool = False

    @property
    def fingers(self):
        return math.ceil(self.device.w / R.FINGER_MAX)

    @property
    def finger_w(self):
        return 5 * round(self.device.w / self.fingers / 5)

    @property
    def pitch(self):
        return R.CUT + 2 * R.CUT_TO_GATE + self.device.l

    def sd(self, k):
        return self.x0 + k * self.pitch

    def gate_left(self, k):
        return self.sd(k) + R.CUT // 2 + R.CUT_TO_GATE

    @property
    def over_rail(self):
        """Gate contact above the first source, which drops to the rail instead of rising."""
        return self.sd_net(0) == RAILS[self.device.kind]

    @property
    def gate_column(self):
        if self.over_rail:
            return self.sd(0)
        return self.sd(self.fingers) + R.COLUMN

    def next_start(self, following):
        """Smallest first column of the device that follows in the same row."""
        return _next_start(self.sd(self.fingers), self.over_rail, following.over_rail)

    @property
    def right(self):
        return _right(self.sd(self.fingers), self.over_rail)

    def sd_net(self, k):
        first, second = self.device.source, self.device.drain
        if self.flip:
            first, second = second, first
        return first if k % 2 == 0 else second


@dataclass
class Column:
    x: int
    net: str
    row: str
    lo: int
    hi: int
    rail: bool
    gate: bool
    track: bool = False
    mcon: int = 0
    span: tuple = (0, 0)


@dataclass
class Frame:
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    height: int
    pc_n: int
    pc_p: int

    @classmethod
    def make(cls, n_width, p_width, gap):
        n_bottom = R.DIFF_ROW
        n_top = n_bottom + n_width
        p_bottom = n_top + gap
        p_top = p_bottom + p_width
        return cls(
            n_bottom=n_bottom,
            n_top=n_top,
            p_bottom=p_bottom,
            p_top=p_top,
            height=p_top + R.DIFF_ROW,
            pc_n=n_top + R.PC_TO_NDIFF,
            pc_p=p_bottom - R.PC_TO_PDIFF - R.CUT,
        )


@dataclass
class Tile:
    name: str
    width: int
    height: int
    frame: Frame
    devices: list
    columns: list
    tracks: dict
    ports: tuple


def _min_gap():
    # gate pads of the two rows may face each other across the gap
    li = R.PC_TO_NDIFF + R.CUT + R.LI_SPACE + R.PC_TO_PDIFF + R.CUT
    poly = R.PC_TO_NDIFF + R.CUT + R.PC_POLY + R.POLY_SPACE + R.PC_TO_PDIFF + R.CUT + R.PC_POLY
    return max(li, poly)


def _pad(m):
    return (m - R.MCON_END, m + R.CUT + R.MCON_END)


def _columns(slots, frame):
    columns = []
    for placed in (p for slot in slots for p in slot if p):
        device = placed.device
        row = device.kind
        width = placed.finger_w
        if row == "n":
            bottom = frame.n_bottom
            gate_m = frame.pc_n
        else:
            bottom = frame.p_top - width
            gate_m = frame.pc_p
        lo = bottom + R.DIFF_CUT
        hi = bottom + width - R.DIFF_CUT - R.CUT
        for k in range(placed.fingers + 1):
            net = placed.sd_net(k)
            columns.append(Column(placed.sd(k), net, row, lo, hi, net == RAILS[row], False))
        gate = device.gate
        columns.append(Column(placed.gate_column, gate, row, gate_m, gate_m, gate == RAILS[row], True))
    return columns


def _span(column, track, height):
    """Extent in y of a column's stub, for a track at height track (or None)."""
    if track is None:
        m = column.lo if column.row == "n" else column.hi
    else:
        m = min(max(track - R.CUT // 2, column.lo), column.hi)
    low, high = _pad(m)
    if track is not None:
        low = min(low, track - R.VIA // 2 - R.VIA_END)
        high = max(high, track + R.VIA // 2 + R.VIA_END)
    if column.rail:
        if column.row == "n":
            low = 0
        else:
            high = height
    elif track is None:
        low, high = m - R.LONE_END, m + R.CUT + R.LONE_END
    return m, (low, high)


def _clash(a, span_a, b, span_b):
    if abs(a.x - b.x) >= R.COLUMN:
        return False
    if a.net == b.net and a.x == b.x:
        return False
    return span_a[0] < span_b[1] + R.M1_SPACE and span_b[0] < span_a[1] + R.M1_SPACE


def bridges(columns):
    """Metal1 that joins two close stubs of one net where they run side by side."""
    joins = []
    tracked = [c for c in columns if c.track]
    for i, a in enumerate(tracked):
        for b in tracked[i + 1:]:
            if a.net != b.net or a.x == b.x or abs(a.x - b.x) >= R.COLUMN:
                continue
            low = max(a.span[0], b.span[0])
            high = min(a.span[1], b.span[1])
            left, right = sorted((a.x, b.x))
            joins.append((left - R.STUB // 2, low, right + R.STUB // 2, high))
    return joins


class _Router:
    # Each source, drain and gate contact is a column: a metal1 stub up or down
    # to its rail or to the one metal2 track of its net. Stubs of two nets
    # closer than a column pitch in x must not meet in y.

    def __init__(self, columns, frame, width, ports, full_width, weights):
        self.columns = columns
        self.weights = weights
        self.frame = frame
        self.width = width
        self.low = R.RAIL + R.M1_SPACE + R.VIA // 2 + R.VIA_END
        self.high = frame.height - self.low
        self.neighbours = {
            id(c): [d for d in columns if d is not c and abs(d.x - c.x) < R.COLUMN] for c in columns
        }
        self.full_width = set(full_width)
        self.nets = self._nets(ports)

    def _nets(self, ports):
        by_net = {}
        for column in self.columns:
            by_net.setdefault(column.net, []).append(column)
        nets = {}
        for net, members in by_net.items():
            if net in RAILS.values():
                far = [c for c in members if not c.rail]
                if not far:
                    continue
                near = [c for c in members if c.rail]
                if not near:
                    raise LayoutError(f"net {net} reaches no device on its own rail")
                centre = sum(c.x for c in far) / len(far)
                anchor = min(near, key=lambda c: abs(c.x - centre))
                members = far + [anchor]
            elif len(members) == 1 and net not in ports:
                continue
            for column in members:
                column.track = True
            nets[net] = members
        for net in self.full_width:
            nets.setdefault(net, [])
        return nets

    def extent(self, net):
        members = self.nets[net]
        if net in self.full_width or not members:
            return (0, self.width)
        xs = [c.x for c in members]
        reach = R.VIA // 2 + R.VIA_END
        return (min(xs) - reach, max(xs) + reach)

    def weight(self, net):
        return self.weights.get(net, QUIET)

    def coupling(self, net, track, extent, placed):
        """Weighted length that a track would run beside tracks already placed."""
        total = 0
        for other, (other_track, other_extent) in placed.items():
            overlap = min(extent[1], other_extent[1]) - max(extent[0], other_extent[0])
            if overlap <= 0:
                continue
            near = NEAR.get(abs(track - other_track) // R.TRACK, 0)
            total += near * overlap * (self.weight(net) + self.weight(other))
        return total

    def run(self, order):
        """Tracks of every net and the weighted wire cost, or the first net that finds no track."""
        fixed = {}
        for column in self.columns:
            if not column.track:
                fixed[id(column)] = _span(column, None, self.frame.height)[1]
        placed = {}
        spans = dict(fixed)
        total = 0
        for net in order:
            best = None
            extent = self.extent(net)
            weight = self.weight(net)
            for track in range(self.low, self.high + 1, STEP):
                if not self._track_free(track, extent, placed):
                    continue
                cost = weight * (extent[1] - extent[0]) + self.coupling(net, track, extent, placed)
                trial = {}
                for column in self.nets[net]:
                    span = _span(column, track, self.frame.height)[1]
                    if not self._stub_free(column, span, spans):
                        break
                    trial[id(column)] = span
                    cost += weight * (span[1] - span[0])
                else:
                    if best is None or cost < best[0]:
                        best = (cost, track, trial)
            if best is None:
                return net
            placed[net] = (best[1], extent)
            spans.update(best[2])
            total += best[0]
        return placed, total

    def route(self, first):
        """Cheapest routing over a few net orders, or None.

        The greedy pass fixes each track for good, so an order that strands a
        net is tried again with that net moved to the front.
        """
        orders = [list(first), sorted(self.nets, key=lambda net: (net not in self.full_width, -len(self.nets[net])))]
        best = None
        for order in orders:
            for _ in range(ROUTE_TRIES):
                routed = self.run(order)
                if not isinstance(routed, str):
                    if best is None or routed[1] < best[1]:
                        best = routed
                    break
                order.remove(routed)
                order.insert(0, routed)
        return best

    def _track_free(self, track, extent, placed):
        for other, (other_track, other_extent) in placed.items():
            if extent[0] < other_extent[1] + R.M2_SPACE and other_extent[0] < extent[1] + R.M2_SPACE:
                if abs(track - other_track) < R.TRACK:
                    return False
        return True

    def _stub_free(self, column, span, spans):
        for other in self.neighbours[id(column)]:
            other_span = spans.get(id(other))
            if other_span is None:
                other_span = self._unavoidable(other)
                if other_span is None:
                    continue
            if _clash(column, span, other, other_span):
                return False
        return True

    def _unavoidable(self, column):
        low = column.hi - R.MCON_END
        high = column.lo + R.CUT + R.MCON_END
        return (low, high) if low < high else None


def _pairs(devices):
    """Slots of one NMOS over one PMOS: complementary pairs first, then gate twins."""
    nmos = [d for d in devices if d.kind == "n"]
    pmos = [d for d in devices if d.kind == "p"]
    slots = []
    for strict in (True, False):
        for p in list(pmos):
            for n in nmos:
                if n.gate != p.gate:
                    continue
                shared = ({n.drain, n.source} & {p.drain, p.source}) - set(RAILS.values())
                if strict and not shared:
                    continue
                slots.append([n, p])
                nmos.remove(n)
                pmos.remove(p)
                break
    return slots, nmos, pmos


def _orient(slot, rng):
    """Placed devices of a slot: a pair's shared net on one column, rails first."""
    n, p = slot
    placed_n = Placed(n) if n else None
    placed_p = Placed(p) if p else None
    if placed_n and placed_p:
        shared = ({n.drain, n.source} & {p.drain, p.source}) - set(RAILS.values())
        if shared:
            net = sorted(shared)[0]
            placed_n.flip = placed_n.sd_net(1) != net
            placed_p.flip = placed_p.sd_net(1) != net
            return [placed_n, placed_p]
    for placed in (placed_n, placed_p):
        if placed and not placed.over_rail:
            placed.flip = True
            if not placed.over_rail:
                placed.flip = rng.random() < 0.5
    return [placed_n, placed_p]


def _weights(timing):
    count = len(timing)
    weights = {net: 1 + 2 * (count - index) / count for index, net in enumerate(timing)}
    if timing:
        weights[timing[0]] *= LEAD
    return weights


def _arrangements(devices, seed):
    pairs, nmos, pmos = _pairs(devices)
    rng = random.Random(seed)
    shared = [list(s) for s in pairs]
    together = shared + [[n, p] for n, p in zip(nmos, pmos)]
    together += [[n, None] for n in nmos[len(pmos):]] + [[None, p] for p in pmos[len(nmos):]]
    apart = shared + [[n, None] for n in nmos] + [[None, p] for p in pmos]
    for base in (together, apart):
        yield [_orient(s, rng) for s in base], False
        for _ in range(TRIES):
            order = base[:]
            rng.shuffle(order)
            yield [_orient(s, rng) for s in order], False

    # No column shares its x with the other row here, so only track count limits routing.
    alone = [[n, None] for n, _ in shared] + [[None, p] for _, p in shared]
    alone += [[n, None] for n in nmos] + [[None, p] for p in pmos]
    yield [_orient(s, rng) for s in alone], True


@functools.lru_cache(maxsize=None)
def _shape(device, flip):
    """What the placer asks of a device in one orientation, for any x0: fingers, pitch, whether
    its gate contact sits over the rail, and the signal nets on its diffusion columns."""
    placed = Placed(device, flip=flip)
    rail = RAILS[device.kind]
    nets = tuple((k, placed.sd_net(k)) for k in range(placed.fingers + 1) if placed.sd_net(k) != rail)
    gate = device.gate if device.gate != rail else None
    return placed.fingers, placed.pitch, placed.over_rail, nets, gate


def _place(slots, separate):
    # Placed.next_start and Placed.right, with each device's shape read once
    first = R.TAP_INSET + R.DIFF_CUT_END + R.CUT // 2
    last = [None, None]          # (last diffusion column, over the rail) of the last device in each row
    right = 0
    for slot in slots:
        shapes = [_shape(placed.device, placed.flip) if placed else None for placed in slot]
        x = first
        for row, placed in enumerate(slot):
            if not placed:
                continue
            for previous in (last if separate else [last[row]]):
                if previous:
                    x = max(x, _next_start(*previous, shapes[row][2]))
        for row, placed in enumerate(slot):
            if placed:
                placed.x0 = x
                fingers, pitch, over_rail = shapes[row][:3]
                last[row] = (x + fingers * pitch, over_rail)
                right = max(right, _right(*last[row]))
    return right


def _spread(slots, weights, full_width):
    """Weighted x span of the signal nets plus width: the placement cost."""
    width = _place(slots, False)
    pins = {}
    for slot in slots:
        for placed in slot:
            if not placed:
                continue
            fingers, pitch, over_rail, nets, gate = _shape(placed.device, placed.flip)
            x0 = placed.x0
            for k, net in nets:
                pins.setdefault(net, []).append(x0 + k * pitch)
            if gate is not None:
                pins.setdefault(gate, []).append(x0 if over_rail else x0 + fingers * pitch + R.COLUMN)
    cost = AREA_WEIGHT * width
    for net, xs in pins.items():
        if net not in full_width and net not in RAILS.values():
            cost += weights.get(net, QUIET) * (max(xs) - min(xs))
    return cost


def _slots(state):
    return [[Placed(n, flip=n_flip) if n else None, Placed(p, flip=p_flip) if p else None] for n, n_flip, p, p_flip in state]


def _twins(slot):
    return slot[0] is not None and slot[2] is not None and slot[0].gate == slot[2].gate


def _move(state, rng):
    state = [list(slot) for slot in state]
    count = len(state)
    i, j = rng.randrange(count), rng.randrange(count)
    choice = rng.random()
    if choice < 0.35:
        state[i], state[j] = state[j], state[i]
    elif choice < 0.6:
        state.insert(j, state.pop(i))
    elif choice < 0.85:
        # Gate twins stay together: their gate contacts share a column, and
        # splitting them leaves stubs of two nets stacked in one column, which
        # soon orders the tracks into a cycle that no routing meets.
        if _twins(state[i]) or _twins(state[j]):
            return state
        row = rng.choice((0, 2))
        state[i][row:row + 2], state[j][row:row + 2] = state[j][row:row + 2], state[i][row:row + 2]
        state = [slot for slot in state if slot[0] or slot[2]]
    else:
        row = rng.choice([r for r in (0, 2) if state[i][r]])
        state[i][row + 1] = not state[i][row + 1]
    return state


def _anneal(slots, weights, full_width, seed):
    """Slot order, pairing and flips that keep the weighted nets short."""
    rng = random.Random(seed)
    state = [
        [n.device if n else None, n.flip if n else False, p.device if p else None, p.flip if p else False]
        for n, p in slots
    ]
    cost = _spread(_slots(state), weights, full_width)
    best = (cost, state)
    start = 0.05 * cost
    for move in range(ANNEAL_MOVES):
        temperature = start * 0.001 ** (move / ANNEAL_MOVES)
        trial = _move(state, rng)
        trial_cost = _spread(_slots(trial), weights, full_width)
        if trial_cost <= cost or rng.random() < math.exp((cost - trial_cost) / temperature):
            state, cost = trial, trial_cost
            if cost < best[0]:
                best = (cost, state)
    return _slots(best[1])


def _ordered(circuit, order, weights, full_width):
    """Slots in a given order of (NMOS, PMOS) names, flips set by fixed sweeps."""
    devices = {d.name: d for d in circuit.devices}
    named = [name for slot in order for name in slot if name]
    unknown = sorted(set(named) - set(devices))
    left = sorted(set(devices) - set(named))
    doubled = sorted({name for name in named if named.count(name) > 1})
    if unknown or left or doubled:
        raise LayoutError(f"cell {circuit.name}: order names unknown {unknown}, leaves out {left}, doubles {doubled}")
    slots = []
    for n, p in order:
        for name, kind in ((n, "n"), (p, "p")):
            if name and devices[name].kind != kind:
                raise LayoutError(f"cell {circuit.name}: {name} is not in the {'NMOS' if kind == 'n' else 'PMOS'} row")
        slots.append([Placed(devices[n]) if n else None, Placed(devices[p]) if p else None])
    cost = _spread(slots, weights, full_width)
    for _ in range(FLIP_SWEEPS):
        for placed in (p for slot in slots for p in slot if p):
            placed.flip = not placed.flip
            trial = _spread(slots, weights, full_width)
            if trial < cost:
                cost = trial
            else:
                placed.flip = not placed.flip
    return slots


def plan(circuit, full_width=(), timing=(), height=None, order=None):
    """Tile with the least weighted wiring, from annealed and compact placements.

    With a height the tile keeps it whatever the sizes; without, each placement
    takes its smallest routable gap or a little more where that routes cheaper.
    With an order of (NMOS, PMOS) names the slots keep that order and only the
    flips are chosen.
    """
    for device in circuit.devices:
        if device.w < R.W_MIN or device.l < R.L_MIN:
            raise CircuitError(
                f"device {device.name}: w={device.w / 1000:g} l={device.l / 1000:g} um is under the kit minimum"
            )
    missing = [net for net in full_width if net not in circuit.ports]
    if missing:
        raise LayoutError(f"cell {circuit.name} has no port {', '.join(missing)}")
    weights = _weights(timing)
    widths = {}
    for kind in "np":
        fingers = [Placed(d).finger_w for d in circuit.devices if d.kind == kind]
        widths[kind] = max(fingers, default=R.W_MIN)

    def frame_at(step):
        if height is not None:
            return Frame.make(widths["n"], widths["p"], height - 2 * R.DIFF_ROW - widths["n"] - widths["p"])
        return Frame.make(widths["n"], widths["p"], _min_gap() + step * GAP_STEP)

    if height is not None and frame_at(0).p_bottom - frame_at(0).n_top < _min_gap():
        raise LayoutError(f"cell {circuit.name}: rows do not fit in a height of {height / 1000:g} um")

    def attempt(slots, separate, step):
        width = _place(slots, separate)
        frame = frame_at(step)
        columns = _columns(slots, frame)
        router = _Router(columns, frame, width, circuit.ports, full_width, weights)
        routed = router.route(sorted(router.nets, key=lambda net: (-router.weight(net), -len(router.nets[net]))))
        if routed is None:
            return None
        tracks, cost = routed
        return (cost, width * frame.height, width, frame, slots, columns, tracks)

    def settle(slots, separate):
        if height is not None:
            return attempt(slots, separate, 0)
        low, high = -1, GAP_STEPS
        found = attempt(slots, separate, high)
        if found is None:
            return None
        while high - low > 1:
            middle = (low + high) // 2
            trial = attempt(slots, separate, middle)
            if trial is None:
                low = middle
            else:
                high, found = middle, trial
        for step in (high + 1, high + 2):
            trial = attempt(slots, separate, step)
            if trial is not None and trial[0] < found[0]:
                found = trial
        return found

    if order is not None:
        found = settle(_ordered(circuit, order, weights, full_width), False)
        if found is None:
            raise LayoutError(f"cell {circuit.name}: the given order does not route")
        return _tile(circuit, found)

    # Annealed placements first, within a little more area than the most
    # compact arrangement; the compact arrangements only if none of them routes.
    seed = len(circuit.devices)
    compact = list(_arrangements(circuit.devices, seed))
    narrowest = min(_place(slots, separate) for slots, separate in compact)
    limit = AREA_SLACK * narrowest * frame_at(0).height
    annealed = [(_anneal(compact[0][0], weights, full_width, seed + run), False) for run in range(ANNEAL_RUNS)]
    routed = [found for found in map(lambda candidate: settle(*candidate), annealed) if found and found[1] <= limit]
    if routed:
        best = min(routed, key=lambda found: found[0])
    else:
        routed = [found for found in (settle(*candidate) for candidate in compact) if found]
        if not routed:
            raise LayoutError(f"cell {circuit.name}: no routing within {GAP_STEPS * GAP_STEP / 1000:g} um of extra height")
        best = min(routed, key=lambda found: found[1])
    return _tile(circuit, best)


def _tile(circuit, found):
    _, _, width, frame, slots, columns, tracks = found
    for column in columns:
        track = tracks[column.net][0] if column.track else None
        column.mcon, column.span = _span(column, track, frame.height)
    devices = [p for slot in slots for p in slot if p]
    return Tile(circuit.name, width, frame.height, frame, devices, columns, tracks, circuit.ports)
