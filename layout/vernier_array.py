import argparse
import itertools
import math
import pathlib
from dataclasses import dataclass, field

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "vernier_array.spice"

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES AND PITCHES (um)
FINGER_MAX = 2.0           # wider devices are folded
CONTACTED = 0.29           # source or drain region between gates, licon and its gate spacing
HEAD = 0.27                # gate contact below the diffusion, clear of the source and drain li
PAD_DEPTH = 0.52           # gate contact row, from the diffusion's inner edge to the li pad's far side
TRACK = 0.26               # met1 track band; the wire itself is minimum width, with pads at contacts
WIRE = 0.14
MCON_PAD = (0.29, 0.23)
VIA_PAD = (0.32, 0.26)     # met1 around a via1 on a horizontal track
TRACK_PITCH = 0.40
RAIL = 0.48                # vdd and vss met1 rails on the cell edges
RAIL_TAP = 0.41
LAND = (0.29, 0.32)        # met1 pad on a source or drain column, under an mcon and a via1
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}
ISLAND_GAP = 0.27
LVT_GAP = 0.42
EDGE_GAP = 0.2             # diffusion to the cell's side, half the gap between abutted cells


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


# NETLIST
@dataclass
class Element:
    name: str
    nodes: list
    target: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    kind: str
    lvt: bool
    width: float
    length: float
    drain: str
    gate: str
    source: str


@dataclass
class Plate:
    name: str
    top: str
    bottom: str
    width: float
    length: float


def value(text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"unreadable size {text}, expected plain um") from None


