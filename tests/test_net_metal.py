import importlib.util
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from poisefilter.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netmetal"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "studies" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


net_metal = module("net_metal")
node_load = module("node_load")


def write_gds(path, boxes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    for text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


# kit values

def test_kit_values_take_the_substrate_rows():
    area, perimeter, well = net_metal.kit_values(CASES / "kit.tech")
    assert area == {"li": 36.99, "met1": 25.78, "met2": 17.5, "met3": 12.37, "met4": 8.42, net_metal.OVER_MET3: 84.03}
    assert perimeter["met1"] == 40.57 and perimeter[net_metal.OVER_MET3] == 70.52 and well == 120


@pytest.mark.parametrize("case, message", [("no_met2.tech", "no substrate capacitance for met2"),
                                           ("garbled.tech", "not a number"), ("missing.tech", "no such file")])
def test_kit_values_refuse_a_bad_file(case, message):
    with pytest.raises(net_metal.MetalError, match=message):
        net_metal.kit_values(CASES / case)


def test_estimate_sums_area_and_perimeter_of_each_layer():
    values = net_metal.kit_values(CASES / "kit.tech")
    drawn = {layer: (0.0, 0.0) for layer in net_metal.CONDUCTORS + [net_metal.OVER_MET3]}
    drawn["met2"] = (5.0, 21.0)
    drawn["nwell"] = (10.0, 14.0)
    drawn[net_metal.OVER_MET3] = (2.0, 3.0)
    assert net_metal.estimate_f(drawn, values) == pytest.approx(
        (5 * 17.5 + 21 * 37.76 + 10 * 120 + 2 * 84.03 + 3 * 70.52) * 1e-18)


# tracing

def test_trace_follows_the_vias_and_stops_at_other_nets(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [
        ("met2", (0, 0, 10000, 500)), ("via", (100, 100, 250, 250)), ("met1", (0, 0, 400, 3000)),
        ("met1", (1000, 0, 1400, 3000)),
        ("via2", (9000, 150, 9200, 350)), ("met3", (8900, 0, 9300, 5000)),
    ], [("A", 5000, 250)])
    drawn = net_metal.trace(gds, "A")
    assert drawn["met2"] == pytest.approx((5.0, 21.0))
    assert drawn["met1"] == pytest.approx((1.2, 6.8))
    assert drawn["met3"] == pytest.approx((2.0, 10.8))
    assert drawn["met4"] == (0.0, 0.0)


def test_via3_on_a_mim_plate_does_not_join_the_bottom_plate(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", [
        # the bottom plate, reached from B's met2
        ("met3", (0, 0, 10000, 10000)), ("met2", (0, 11000, 3000, 11500)), ("via2", (100, 11100, 300, 11300)),
        ("met3", (0, 10000, 400, 11500)),
        # the top plate, reached from A's met2 through met4 and a met3 island
        ("capm", (2000, 2000, 8000, 8000)), ("via3", (4000, 4000, 4200, 4200)), ("met4", (1800, 1800, 14000, 8200)),
        ("met3", (12000, 2000, 13000, 3000)), ("via3", (12400, 2400, 12600, 2600)),
        ("via2", (12400, 2400, 12600, 2600)), ("met2", (12000, 2000, 16000, 2500)),
    ], [("A", 15000, 2250), ("B", 1500, 11250)])
    top, bottom = net_metal.trace(gds, "A"), net_metal.trace(gds, "B")
    assert top["met3"] == pytest.approx((1.0, 4.0))
    assert bottom["met3"][0] == pytest.approx(100.0 + 0.4 * 1.5)
    # met4 beside the plate over the sheet and over the island, and the plate's edges over the sheet
    assert top[net_metal.OVER_MET3][0] == pytest.approx(8.2 * 6.4 - 36.0 + 1.0)
    assert top["met4"][0] == pytest.approx(4.0 * 6.4 - 1.0)


def test_trace_refuses_an_unlabelled_net_and_a_bad_file(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [("met2", (0, 0, 10000, 500))], [("A", 5000, 250)])
    with pytest.raises(net_metal.MetalError, match="no net labelled B"):
        net_metal.trace(gds, "B")
    with pytest.raises(net_metal.MetalError, match="no such file"):
        net_metal.trace(tmp_path / "missing.gds", "A")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(net_metal.MetalError, match="not a readable GDS"):
        net_metal.trace(garbled, "A")


# the hand estimate against the extraction

@pytest.mark.simulation
def test_v1_estimate_is_within_one_and_a_half_of_the_extracted_wiring():
    result = subprocess.run(["signoff", "extract", "signoff/poisefilter.toml", "fuse_section"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    wiring = sum(node_load.loads(ROOT / "build" / "extracted" / "fuse_section.spice", ["V1"])["V1"].wiring_f.values())
    estimate = net_metal.estimate_f(net_metal.trace(ROOT / "build" / "gds" / "fuse_section.gds", "V1"),
                                    net_metal.kit_values())
    assert 1 / 1.5 <= wiring / estimate <= 1.5, (wiring, estimate)
