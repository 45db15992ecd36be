"""Flat layout components: shapes, device records and boundary terminals, all in nm."""

from dataclasses import dataclass, field, replace

from .tech import LAYERS, MODELS, RULES, snap


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nfet or pfet
    drain: str
    gate: str
    source: str
    body: str
    width_nm: int
    length_nm: int

    @property
    def model(self):
        return MODELS[self.kind]

    def renamed(self, prefix, netmap):
        def net(name):
            return netmap.get(name, name)
        return replace(self, name=prefix + self.name, drain=net(self.drain), gate=net(self.gate),
                       source=net(self.source), body=net(self.body))


@dataclass(frozen=True)
class Capacitor:
    """A MIM unit. The top plate is the capm, contacted from met4, and the bottom plate is the met3 below it."""
    name: str
    top: str
    bottom: str
    width_nm: int
    length_nm: int

    @property
    def model(self):
        return MODELS["mim"]

    def renamed(self, prefix, netmap):
        return replace(self, name=prefix + self.name, top=netmap.get(self.top, self.top),
                       bottom=netmap.get(self.bottom, self.bottom))


@dataclass(frozen=True)
class Terminal:
    """A met1 stub that ends on the top or bottom edge of a component."""
    net: str
    x: int
    side: str  # top or bottom
    y: int