def read_netlist(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(path.parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports)
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.elements.append(Element(words[0], plain[:-1], plain[-1], params))
        elif current is not None and keyword[0] == "c":
            continue  # estimated wire loads, replaced by the drawing
        elif current is not None:
            raise ValueError(f"{path.name}: no drawing for element {words[0]}")
    return found


def flatten(subcircuits, name, netmap, prefix=""):
    subcircuit = subcircuits[name]
    mapping = dict(zip(subcircuit.ports, netmap))
    return expand(subcircuits, subcircuit.elements, lambda node: mapping.get(node, prefix + node), prefix)


def expand(subcircuits, elements, net, prefix=""):
    devices = []
    for element in elements:
        if element.target == "sky130_fd_pr__cap_mim_m3_1":
            top, bottom = (net(node) for node in element.nodes)
            for copy in range(int(value(element.params.get("m", "1")))):
                devices.append(Plate(f"{prefix}{element.name}.{copy}", top, bottom,
                                     value(element.params["w"]), value(element.params["l"])))
        elif element.target.startswith("sky130_fd_pr__"):
            model = element.target[len("sky130_fd_pr__"):]
            if model not in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"):
                raise ValueError(f"no drawing for model {model}")
            drain, gate, source, _ = (net(node) for node in element.nodes)
            for copy in range(int(value(element.params.get("m", "1")))):
                devices.append(Device(f"{prefix}{element.name}.{copy}", model[0], model.endswith("lvt"),
                                      value(element.params["w"]), value(element.params["l"]),
                                      drain, gate, source))
        else:
            devices += flatten(subcircuits, element.target, [net(node) for node in element.nodes],
                               f"{prefix}{element.name}/")
    return devices


# SHAPES
class Shapes:
    def __init__(self):
        self.boxes = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.add(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def draw(self, layout, cell, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in self.boxes:
            index = layout.layer(*LAYER[layer])
            cell.shapes(index).insert(db.Box(um(x0 + dx), um(y0 + dy), um(x1 + dx), um(y1 + dy)))


def contact_run(length, size, space, margin):
    count = max(1, int((length - 2 * margin - size) / (size + space) + 1e-6) + 1)
    span = size + (count - 1) * (size + space)
    return count, span, snap((length - span) / 2)


def via_stack(shapes, x, y, top):
    """Vias from met1 up to the given metal at one point, with legal pads on the way."""
    shapes.centred("via1", x, y, 0.15, 0.15)
    if top == "met2":
        shapes.centred("met2", x, y, 0.26, 0.32)
        return
    shapes.centred("met2", x, y, 0.37, 0.37)
    shapes.centred("via2", x, y, 0.2, 0.2)
    if top == "met3":
        shapes.centred("met3", x, y, 0.5, 0.5)
        return
    shapes.centred("met3", x, y, 0.5, 0.5)
    shapes.centred("via3", x, y, 0.2, 0.2)
    shapes.centred("met4", x, y, 0.4, 0.4)


# ISLAND
# One device as its own diffusion, fingers side by side. Geometry is kept in band coordinates:
# x from the island's left edge, u from the band's inner edge (the routing channel side) outward.
@dataclass
class Island:
    device: Device
    fingers: int
    finger: float
    x: float = 0.0
    ends_drain: bool = False

    @property
    def length(self):
        return self.device.length

    @property
    def width(self):
        return CONTACTED * (self.fingers + 1) + self.length * self.fingers

    @property
    def pitch(self):
        return CONTACTED + self.length

    def columns(self):
        """Source and drain columns as (x centre in the cell, net)."""
        first, second = (self.device.drain, self.device.source) if self.ends_drain else \
            (self.device.source, self.device.drain)
        return [(self.x + index * self.pitch + CONTACTED / 2, first if index % 2 == 0 else second)
                for index in range(self.fingers + 1)]

    def gates(self):
        return [self.x + CONTACTED + index * self.pitch + self.length / 2 for index in range(self.fingers)]

    def licons(self):
        count, span, start = contact_run(self.finger, 0.17, 0.17, 0.08)
        return count, span, start

    def land(self):
        _, _, start = self.licons()
        return start + 0.085


def make_island(device, finger_max=FINGER_MAX):
    fingers = max(1, math.ceil(device.width / finger_max - 1e-9))
    finger = snap(device.width / fingers)
    if abs(finger * fingers - device.width) > 0.005 * device.width:
        raise ValueError(f"{device.name}: width {device.width} does not fold onto the 5 nm grid")
    return Island(device, fingers, finger)


# ROW TEMPLATE
# A row cell stands between two rails, vss at y = 0 and vdd on top. Above the vss rail lie the
# NMOS outer tracks and band, then the inner channel, then the PMOS band and outer tracks. Every
# cell of a row shares these heights, so rails and reserved tracks run straight through abutted
# cells. Mirrored rows are the same cells placed upside down.
@dataclass
class Template:
    band: float
    inner: int
    outer: int
    fixed_height: float = 0.0 # rail to rail, when a cell must match a taller row

    def __post_init__(self):
        lowest = 0.51 + TRACK_PITCH * (self.outer - 1)
        # outer tracks may lie over the band's outer part, clear of the landing pads
        self.n_outer_edge = snap(max(0.5, lowest + TRACK / 2 + SPACE["met1"] + 0.5 - self.band))
        self.n_inner_edge = self.n_outer_edge + self.band
        self.tracks = [snap(self.n_inner_edge + 0.6 + TRACK_PITCH * (self.inner - 1 - index))
                       for index in range(self.inner)]
        self.p_inner_edge = snap(self.tracks[0] + 0.6)
        self.p_outer_edge = self.p_inner_edge + self.band
        self.height = snap(max(self.p_outer_edge + self.n_outer_edge, self.fixed_height))
        self.well = snap((self.n_inner_edge + self.p_inner_edge) / 2)

    def outer_track(self, kind, index):
        y = 0.51 + TRACK_PITCH * index
        return y if kind == "n" else self.height - y

    def to_y(self, kind, u):
        return self.n_inner_edge - u if kind == "n" else self.p_inner_edge + u

    def rail_y(self, kind):
        return 0.0 if kind == "n" else self.height


SUPPLY = {"n": "vss", "p": "vdd"}


class RoutingError(Exception):
    pass


def gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


class Routing:
    """Wiring shapes with their nets, checked for spacing as they are added."""

    def __init__(self):
        self.items = {layer: [] for layer in SPACE}

    # Shapes of one net may touch, which merges them, but must not come closer than the spacing
    # without touching, because the rule deck sees the notch between them.
    def fits(self, shapes):
        for layer, net, box in shapes:
            for other_net, other in self.items[layer]:
                distance = gap(box, other)
                if distance < SPACE[layer] - 1e-6 and (other_net != net or distance > 1e-6):
                    return False
        return True

    def add(self, shapes):
        for layer, net, box in shapes:
            self.items[layer].append((net, box))


def box(layer, x0, y0, x1, y1):
    return (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# ROW CELL
# Devices stand in two bands, PMOS above and NMOS below. Sources and drains leave outward on li:
# supply columns to the rail, other nets to met1 outer tracks. Gates leave inward through a poly
# contact row to met1 tracks in the inner channel, where each net that reaches gates, the other
# band or the cell's edges has one track. A source or drain net reaches its inner track through
# a met2 riser from one of its columns. Nets named in ports run along their reserved track to a
# side of the cell, and exits leave the inner track on met2 through a band to a top or bottom edge.
class RowCell:
    def __init__(self, name, template, devices, order=None, ports=None, exits=None, reserved=None,
                 width=None, flips=(), through=(), shift=0.0, prefer=None, sparse=()):
        self.name = name
        self.template = template
        self.ports = ports or {}                  # net -> "left", "right" or "both"
        self.exits = list(exits or [])            # (net, "n" or "p" edge, x or None, end), see net_shapes
        self.reserved = reserved or {}            # net -> inner track index
        self.through = through                    # nets that only pass along their reserved track
        self.shift = shift                        # moves the preferred place of exits chosen here
        self.prefer = prefer or {}                # net -> preferred x of its free exits
        self.sparse = set(sparse)                 # light nets: one contact a column, short li
        self.islands = {"p": [], "n": []}
        for device in devices:
            if device.kind not in self.islands:
                raise ValueError(f"{device.name}: unknown kind {device.kind}")
            island = make_island(device, min(FINGER_MAX, template.band))
            if island.finger > template.band + 1e-9:
                raise ValueError(f"{device.name}: finger {island.finger} over the band of {template.band}")
            island.ends_drain = any(device.name.startswith(prefix) for prefix in flips)
            self.islands[device.kind].append(island)
        if order:
            for kind in "pn":
                ranked = []
                for prefix in order.get(kind, []):
                    ranked += [island for island in self.islands[kind] if island.device.name.startswith(prefix)
                               and island not in ranked]
                rest = [island for island in self.islands[kind] if island not in ranked]
                self.islands[kind] = ranked + rest
        self.place(width)
        self.route()

    # PLACEMENT
    def place(self, width):
        right = 0.0
        for kind in "pn":
            x = EDGE_GAP
            previous = None
            for island in self.islands[kind]:
                if previous is not None:
                    lvt = previous.device.lvt or island.device.lvt
                    x += LVT_GAP if lvt and previous.device.lvt != island.device.lvt else ISLAND_GAP
                island.x = snap(x)
                x = island.x + island.width
                previous = island
            right = max(right, x + EDGE_GAP)
        self.width = snap(max(right, width or 0.0))

        # A gate net on both bands takes one li drop at one x, so its PMOS and NMOS gates are either
        # aligned or kept well apart; the island further left moves right, with those after it.
        for _ in range(20):
            moved = False
            for upper in self.islands["p"]:
                for lower in self.islands["n"]:
                    if upper.device.gate != lower.device.gate:
                        continue
                    pairs = [(p, n) for p in upper.gates() for n in lower.gates()]
                    if any(abs(p - n) < 1e-6 for p, n in pairs):
                        continue
                    close = [(p, n) for p, n in pairs if abs(p - n) < 0.34]
                    if not close:
                        continue
                    p, n = close[0]
                    kind, island, shift = ("p", upper, n - p) if p < n else ("n", lower, p - n)
                    index = self.islands[kind].index(island)
                    for later in self.islands[kind][index:]:
                        later.x = snap(later.x + shift)
                    moved = True
            if not moved:
                break
        for kind in "pn":
            if self.islands[kind]:
                last = self.islands[kind][-1]
                self.width = snap(max(self.width, last.x + last.width + EDGE_GAP))

    # ROUTING
    def terminals(self):
        found = {}
        for kind in "pn":
            for island in self.islands[kind]:
                for x, net in island.columns():
                    found.setdefault(net, {"sd": {"p": [], "n": []}, "gates": []})["sd"][kind].append((x, island))
                gates = island.gates()
                found.setdefault(island.device.gate, {"sd": {"p": [], "n": []}, "gates": []})["gates"].append(
                    (kind, island, gates))
        return found

    def route(self):
        template = self.template
        self.found = self.terminals()
        for net in self.through:
            self.found.setdefault(net, {"sd": {"p": [], "n": []}, "gates": []})
            self.ports.setdefault(net, "both")
        self.outer = {}          # (kind, net) -> outer track index and span
        routing = Routing()

        # INNER NETS
        inner_nets = []
        for net, entry in self.found.items():
            bands = [kind for kind in "pn" if entry["sd"][kind] and net != SUPPLY[kind]]
            needs = entry["gates"] or net in self.ports or any(e[0] == net for e in self.exits) or len(bands) > 1
            if needs:
                inner_nets.append(net)

        # SUPPLY COLUMNS AND OUTER TRACKS
        # A net that has an inner track anyway reaches it from each of up to two columns of a band
        # on its own riser, which is shorter than li out to an outer track and back.
        self.direct = set()
        for kind in "pn":
            ends = []
            for net, entry in sorted(self.found.items()):
                columns = entry["sd"][kind]
                other = "n" if kind == "p" else "p"
                if net == SUPPLY[other] and columns:
                    raise ValueError(f"{self.name}: {net} on a {kind} source or drain")
                if net == SUPPLY[kind] or len(columns) < 2:
                    continue
                if net in inner_nets and len(columns) <= 2:
                    self.direct.add((kind, net))
                    continue
                low = min(x for x, _ in columns) - 0.2
                high = max(x for x, _ in columns) + 0.2
                index = next((index for index, end in enumerate(ends) if end + 0.5 < low), len(ends))
                if index == len(ends):
                    ends.append(None)
                ends[index] = high
                self.outer[(kind, net)] = (index, low, high)
            if len(ends) > template.outer:
                raise RoutingError(f"{self.name}: {len(ends)} {kind} outer tracks, template has {template.outer}")
        routing.add(self.fixed_shapes())

        for net in inner_nets:
            for kind in "pn":
                if net == SUPPLY[kind] and not any(item[0] == net for item in self.exits):
                    self.exits.append((net, kind, None, "rail"))
        for net, *_ in self.exits:
            if net not in inner_nets:
                raise ValueError(f"{self.name}: exit for unknown net {net}")
        fixed = [net for net in inner_nets if net in self.reserved]
        free = sorted((net for net in inner_nets if net not in self.reserved),
                      key=lambda net: -len(self.options(net)))
        self.trials = 0
        self.deepest = 0
        self.unplaced = None
        order = fixed + free
        for chosen in self.solutions(order, routing, {}):
            if self.place_exits(routing, chosen):
                self.chosen = chosen
                break
        else:
            stuck = order[self.deepest] if self.deepest < len(order) else f"exit of {self.unplaced}"
            raise RoutingError(f"{self.name}: no routing for {order}, stuck at {stuck}")
        self.exit_x = {}
        for net, (_, _, exits) in self.chosen.items():
            for (_, side, _, _), x in exits:
                self.exit_x.setdefault(net, {})[side] = x

    # Wide devices offer many fingers to drop from; the search keeps the ends and the middle.
    def options(self, net):
        entry = self.found[net]
        choices = []

        def few(values):
            values = sorted(values)
            return values if len(values) <= 3 else [values[0], values[len(values) // 2], values[-1]]

        for kind, island, gates in entry["gates"]:
            choices.append([("gate", kind, island, x) for x in few(gates)])
        for kind in "pn":
            columns = entry["sd"][kind]
            if columns and net != SUPPLY[kind]:
                if (kind, net) in self.direct:
                    choices += [[("land", kind, None, x)] for x, _ in columns]
                else:
                    choices.append([("land", kind, None, x) for x in few(x for x, _ in columns)])
        return choices

    # Tracks, gate drops and risers first, by exhaustive search; exits then go where they fit.
    def solutions(self, nets, routing, chosen):
        if not nets:
            yield chosen
            return
        net = nets[0]
        self.deepest = max(self.deepest, len(chosen))
        tracks = [self.reserved[net]] if net in self.reserved else list(range(self.template.inner))
        for track in tracks:
            for combination in itertools.product(*self.options(net)):
                self.trials += 1
                if self.trials > 100000:
                    raise RoutingError(f"{self.name}: search too long at net {net}")
                shapes = self.net_shapes(net, track, combination, [])
                if shapes is None or not routing.fits(shapes):
                    continue
                routing.add(shapes)
                chosen[net] = (track, combination, [])
                yield from self.solutions(nets[1:], routing, chosen)
                del chosen[net]
                self.remove(routing, shapes)

    def place_exits(self, routing, chosen):
        placed = []
        for item in self.exits:
            net, side, x, _ = item
            track, combination, exits = chosen[net]
            old = self.net_shapes(net, track, combination, exits)
            self.remove(routing, old)
            centre = self.prefer.get(net, self.centre(net) + self.shift)
            candidates = [x] if x is not None else sorted(
                (snap(value) for value in frange(0.4, self.width - 0.4, 0.05)), key=lambda value: abs(value - centre))
            for candidate in candidates:
                shapes = self.net_shapes(net, track, combination, exits + [(item, candidate)])
                if shapes is not None and routing.fits(shapes):
                    routing.add(shapes)
                    chosen[net] = (track, combination, exits + [(item, candidate)])
                    placed.append((net, old))
                    break
            else:
                self.unplaced = net
                routing.add(old)
                for done, previous in reversed(placed):
                    track, combination, exits = chosen[done]
                    self.remove(routing, self.net_shapes(done, track, combination, exits))
                    chosen[done] = (track, combination, exits[:-1])
                    routing.add(self.net_shapes(done, *chosen[done]))
                return False
        return True

    def centre(self, net):
        entry = self.found[net]
        xs = [x for kind in "pn" for x, _ in entry["sd"][kind]]
        xs += [x for _, _, gates in entry["gates"] for x in gates]
        return sum(xs) / len(xs) if xs else self.width / 2

    def label(self, layout, nets):
        for net in nets:
            if net in SUPPLY.values():
                kind = "n" if net == "vss" else "p"
                y = self.template.rail_y(kind)
                x0, y0, x1, y1 = 0.1, y - RAIL / 2, 0.6, y + RAIL / 2
            else:
                y = self.track_of[net]
                x = sum(self.span[net]) / 2
                x0, y0, x1, y1 = x - 0.1, y - WIRE / 2, x + 0.1, y + WIRE / 2
            self.cell.shapes(layout.layer(*PIN["met1"])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
            self.cell.shapes(layout.layer(*TEXT["met1"])).insert(db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))

    @staticmethod
    def remove(routing, shapes):
        for layer, net, item in shapes:
            routing.items[layer].remove((net, item))

    # Fixed shapes: source and drain li, gate li bars, outer tracks and rails.
    def fixed_shapes(self):
        template = self.template
        shapes = []
        for kind in "pn":
            for island in self.islands[kind]:
                shapes += self.fixed_shapes_of(kind, island)
        for (kind, net), (index, low, high) in self.outer.items():
            y = template.outer_track(kind, index)
            shapes.append(("met1", net, (low + 0.04, y - WIRE / 2, high - 0.04, y + WIRE / 2)))
            for island in self.islands[kind]:
                for x, column_net in island.columns():
                    if column_net == net:
                        shapes.append(("met1", net, (x - MCON_PAD[0] / 2, y - MCON_PAD[1] / 2,
                                                     x + MCON_PAD[0] / 2, y + MCON_PAD[1] / 2)))
        for kind in "pn":
            y = template.rail_y(kind)
            shapes.append(("met1", SUPPLY[kind], (0.0, y - RAIL / 2, self.width, y + RAIL / 2)))
            shapes.append(("li", SUPPLY[kind], (0.0, y - 0.085, self.width, y + 0.085)))
        return shapes

    # An exit ends as plain met2 at the cell's edge (None), with a via onto the edge's rail ("rail"),
    # as a met3 pad and line to the edge ("met3"), or as a via stack up to met4 ("stack").
    def net_shapes(self, net, track, combination, exits):
        template = self.template
        y = template.tracks[track]
        shapes = []
        xs = []

        def pad(layer, x, y_pad, size):
            shapes.append((layer, net, (x - size[0] / 2, y_pad - size[1] / 2, x + size[0] / 2, y_pad + size[1] / 2)))

        def riser(x, low, high):
            shapes.append(("met2", net, (x - WIRE / 2, low, x + WIRE / 2, high)))

        for what, kind, island, x in combination:
            if what == "gate":
                top = template.to_y(kind, -(HEAD - 0.08))
                shapes.append(("li", net, box("li", x - 0.085, y - 0.085 if kind == "p" else y + 0.085,
                                              x + 0.085, top)[1:]))
                pad("met1", x, y, MCON_PAD)
            else:
                land = template.to_y(kind, self.land_u(net, kind, x))
                pad("met1", x, land, LAND)
                pad("met2", x, land, VIA_PAD[::-1])
                pad("met2", x, y, VIA_PAD[::-1])
                pad("met1", x, y, VIA_PAD)
                riser(x, *sorted((land, y)))
            xs.append(x)
        for (_, side, _, layer), x in exits:
            edge = template.rail_y(side)
            if layer in ("stack", "met3"):
                shapes.append(("met2", net, (x - 0.185, y - 0.185, x + 0.185, y + 0.185)))
                shapes.append(("met3", net, (x - 0.25, y - 0.25, x + 0.25, y + 0.25)))
                if layer == "met3":
                    low, high = sorted((edge, y))
                    shapes.append(("met3", net, (x - 0.15, low, x + 0.15, high)))
            else:
                riser(x, *sorted((edge, y)))
                pad("met2", x, y, VIA_PAD[::-1])
                if layer == "rail":
                    pad("met2", x, edge, VIA_PAD[::-1])
            pad("met1", x, y, VIA_PAD)
            xs.append(x)
        # Pads close together on one track are joined at full height, so no notch is left between
        # them. Vias are either shared or far enough apart for the met2 between their pads.
        pads = sorted({round(x, 3) for *_, x in combination} | {round(x, 3) for _, x in exits})
        vias = sorted({round(x, 3) for what, *_, x in combination if what == "land"} | {round(x, 3) for _, x in exits})
        if any(0 < second - first < 0.47 for first, second in zip(vias, vias[1:])):
            return None
        for first, second in zip(pads, pads[1:]):
            if second - first < 0.5:
                shapes.append(("met1", net, (first, y - MCON_PAD[1] / 2, second, y + MCON_PAD[1] / 2)))
        low, high = min(xs, default=0.0) - 0.16, max(xs, default=0.0) + 0.16
        side = self.ports.get(net)
        if side in ("left", "both"):
            low = 0.0
        if side in ("right", "both"):
            high = self.width
        if high - low < 0.6:
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        if (low < 0.07 and side not in ("left", "both")) or (high > self.width - 0.07 and side not in ("right", "both")):
            return None
        shapes.append(("met1", net, (low, y - WIRE / 2, high, y + WIRE / 2)))
        return shapes

    def land_u(self, net, kind, x):
        for island in self.islands[kind]:
            for column_x, column_net in island.columns():
                if abs(column_x - x) < 1e-6 and column_net == net:
                    return island.land()
        raise ValueError(f"{self.name}: no column of {net} at {x}")

    # DRAWING
    def build(self, layout):
        template = self.template
        cell = layout.create_cell(self.name)
        shapes = Shapes()
        for kind in "pn":
            for island in self.islands[kind]:
                self.draw_island(shapes, kind, island)
            self.draw_rail(shapes, kind)

        for layer, net, item in self.fixed_shapes():
            if layer == "met1" and net not in SUPPLY.values():
                shapes.add(layer, *item)

        # IMPLANTS AND WELL
        shapes.add("nsdm", 0.0, 0.33, self.width, template.well)
        shapes.add("psdm", 0.0, template.well, self.width, template.height - 0.33)
        shapes.add("nwell", 0.0, template.p_inner_edge - 0.36, self.width, template.height + 0.4)

        # OUTER TRACKS
        for (kind, net), (index, low, high) in self.outer.items():
            y = template.outer_track(kind, index)
            for island in self.islands[kind]:
                for x, column_net in island.columns():
                    if column_net == net:
                        shapes.centred("mcon", x, y, 0.17, 0.17)

        # INNER TRACKS
        self.track_of = {}
        self.span = {}
        for net, (track, combination, exits) in self.chosen.items():
            y = template.tracks[track]
            self.track_of[net] = y
            for layer, _, item in self.net_shapes(net, track, combination, exits):
                shapes.add(layer, *item)
            self.span[net] = item[0], item[2]
            for what, kind, island, x in combination:
                if what == "gate":
                    shapes.centred("mcon", x, y, 0.17, 0.17)
                else:
                    land = template.to_y(kind, self.land_u(net, kind, x))
                    shapes.centred("mcon", x, land, 0.17, 0.17)
                    shapes.centred("via1", x, land, 0.15, 0.15)
                    shapes.centred("via1", x, y, 0.15, 0.15)
            for (_, side, _, layer), x in exits:
                if layer in ("stack", "met3"):
                    via_stack(shapes, x, y, "met4" if layer == "stack" else "met3")
                    continue
                shapes.centred("via1", x, y, 0.15, 0.15)
                if layer == "rail":
                    shapes.centred("via1", x, template.rail_y(side), 0.15, 0.15)
        shapes.draw(layout, cell)
        self.cell = cell
        return cell

    def draw_island(self, shapes, kind, island):
        template = self.template
        to_y = template.to_y
        device = island.device
        count, span, start = island.licons()
        shapes.add("diff", island.x, to_y(kind, 0), island.x + island.width, to_y(kind, island.finger))
        for x, net in island.columns():
            for index in range(1 if net in self.sparse else count):
                shapes.centred("licon", x, to_y(kind, start + 0.085 + index * 0.34), 0.17, 0.17)
        for index, x in enumerate(island.gates()):
            shapes.add("poly", x - island.length / 2, to_y(kind, -PAD_DEPTH), x + island.length / 2,
                       to_y(kind, island.finger + 0.13))
            shapes.centred("licon", x, to_y(kind, -(HEAD + 0.085)), 0.17, 0.17)
        gates = island.gates()
        half = max(0.135, island.length / 2)
        shapes.add("poly", gates[0] - half, to_y(kind, -PAD_DEPTH), gates[-1] + half, to_y(kind, -(HEAD - 0.08)))
        shapes.add("npc", gates[0] - 0.185, to_y(kind, -(HEAD + 0.27)), gates[-1] + 0.185, to_y(kind, -(HEAD - 0.1)))
        if device.lvt:
            shapes.add("lvtn", island.x - 0.18, to_y(kind, -0.18), island.x + island.width + 0.18,
                       to_y(kind, island.finger + 0.18))
        for layer, _, item in self.fixed_shapes_of(kind, island):
            shapes.add(layer, *item)

    def fixed_shapes_of(self, kind, island):
        template = self.template
        count, span, start = island.licons()
        shapes = []
        for x, net in island.columns():
            low, high = start - 0.08, start + (0.17 if net in self.sparse else span) + 0.08
            if net == SUPPLY[kind]:
                high = abs(template.to_y(kind, 0) - template.rail_y(kind))
            elif (kind, net) in self.outer:
                index = self.outer[(kind, net)][0]
                track = abs(template.to_y(kind, 0) - template.outer_track(kind, index))
                high = max(high, track + 0.085)
            shapes.append(("li", net, box("li", x - 0.085, template.to_y(kind, low), x + 0.085,
                                          template.to_y(kind, high))[1:]))
        gates = island.gates()
        shapes.append(("li", island.device.gate,
                       box("li", gates[0] - 0.085, template.to_y(kind, -PAD_DEPTH), gates[-1] + 0.085,
                           template.to_y(kind, -(HEAD - 0.08)))[1:]))
        return shapes

    def draw_rail(self, shapes, kind):
        y = self.template.rail_y(kind)
        # The tap stops short of the sides so that the well encloses it in a cell placed alone.
        shapes.add("tap", 0.2, y - RAIL_TAP / 2, self.width - 0.2, y + RAIL_TAP / 2)
        shapes.add("psdm" if kind == "n" else "nsdm", 0.0, y - 0.33, self.width, y + 0.33)
        shapes.add("li", 0.0, y - 0.085, self.width, y + 0.085)
        shapes.add("met1", 0.0, y - RAIL / 2, self.width, y + RAIL / 2)
        count, span, start = contact_run(self.width, 0.17, 0.17, 0.32)
        for index in range(count):
            shapes.centred("licon", start + 0.085 + index * 0.34, y, 0.17, 0.17)
        count, span, start = contact_run(self.width, 0.17, 0.19, 0.2)
        for index in range(count):
            shapes.centred("mcon", start + 0.085 + index * 0.36, y, 0.17, 0.17)


def frange(low, high, step):
    count = int((high - low) / step + 1e-6)
    return [low + index * step for index in range(count + 1)]


# SLICE
# Two row cells back to back about a shared vdd rail, in the middle row of the array. The upper half
# is placed mirrored, with its NMOS next to the start line's row, and the lower half as drawn, with
# its NMOS next to the stop line's row. Nets in both halves cross the shared rail on met2 at the
# same x in each half.
class Slice:
    def __init__(self, name, template, devices, upper, order=None, exits=None, width=None, flips=(), ports=None,
                 reserved=None, attempts=8):
        self.name = name
        self.template = template
        high = [device for device in devices if any(device.name.startswith(prefix) for prefix in upper)]
        low = [device for device in devices if device not in high]
        nets = lambda group: {net for device in group for net in (device.drain, device.gate, device.source)}
        self.crossing = sorted((nets(high) & nets(low)) - set(SUPPLY.values()))
        exits = exits or {}
        ports = ports or {}
        order = order or {}
        reserved = reserved or {}
        groups = {"upper": high, "lower": low}
        free = [(net, "p", None, "met3") for net in self.crossing]

        def half(side, shift=0.0, prefer=None):
            return RowCell(f"{name}_{side}", template, groups[side], order.get(side), ports.get(side),
                           exits.get(side, []) + free, reserved.get(side), width=width, flips=flips,
                           shift=shift, prefer=prefer)

        # The upper half places its crossings first and the lower half tries the same x. Where
        # they differ, the met3 between them jogs sideways near the shared rail.
        failure = None
        for attempt in range(attempts):
            try:
                self.upper = half("upper", 0.35 * attempt)
                prefer = {net: self.upper.exit_x[net]["p"] for net in self.crossing}
                self.lower = half("lower", prefer=prefer)
                self.jogs = self.join()
                break
            except RoutingError as error:
                failure = error
        else:
            raise RoutingError(f"{name}: halves do not meet after {attempts} attempts ({failure})")
        self.width = max(self.upper.width, self.lower.width)
        self.height = 2 * template.height

    # Slice coordinates: the lower half as drawn, the upper half mirrored above it.
    def pads(self):
        found = []
        middle = self.template.height
        for side, cell in (("upper", self.upper), ("lower", self.lower)):
            for net, (track, combination, exits) in cell.chosen.items():
                y = self.template.tracks[track]
                for (_, _, _, layer), x in exits:
                    if layer in ("met3", "stack"):
                        found.append((net, side, x, 2 * middle - y if side == "upper" else y))
        return found

    def join(self):
        middle = self.template.height
        pads = self.pads()
        fixed = [("met3", net, (x - 0.25, y - 0.25, x + 0.25, y + 0.25)) for net, _, x, y in pads]
        fixed += [("met3", net, (x - 0.15, min(y, middle), x + 0.15, max(y, middle)))
                  for net, _, x, y in pads if net in self.crossing]
        ends = {net: {side: (x, y) for other, side, x, y in pads if other == net} for net in self.crossing}
        levels = [0.0, -0.6, 0.6, -1.2, 1.2, -1.8, 1.8]
        for choice in itertools.product(levels, repeat=len(self.crossing)):
            shapes = []
            for net, level in zip(self.crossing, choice):
                (xu, yu), (xl, yl) = ends[net]["upper"], ends[net]["lower"]
                yj = middle + level
                shapes.append(("met3", net, (xu - 0.15, min(yj, yu) - 0.15, xu + 0.15, max(yj, yu) + 0.15)))
                shapes.append(("met3", net, (xl - 0.15, min(yj, yl) - 0.15, xl + 0.15, max(yj, yl) + 0.15)))
                if abs(xu - xl) > 1e-6:
                    shapes.append(("met3", net, (min(xu, xl) - 0.15, yj - 0.15, max(xu, xl) + 0.15, yj + 0.15)))
                elif level != 0.0:
                    shapes = None
                    break
            if shapes is None:
                continue
            routing = Routing()
            for item in fixed:
                if item[1] not in self.crossing:
                    routing.add([item])
            for item in fixed:
                if item[1] in self.crossing and not routing.fits([item]):
                    break
                routing.add([item])
            else:
                if routing.fits(shapes):
                    return shapes
        raise RoutingError(f"{self.name}: no met3 jogs for the crossings")

    def build(self, layout):
        cell = layout.create_cell(self.name)
        upper, lower = self.upper.build(layout), self.lower.build(layout)
        cell.insert(db.CellInstArray(lower.cell_index(), db.Trans(0, 0)))
        cell.insert(db.CellInstArray(upper.cell_index(), db.Trans(db.Trans.M0, 0, um(self.height))))
        shapes = Shapes()
        for layer, _, item in self.jogs:
            shapes.add(layer, *item)
        shapes.draw(layout, cell)
        self.cell = cell
        return cell


# ARRAY
# Three rows: the start line's stages on top, the arbiter slices in the middle and the stop line's
# stages below, drawn as the top row's mirror image about the middle row's vdd rail. A connector
# column on the left joins the rows' rails and bias tracks on met3 and carries the pins.
STAGE = Template(band=FINGER_MAX, inner=5, outer=2)
# The reset driver needs one more inner track; shorter fingers make room for it below the
# stage's five, which keep their heights.
DRIVER = Template(band=FINGER_MAX - TRACK_PITCH, inner=6, outer=2, fixed_height=STAGE.height)
SLICE = Template(band=1.0, inner=5, outer=2)
STAGE_TRACKS = {"vbp": 0, "rst": 1, "hold": 2, "in": 3, "out": 3, "vbn": 4}
STAGE_PORTS = {"in": "left", "out": "right", "vbp": "both", "rst": "both", "vbn": "both"}
STAGE_ORDER = {"p": ["xmpstarve", "xmpswitch", "xmphelp", "xmprestore"],
               "n": ["xmnswitch", "xmnstarve", "xmnhelp", "xmnrestore", "xmnenable"]}
STAGE_FLIPS = ("xmnhelp", "xmphelp")
STAGE_SPARSE = ("x",)      # the starved node carries little current; one contact a column keeps it light
ARBITER_UPPER = ["xarbiter/xmpdata", "xarbiter/xmndata", "xclockload/", "xarbiter/xmpbuf", "xarbiter/xmnbuf",
                 "xarbiter/xmpkeep", "xarbiter/xmnkeep"]
ARBITER_ORDER = {"lower": {"p": ["xarbiter/xmpclock1", "xarbiter/xmpclock2", "xdataload/", "xarbiter/xmpout"],
                           "n": ["xarbiter/xmneval", "xarbiter/xmnclock2", "xarbiter/xmnclock3", "xdataload/",
                                 "xarbiter/xmnout"]}}
ARBITER_FLIPS = ("xarbiter/xmpclock1",)
CONNECTOR_PITCH = 0.9
BIAS_STRAP_X = 1.4         # vbn strap in each column, clear of the stage's met2 risers
RAIL_TIE_X = 0.45          # rail tie in each column
RAIL_STRAP = 1.2           # met3 over each outer rail
MIM_CLEAR = 1.5            # capm above the vdd strap; unrelated met3 stays 1.34 um from capm
MIM_VIA_GAP = 0.4          # capm below the bias line's via2 pads
MIM_VIA_MARGIN = 0.4       # via3 inside capm
MIM_VIA_PITCH = 1.0
MIM_SPACE = 2.0            # between capm squares, whose bottom plates stay 1.2 um apart
# The stop input couples more to the reset drivers and the bias tracks on its way to the start
# driver's hold gates than the start input does to its load. The start input's met3 vertical
# continues upward as a dead end to even out their wiring.
INPUT_STUBS = {"start_in": 9.0}
SHIFTS = [0.0] + [sign * 0.35 * step for step in range(1, 8) for sign in (-1, 1)]


class Array:
    def __init__(self, subcircuits, column_only=False):
        self.subcircuits = subcircuits
        self.column_only = column_only
        stage_ports = subcircuits["delay_stage"].ports
        self.stage_devices = flatten(subcircuits, "delay_stage", stage_ports)
        column = subcircuits["vernier_column"]
        middle = [element for element in column.elements if element.target != "delay_stage"]
        slice_devices = expand(subcircuits, middle, lambda node: node)

        # STAGE AND ARBITER SLICE, ONE PITCH
        # The stage sets the tap's drop and the slice takes it. When the slice cannot, the drop
        # moves; a wider slice widens the stage.
        width = None
        failure = None
        for shift in SHIFTS:
            self.stage = RowCell("delay_stage", STAGE, self.stage_devices, STAGE_ORDER, STAGE_PORTS,
                                 [("out", "n", None, None)], STAGE_TRACKS, width=width, flips=STAGE_FLIPS,
                                 sparse=STAGE_SPARSE, shift=shift)
            drop = self.stage.exit_x["out"]["n"]
            try:
                self.slice = Slice("arbiter_slice", SLICE, slice_devices, ARBITER_UPPER, ARBITER_ORDER,
                                   {"upper": [("start_out", "n", drop, None), ("q", "n", None, "stack")],
                                    "lower": [("stop_out", "n", drop, None)]},
                                   width=self.stage.width, flips=ARBITER_FLIPS)
            except RoutingError as error:
                failure = error
                continue
            if self.slice.width > self.stage.width + 1e-6:
                width = self.slice.width
                continue
            break
        else:
            raise RoutingError(f"stage and slice do not meet ({failure})")
        self.pitch = self.stage.width

        # ROWS, FROM THE BOTTOM
        self.slice_row = STAGE.height                    # stop stages below, mirrored, vdd at y = 0
        self.start_row = STAGE.height + self.slice.height
        self.top = self.start_row + STAGE.height
        self.middle = self.slice_row + SLICE.height
        if not column_only:
            self.plan_ends(subcircuits)

    # LINE ENDS
    def plan_ends(self, subcircuits):
        top = subcircuits["vernier_array"]
        column_ports = subcircuits["vernier_column"].ports
        columns = [element for element in top.elements if element.target == "vernier_column"]
        self.columns = [dict(zip(column_ports, element.nodes)) for element in columns]
        first, last = self.columns[0], self.columns[-1]

        # reset drivers, the input load and a filler of its width above it
        driver_ports = subcircuits["line_reset_driver"].ports
        drivers = {}
        for element in top.elements:
            if element.target == "line_reset_driver":
                nodes = dict(zip(driver_ports, element.nodes))
                row = "start" if nodes["reset"] == first["start_reset"] else "stop"
                drivers[row] = nodes
        self.drivers = {}
        for row, nodes in drivers.items():
            hold = "vss" if nodes["hold"] == "vss" else "hold"
            devices = flatten(subcircuits, "line_reset_driver", ["in", hold, "rst", "vdd", "vss"])
            ports = {"in": "both", "rst": "right"}
            if hold == "hold":
                ports["hold"] = "left"
            self.drivers[row] = RowCell(f"line_reset_driver_{row}", DRIVER, devices, ports=ports,
                                        reserved=STAGE_TRACKS, through=("vbp", "vbn"))
            self.drivers[row].netmap = {"in": nodes["line"], "hold": nodes["hold"], "rst": nodes["reset"]}
        if self.drivers["start"].width != self.drivers["stop"].width:
            raise RoutingError("the two reset drivers differ in width")
        hold_loads = [element for element in top.elements if element.target == "reset_hold_load"]
        devices = flatten(subcircuits, "reset_hold_load", ["hold", "vdd", "vss"])
        self.hold_load = RowCell("reset_hold_load", STAGE, devices, ports={"hold": "left"}, reserved=STAGE_TRACKS,
                                 through=("vbp", "in", "vbn"))
        self.hold_net = hold_loads[0].nodes[0]
        self.filler = RowCell("row_filler", STAGE, [], reserved=STAGE_TRACKS, through=("vbp", "hold", "in", "vbn"),
                              width=self.hold_load.width)
        self.left_cells = self.hold_load.width + self.drivers["start"].width

        # line-end stages drop their input to the end slice, which buffers both last taps alike
        last_start, last_stop = last["start_out"], last["stop_out"]
        rest = [element for element in top.elements
                if element.target not in ("vernier_column", "line_reset_driver", "reset_hold_load",
                                          "line_decoupling", "delay_stage")]
        devices = expand(subcircuits, rest, lambda node: node)
        buffer = {}
        for tap, side in ((last_start, "upper"), (last_stop, "lower")):
            first_stage = [device for device in devices if device.gate == tap]
            outputs = {device.drain for device in first_stage}
            second = [device for device in devices if device.gate in outputs]
            buffer[side] = first_stage + second
        ends = [device for group in buffer.values() for device in group]
        toggle = [device for device in devices if device not in ends]
        self.done_clock = next(device.drain for device in buffer["lower"] if device.gate != last_stop)
        for shift in SHIFTS:
            self.line_end = RowCell("line_end_stage", STAGE, self.stage_devices, STAGE_ORDER,
                                    {"in": "left", "out": "right", "vbp": "both", "rst": "both", "vbn": "both"},
                                    [("in", "n", None, None)], STAGE_TRACKS, width=self.pitch, flips=STAGE_FLIPS,
                                    sparse=STAGE_SPARSE, shift=shift)
            drop = self.line_end.exit_x["in"]["n"]
            try:
                self.end_slice = Slice("line_end_slice", SLICE, ends, [device.name for device in buffer["upper"]],
                                       exits={"upper": [(last_start, "n", drop, None)],
                                              "lower": [(last_stop, "n", drop, None)]},
                                       ports={"lower": {self.done_clock: "right"}},
                                       reserved={"lower": {self.done_clock: 3}}, width=self.pitch)
                break
            except RoutingError:
                continue
        else:
            raise RoutingError("line-end stage and end slice do not meet")
        flop = [device for device in toggle if "/" in device.name]
        prefix = flop[0].name.split("/")[0] + "/"
        upper = [prefix + name for name in ("xmpdata", "xmndata", "xmpbuf", "xmnbuf", "xmpkeep", "xmnkeep")]
        upper += [device.name for device in toggle if "/" not in device.name]
        order = {"lower": {kind: [prefix + name.split("/")[1] for name in ARBITER_ORDER["lower"][kind]
                                  if name.startswith("xarbiter/")] for kind in "pn"}}
        self.done = next(device.drain for device in toggle if device.name.startswith(prefix + "xmpbuf"))
        self.toggle = Slice("done_toggle", SLICE, toggle, upper, order,
                            ports={"lower": {self.done_clock: "left"}}, reserved={"lower": {self.done_clock: 3}},
                            flips=(prefix + "xmpclock1",), width=self.pitch)

        # decoupling capacitors, split between the rows above and below
        decoupling = [element for element in top.elements if element.target == "line_decoupling"]
        capacitors = expand(subcircuits, decoupling, lambda node: node)
        self.plates = [device for device in capacitors if isinstance(device, Plate)]
        capacitors = [device for device in capacitors if not isinstance(device, Plate)]
        for plate in self.plates:
            if plate.top != "vdd" or plate.bottom != first["vbn_start"]:
                raise ValueError(f"{plate.name}: MiM capacitors are drawn from vdd to the start bias only")
        start_bias = first["vbn_start"]
        shared = [device for device in capacitors if device.gate == first["vbp_reset"]]
        self.decaps = {
            "start": [device for device in capacitors if device.gate == start_bias] + shared[:len(shared) // 2],
            "stop": [device for device in capacitors if device.gate == first["vbn_stop"]] + shared[len(shared) // 2:],
        }
        for device in capacitors:
            if device.drain != device.source or device.source != SUPPLY[device.kind]:
                raise ValueError(f"{device.name} is not a capacitor to its own supply")

    # PLACEMENT HELPERS
    def place_stage(self, x, row):
        if row == "start":
            return db.Trans(um(x), um(self.start_row))
        return db.Trans(db.Trans.M0, um(x), um(STAGE.height))

    def stage_y(self, row, y):
        return self.start_row + y if row == "start" else STAGE.height - y

    def slice_y(self, half, y):
        return self.slice_row + (y if half == "lower" else self.slice.height - y)

    def track_y(self, row, role):
        return self.stage_y(row, STAGE.tracks[STAGE_TRACKS[role]])

    # BUILD
    def build(self, layout, name):
        top = layout.create_cell(name)
        self.cell = top
        stage = self.stage.build(layout)
        arbiter = self.slice.build(layout)
        shapes = Shapes()
        self.labels = []
        left = 0.0 if self.column_only else self.left_cells
        self.first_column = left

        columns = 1 if self.column_only else len(self.columns)
        for index in range(columns):
            x = left + index * self.pitch
            top.insert(db.CellInstArray(stage.cell_index(), self.place_stage(x, "start")))
            top.insert(db.CellInstArray(stage.cell_index(), self.place_stage(x, "stop")))
            top.insert(db.CellInstArray(arbiter.cell_index(), db.Trans(um(x), um(self.slice_row))))
            self.q_line(shapes, x, "q" if self.column_only else self.columns[index]["q"])
        self.right = left + columns * self.pitch

        if self.column_only:
            self.bottom = -0.4
            self.draw_q(shapes)
            self.connector(shapes, self.right, +1, self.row_items())
            for net, (x, low, high) in self.verticals.items():
                self.labels.append((net, "met3", (x - 0.25, low, x + 0.25, low + 0.5)))
            y_start, y_stop = self.track_y("start", "in"), self.track_y("stop", "in")
            for net, y, x in (("start_in", y_start, 0.05), ("stop_in", y_stop, 0.05),
                              ("start_out", y_start, self.pitch - 0.1), ("stop_out", y_stop, self.pitch - 0.1)):
                self.labels.append((net, "met1", (x - 0.05, y - WIRE / 2, x + 0.05, y + WIRE / 2)))
            shapes.draw(layout, top)
            return top

        # LEFT END
        cells = {}
        for key, cell in (("filler", self.filler), ("hold", self.hold_load),
                          ("start", self.drivers["start"]), ("stop", self.drivers["stop"])):
            cells[key] = cell.build(layout)
        top.insert(db.CellInstArray(cells["filler"].cell_index(), self.place_stage(0.0, "start")))
        top.insert(db.CellInstArray(cells["hold"].cell_index(), self.place_stage(0.0, "stop")))
        top.insert(db.CellInstArray(cells["start"].cell_index(), self.place_stage(self.hold_load.width, "start")))
        top.insert(db.CellInstArray(cells["stop"].cell_index(), self.place_stage(self.hold_load.width, "stop")))

        # RIGHT END
        end_stage = self.line_end.build(layout)
        end_slice = self.end_slice.build(layout)
        toggle = self.toggle.build(layout)
        for row in ("start", "stop"):
            top.insert(db.CellInstArray(end_stage.cell_index(), self.place_stage(self.right, row)))
        top.insert(db.CellInstArray(end_slice.cell_index(), db.Trans(um(self.right), um(self.slice_row))))
        toggle_x = self.right + self.end_slice.width
        top.insert(db.CellInstArray(toggle.cell_index(), db.Trans(um(toggle_x), um(self.slice_row))))
        self.east = toggle_x + self.toggle.width
        y = self.slice_y("upper", self.toggle.upper.track_of[self.done])
        low, high = self.toggle.upper.span[self.done]
        x = toggle_x + (low + high) / 2
        self.labels.append(("done", "met1", (x - 0.1, y - WIRE / 2, x + 0.1, y + WIRE / 2)))

        # DECOUPLING, CONNECTOR AND RING
        self.bottom_decap = self.decap_row(layout, shapes, "stop")
        self.top_decap = self.decap_row(layout, shapes, "start")
        self.bottom = -self.bottom_decap["height"] - 1.2
        items = self.row_items() + [
            ("vdd", self.middle, RAIL),
            ("start_in", self.track_y("start", "in"), WIRE), ("start_in", self.track_y("stop", "hold"), WIRE),
            ("stop_in", self.track_y("stop", "in"), WIRE), ("stop_in", self.track_y("start", "hold"), WIRE),
        ]
        for row in ("start", "stop"):
            for net, y, width in self.decap_items[row]:
                items.append((net, y, width))
        self.connector(shapes, 0.0, -1, items, INPUT_STUBS)
        self.straps(shapes)
        self.mim_row(shapes)
        # the middle vdd rail starts at the first slice
        shapes.add("met1", 0.0, self.middle - RAIL / 2, self.first_column, self.middle + RAIL / 2)
        self.ring(layout, shapes)
        for net in ("vdd", "vss", "vbp_reset", "vbn_start", "vbn_stop", "start_in", "stop_in"):
            x, low, high = self.verticals[net]
            self.labels.append((net, "met3", (x - 0.25, low, x + 0.25, low + 0.5)))
        shapes.draw(layout, top)
        return top

    # Q OUTPUT
    # The slice's q stack reaches met4, which runs down over the stop row to the array's lower edge.
    def q_line(self, shapes, x, net):
        track, _, exits = self.slice.upper.chosen["q"]
        xq = x + next(value for (item, value) in exits if item[3] == "stack")
        yq = self.slice_y("upper", SLICE.tracks[track])
        self.q_lines = getattr(self, "q_lines", [])
        self.q_lines.append((net, xq, yq))

    def draw_q(self, shapes):
        for net, xq, yq in self.q_lines:
            shapes.add("met4", xq - 0.2, self.bottom - 0.6, xq + 0.2, yq + 0.2)
            self.labels.append((net, "met4", (xq - 0.2, self.bottom - 0.6, xq + 0.2, self.bottom - 0.2)))

    # CONNECTOR
    # Each joined net has a met3 vertical; every row rail or track of that net reaches it on met1
    # and climbs a via stack.
    def row_items(self):
        items = []
        for row in ("start", "stop"):
            items.append(("vdd", self.stage_y(row, STAGE.rail_y("p")), RAIL))
            items.append(("vss", self.stage_y(row, STAGE.rail_y("n")), RAIL))
            items.append(("vbp_reset", self.track_y(row, "vbp"), WIRE))
            items.append((f"vbn_{row}", self.track_y(row, "vbn"), WIRE))
        if self.column_only:
            items.append(("vdd", self.middle, RAIL))
            items.append(("start_reset", self.track_y("start", "rst"), WIRE))
            items.append(("stop_reset", self.track_y("stop", "rst"), WIRE))
        return items

    def connector(self, shapes, edge, direction, items, stubs=None):
        joined = {}
        for net, y, width in items:
            joined.setdefault(net, []).append((y, width))
        order = [net for net in ("vss", "vdd", "vbp_reset", "vbn_start", "vbn_stop", "start_reset", "stop_reset",
                                 "stop_in", "start_in") if net in joined]
        self.verticals = {}
        for index, net in enumerate(order):
            # the two inputs stand apart from the bias verticals, so each sees only the other
            apart = 2.0 if net in ("stop_in", "start_in") else 0.0
            x = edge + direction * (1.0 + CONNECTOR_PITCH * index + apart)
            ys = [y for y, _ in joined[net]]
            for y, width in joined[net]:
                low, high = sorted((edge, x + direction * 0.3))
                shapes.add("met1", low, y - max(width, VIA_PAD[1]) / 2, high, y + max(width, VIA_PAD[1]) / 2)
                via_stack(shapes, x, y, "met3")
            top_end = max(ys) + (stubs or {}).get(net, 0.0)
            shapes.add("met3", x - 0.25, min(ys) - 0.25, x + 0.25, top_end + 0.25)
            self.verticals[net] = (x, min(ys), max(ys))
        self.west = edge + direction * (1.0 + CONNECTOR_PITCH * len(order) + 2.0)

    # DECOUPLING ROW
    # MOS capacitors stand in one row outside each stage row, gates up. The PMOS ones share the
    # stage row's vdd rail and well, the NMOS ones get their own vss rail, and the gate lines run
    # on met1 to the connector.
    def decap_row(self, layout, shapes, row):
        devices = self.decaps[row]
        sign = 1.0 if row == "start" else -1.0
        base = self.top if row == "start" else 0.0
        y = lambda value: base + sign * value
        bias = {device.gate for device in devices}
        lines = {}
        diff_bottom, rail = 1.8, 1.1
        x = self.first_column
        groups = sorted(devices, key=lambda device: (device.kind == "n", device.gate != "vbp_reset"))
        segments = {}
        previous = None
        for device in groups:
            if previous is not None and previous.kind != device.kind:
                x += 2.0
            width = 2 * CONTACTED + device.length
            height = device.width
            top_edge = diff_bottom + height
            shapes.add("diff", x, y(diff_bottom), x + width, y(top_edge))
            shapes.add("poly", x + CONTACTED, y(diff_bottom - 0.13), x + CONTACTED + device.length, y(top_edge + 0.52))
            shapes.add("poly", x + CONTACTED, y(top_edge + HEAD - 0.08), x + CONTACTED + device.length, y(top_edge + 0.52))
            count, span, start = contact_run(device.length, 0.17, 0.17, 0.2)
            for index in range(count):
                cx = x + CONTACTED + start + 0.085 + index * 0.34
                shapes.centred("licon", cx, y(top_edge + HEAD + 0.085), 0.17, 0.17)
            shapes.add("npc", x + CONTACTED - 0.1, y(top_edge + HEAD - 0.1), x + CONTACTED + device.length + 0.1,
                       y(top_edge + HEAD + 0.27))
            shapes.add("li", x + CONTACTED, y(top_edge + HEAD - 0.08), x + CONTACTED + device.length,
                       y(top_edge + HEAD + 0.25))
            level = 0 if device.gate == "vbp_reset" else 1
            line_y = top_edge + HEAD + 0.085 + 0.7 * level
            mcount, mspan, mstart = contact_run(device.length, 0.17, 0.19, 0.3)
            for index in range(mcount):
                cx = x + CONTACTED + mstart + 0.085 + index * 0.36
                if level:
                    shapes.add("li", cx - 0.085, y(top_edge + HEAD), cx + 0.085, y(line_y + 0.085))
                shapes.centred("mcon", cx, y(line_y), 0.17, 0.17)
            segments.setdefault((device.gate, line_y), [x, x + width])[1] = x + width
            count, span, start = contact_run(height, 0.17, 0.17, 0.08)
            supply_top = 0.0 if device.kind == "p" else rail
            for column in (x + CONTACTED / 2, x + width - CONTACTED / 2):
                for index in range(count):
                    shapes.centred("licon", column, y(diff_bottom + start + 0.085 + index * 0.34), 0.17, 0.17)
                shapes.add("li", column - 0.085, y(supply_top), column + 0.085, y(diff_bottom + start + span + 0.08))
            # implants and the lvt marker cover each run of like devices as one box
            for layer, wanted, margin in (("psdm" if device.kind == "p" else "nsdm", True, 0.13),
                                          ("lvtn", device.lvt, 0.18)):
                if wanted:
                    run = segments.setdefault((layer, device.kind, top_edge), [x, x + width])
                    run[1] = x + width
            if device.kind == "p":
                segments.setdefault(("well", 0), [x, x + width])[1] = x + width
            else:
                segments.setdefault(("rail", 0), [x, x + width])[1] = x + width
            x += width + 0.6
            previous = device
        top_edge = diff_bottom + max(device.width for device in devices)
        self.decap_items = getattr(self, "decap_items", {})
        self.decap_lines = getattr(self, "decap_lines", {})
        self.decap_items[row] = []
        for key, (low, high) in list(segments.items()):
            if key[0] in ("psdm", "nsdm", "lvtn"):
                layer, _, edge = key
                margin = 0.18 if layer == "lvtn" else 0.13
                shapes.add(layer, low - margin, y(diff_bottom - margin), high + margin, y(edge + margin))
                del segments[key]
        for (net, line_y), (low, high) in segments.items():
            if net == "well":
                shapes.add("nwell", self.first_column - 0.5, y(-0.2), high + 0.5, y(top_edge + 0.5))
                continue
            if net == "rail":
                shapes.add("tap", low, y(rail - 0.205), high, y(rail + 0.205))
                shapes.add("psdm", low - 0.13, y(rail - 0.33), high + 0.13, y(rail + 0.33))
                shapes.add("li", low, y(rail - 0.085), high, y(rail + 0.085))
                count, span, start = contact_run(high - low, 0.17, 0.17, 0.12)
                for index in range(count):
                    shapes.centred("licon", low + start + 0.085 + index * 0.34, y(rail), 0.17, 0.17)
                count, span, start = contact_run(high - low, 0.17, 0.19, 0.12)
                for index in range(count):
                    shapes.centred("mcon", low + start + 0.085 + index * 0.36, y(rail), 0.17, 0.17)
                shapes.add("met1", 0.0, y(rail - RAIL / 2), high, y(rail + RAIL / 2))
                self.decap_items[row].append(("vss", y(rail), RAIL))
                continue
            shapes.add("met1", 0.0, y(line_y - 0.2), high, y(line_y + 0.2))
            self.decap_items[row].append((net, y(line_y), 0.4))
            self.decap_lines[(row, net)] = (y(line_y), high)
        return {"height": top_edge + HEAD + 0.085 + 0.7 + 0.5, "right": x}

    # STRAPS
    # Each column ties both vbn tracks to their decoupling lines on met2, and the four outer rails
    # to met3 straps along the rows, so the far columns see neither the 0.14 um track nor the rail
    # back to the connector. The middle vdd rail has no strap because the slice's met3 crossings
    # cover it. The vss straps run on into the connector's vss vertical.
    def straps(self, shapes):
        last = self.first_column + (len(self.columns) - 1) * self.pitch
        vss_x = self.verticals["vss"][0]
        for row in ("start", "stop"):
            line_y, line_end = self.decap_lines[(row, f"vbn_{row}")]
            if line_end < last + BIAS_STRAP_X + 0.5:
                shapes.add("met1", line_end - 0.2, line_y - 0.2, last + BIAS_STRAP_X + 0.5, line_y + 0.2)
            track_y = self.track_y(row, "vbn")
            for index in range(len(self.columns)):
                x = self.first_column + index * self.pitch + BIAS_STRAP_X
                shapes.centred("met1", x, track_y, *VIA_PAD)
                via_stack(shapes, x, track_y, "met2")
                via_stack(shapes, x, line_y, "met2")
                shapes.add("met2", x - 0.1, min(track_y, line_y), x + 0.1, max(track_y, line_y))

            for kind in ("n", "p"):
                y = self.stage_y(row, STAGE.rail_y(kind))
                west = vss_x if kind == "n" else self.first_column
                shapes.add("met3", west, y - RAIL_STRAP / 2, last + RAIL_TIE_X + 0.25, y + RAIL_STRAP / 2)
                for index in range(len(self.columns)):
                    via_stack(shapes, self.first_column + index * self.pitch + RAIL_TIE_X, y, "met3")

    # MIM CAPACITORS
    # The start bias's capacitors to vdd stand over the east end of its capacitor row, one capm
    # square each on a shared met3 plate, with the met4 top plate dropped onto the start row's outer
    # vdd strap. A MOS capacitor to vdd sits near its threshold there and loses most of its coupling
    # at ss_n20C_1v71.
    def mim_row(self, shapes):
        if not self.plates:
            return
        line_y, _ = self.decap_lines[("start", "vbn_start")]
        strap_y = self.stage_y("start", STAGE.rail_y("p"))
        low = strap_y + RAIL_STRAP / 2 + MIM_CLEAR
        last_tie = self.first_column + (len(self.columns) - 1) * self.pitch + BIAS_STRAP_X
        left = last_tie - 1.0 - sum(plate.length + MIM_SPACE for plate in self.plates) + MIM_SPACE
        x = left
        for plate in self.plates:
            if plate.width > line_y - MIM_VIA_GAP - low:
                raise ValueError(f"{plate.name}: {plate.width} um does not fit under the bias line")
            shapes.add("capm", x, low, x + plate.length, low + plate.width)
            count_x = max(1, int((plate.length - 2 * MIM_VIA_MARGIN) / MIM_VIA_PITCH) + 1)
            count_y = max(1, int((plate.width - 2 * MIM_VIA_MARGIN) / MIM_VIA_PITCH) + 1)
            span_x, span_y = (count_x - 1) * MIM_VIA_PITCH, (count_y - 1) * MIM_VIA_PITCH
            for i, j in itertools.product(range(count_x), range(count_y)):
                shapes.centred("via3", x + (plate.length - span_x) / 2 + i * MIM_VIA_PITCH,
                               low + (plate.width - span_y) / 2 + j * MIM_VIA_PITCH, 0.2, 0.2)
            x += plate.length + MIM_SPACE
        right = x - MIM_SPACE
        shapes.add("met3", left - 0.3, low - 0.3, right + 0.3, line_y + 0.25)
        shapes.add("met4", left, strap_y - 0.4, right, low + max(plate.width for plate in self.plates))

        # bottom plate to the bias line on the column straps, top plate to the vdd strap
        for index in range(len(self.columns)):
            tie = self.first_column + index * self.pitch + BIAS_STRAP_X
            if left < tie < right:
                via_stack(shapes, tie, line_y, "met3")
        for tie in frange(left + 0.9, right - 0.1, 2.0):
            shapes.centred("via3", tie, strap_y, 0.2, 0.2)

    # GUARD RING
    # A substrate tap ring around everything, on met1 as well, tied to the vss vertical.
    def ring(self, layout, shapes):
        left, right = self.west - 1.0, max(self.east, self.top_decap["right"], self.bottom_decap["right"]) + 1.5
        bottom, upper = self.bottom, self.top + self.top_decap["height"] + 1.2
        self.draw_q(shapes)
        sides = [(left, bottom, right, bottom + RAIL_TAP), (left, upper - RAIL_TAP, right, upper),
                 (left, bottom, left + RAIL_TAP, upper), (right - RAIL_TAP, bottom, right, upper)]
        for x0, y0, x1, y1 in sides:
            shapes.add("tap", x0, y0, x1, y1)
            shapes.add("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
            shapes.add("li", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
            shapes.add("met1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
            horizontal = x1 - x0 > y1 - y0
            length = (x1 - x0) if horizontal else (y1 - y0)
            for layer, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
                count, span, start = contact_run(length, size, space, 0.3 if horizontal else 0.8)
                for index in range(count):
                    offset = start + 0.085 + index * (size + space)
                    cx, cy = (x0 + offset, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + offset)
                    shapes.centred(layer, cx, cy, 0.17, 0.17)
        x, _, _ = self.verticals["vss"]
        y = self.stage_y("stop", STAGE.rail_y("n"))
        shapes.add("met1", left + 0.1, y - RAIL / 2, x, y + RAIL / 2)
        self.outline = (left, bottom, right, upper)

    def label(self, layout):
        for net, layer, (x0, y0, x1, y1) in self.labels:
            self.cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
            self.cell.shapes(layout.layer(*TEXT[layer])).insert(
                db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / "vernier_array.gds"))
    parser.add_argument("--column", action="store_true", help="one column alone, as the cell vernier_column")
    arguments = parser.parse_args()

    subcircuits = read_netlist(NETLIST)
    array = Array(subcircuits, column_only=arguments.column)
    layout = db.Layout()
    layout.dbu = 0.001
    array.build(layout, "vernier_column" if arguments.column else "vernier_array")
    array.label(layout)
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
