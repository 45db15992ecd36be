"""Drawn conductors of one labelled net of a GDS cell, layer by layer, with a hand estimate of its capacitance.

Usage: python benches/studies/net_metal.py GDS NET [--json FILE]

The net is traced from its label on met2 through li, met1 to met4 and their cuts, down to the n-wells that its
n+ taps contact, and a MIM top plate is left out of met4, since it is the capacitor itself. The estimate takes
each layer's area and perimeter capacitance to the substrate from the kit's Magic technology file (its first,
unshielded 'defaultareacap' and 'defaultperimeter' rows), the n-well's area capacitance, and for met4 over met3 (the
straps of a MIM array over its bottom plate) the area and edge values of that overlap. It leaves out coupling to
other nets and shielding by lower layers, which Magic's extraction keeps, so it is a check of scale and not a figure
of its own.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from poisefilter.tech import LAYERS  # noqa: E402

CONDUCTORS = ["nwell", "tap", "li", "met1", "met2", "met3", "met4"]
CUTS = [("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
        ("met3", "via3", "met4")]
# the technology file's layer names for our conductors
MAGIC = {"li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4"}
OVER_MET3 = "met4 over met3"  # a MIM array's straps over its bottom plate


class MetalError(ValueError):
    pass


def kit_values(tech=None):
    """Area (aF/um2) and perimeter (aF/um) capacitance to the substrate of li to met4, and the n-well's area value."""
    if tech is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MetalError("PDK_ROOT is not set, so the kit's Magic technology file cannot be read")
        tech = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    tech = Path(tech)
    if not tech.is_file():
        raise MetalError(f"{tech}: no such file")
    area, perimeter, well = {}, {}, None
    for index, line in enumerate(tech.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) < 3 or words[0] not in ("defaultareacap", "defaultperimeter", "defaultoverlap",
                                              "defaultsideoverlap"):
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise MetalError(f"{tech}:{index}: not a number: {words[-1]!r}") from None
        if words[0] == "defaultareacap" and words[1] == "nwell" and well is None:
            well = value
        if words[0] != "defaultareacap" and words[1:5] == ["allm4", "metal4", "allm3", "metal3"]:
            (area if words[0] == "defaultoverlap" else perimeter).setdefault(OVER_MET3, value)
        for layer, name in MAGIC.items():
            # the first row of a layer is the one over the substrate; later rows are over other layers
            if words[1] == name and len(words) == 4:
                table = area if words[0] == "defaultareacap" else perimeter
                table.setdefault(layer, value)
    missing = [layer for layer in MAGIC if layer not in area or layer not in perimeter]
    missing += [] if OVER_MET3 in area and OVER_MET3 in perimeter else ["met4 over met3"]
    if missing or well is None:
        raise MetalError(f"{tech}: no substrate capacitance for {', '.join(missing) or 'nwell'}")
    return area, perimeter, well


def trace(gds, net):
    """Area in um2 and perimeter in um of each conductor of the net labelled NET on met2."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise MetalError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MetalError(f"{gds}: not a readable GDS file ({error})") from None
    if len(layout.top_cells()) != 1:
        raise MetalError(f"{gds}: expected one top cell")
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in set(CONDUCTORS) | {cut for _, cut, _ in CUTS} | {"nsdm", "capm"}:
        regions[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    # n+ taps alone connect to a well; diffusion under poly is a channel
    ntap = regions["tap"] & regions["nsdm"]
    l2n.register(ntap, "ntap")
    # a via3 over capm lands on the MIM's top plate, not on the met3 below it
    plate_cuts = regions["via3"] & regions["capm"]
    l2n.register(plate_cuts, "plate_cuts")
    regions["via3"] = regions["via3"] - regions["capm"]
    l2n.register(regions["via3"], "via3_on_met3")
    labels = l2n.make_text_layer(layout.layer(*LAYERS["met2_label"]), "met2_label")
    for name in CONDUCTORS:
        l2n.connect(regions[name] if name != "tap" else ntap)
    for lower, cut, upper in CUTS:
        l2n.connect(regions[cut])
        l2n.connect(ntap if lower == "tap" else regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(regions["capm"])
    l2n.connect(plate_cuts)
    l2n.connect(regions["capm"], plate_cuts)
    l2n.connect(plate_cuts, regions["met4"])
    l2n.connect(ntap, regions["nwell"])
    l2n.connect(regions["met2"], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = [n for n in circuit.each_net() if n.name == net]
    if not found:
        raise MetalError(f"{gds}: no net labelled {net} on met2")
    drawn = {}
    plates = l2n.shapes_of_net(found[0], regions["capm"], True).merged()
    for name in CONDUCTORS:
        layer = ntap if name == "tap" else regions[name]
        shapes = l2n.shapes_of_net(found[0], layer, True).merged()
        if name == "met4":
            # the top plate over capm is the capacitor itself, but its edges over the bottom plate are not
            edges = (shapes & regions["met3"]).perimeter()
            shapes -= plates
            over = shapes & regions["met3"]
            drawn[OVER_MET3] = (over.area() * 1e-6, edges * 1e-3)
            shapes -= over
        drawn[name] = (shapes.area() * 1e-6, shapes.perimeter() * 1e-3)
    return drawn


def estimate_f(drawn, values):
    """Capacitance to the substrate in F from the drawn areas and perimeters."""
    area, perimeter, well = values
    total = drawn["nwell"][0] * well
    total += drawn[OVER_MET3][0] * area[OVER_MET3] + drawn[OVER_MET3][1] * perimeter[OVER_MET3]
    for layer in MAGIC:
        a, p = drawn[layer]
        total += a * area[layer] + p * perimeter[layer]
    return total * 1e-18


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("net")
    parser.add_argument("--json")
    args = parser.parse_args(argv)
    try:
        drawn = trace(args.gds, args.net)
        estimate = estimate_f(drawn, kit_values())
    except MetalError as error:
        print(f"net_metal: {error}", file=sys.stderr)
        return 1
    for layer, (a, p) in drawn.items():
        print(f"{layer}: {a:.1f} um2, {p:.1f} um")
    print(f"estimate = {estimate * 1e15:.1f} fF")
    if args.json:
        Path(args.json).write_text(json.dumps({"net": args.net, "drawn": drawn, "estimate_f": estimate}, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