@dataclass
class Component:
    name: str
    shapes: list = field(default_factory=list)  # (layer name, (x0, y0, x1, y1))
    labels: list = field(default_factory=list)  # (layer name, x, y, text)
    devices: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    outline: tuple = None

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {(x0, y0, x1, y1)} in {self.name}")
        self.shapes.append((layer, (x0, y0, x1, y1)))

    def label(self, layer, x, y, text):
        self.labels.append((layer, snap(x), snap(y), text))

    def bbox(self, layers=None):
        boxes = [box for layer, box in self.shapes if layers is None or layer in layers]
        if not boxes:
            raise ValueError(f"{self.name} has no shapes")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def place(self, other, dx=0, dy=0, netmap=None, prefix=""):
        """Copy another component into this one, shifted, with its nets renamed."""
        netmap = netmap or {}
        dx, dy = snap(dx), snap(dy)
        for layer, (x0, y0, x1, y1) in other.shapes:
            self.shapes.append((layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
        for device in other.devices:
            self.devices.append(device.renamed(prefix, netmap))
        placed = [Terminal(netmap.get(t.net, t.net), t.x + dx, t.side, t.y + dy) for t in other.terminals]
        return placed


def mirrored(comp):
    """A copy of a component reflected left to right about its outline, with the same devices."""
    x0, _, x1, _ = comp.outline
    copy = Component(comp.name, devices=list(comp.devices), ports=list(comp.ports), outline=comp.outline)
    copy.shapes = [(layer, (x0 + x1 - b[2], b[1], x0 + x1 - b[0], b[3])) for layer, b in comp.shapes]
    copy.labels = [(layer, x0 + x1 - x, y, text) for layer, x, y, text in comp.labels]
    copy.terminals = [replace(t, x=x0 + x1 - t.x) for t in comp.terminals]
    return copy


# contact stacks

def _count(span, pitch, size, margin):
    """How many cuts of a given size and pitch fit in a span with a margin at each end."""
    room = span - 2 * margin
    if room < size:
        return 0
    return (room - size) // pitch + 1


def _centred(start, span, count, pitch, size):
    used = size + (count - 1) * pitch
    first = snap(start + (span - used) / 2)
    return [first + i * pitch for i in range(count)]


def contact_column(comp, center_x, y0, y1, margin, with_met1=True):
    """licon, li, mcon and met1 over a vertical strip of diffusion or tap.

    Returns the y range of the met1 strip."""
    cut = RULES["contact"]
    half = cut // 2
    n_licon = _count(y1 - y0, cut + RULES["licon_space"], cut, margin)
    if n_licon == 0:
        raise ValueError("strip too short for a contact")
    for y in _centred(y0, y1 - y0, n_licon, cut + RULES["licon_space"], cut):
        comp.rect("licon", center_x - half, y, center_x + half, y + cut)
    comp.rect("li", center_x - half, y0, center_x + half, y1)
    if not with_met1:
        return None
    n_mcon = max(1, _count(y1 - y0, cut + RULES["mcon_space"], cut, margin))
    ys = _centred(y0, y1 - y0, n_mcon, cut + RULES["mcon_space"], cut)
    for y in ys:
        comp.rect("mcon", center_x - half, y, center_x + half, y + cut)
    end = RULES["met1_mcon_enclosure_end"]
    return ys[0] - end, ys[-1] + cut + end


MET1_STUB = 230  # mcon plus 30 nm a side


def stub(comp, net, x, y_from, y_to, side):
    """A met1 stub from a contact to the component edge, recorded as a terminal."""
    comp.rect("met1", x - MET1_STUB // 2, min(y_from, y_to), x + MET1_STUB // 2, max(y_from, y_to))
    comp.terminals.append(Terminal(net, x, side, y_to))


# MOS stripe

SD = 290  # source/drain column: 60 + licon + 60
GATE_HEAD = 485  # poly above the diffusion for the gate contact
EDGE = 400  # room between the devices and the terminal edges


def stripe(name, kind, width_nm, length_nm, gates, columns, body, bare=()):
    """A row of gates over one diffusion strip.

    gates is a list of (device name, gate net) or (device name, gate net,
    length in nm) for a gate of its own length, such as a short dummy;
    columns is the list of source/drain nets, one more than the gates. Gate
    stubs leave at the top, source/drain stubs at the bottom. Columns on a
    net in bare, the nodes between series gates, are left as plain diffusion
    with no contact or stub."""
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind}")
    if len(columns) != len(gates) + 1:
        raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} columns")
    comp = Component(name)
    w = snap(width_nm)
    lengths = [snap(gate[2]) if len(gate) > 2 else snap(length_nm) for gate in gates]
    if w < RULES["min_w"] or min(lengths) < RULES["min_l"]:
        raise ValueError(f"{name}: W/L {w}/{min(lengths)} nm is below the model bins")
    starts = []
    x = SD
    for l in lengths:
        starts.append(x)
        x += l + SD
    total = x
    top = w + GATE_HEAD + EDGE
    bottom = -EDGE

    comp.rect("diff", 0, 0, total, w)
    implant = "nsdm" if kind == "nfet" else "psdm"
    enc = RULES["implant_enclosure"]
    comp.rect(implant, -enc, -enc, total + enc, w + enc)

    # gates and their contact heads
    cut = RULES["contact"]
    licon_y = w + RULES["poly_licon_diff_space"]
    for i, gate in enumerate(gates):
        device, net = gate[0], gate[1]
        x0, l = starts[i], lengths[i]
        centre = x0 + l // 2
        comp.rect("poly", x0, -RULES["poly_endcap"], x0 + l, w + GATE_HEAD)
        comp.rect("licon", centre - cut // 2, licon_y, centre + cut // 2, licon_y + cut)
        comp.rect("mcon", centre - cut // 2, licon_y, centre + cut // 2, licon_y + cut)
        comp.rect("li", centre - 165, licon_y, centre + 165, licon_y + 210)
        stub(comp, net, centre, licon_y - RULES["met1_mcon_enclosure_end"], top, "top")
        drain, source = columns[i], columns[i + 1]
        if i % 2:
            drain, source = source, drain
        comp.devices.append(Device(device, kind, drain, net, source, body, w, l))
    npc_y = licon_y - RULES["npc_licon_enclosure"]
    first, last = starts[0] + lengths[0] // 2, starts[-1] + lengths[-1] // 2
    comp.rect("npc", first - 185, npc_y, last + 185, npc_y + cut + 2 * RULES["npc_licon_enclosure"])
    lvt = RULES["lvtn_gate_enclosure"]
    comp.rect("lvtn", SD - lvt, -lvt, total - SD + lvt, w + lvt)

    # source and drain columns
    edges = [0] + [start + l for start, l in zip(starts, lengths)]
    for net, left in zip(columns, edges):
        if net in bare:
            continue
        centre = left + SD // 2
        _, high = contact_column(comp, centre, 0, w, 80)
        stub(comp, net, centre, high, bottom, "bottom")

    comp.outline = (-enc, bottom, total + enc, top)
    return comp


def tap_column(name, kind, height_nm, net):
    """A tap strip with its contacts, n+ for a well or p+ for the substrate."""
    comp = Component(name)
    h = snap(height_nm)
    comp.rect("tap", 0, 0, SD, h)
    enc = RULES["implant_enclosure"]
    comp.rect("nsdm" if kind == "ntap" else "psdm", -enc, -enc, SD + enc, h + enc)
    _, high = contact_column(comp, SD // 2, 0, h, RULES["licon_tap_enclosure_end"])
    stub(comp, net, SD // 2, high, -EDGE, "bottom")
    comp.outline = (-enc, -EDGE, SD + enc, h + enc)
    return comp
