"""Rings-and-wells check: each input device alone in its n-well and its own closed p+ ring, the block in one more.

Usage: python -m poisefilter.rings GDS SCHEMATIC DEVICE [DEVICE ...]

The devices are named as in the schematic subcircuit (MW1 for the instances
XMW1_0, XMW1_1, ...), which also gives each one's well net. The layout is
read flat with KLayout's netlist extraction, so a well is known by the nets
its n-tap reaches and a device by its gate and diffusion nets."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .tech import LAYERS, MODELS

INSTANCE = re.compile(r"^X(?P<device>.+?)_(?P<part>dummy_\d+|\d+(?:_\d+)*)$", re.IGNORECASE)
METALS = ("met1", "met2", "met3", "met4")


class RingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Expected:
    name: str
    well: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Transistor:
    """A pfet as extracted: gate centre in nm, its well polygon's index and its terminal nets by cluster id."""
    x: int
    y: int
    well: int
    gate: int
    drain: int
    source: int
    width_um: float
    length_um: float

    @property
    def shorted(self):
        return self.drain == self.source


@dataclass(frozen=True)
class Failure:
    cell: str
    device: str
    x_um: float
    y_um: float
    message: str

    def __str__(self):
        return f"{self.cell}: {self.device} at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.message}"


# schematic

def read_schematic(path, names):
    """The subcircuit's name and, for each named device, its well net and finger size."""
    path = Path(path)
    if not path.is_file():
        raise RingsError(f"no schematic at {path}")
    cell, found = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if cell is not None:
                raise RingsError(f"{path}:{number}: a second subcircuit; the check reads one cell")
            if len(words) < 2:
                raise RingsError(f"{path}:{number}: a .subckt line with no name")
            cell = words[1]
            continue
        if words[0].lower() == ".ends" or not words[0].upper().startswith("X"):
            continue
        match = INSTANCE.match(words[0])
        if not match or match["device"] not in names or match["part"].startswith("dummy"):
            continue
        if len(words) != 8 or words[5] != MODELS["pfet"]:
            raise RingsError(f"{path}:{number}: {match['device']} is not a four-terminal {MODELS['pfet']} "
                             f"with w= and l=: {line.strip()!r}")
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(size["w"]), float(size["l"])
        except (KeyError, ValueError):
            raise RingsError(f"{path}:{number}: no w= and l= on {line.strip()!r}") from None
        device = Expected(match["device"], words[4], width, length)
        if found.setdefault(device.name, device) != device:
            raise RingsError(f"{path}:{number}: {device.name} has parts of different sizes or wells")
    if cell is None:
        raise RingsError(f"{path}: no .subckt line")
    missing = sorted(set(names) - set(found))
    if missing:
        raise RingsError(f"{path}: no device {', '.join(missing)} in subcircuit {cell}")
    return cell, [found[name] for name in names]


# layout

