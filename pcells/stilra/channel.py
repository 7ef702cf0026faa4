# Channel-routed row cells
from dataclasses import dataclass, field

import klayout.db as db

from tech.stl_row import nm

ZONE_RAIL = {"nmos": "VSS", "pmos": "VDD"}
SPACING = {"poly": "Gat.b", "metal1": "M1.b", "metal2": "Mn.b", "via1": "V1.b", "cont": "Cnt.b"}


class LayoutError(Exception):
    pass


@dataclass
class Place:
    device: str
    x: int
    flip: bool = False


@dataclass
class Route:
    net: str
    track: int
    terminals: list
    feed: list = field(default_factory=list)
    pin: int = None
    stubs: dict = field(default_factory=dict)


@dataclass
class Drawn:
    device: object
    kind: str
    columns: list
    gates: list
    inner: int
    outer: int
    channel: tuple


class ChannelCell:
    """Devices in two zones beside the rails, joined on Metal1 trunks in the channel between them.

    Branches from diffusion reach the trunks on Metal2, and gates reach them on GatPoly, so a branch
    crosses every other trunk without a short."""

    def __init__(self, canvas, circuit, sites, channel):
        self.canvas = canvas
        self.row = canvas.row
        self.circuit = circuit
        self.sites = sites
        self.width = self.row.width(sites)
        self.low, self.high = channel
        self.drawn = {}
        self.nets = {}
        self.rule = canvas.rule
        self.via = self.rule("V1.a")
        self.strip = self.via + 2 * self.rule("V1.c")

    # Shape registry
    def add(self, layer, net, box):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} shape on {net}")
        self.nets.setdefault((layer, net), db.Region()).insert(box)

    def up(self, value):
        grid = self.canvas.grid
        return -(-value // grid) * grid

    # Zone limits
    def zone_limit(self, kind):
        gap = self.strip // 2 + self.rule("M1.b") - self.rule("Cnt.c") + self.rule("M1.c1")
        if kind == "nmos":
            return self.row.track_y(self.low) - gap
        return self.row.track_y(self.high) + gap

    # Devices
    def place(self, placement):
        device = self.circuit.device(placement.device)
        kind = device.kind
        finger = self.canvas.snap(device.width * 1000 / device.fingers)
        length = int(round(device.length * 1000))
        contact = self.rule("Cnt.a")
        enclosure = self.rule("Cnt.c")
        dogbone = finger < contact + 2 * enclosure
        to_gate = max(self.rule("Cnt.f"), self.rule("Gat.d") + enclosure) if dogbone else self.rule("Cnt.f")
        sd_height = max(finger, contact + 2 * enclosure)

        band = self.row.nmos if kind == "nmos" else self.row.pmos
        if kind == "nmos":
            outer = band.bottom
            channel = (outer, outer + finger)
            sd = (outer, outer + sd_height)
            inner = outer + sd_height
            if inner > self.zone_limit(kind):
                raise LayoutError(f"{device.name}: {finger} nm finger reaches past the channel")
        else:
            outer = band.top
            channel = (outer - finger, outer)
            sd = (outer - sd_height, outer)
            inner = outer - sd_height
            if inner < self.zone_limit(kind):
                raise LayoutError(f"{device.name}: {finger} nm finger reaches past the channel")

        end = enclosure + contact + to_gate
        pitch = length + 2 * to_gate + contact
        x = placement.x
        columns, gates = [], []
        for index in range(device.fingers + 1):
            column = x + enclosure + contact // 2 + index * pitch
            first = device.drain if placement.flip else device.source
            second = device.source if placement.flip else device.drain
            columns.append((column, first if index % 2 == 0 else second))
            if index < device.fingers:
                gate = x + end + index * pitch
                gates.append((gate, gate + length))
        right = x + 2 * end + device.fingers * length + (device.fingers - 1) * (2 * to_gate + contact)
        if x < self.row.edge_margin or right > self.width - self.row.edge_margin:
            raise LayoutError(f"{device.name}: Activ {x}..{right} leaves the cell")

        # Activ, with wider diffusion under the contacts of a narrow device
        self.canvas.box("activ", x, channel[0], right, channel[1])
        if dogbone:
            for column, _ in columns:
                half = contact // 2 + enclosure
                self.canvas.box("activ", column - half, sd[0], column + half, sd[1])

        # Gate fingers with their end caps
        cap = self.rule("Gat.c")
        for left, right_edge in gates:
            self.add("poly", device.gate, db.Box(left, channel[0] - cap, right_edge, channel[1] + cap))

        # Diffusion contacts and strips
        rail = ZONE_RAIL[kind]
        for column, net in columns:
            strip = self.canvas.contacts(column, sd[0], sd[1], enclosure)
            bottom, top = strip.bottom, strip.top
            if net == rail:
                if kind == "nmos":
                    bottom = 0
                else:
                    top = self.row.height
            self.add("metal1", net, db.Box(column - self.strip // 2, bottom, column + self.strip // 2, top))
        self.drawn[device.name] = Drawn(device, kind, columns, gates, inner, outer, channel)

    # Routes
    def terminal_points(self, route):
        """Branch ends of a route: (x, kind, device, terminal)."""
        points = []
        for name, terminal in route.terminals:
            drawn = self.drawn[name]
            if terminal == "g":
                if drawn.device.gate != route.net:
                    raise LayoutError(f"{name} gate is on {drawn.device.gate}, not {route.net}")
                points.append(("g", drawn, self.stub_x(drawn, route)))
                continue
            net = drawn.device.drain if terminal == "d" else drawn.device.source
            if net != route.net:
                raise LayoutError(f"{name} {terminal} is on {net}, not {route.net}")
            for column, column_net in drawn.columns:
                if column_net == net:
                    points.append(("sd", drawn, column))
        return points

    def stub_x(self, drawn, route):
        if drawn.device.name in route.stubs:
            left, right = drawn.gates[0]
            return left + route.stubs[drawn.device.name]
        left, right = drawn.gates[len(drawn.gates) // 2]
        return self.canvas.snap((left + right) / 2)

    def route(self, route):
        y = self.row.track_y(route.track)
        if not self.low <= route.track <= self.high:
            raise LayoutError(f"{route.net} on track {route.track} is outside the channel")
        xs, branches = [], []
        for kind, drawn, x in self.terminal_points(route):
            if kind == "g":
                self.gate_branch(drawn, x, y, route.net)
            else:
                self.diffusion_branch(drawn, x, y, route.net)
                branches.append(x)
            xs.append(x)
        for x in route.feed:
            self.feed(x, y, route.net)
            branches.append(x)
            xs.append(x)
        self.trunk_vias(route.net, sorted(set(branches)), y)
        if route.pin is not None:
            xs.append(route.pin)
        reach = self.via // 2 + self.rule("V1.c1")
        trunk = db.Box(min(xs) - reach, y - self.strip // 2, max(xs) + reach, y + self.strip // 2)
        self.add("metal1", route.net, trunk)
        if route.pin is not None:
            self.canvas.pin(route.net, db.Box(trunk.left, trunk.bottom, trunk.right, trunk.top))
        return trunk

    def trunk_vias(self, net, branches, y):
        pitch = self.via + self.rule("V1.b")
        width = self.via + 2 * self.rule("Mn.c")
        side, end = (nm(value) for value in self.canvas.rules.lef_value("Via1", "ENCLOSURE ABOVE"))
        clusters = []
        for x in branches:
            if clusters and x - clusters[-1][-1] < pitch:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            self.via1(net, cluster[0], y)
            if len(cluster) > 1:
                reach = self.via // 2 + end
                self.add("metal2", net, db.Box(cluster[0] - width // 2, y - reach, cluster[-1] + width // 2, y + reach))

    def via1(self, net, x, y):
        half = self.via // 2
        self.add("via1", net, db.Box(x - half, y - half, x + half, y + half))

    def diffusion_branch(self, drawn, x, y, net):
        pad = self.via + 2 * self.rule("V1.c1")
        if drawn.kind == "nmos":
            via_y = self.zone_top(drawn, x) - pad // 2
        else:
            via_y = self.zone_top(drawn, x) + pad // 2
        self.via1(net, x, via_y)
        self.metal1_pad(net, x, via_y, toward=drawn.outer)
        self.metal2(net, x, via_y, y, toward=via_y)

    def zone_top(self, drawn, x):
        """Inner end of the diffusion strip at column x."""
        region = self.nets.get(("metal1", self.net_at(drawn, x)))
        probe = db.Region(db.Box(x - 1, min(drawn.inner, drawn.outer), x + 1, max(drawn.inner, drawn.outer)))
        box = (region & probe).bbox()
        return box.top if drawn.kind == "nmos" else box.bottom

    def net_at(self, drawn, x):
        for column, net in drawn.columns:
            if column == x:
                return net
        raise LayoutError(f"{drawn.device.name} has no column at {x}")

    def metal1_pad(self, net, x, y, toward):
        """Via1 landing on a diffusion strip, grown to the minimum Metal1 area."""
        half_height = self.via // 2 + self.rule("V1.c1")
        area = int(round(self.canvas.rules.number("M1.d") * 1e6))
        length = max(2 * half_height, self.up(-(-area // self.strip)))
        if toward < y:
            box = db.Box(x - self.strip // 2, y + half_height - length, x + self.strip // 2, y + half_height)
        else:
            box = db.Box(x - self.strip // 2, y - half_height, x + self.strip // 2, y - half_height + length)
        self.add("metal1", net, box)

    def metal2(self, net, x, y0, y1, toward):
        side, end = (nm(value) for value in self.canvas.rules.lef_value("Via1", "ENCLOSURE ABOVE"))
        width = max(self.via + 2 * side, self.rule("Mn.a"))
        reach = self.via // 2 + end
        bottom, top = min(y0, y1) - reach, max(y0, y1) + reach
        area = int(round(self.canvas.rules.number("Mn.d") * 1e6))
        length = self.up(-(-area // width))
        if top - bottom < length:
            if toward <= bottom + reach:
                bottom = top - length
            else:
                top = bottom + length
        self.add("metal2", net, db.Box(x - width // 2, bottom, x + width - width // 2, top))

    def gate_branch(self, drawn, x, y, net):
        contact = self.rule("Cnt.a")
        pad = contact + 2 * self.rule("Cnt.d")
        length = drawn.gates[0][1] - drawn.gates[0][0]
        cap = max(self.rule("Gat.c"), self.rule("Gat.d"))
        bar = self.rule("Gat.a")
        sign = 1 if drawn.kind == "nmos" else -1
        start = drawn.channel[1] + cap if sign > 0 else drawn.channel[0] - cap

        # Extend the fingers to a bar beyond their end caps
        if len(drawn.gates) > 1:
            left, right = drawn.gates[0][0], drawn.gates[-1][1]
            for finger_left, finger_right in drawn.gates:
                low, high = sorted((start, drawn.channel[1] if sign > 0 else drawn.channel[0]))
                self.add("poly", net, db.Box(finger_left, low, finger_right, high))
            low, high = sorted((start, start + sign * bar))
            self.add("poly", net, db.Box(left, low, right, high))
            start += sign * bar

        # Stub to the trunk, widened to the pad where the gap would leave a notch
        stub = min(length, pad)
        near = abs(y - start) - pad // 2 < self.rule("Gat.b")
        width = pad if near else stub
        low, high = sorted((start, y))
        self.add("poly", net, db.Box(x - width // 2, low, x + width - width // 2, high))
        self.add("poly", net, db.Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2))
        self.add("cont", net, db.Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2))

    def feed(self, x, y, net):
        half = self.row.rail_width // 2
        landing = self.via // 2 + self.rule("V1.c1")
        if net == "VSS":
            tab_y = half + landing
            tab = db.Box(x - self.strip // 2, 0, x + self.strip // 2, tab_y + landing)
        else:
            tab_y = self.row.height - half - landing
            tab = db.Box(x - self.strip // 2, tab_y - landing, x + self.strip // 2, self.row.height)
        self.add("metal1", net, tab)
        self.via1(net, x, tab_y)
        self.metal2(net, x, y, tab_y, toward=tab_y)

    # Output
    def close_gaps(self):
        """Fill gaps and notches narrower than the layer's space between shapes of one net."""
        for (layer, net), region in self.nets.items():
            if layer in ("poly", "metal1", "metal2"):
                half = self.rule(SPACING[layer]) // 2 + 1
                self.nets[(layer, net)] = region.merged().sized(half).sized(-half)

    def check(self):
        """Spacing between shapes of different nets, and space or notch over all of a layer, before the
        kit's deck sees them."""
        faults = []
        layers = sorted({layer for layer, _ in self.nets})
        for layer in layers:
            nets = sorted(net for name, net in self.nets if name == layer)
            space = self.rule(SPACING[layer]) if layer in SPACING else 0
            for first_index, first in enumerate(nets):
                for second in nets[first_index + 1:]:
                    near = self.nets[(layer, first)].merged().separation_check(
                        self.nets[(layer, second)].merged(), space)
                    touch = self.nets[(layer, first)] & self.nets[(layer, second)]
                    if not near.is_empty() or not touch.is_empty():
                        box = (near.edges().bbox() if not near.is_empty() else touch.bbox())
                        faults.append(f"{layer}: {first} and {second} closer than {space} nm near {box}")
            union = db.Region()
            for net in nets:
                union += self.nets[(layer, net)]
            narrow = union.merged().space_check(space)
            if space and not narrow.is_empty():
                faults.append(f"{layer}: space or notch under {space} nm near {narrow.edges().bbox()}")
        return faults

    def commit(self):
        for (layer, net), region in self.nets.items():
            for polygon in region.merged().each():
                self.canvas.cell.shapes(self.canvas.layer(layer)).insert(polygon)


def device_width(canvas, device):
    contact, enclosure = canvas.rule("Cnt.a"), canvas.rule("Cnt.c")
    finger = canvas.snap(device.width * 1000 / device.fingers)
    dogbone = finger < contact + 2 * enclosure
    to_gate = max(canvas.rule("Cnt.f"), canvas.rule("Gat.d") + enclosure) if dogbone else canvas.rule("Cnt.f")
    length = int(round(device.length * 1000))
    return 2 * (enclosure + contact + to_gate) + device.fingers * length + (device.fingers - 1) * (2 * to_gate + contact)


def pack(canvas, circuit, order, start, anchors=None):
    """Left edges for devices in order, each one Act.b after the last or at its anchor."""
    gap = canvas.rule("Act.b")
    anchors = anchors or {}
    x = start
    edges = {}
    for name in order:
        x = max(x, anchors.get(name, x))
        x = canvas.snap(x)
        edges[name] = x
        x += device_width(canvas, circuit.device(name)) + gap
    return edges, x - gap
