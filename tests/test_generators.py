import json
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from poisefilter import primitives
from poisefilter.build import all_cells, main
from poisefilter.ota import wlr_ota
from poisefilter.tech import LAYERS, KitError, check_kit
from poisefilter.views import pins_text, spice_text, write_gds

ROOT = Path(__file__).resolve().parent.parent


def drawn_gates(path):
    """(W, L) in nm of every poly-over-diffusion rectangle of a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    boxes = [polygon.bbox() for polygon in (poly & diff).merged().each()]
    return Counter((box.height(), box.width()) for box in boxes)


def requested(comp):
    return Counter((device.width_nm, device.length_nm) for device in comp.devices)


@pytest.fixture(scope="module")
def cells():
    return all_cells()


@pytest.mark.parametrize("name", ["well_pair", "degeneration_pair", "mirror_nfet", "mirror_pfet", "guard_ring",
                                  "wlr_ota"])
def test_drawn_gates_equal_devices(cells, tmp_path, name):
    comp, _ = cells[name]
    write_gds(comp, tmp_path / "cell.gds")
    assert drawn_gates(tmp_path / "cell.gds") == requested(comp)


def test_ota_sizes_follow_parameter_file(cells):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    comp, _ = cells["wlr_ota"]
    devices = {device.name: device for device in comp.devices}
    for name, key in (("MT_0", "bias"), ("MS1_0", "degeneration"), ("MS3_0", "bump_diode"),
                      ("MW1_0", "well_input"), ("MB2_0", "bump"), ("MG1_1", "gate_degeneration"),
                      ("MN2_0", "gate_degeneration"), ("MP2_0", "output_mirror")):
        assert devices[name].width_nm == round(sizes[key]["width_um"] * 1000)
        assert devices[name].length_nm == round(sizes[key]["length_um"] * 1000)


def test_primitive_width_and_length_are_drawn(tmp_path):
    comp = primitives.mirror(kind="pfet", width_um=1.5, length_um=0.5, fingers=2)
    write_gds(comp, tmp_path / "m.gds")
    assert drawn_gates(tmp_path / "m.gds") == Counter({(1500, 500): 6})


def test_ota_has_no_multiplier_and_fourteen_active_devices(cells):
    comp, source = cells["wlr_ota"]
    text = spice_text(comp, source)
    assert " m=" not in text
    active = {device.name.split("_")[0] for device in comp.devices if "dummy" not in device.name}
    assert active == {"MT", "MS1", "MS2", "MS3", "MW1", "MW2", "MB1", "MB2", "MG1", "MG2", "MN1", "MN2",
                      "MP1", "MP2"}


@pytest.mark.parametrize("name", ["well_pair", "degeneration_pair", "mirror_nfet", "mirror_pfet", "guard_ring",
                                  "wlr_ota"])
def test_pin_list_names_the_subcircuit_ports(cells, name):
    comp, source = cells[name]
    header = next(line for line in spice_text(comp, source).splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == json.loads(pins_text(comp, source))["ports"]


@pytest.mark.parametrize("name", ["well_pair", "wlr_ota"])
def test_every_port_is_labelled_on_metal(cells, tmp_path, name):
    comp, _ = cells[name]
    write_gds(comp, tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    cell = layout.top_cell()
    texts = set()
    for layer in ("met1_label", "met2_label"):
        for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
            texts.add(shape.text.string)
    assert texts == set(comp.ports)


def test_made_up_kit_fails(tmp_path):
    comp = primitives.guard_ring()
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")
    with pytest.raises(KitError):
        write_gds(comp, tmp_path / "ring.gds", kit="nokit")
    assert not (tmp_path / "ring.gds").exists()
    assert main(["--out", str(tmp_path), "--kit", "nokit", "guard_ring"]) == 2


def test_device_below_model_bins_fails():
    with pytest.raises(ValueError, match="model bins"):
        primitives.mirror(width_um=0.3, length_um=1.0)
    with pytest.raises(ValueError, match="model bins"):
        primitives.mirror(width_um=1.0, length_um=0.3)


def test_ota_refuses_missing_size():
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    del sizes["bump"]
    with pytest.raises(KeyError):
        wlr_ota(sizes)


def deck_values(deck, prefix):
    line = next(line for line in (ROOT / deck).read_text().splitlines() if line.startswith(prefix))
    return dict(word.split("=") for word in line.split() if "=" in word)


@pytest.mark.parametrize("deck", ["benches/dc.sp", "tests/cases/dc/compare.sp"])
def test_bench_bias_copy_matches_mt(deck):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        bias = tomllib.load(handle)["bias"]
    values = deck_values(deck, "XMR ")
    assert float(values["w"]) == bias["width_um"]
    assert float(values["l"]) == bias["length_um"]


@pytest.mark.parametrize("deck", ["benches/dc.sp", "tests/cases/dc/compare.sp"])
def test_bench_input_level_matches_params(deck):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        vcm = tomllib.load(handle)["operating_point"]["vcm_v"]
    assert float(deck_values(deck, ".param ")["vcm"]) == vcm
