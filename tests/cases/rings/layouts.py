"""Layouts for tests/test_rings.py, written as GDS and schematic into a folder that the test gives."""

import klayout.db as db

from poisefilter.assembly import assemble, group
from poisefilter.layout import stripe
from poisefilter.primitives import input_device, single_stripe, well_pair
from poisefilter.tech import LAYERS
from poisefilter.views import spice_text, write_gds

PORTS = ["D1", "G1", "S1", "WELL1", "D2", "G2", "S2", "WELL2", "VSS"]


def _write(comp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    gds, spice = folder / f"{comp.name}.gds", folder / f"{comp.name}.spice"
    write_gds(comp, gds)
    spice.write_text(spice_text(comp, "tests/cases/rings/layouts.py"))
    return gds, spice


def _edit(gds, layer, change):
    """Replace one layer of a GDS's top cell by change(region), in database units."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    index = layout.layer(*LAYERS[layer])
    region = change(db.Region(cell.shapes(index)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(gds))


def _wells(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    return sorted((polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*LAYERS["nwell"]))).merged()
                   .each()), key=lambda box: box.left)


def good(folder):
    return _write(well_pair(name="good"), folder)


def ring_gap(folder, gap=1):
    """M1's ring cut through by a slit of gap database units across its left side."""
    gds, spice = _write(well_pair(name="ring_gap"), folder)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    tap = db.Region(cell.shapes(layout.layer(*LAYERS["tap"]))) & db.Region(
        cell.shapes(layout.layer(*LAYERS["psdm"])))
    well = _wells(gds)[0]
    ring = next(polygon for polygon in tap.merged().each() if polygon.holes()
                and db.Polygon(list(polygon.each_point_hole(0))).bbox().contains(well.center())
                and polygon.bbox().width() < 3 * well.width())
    box = ring.bbox()
    middle = well.center().y
    slit = db.Box(box.left - 10, middle, box.left + 400, middle + gap)
    _edit(gds, "tap", lambda region: region - db.Region(slit))
    return gds, spice


def touching_wells(folder, gap=0):
    """An n-well bar from M1's well towards M2's, ending gap database units short of it."""
    gds, spice = _write(well_pair(name="touching_wells"), folder)
    first, second = _wells(gds)
    bar = db.Box(first.right, first.bottom, second.left - gap, first.bottom + 1000)
    _edit(gds, "nwell", lambda region: region + db.Region(bar))
    return gds, spice


def second_device(folder):
    """M1's well also holds M3, a pfet on its own gate G3."""
    first = single_stripe("M1", "pfet", 2.0, 1.0, 1, "D1", "G1", "S1", "WELL1", dummy_gate="S1")
    third = single_stripe("M3", "pfet", 2.0, 1.0, 1, "D1", "G3", "S1", "WELL1", dummy_gate="S1")
    shared = group("M1_well", [first, third], body="WELL1", tap="ntap", ring="VSS")
    other = input_device("M2", 2.0, 1.0, 1, "D2", "G2", "S2", "WELL2")
    return _write(assemble("second_device", [[shared, other]], PORTS + ["G3"]), folder)


def shorted_stranger(folder, net="N3"):
    """M1's well also holds M3, a separate pfet with both diffusions on one net, which is no dummy of M1."""
    first = single_stripe("M1", "pfet", 2.0, 1.0, 1, "D1", "G1", "S1", "WELL1", dummy_gate="S1")
    third = stripe("M3", "pfet", 2000, 1000, [("M3", "G1")], [net, net], "WELL1")
    shared = group("M1_well", [first, third], body="WELL1", tap="ntap", ring="VSS")
    other = input_device("M2", 2.0, 1.0, 1, "D2", "G2", "S2", "WELL2")
    return _write(assemble(f"shorted_stranger_{net.lower()}", [[shared, other]], PORTS), folder)


def ring_deleted(folder):
    """M1 in its own well but with no ring of its own."""
    first = input_device("M1", 2.0, 1.0, 1, "D1", "G1", "S1", "WELL1", ring=None)
    other = input_device("M2", 2.0, 1.0, 1, "D2", "G2", "S2", "WELL2")
    return _write(assemble("ring_deleted", [[first, other]], PORTS), folder)


def no_block_ring(folder):
    first = input_device("M1", 2.0, 1.0, 1, "D1", "G1", "S1", "WELL1")
    other = input_device("M2", 2.0, 1.0, 1, "D2", "G2", "S2", "WELL2")
    return _write(assemble("no_block_ring", [[first, other]], PORTS, ring=None), folder)


def stacked(folder):
    """Input devices of three fingers, each two gates in series, which still count as one device a well."""
    first = input_device("M1", 2.0, 0.5, 3, "D1", "G1", "S1", "WELL1", stack=2)
    other = input_device("M2", 2.0, 0.5, 3, "D2", "G2", "S2", "WELL2", stack=2)
    return _write(assemble("stacked", [[first, other]], PORTS), folder)
