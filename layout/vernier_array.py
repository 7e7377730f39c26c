import argparse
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
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PIN = {"met3": (70, 16), "met4": (71, 16)}
TEXT = {"met3": (70, 5), "met4": (71, 5)}

# RULES AND PITCHES (um)
FINGER_MAX = 4.0           # wider devices are folded
HEAD = 0.25                # poly contact above the diffusion, 0.235 from p-diffusion
TAP_PITCH = 12.0           # latch-up wants every diffusion within 15 um of a tap
DEVICE_GAP = 0.3           # between stacked device outlines
TRACK_PITCH = 0.64         # met3 tracks, 0.34 wide
TRACK_HALF = 0.17
TRACK_SPACE = 0.3
ROW_SPACE = 0.35           # met4 rows
SIGNAL_ROW = 0.4
SUPPLY_ROW = 1.0
STRIP_GAP = 0.5            # between the device column and its first track
COLUMN_MARGIN = 0.15       # each side of a strip; back-to-back stages merge their implants


def um(value):
    return int(round(value * 1000))


def snap(value):
    return math.floor(value * 200 + 1e-6) / 200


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
        if element.target.startswith("sky130_fd_pr__"):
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

    def draw(self, layout, cell, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in self.boxes:
            index = layout.layer(*LAYER[layer])
            cell.shapes(index).insert(db.Box(um(x0 + dx), um(y0 + dy), um(x1 + dx), um(y1 + dy)))


def contact_run(length, size, space, margin):
    count = max(1, int((length - 2 * margin - size) / (size + space) + 1e-6) + 1)
    span = size + (count - 1) * (size + space)
    return count, span, snap((length - span) / 2)


# TRANSISTOR
# Poly runs vertically, source and drain straps are met1, and every terminal leaves on its own
# horizontal met2 line (gate on top, then drain, then source) towards the strip's met3 tracks.
@dataclass
class Drawn:
    shapes: Shapes
    lines: list            # (net, y, x_left)
    width: float
    bottom: float
    top: float
    diff_bottom: float
    diff_top: float
    kind: str


def draw_transistor(device, finger_max=FINGER_MAX):
    fingers = max(1, math.ceil(device.width / finger_max - 1e-9))
    finger = snap(device.width / fingers)
    length = device.length
    pitch = 0.29 + length
    width = 0.29 * (fingers + 1) + length * fingers
    shapes = Shapes()
    lines = []
    shapes.add("diff", 0, 0, width, finger)

    count, span, start = contact_run(finger, 0.17, 0.17, 0.06)
    mcount, mspan, _ = contact_run(span, 0.17, 0.19, 0.0)
    mstart = snap(start + (span - mspan) / 2)
    head = finger + HEAD
    y_gate, y_drain, y_source = head + 0.085, head - 0.345, head - 0.775

    # SOURCE AND DRAIN
    source_left = drain_left = None
    for region in range(fingers + 1):
        left = region * pitch
        centre = left + 0.145
        is_source = region % 2 == 0
        y_line = y_source if is_source else y_drain
        for index in range(count):
            y = start + index * 0.34
            shapes.add("licon", left + 0.06, y, left + 0.23, y + 0.17)
        shapes.add("li", left + 0.06, start - 0.09, left + 0.23, start + span + 0.09)
        for index in range(mcount):
            y = mstart + index * 0.36
            shapes.add("mcon", left + 0.06, y, left + 0.23, y + 0.17)
        shapes.add("met1", centre - 0.13, min(mstart - 0.06, y_line - 0.16),
                   centre + 0.13, max(mstart + mspan + 0.06, y_line + 0.16))
        shapes.add("via1", centre - 0.075, y_line - 0.075, centre + 0.075, y_line + 0.075)
        if is_source and source_left is None:
            source_left = centre - 0.16
        if not is_source and drain_left is None:
            drain_left = centre - 0.16
    lines.append((device.source, y_source, source_left))
    lines.append((device.drain, y_drain, drain_left))

    # GATES AND THEIR HEAD
    centres = []
    for gate in range(fingers):
        x = gate * pitch + 0.29
        shapes.add("poly", x, -0.13, x + length, head - 0.05)
        centres.append(snap(x + length / 2))
    first, last = centres[0], centres[-1]
    shapes.add("poly", min(0.29, first - 0.165), head - 0.05,
               max(last + length / 2, last + 0.165), head + 0.22)
    shapes.add("npc", first - 0.185, head - 0.1, last + 0.185, head + 0.27)
    shapes.add("li", first - 0.175, head, last + 0.175, head + 0.17)
    shapes.add("met1", first - 0.17, head - 0.045, last + 0.17, head + 0.215)
    for centre in centres:
        shapes.add("licon", centre - 0.085, head, centre + 0.085, head + 0.17)
        shapes.add("mcon", centre - 0.085, head, centre + 0.085, head + 0.17)
        shapes.add("via1", centre - 0.075, head + 0.01, centre + 0.075, head + 0.16)
    lines.append((device.gate, y_gate, first - 0.17))

    if device.lvt:
        shapes.add("lvtn", -0.18, -0.18, width + 0.18, finger + 0.18)
    bottom = min(-0.13, start - 0.09, mstart - 0.06, y_source - 0.16)
    return Drawn(shapes, lines, width, bottom, head + 0.27, 0.0, finger, device.kind)


def draw_tap(kind, width, net, via=True):
    shapes = Shapes()
    shapes.add("tap", 0, 0, width, 0.41)
    count, span, start = contact_run(width, 0.17, 0.17, 0.12)
    for index in range(count):
        x = start + index * 0.34
        shapes.add("licon", x, 0.12, x + 0.17, 0.29)
    shapes.add("li", 0.03, 0.12, width - 0.03, 0.29)
    mcount, mspan, mstart = contact_run(width, 0.17, 0.19, 0.12)
    for index in range(mcount):
        x = mstart + index * 0.36
        shapes.add("mcon", x, 0.12, x + 0.17, 0.29)
    right = mstart + mspan - 0.085
    if not via:
        shapes.add("met1", mstart - 0.06, 0.075, mstart + mspan + 0.06, 0.335)
        return Drawn(shapes, [], width, 0.0, 0.41, 0.0, 0.41, kind)
    shapes.add("met1", mstart - 0.06, 0.075, right + 0.16, 0.335)
    shapes.add("via1", right - 0.075, 0.13, right + 0.075, 0.28)
    return Drawn(shapes, [(net, 0.205, right - 0.16)], width, 0.0, 0.41, 0.0, 0.41, kind)


# STRIP
# One vertical stack of devices, PMOS above the well line at y = 0 and NMOS below, each group
# closed by its body tap. Every net gets a met3 track to the right of the stack, and tracks are
# shared between nets whose spans do not overlap.
def implant(drawn):
    return "psdm" if drawn.kind == "p" else "nsdm"


def terminals(device):
    return (device.drain, device.gate, device.source)


# Devices are ordered outward from the well line so that the signal tracks stay short, and nets
# that reach the other group count from the well line. Supply, bias and reset nets hardly count,
# and the strip's critical nets (the starved node, the taps) count three times.
def arrange(members, crossing, quiet, critical, passes=20):
    def cost(order):
        heights = {net: [0.0] for net in crossing}
        y = 0.0
        for device, drawn in order:
            size = drawn.top - drawn.bottom
            for net in terminals(device):
                heights.setdefault(net, []).append(y + size / 2)
            y += size + DEVICE_GAP
        return sum((0.1 if net in quiet else 3.0 if net in critical else 1.0) * (max(values) - min(values))
                   for net, values in heights.items())

    order = list(members)
    best = cost(order)
    for _ in range(passes):
        improved = False
        for first in range(len(order)):
            for second in range(first + 1, len(order)):
                trial = list(order)
                trial[first], trial[second] = trial[second], trial[first]
                trial_cost = cost(trial)
                if trial_cost < best - 1e-9:
                    order, best, improved = trial, trial_cost, True
        if not improved:
            break
    return order


class Strip:
    def __init__(self, name, devices, quiet=("vdd", "vss"), critical=(), finger_max=FINGER_MAX):
        self.name = name
        self.critical = critical
        self.nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source)})
        upper = [(device, draw_transistor(device, finger_max)) for device in devices if device.kind == "p"]
        lower = [(device, draw_transistor(device, finger_max)) for device in devices if device.kind == "n"]
        crossing = {net for device, _ in upper for net in terminals(device)} & \
                   {net for device, _ in lower for net in terminals(device)}
        upper = [drawn for _, drawn in arrange(upper, crossing, quiet, critical)]
        lower = [drawn for _, drawn in arrange(lower, crossing, quiet, critical)]
        self.device_width = max([drawn.width for drawn in upper + lower] + [0.8])
        self.placed = []
        self.top = self.stack(upper, "n", "vdd", 1)
        self.bottom = self.stack(lower, "p", "vss", -1)
        self.lines = [(net, y + line_y, x_left) for drawn, y in self.placed for net, line_y, x_left in drawn.lines]
        self.reach = {}
        self.tracks = {}
        self.width = None

    # Taps close both ends of a group, and more are put in so that no device is far from one.
    def stack(self, drawn_devices, tap_kind, tap_net, direction):
        cursor = 0.25
        last_tap = None
        queue = [None] + drawn_devices + [None]
        for drawn in queue:
            if drawn is None or (last_tap is not None and cursor + drawn.top - drawn.bottom - last_tap > TAP_PITCH):
                last_tap = cursor
                cursor = self.place(draw_tap(tap_kind, self.device_width, tap_net), cursor, direction) + DEVICE_GAP
            if drawn is not None:
                cursor = self.place(drawn, cursor, direction) + DEVICE_GAP
        return direction * (cursor - DEVICE_GAP)

    # Upward the outline's bottom sits on the cursor, downward its top; the diffusion keeps clear
    # of the well edge at y = 0 (nwell enclosure upward, nwell to n-diffusion downward).
    def place(self, drawn, cursor, direction):
        if direction > 0:
            y = max(cursor - drawn.bottom, 0.35 - drawn.diff_bottom)
            self.placed.append((drawn, y))
            return y + drawn.top
        y = min(-cursor - drawn.top, -0.45 - drawn.diff_top)
        self.placed.append((drawn, y))
        return -(y + drawn.bottom)

    def wire_length(self, net):
        x, low, high = self.tracks[net]
        return high - low + sum(x + 0.185 - x_left for line_net, _, x_left in self.lines if line_net == net)

    def terminal_heights(self, net):
        return [y for line_net, y, _ in self.lines if line_net == net]

    def require(self, net, y):
        self.reach.setdefault(net, set()).add(round(y, 3))

    def route(self):
        spans = {}
        for net, y, _ in self.lines:
            spans.setdefault(net, []).append(y)
        for net, heights in self.reach.items():
            spans.setdefault(net, []).extend(heights)
        intervals = []
        for net, heights in spans.items():
            low, high = min(heights) - 0.2, max(heights) + 0.2
            if high - low < 0.8:
                low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
            intervals.append((snap(low), snap(high) + 0.005, net))
        # Critical nets take the tracks nearest the devices, in their given order.
        ends = []
        first = [item for name in self.critical for item in intervals if item[2] == name]
        for low, high, net in first + sorted(item for item in intervals if item not in first):
            if (low, high, net) in first:
                index = len(ends)
                ends.append(None)
            else:
                index = next((index for index, end in enumerate(ends) if end + TRACK_SPACE <= low), len(ends))
                if index == len(ends):
                    ends.append(None)
            ends[index] = high
            x = self.device_width + STRIP_GAP + TRACK_HALF + index * TRACK_PITCH
            self.tracks[net] = (round(x, 3), low, high)
        self.width = self.device_width + STRIP_GAP + len(ends) * TRACK_PITCH - TRACK_SPACE

    def build(self, layout):
        cell = layout.create_cell(self.name)
        shapes = Shapes()
        for drawn, y in self.placed:
            drawn.shapes.draw(layout, cell, 0, y)

        # IMPLANTS
        # One box for each run of equal implant, split halfway between unlike neighbours. The boxes
        # reach past the strip's edge so that two stages placed back to back share theirs.
        ordered = sorted(self.placed, key=lambda item: item[1])
        runs = []
        for drawn, y in ordered:
            if runs and runs[-1][0] == implant(drawn):
                runs[-1][1].append((drawn, y))
            else:
                runs.append((implant(drawn), [(drawn, y)]))
        for index, (layer, members) in enumerate(runs):
            low = members[0][1] + members[0][0].diff_bottom - 0.125
            high = members[-1][1] + members[-1][0].diff_top + 0.125
            if index > 0:
                below = runs[index - 1][1][-1]
                low = snap((below[1] + below[0].diff_top + members[0][1] + members[0][0].diff_bottom) / 2)
            if index + 1 < len(runs):
                above = runs[index + 1][1][0]
                high = snap((members[-1][1] + members[-1][0].diff_top + above[1] + above[0].diff_bottom) / 2)
            shapes.add(layer, -COLUMN_MARGIN - 0.05, low, self.device_width + 0.125, high)

        # TRACKS
        for net, y, x_left in self.lines:
            x = self.tracks[net][0]
            shapes.add("met2", x_left, y - 0.14, x + 0.185, y + 0.14)
            shapes.add("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for net, (x, low, high) in self.tracks.items():
            shapes.add("met3", x - TRACK_HALF, low, x + TRACK_HALF, high)
        shapes.draw(layout, cell)
        self.cell = cell
        return cell


# ARRAY
GLOBAL_ROWS = ("vdd", "vss", "vbp_reset", "start_reset", "stop_reset", "vbn_start", "vbn_stop")
SUPPLIES = ("vdd", "vss")
DECOUPLING_LINES = ("vss", "vdd", "vbn_start", "vbn_stop", "vbp_reset")
RISER_PITCH = 0.7


@dataclass
class Placement:
    strip: Strip
    netmap: dict
    mirrored: bool = False
    x: float = 0.0

    @property
    def span(self):
        return self.strip.width + 2 * COLUMN_MARGIN

    def track_x(self, net):
        local = self.strip.tracks[net][0]
        origin = self.x + COLUMN_MARGIN
        return origin + self.strip.width - local if self.mirrored else origin + local

    def transform(self):
        origin = self.x + COLUMN_MARGIN
        if self.mirrored:
            return db.Trans(db.Trans.M90, um(origin + self.strip.width), 0)
        return db.Trans(um(origin), 0)


# Strips run left to right: the two line reset drivers, then 63 columns of start stage, arbiter
# slice and mirrored stop stage, then the line ends around the done toggle. Every strip shares
# the well line, and the met4 rows cross all of them.
class Array:
    def __init__(self, subcircuits, column_only=False):
        self.subcircuits = subcircuits
        self.column_only = column_only
        self.rows_of = {net: net for net in GLOBAL_ROWS}
        self.pins = set()
        self.taps = set()
        self.groups = []
        column = subcircuits["vernier_column"]
        stage_ports = subcircuits["delay_stage"].ports
        stage_element = next(element for element in column.elements if element.target == "delay_stage")
        quiet = [port for port, node in zip(stage_ports, stage_element.nodes) if node in GLOBAL_ROWS]
        self.stage = Strip("delay_stage", flatten(subcircuits, "delay_stage", stage_ports), quiet,
                           critical=("x",))
        middle = [element for element in column.elements if element.target != "delay_stage"]
        self.arbiter = Strip("arbiter_slice", expand(subcircuits, middle, lambda node: node),
                             critical=("stop_out", "start_out"))
        column_stages = [element for element in column.elements if element.target == "delay_stage"]
        self.stage_ports, self.column_stages = stage_ports, column_stages

        def column_group(top_of):
            left, right = (Placement(self.stage, {port: top_of(node) for port, node in zip(stage_ports, element.nodes)},
                                     mirrored=index == 1)
                           for index, element in enumerate(column_stages))
            inside = {net: top_of(net) for net in self.arbiter.nets if net in column.ports}
            return [left, Placement(self.arbiter, inside), right]

        if column_only:
            ports = dict(zip(column.ports, column.ports))
            self.rows_of.update({"start_in": "S0", "stop_in": "P0", "start_out": "S1", "stop_out": "P1"})
            self.pins.add("q")
            self.groups.append(column_group(ports.get))
            return

        top = subcircuits["vernier_array"]
        columns = [element for element in top.elements if element.target == "vernier_column"]
        drivers = [element for element in top.elements if element.target == "line_reset_driver"]
        ends = [element for element in top.elements if element.target == "delay_stage"]
        rest = [element for element in top.elements
                if element.target not in ("vernier_column", "line_reset_driver", "delay_stage", "line_decoupling")]
        self.decoupling = [element for element in top.elements if element.target == "line_decoupling"]

        # LINE RESET DRIVERS AND THE LOADS ON THEIR INPUTS
        driver_ports = subcircuits["line_reset_driver"].ports
        self.driver = Strip("line_reset_driver", flatten(subcircuits, "line_reset_driver", driver_ports))
        self.groups.append([Placement(self.driver, dict(zip(driver_ports, element.nodes))) for element in drivers])
        inputs = {node for element in drivers for node in element.nodes} - set(GLOBAL_ROWS)
        front = [element for element in rest if inputs & set(element.nodes)]
        rest = [element for element in rest if element not in front]
        if front:
            loads = Strip("input_loads", expand(subcircuits, front, lambda node: node))
            self.groups[-1].append(Placement(loads, {net: net for net in loads.nets}))

        # COLUMNS
        for index, element in enumerate(columns, start=1):
            mapping = dict(zip(column.ports, element.nodes))
            if index == 1:
                self.rows_of[mapping["start_in"]] = "S0"
                self.rows_of[mapping["stop_in"]] = "P0"
            self.rows_of[mapping["start_out"]] = f"S{index % 2}"
            self.rows_of[mapping["stop_out"]] = f"P{index % 2}"
            self.taps.update((mapping["start_out"], mapping["stop_out"]))
            self.pins.add(mapping["q"])
            self.groups.append(column_group(mapping.get))

        # LINE ENDS, DONE TOGGLE AND DUMMY DONE BUFFER
        self.toggle = Strip("done_toggle", expand(subcircuits, rest, lambda node: node))
        self.pins.add("done")
        left, right = (Placement(self.stage, dict(zip(stage_ports, element.nodes)), mirrored=index == 1)
                       for index, element in enumerate(ends))
        self.groups.append([left, Placement(self.toggle, {net: net for net in self.toggle.nets}), right])

    def placements(self):
        return [placement for group in self.groups for placement in group]

    def strips(self):
        unique = []
        for placement in self.placements():
            if placement.strip not in unique:
                unique.append(placement.strip)
        return unique

    # ROWS
    # Each row sits at the median height of the terminals it serves, pushed apart to met4 spacing.
    def place_rows(self):
        heights = {}
        for placement in self.placements():
            for net, top_net in placement.netmap.items():
                row = self.rows_of.get(top_net)
                if row:
                    heights.setdefault(row, []).extend(placement.strip.terminal_heights(net))
        wanted = sorted((sorted(values)[len(values) // 2], row) for row, values in heights.items())
        self.rows = {}
        previous = None
        for height, row in wanted:
            width = SUPPLY_ROW if row in SUPPLIES else SIGNAL_ROW
            if previous is not None:
                height = max(height, previous[0] + previous[1] / 2 + ROW_SPACE + width / 2)
            height = snap(height)
            self.rows[row] = (height, width)
            previous = (height, width)

    def route(self):
        self.place_rows()
        self.bottom = min(strip.bottom for strip in self.strips())
        self.top = max(strip.top for strip in self.strips())
        for placement in self.placements():
            for net, top_net in placement.netmap.items():
                row = self.rows_of.get(top_net)
                if row:
                    placement.strip.require(net, self.rows[row][0])
                if top_net in self.pins:
                    placement.strip.require(net, placement.strip.bottom - 0.2)
        for strip in self.strips():
            strip.route()
        self.left = 0.0 if self.column_only else -RISER_PITCH * len(DECOUPLING_LINES) - 0.5
        x = 0.0
        for group in self.groups:
            for placement in group:
                placement.x = x
                x += placement.span
        self.width = x
        self.ring_left = self.left - 1.5

    # DRAWING
    def build(self, layout, name):
        top = layout.create_cell(name)
        shapes = Shapes()
        for strip in self.strips():
            strip.build(layout)
        for placement in self.placements():
            top.insert(db.CellInstArray(placement.strip.cell.cell_index(), placement.transform()))

        # ROW TAPS AND SEGMENTS
        reach = {}
        for placement in self.placements():
            for net, top_net in placement.netmap.items():
                row = self.rows_of.get(top_net)
                if row:
                    x, y = placement.track_x(net), self.rows[row][0]
                    shapes.add("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                    reach.setdefault(top_net, []).append(x)
        self.segments = {}
        self.reach = reach
        for net, xs in reach.items():
            y, width = self.rows[self.rows_of[net]]
            if net in GLOBAL_ROWS:
                low, high = self.left, self.width
            else:
                low, high = min(xs) - 0.3, max(xs) + 0.3
            self.segments[net] = (low, y - width / 2, high, y + width / 2)
            if self.column_only:
                shapes.add("met4", *self.segments[net])

        # OUTPUT PINS
        self.pin_boxes = {}
        pin_bottom = self.bottom - 3.0
        for placement in self.placements():
            for net, top_net in placement.netmap.items():
                if top_net in self.pins:
                    x = placement.track_x(net)
                    low = placement.strip.tracks[net][1]
                    shapes.add("met3", x - TRACK_HALF, pin_bottom, x + TRACK_HALF, low + 0.5)
                    self.pin_boxes[top_net] = ("met3", x - TRACK_HALF, pin_bottom, x + TRACK_HALF, pin_bottom + 0.6)

        # WELL
        shapes.add("nwell", -0.3, 0.0, self.width + 0.3, self.top + 0.5)

        # ROWS, DECOUPLING AND GUARD RING
        if not self.column_only:
            self.balance_taps(shapes)
            self.build_decoupling(layout, top, shapes)
            self.build_ring(layout, top, shapes)
        shapes.draw(layout, top)
        self.cell = top
        return top

    # TAP WIRES
    # The stop tap's segment also drops to its arbiter, which sits left of the stop stage, and
    # the two taps reach unlike arbiter inputs. The shorter tap's segment gets a dead end as long
    # as the difference in drawn wire, so both taps of a column carry about the same wiring.
    def balance_taps(self, shapes):
        starts = [net for net in self.taps if self.rows_of[net].startswith("S") and len(self.reach.get(net, [])) > 2]
        stops = [net for net in self.taps if self.rows_of[net].startswith("P") and len(self.reach.get(net, [])) > 2]

        def length(net):
            x0, _, x1, _ = self.segments[net]
            return x1 - x0

        surplus = sorted(length(net) for net in stops)[len(stops) // 2] - sorted(length(net) for net in starts)[len(starts) // 2]
        start_tap, stop_tap = (next(node for port, node in zip(self.stage_ports, element.nodes) if port == "out")
                               for element in self.column_stages)
        surplus += self.arbiter.wire_length(stop_tap) - self.arbiter.wire_length(start_tap)
        self.tap_surplus = surplus
        for net in starts if surplus > 0 else stops:
            x0, y0, x1, y1 = self.segments[net]
            self.segments[net] = (x0 - surplus, y0, x1, y1) if surplus > 0 else (x0, y0, x1 - surplus, y1)
        for row in ("S0", "S1", "P0", "P1"):
            boxes = sorted(self.segments[net] for net, name in self.rows_of.items() if name == row and net in self.segments)
            for before, after in zip(boxes, boxes[1:]):
                if after[0] - before[2] < ROW_SPACE:
                    raise ValueError(f"tap segments overlap in row {row}")
        for net, box in self.segments.items():
            if net == "vss":
                box = (self.ring_left - 0.3,) + box[1:]
                self.segments[net] = box
            shapes.add("met4", *box)

    # DECOUPLING
    # The line_decoupling capacitors stand in one row above the array, each group of equal devices
    # over its own body tap. Their met4 lines reach the array's rows through risers at the left end.
    def build_decoupling(self, layout, top, shapes):
        devices = expand(self.subcircuits, self.decoupling, lambda node: node)
        groups = []
        for device in sorted(devices, key=lambda device: device.kind == "p"):
            key = (device.kind, device.lvt, device.drain, device.gate, device.source)
            if device.drain != device.source:
                raise ValueError(f"{device.name} is not a capacitor")
            if groups and groups[-1][0] == key:
                groups[-1][1].append(device)
            else:
                groups.append((key, [device]))
        base = self.top + 4.5
        nets = list(DECOUPLING_LINES)
        jumpers = []
        well = None
        x = 0.0
        for (kind, lvt, supply, gate, _), members in groups:
            start = x
            lines = {}
            for device in members:
                drawn = draw_transistor(device, finger_max=device.width)
                drawn.shapes.draw(layout, top, x, base)
                for net, y, x_left in drawn.lines:
                    lines.setdefault((net, round(base + y, 3)), x + x_left)
                x += drawn.width + 0.6
            right = x - 0.6
            height = drawn.diff_top
            tap = draw_tap("p" if kind == "n" else "n", right - start, supply)
            tap.shapes.draw(layout, top, start, base - 0.95)
            for net, y, x_left in tap.lines:
                lines[(net, round(base - 0.95 + y, 3))] = start + x_left
            shapes.add("psdm" if kind == "p" else "nsdm", start - 0.125, base - 0.295, right + 0.125, base + height + 0.125)
            shapes.add("nsdm" if kind == "p" else "psdm", start - 0.125, base - 1.075, right + 0.125, base - 0.295)
            if lvt:
                shapes.add("lvtn", start - 0.18, base - 0.18, right + 0.18, base + height + 0.18)
            if kind == "p":
                well = (start if well is None else well[0], right)
            x_supply, x_gate = right + 0.6, right + 0.6 + RISER_PITCH
            for (net, y), x_left in lines.items():
                end = x_supply if net == supply else x_gate
                shapes.add("met2", x_left, y - 0.14, end + 0.185, y + 0.14)
                shapes.add("via2", end - 0.1, y - 0.1, end + 0.1, y + 0.1)
            jumpers.append((x_supply, [y for net, y in lines if net == supply], supply))
            jumpers.append((x_gate, [y for net, y in lines if net == gate], gate))
            x = x_gate + 1.5
        if well:
            shapes.add("nwell", well[0] - 1.0, base - 1.5, well[1] + 1.0, base + height + 1.0)
        self.decoupling_right = x

        # LINES, JUMPERS AND RISERS
        y = base + height + 1.8
        self.decoupling_lines = {}
        for net in nets:
            width = SUPPLY_ROW if net in SUPPLIES else SIGNAL_ROW
            self.decoupling_lines[net] = y + width / 2
            shapes.add("met4", self.left, y, x, y + width)
            y += width + ROW_SPACE
        self.upper = y
        for x_jumper, heights, net in jumpers:
            line = self.decoupling_lines[net]
            shapes.add("met3", x_jumper - TRACK_HALF, min(heights) - 0.2, x_jumper + TRACK_HALF, line + 0.2)
            shapes.add("via3", x_jumper - 0.1, line - 0.1, x_jumper + 0.1, line + 0.1)
        for index, net in enumerate(nets):
            x_riser = self.left + 0.5 + TRACK_HALF + index * RISER_PITCH
            row, line = self.rows[net][0], self.decoupling_lines[net]
            shapes.add("met3", x_riser - TRACK_HALF, row - 0.2, x_riser + TRACK_HALF, line + 0.2)
            for y in (row, line):
                shapes.add("via3", x_riser - 0.1, y - 0.1, x_riser + 0.1, y + 0.1)

    # GUARD RING
    # A substrate tap ring around everything, tied to vss through a via stack on its left side.
    def build_ring(self, layout, top, shapes):
        left, right = self.ring_left, max(self.width, self.decoupling_right) + 1.5
        bottom, upper = self.bottom - 1.6, self.upper + 1.0
        sides = [(left, bottom, right, bottom + 0.41), (left, upper, right, upper + 0.41)]
        for x0, y0, x1, y1 in sides:
            draw_tap("p", x1 - x0, "vss", via=False).shapes.draw(layout, top, x0, y0)
            shapes.add("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for x0 in (left, right - 0.41):
            tap = draw_tap("p", upper - bottom - 0.41, "vss", via=False)
            rotated = Shapes()
            for layer, a, b, c, d in tap.shapes.boxes:
                rotated.add(layer, x0 + 0.41 - b, bottom + 0.41 + a, x0 + 0.41 - d, bottom + 0.41 + c)
            rotated.draw(layout, top)
            shapes.add("psdm", x0 - 0.125, bottom, x0 + 0.535, upper + 0.41)
            shapes.add("li", x0 + 0.12, bottom + 0.12, x0 + 0.29, upper + 0.29)
            shapes.add("met1", x0 + 0.075, bottom + 0.075, x0 + 0.335, upper + 0.335)
        x, y = left + 0.205, self.rows["vss"][0]
        shapes.add("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        shapes.add("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        shapes.add("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        shapes.add("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        shapes.add("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def label(self, layout, nets):
        for net in nets:
            if net in self.pin_boxes:
                layer, x0, y0, x1, y1 = self.pin_boxes[net]
            else:
                x0, y0, x1, y1 = self.segments[net]
                x1 = min(x1, x0 + 1.0)
                layer = "met4"
            self.cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
            text = db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
            self.cell.shapes(layout.layer(*TEXT[layer])).insert(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / "vernier_array.gds"))
    parser.add_argument("--column", action="store_true", help="one column alone, as the cell vernier_column")
    arguments = parser.parse_args()

    subcircuits = read_netlist(NETLIST)
    array = Array(subcircuits, column_only=arguments.column)
    array.route()
    layout = db.Layout()
    layout.dbu = 0.001
    name = "vernier_column" if arguments.column else "vernier_array"
    array.build(layout, name)
    array.label(layout, subcircuits[name].ports)
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