def _extract(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise RingsError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingsError(f"{path} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingsError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2",
                           "met3", "via3", "met4", "capm", "psdm", "nsdm")}
    texts = [l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}_label"]), f"{metal}_label") for metal in METALS]

    # derived layers
    pdiff = region["diff"] & region["psdm"]
    gates = region["poly"] & region["diff"]
    pgate = region["poly"] & pdiff & region["nwell"]
    psd = pdiff - region["poly"]
    nsd = (region["diff"] & region["nsdm"]) - region["poly"]
    ptap = region["tap"] & region["psdm"]
    ntap = region["tap"] & region["nsdm"]

    # A via3 on a MIM top plate lands on the capm, not on the met3 bottom plate below it.
    top_via = region["via3"] & region["capm"]
    via3 = region["via3"] - region["capm"]
    for name, layer in (("psd", psd), ("nsd", nsd), ("ptap", ptap), ("ntap", ntap), ("top_via", top_via),
                        ("plain_via3", via3)):
        l2n.register(layer, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PFET"),
                        {"SD": psd, "G": pgate, "P": region["poly"], "W": region["nwell"]})

    # connectivity
    stack = [psd, nsd, ptap, ntap, region["poly"], region["nwell"], via3, top_via] + [region[name] for name in (
        "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "capm", "met4")]
    for layer in stack:
        l2n.connect(layer)
    for lower in (psd, nsd, ptap, ntap, region["poly"]):
        l2n.connect(lower, region["licon"])
    l2n.connect(region["nwell"], ntap)
    chain = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(region[lower], region[upper])
    for lower, cut in ((region["met3"], via3), (region["capm"], top_via)):
        l2n.connect(lower, cut)
        l2n.connect(cut, region["met4"])
    for metal, text in zip(METALS, texts):
        l2n.connect(region[metal], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_cell_index(top.cell_index())
    if circuit is None:
        raise RingsError(f"{path}: the extraction gave no circuit for {top.name}")
    # plain polygons, since the deep regions go with the extractor
    return (db, top.name, l2n, circuit, list(region["nwell"].merged().each()), list(ptap.merged().each()),
            list(gates.merged().each()))


def _labels(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def read_layout(path):
    """Wells (polygon, names of the nets of its pfets' bodies), pfets, p+ tap polygons and gate polygons."""
    db, cell, l2n, circuit, polygons, ptap, gates = _extract(path)
    nets = [set() for _ in polygons]
    transistors = []
    for device in circuit.each_device():
        centre = device.trans.disp
        x, y = round(centre.x * 1000), round(centre.y * 1000)
        point = db.Point(x, y)
        well = next((index for index, polygon in enumerate(polygons) if polygon.inside(point)), None)
        if well is None:
            raise RingsError(f"{path}: a pfet at ({x / 1000:.3f}, {y / 1000:.3f}) um lies in no n-well")
        terminal = {name: device.net_for_terminal(device.device_class().terminal_id(name))
                    for name in ("G", "D", "S", "B")}
        nets[well] |= _labels(terminal["B"])
        transistors.append(Transistor(x, y, well, terminal["G"].cluster_id, terminal["D"].cluster_id,
                                      terminal["S"].cluster_id, round(device.parameter("W"), 3),
                                      round(device.parameter("L"), 3)))
    return db, cell, list(zip(polygons, nets)), transistors, ptap, gates


# rules

def devices_in_well(transistors):
    """The pfets of one well grouped into devices: fingers and series gates share a gate and a diffusion net.

    A shorted pfet on a diffusion net of a device is that device's dummy and is left out. One on any other net is
    a device of its own."""
    working = [t for t in transistors if not t.shorted]
    nets = {net for t in working for net in (t.drain, t.source)}
    active = working + [t for t in transistors if t.shorted and t.drain not in nets]
    parent = list(range(len(active)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, first in enumerate(active):
        for j in range(i):
            second = active[j]
            if first.gate == second.gate and {first.drain, first.source} & {second.drain, second.source}:
                parent[root(i)] = root(j)
    groups = {}
    for index, transistor in enumerate(active):
        groups.setdefault(root(index), []).append(transistor)
    return sorted(groups.values(), key=lambda group: (group[0].x, group[0].y))


def _name(group, wells_nets, expected, taken):
    """The schematic name of an extracted device, by well net and finger size, or a description."""
    first = group[0]
    matches = [device.name for device in expected
               if device.well in wells_nets and device.width_um == first.width_um
               and device.length_um == first.length_um and device.name not in taken]
    if len(matches) == 1:
        taken.add(matches[0])
        return matches[0]
    if matches:
        return " or ".join(matches)
    return f"a pfet of W/L {first.width_um:g}/{first.length_um:g}"


def _holes(db, ptap):
    holes = []
    for polygon in ptap:
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            holes.append(hole)
    return sorted(holes, key=lambda hole: hole.area())


def _within(db, shape, hole):
    return shape.bbox().inside(hole.bbox()) and (db.Region(shape) - db.Region(hole)).is_empty()


def check(gds, schematic, names):
    """The cell's name, the count of input wells and every failure of the rules for the named input devices."""
    if not names:
        raise RingsError("no input devices named")
    if len(set(names)) != len(names):
        raise RingsError(f"a device is named twice in {' '.join(names)}")
    cell, expected = read_schematic(schematic, names)
    db, top, wells, transistors, ptap, gates = read_layout(gds)
    if top != cell:
        raise RingsError(f"{gds} holds cell {top}, the schematic {cell}")
    input_nets = {device.well for device in expected}
    failures = []

    def fail(device, x, y, message):
        failures.append(Failure(cell, device, x / 1000, y / 1000, message))

    # one device in each input well
    found, taken = [], set()
    for index, (polygon, nets) in enumerate(wells):
        if not nets & input_nets:
            continue
        groups = devices_in_well([t for t in transistors if t.well == index])
        labels = [_name(group, nets, expected, taken) for group in groups]
        centre = polygon.bbox().center()
        if not groups:
            fail(f"n-well on {'/'.join(sorted(nets))}", centre.x, centre.y, "an input well holds no device")
            continue
        if len(nets & input_nets) > 1:
            fail(labels[0], groups[0][0].x, groups[0][0].y,
                 f"its n-well is on a net that joins {' and '.join(sorted(nets & input_nets))}")
        if len(groups) > 1:
            fail(labels[0], groups[0][0].x, groups[0][0].y,
                 f"its n-well also holds {', '.join(labels[1:])}")
        found.append((index, polygon, groups[0], labels[0]))

    # one input well for each device
    for net in sorted(input_nets):
        want = [device.name for device in expected if device.well == net]
        have = [entry for entry in found if net in wells[entry[0]][1]]
        if len(have) < len(want):
            x, y = (have[0][2][0].x, have[0][2][0].y) if have else (0, 0)
            fail(", ".join(want), x, y, f"{len(want)} input devices on {net} in the schematic, "
                                        f"{len(have)} separate n-wells in the layout")

    # a ring of its own around each input well
    holes = _holes(db, ptap)
    for index, polygon, group, label in found:
        around = [hole for hole in holes if _within(db, polygon, hole)]
        x, y = group[0].x, group[0].y
        if not around:
            fail(label, x, y, "no closed p+ ring around its n-well")
            continue
        hole = around[0]
        strangers = [gate for gate in gates if _within(db, gate, hole) and not _within(db, gate, polygon)]
        if strangers:
            box = strangers[0].bbox().center()
            fail(label, x, y, f"its closest ring also holds the gate at ({box.x / 1000:.3f}, {box.y / 1000:.3f}) "
                              f"um, so it has no ring of its own")

    # one ring around the block
    if not any(all(_within(db, gate, hole) for gate in gates)
               and all(_within(db, well, hole) for well, _ in wells) for hole in holes):
        box = db.Box()
        for gate in gates:
            box += gate.bbox()
        fail("block", box.center().x, box.center().y, "no closed p+ ring holds every gate and n-well")
    return cell, len(found), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input devices alone in their n-wells and p+ rings.")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("devices", nargs="+")
    args = parser.parse_args(argv)
    try:
        cell, count, failures = check(args.gds, args.schematic, args.devices)
    except RingsError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"rings: FAIL {failure}")
    verdict = "FAIL" if failures else "pass"
    print(f"rings: {cell}: {len(args.devices)} input devices, {count} input wells, {len(failures)} failures, "
          f"{verdict}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
