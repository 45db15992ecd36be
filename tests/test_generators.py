import json
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from poisefilter import assembly, primitives
from poisefilter.assembly import assemble, group
from poisefilter.build import all_cells, main
from poisefilter.layout import Capacitor, Device
from poisefilter.ota import PORTS, bias_copy, wlr_ota, wlr_ota_rows
from poisefilter.tech import LAYERS, KitError, check_kit
from poisefilter.views import pins_text, spice_text, write_gds

ROOT = Path(__file__).resolve().parent.parent

with open(ROOT / "params" / "primitives.toml", "rb") as handle:
    PRIMITIVES = [f"{primitive}_{letter}" for primitive, table in tomllib.load(handle).items()
                  for letter, values in table.items() if isinstance(values, dict)]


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
    return Counter((device.width_nm, device.length_nm) for device in comp.devices if isinstance(device, Device))


@pytest.fixture(scope="module")
def cells():
    return all_cells()


@pytest.mark.parametrize("name", PRIMITIVES + ["wlr_ota", "fuse_section"])
def test_drawn_gates_equal_devices(cells, tmp_path, name):
    comp, _ = cells[name]
    write_gds(comp, tmp_path / "cell.gds")
    assert drawn_gates(tmp_path / "cell.gds") == requested(comp)


def finger_names(device, fingers, stack=1):
    """Instance names of every gate of a device, as primitives.series names them."""
    return {name for finger in range(fingers) for name, _, _ in primitives.series(device, finger, stack, "d", "s")}


def active_names(comp, device):
    return {gate.name for gate in comp.devices if gate.name.startswith(f"{device}_") and "dummy" not in gate.name}


OTA_DEVICES = (("MT", "bias"), ("MS1", "degeneration"), ("MS2", "degeneration"), ("MS3", "bump_diode"),
               ("MW1", "well_input"), ("MB2", "bump"), ("MG1", "gate_degeneration"), ("MN2", "gate_degeneration"),
               ("MP2", "output_mirror"))


def test_ota_sizes_follow_parameter_file(cells):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    comp, _ = cells["wlr_ota"]
    devices = {device.name: device for device in comp.devices}
    for device, key in OTA_DEVICES:
        names = finger_names(device, sizes[key]["fingers"], sizes[key].get("stack", 1))
        assert active_names(comp, device) == names, device
        for name in names:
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


@pytest.mark.parametrize("name", PRIMITIVES + ["wlr_ota", "follower_integrator", "fuse_section"])
def test_pin_list_names_the_subcircuit_ports(cells, name):
    comp, source = cells[name]
    header = next(line for line in spice_text(comp, source).splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == json.loads(pins_text(comp, source))["ports"]


@pytest.mark.parametrize("name", PRIMITIVES + ["wlr_ota", "follower_integrator", "fuse_section"])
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


def test_follower_integrator_is_the_ota_in_feedback_with_its_load(cells):
    ota, _ = cells["wlr_ota"]
    block, _ = cells["follower_integrator"]
    with open(ROOT / "params" / "follower_integrator.toml", "rb") as handle:
        load = tomllib.load(handle)["load_capacitor"]
    netmap = {"INP": "IN", "INN": "OUT"}
    transistors = [device for device in block.devices if isinstance(device, Device)]
    assert Counter(transistors) == Counter(device.renamed("", netmap) for device in ota.devices)
    units = [device for device in block.devices if isinstance(device, Capacitor)]
    active = [unit for unit in units if (unit.top, unit.bottom) == ("OUT", "VSS")]
    assert len(active) == load["columns"] * load["rows"]
    assert all((unit.top, unit.bottom) == ("VSS", "VSS") for unit in units if unit not in active)
    assert {(unit.width_nm, unit.length_nm) for unit in units} == {(round(load["unit_um"] * 1000),) * 2}


def section_params():
    with open(ROOT / "params" / "fuse_section.toml", "rb") as handle:
        return tomllib.load(handle)


def test_fuse_section_holds_two_otas_wired_in_cascade(cells):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    block, _ = cells["fuse_section"]
    transistors = Counter(device for device in block.devices if isinstance(device, Device))
    # OTA1 with its output sinks cascoded, OTA2 as drawn alone
    first = assemble("first", wlr_ota_rows(sizes, cascode=section_params()["output_cascode"]), PORTS + ["VCAS"])
    for prefix, ota, pins in (("O1", first, {"INP": "VIN", "INN": "V1", "OUT": "V1"}),
                              ("O2", wlr_ota(sizes), {"INP": "V1", "INN": "VOUT", "OUT": "VOUT"})):
        inner = {net: f"{prefix.lower()}_{net}" for device in ota.devices
                 for net in (device.drain, device.gate, device.source, device.body)}
        netmap = {**inner, "VDD": "VDD", "VSS": "VSS", "VT": "VT", "VCAS": "VCAS", **pins}
        copies = Counter(device.renamed(prefix, netmap) for device in ota.devices)
        assert copies <= transistors, prefix
        transistors -= copies
    assert {device.name.split("_")[0] for device in transistors} == {"MF1", "MF2", "MF3", "MF4", "MC1", "MC3",
                                                                      "MQ", "MD1"}


def test_ota1_sinks_reach_their_drains_through_cascodes(cells):
    block, _ = cells["fuse_section"]
    cascode = section_params()["output_cascode"]
    table = {"O1MN1": ("o1_k1", "o1_G1", "VSS"), "O1MN2": ("o1_k2", "o1_G2", "VSS"),
             "O1MK1": ("V1", "VCAS", "o1_k1"), "O1MK2": ("o1_PM", "VCAS", "o1_k2"),
             "O2MN1": ("VOUT", "o2_G1", "VSS"), "O2MN2": ("o2_PM", "o2_G2", "VSS")}
    for name, (drain, gate, source) in table.items():
        active = [device for device in block.devices if device.name.startswith(f"{name}_") and "dummy" not in device.name]
        assert active, name
        assert {frozenset((device.drain, device.source)) for device in active} == {frozenset((drain, source))}, name
        assert {device.gate for device in active} == {gate}, name
    for name in ("O1MK1", "O1MK2"):
        active = [device for device in block.devices if device.name.startswith(f"{name}_") and "dummy" not in device.name]
        assert len(active) == cascode["fingers"]
        assert {(device.width_nm, device.length_nm) for device in active} == {
            (round(cascode["width_um"] * 1000), round(cascode["length_um"] * 1000))}


def test_fuse_devices_follow_the_table_and_the_parameter_file(cells):
    block, _ = cells["fuse_section"]
    params = section_params()
    fuse, cascode = params["fuse"], params["cascode"]
    table = {"MF1": ("c1", "o2_G1", "f1", fuse, "fingers_w2"), "MF2": ("f1", "o2_G2", "VA", fuse, "fingers_w1"),
             "MF3": ("c3", "o2_G2", "f2", fuse, "fingers_w2"), "MF4": ("f2", "o2_G1", "VA", fuse, "fingers_w1"),
             "MC1": ("o1_PM", "VCAS", "c1", cascode, "fingers"), "MC3": ("V1", "VCAS", "c3", cascode, "fingers")}
    for name, (drain, gate, source, sizes, fingers) in table.items():
        active = [device for device in block.devices if device.name.startswith(f"{name}_") and "dummy" not in device.name]
        assert len(active) == sizes[fingers], name
        # fingers alternate their drain and source columns
        assert {frozenset((device.drain, device.source)) for device in active} == {frozenset((drain, source))}, name
        assert {(device.gate, device.body, device.kind) for device in active} == {(gate, "VSS", "nfet")}, name
        assert {(device.width_nm, device.length_nm) for device in active} == {
            (round(sizes["width_um"] * 1000), round(sizes["length_um"] * 1000))}, name


def test_cascode_bias_is_a_copy_of_mt_into_a_diode(cells):
    block, _ = cells["fuse_section"]
    params = section_params()
    copy, diode = params["cascode_bias"], params["cascode_diode"]
    for name, sizes, kind, gate, ends in (("MQ", copy, "pfet", "VT", {"VCAS", "VDD"}),
                                          ("MD1", diode, "nfet", "VCAS", {"VCAS", "VSS"})):
        active = [device for device in block.devices if device.name.startswith(f"{name}_") and "dummy" not in device.name]
        assert len(active) == sizes.get("stack", 1), name
        assert {(device.gate, device.kind) for device in active} == {(gate, kind)}, name
        assert {(device.width_nm, device.length_nm) for device in active} == {
            (round(sizes["width_um"] * 1000), round(sizes["length_um"] * 1000))}, name
        # a series chain from one end to the other
        ends_seen = Counter(net for device in active for net in (device.drain, device.source))
        assert {net for net, count in ends_seen.items() if count == 1} == ends, name


def test_fuse_section_capacitors_hold_v1_and_vout(cells):
    block, _ = cells["fuse_section"]
    params = section_params()
    units = [device for device in block.devices if isinstance(device, Capacitor)]
    for net, key in (("V1", "c1"), ("VOUT", "c2")):
        active = [unit for unit in units if (unit.top, unit.bottom) == (net, "VSS")]
        assert len(active) == params[key]["columns"] * params[key]["rows"], net
        assert {(unit.width_nm, unit.length_nm) for unit in active} == {(round(params[key]["unit_um"] * 1000),) * 2}
    assert all((unit.top, unit.bottom) == ("VSS", "VSS") for unit in units if unit.top not in ("V1", "VOUT"))


def test_fuse_source_level_is_not_negative():
    assert section_params()["operating_point"]["va0_v"] >= 0


def test_made_up_kit_fails(tmp_path):
    comp = primitives.guard_ring()
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")
    with pytest.raises(KitError):
        write_gds(comp, tmp_path / "ring.gds", kit="nokit")
    assert not (tmp_path / "ring.gds").exists()
    assert main(["--out", str(tmp_path), "--kit", "nokit", "guard_ring_vss_a"]) == 2


def test_every_primitive_has_three_sets_and_signoff_lists_every_cell(cells):
    assert Counter(name.rsplit("_", 1)[0] for name in PRIMITIVES) == Counter(
        {primitive: 3 for primitive in ("well_pair", "degeneration_pair", "mirror_nfet", "mirror_pfet",
                                        "guard_ring_vss", "guard_ring_vdd", "mim_array")})
    with open(ROOT / "signoff" / "poisefilter.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert sorted(listed) == sorted(cells)
    for name in listed:
        assert (ROOT / "views" / f"{name}.spice").exists() and (ROOT / "views" / f"{name}.json").exists()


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


def series_form(lines, top="VT", bottom="VDD"):
    """Sizes, count, models, gate and body nets, and the length of every chain from top to bottom, of instances."""
    devices = [line.split() for line in lines]
    sizes = Counter()
    for words in devices:
        values = dict(word.split("=") for word in words if "=" in word)
        sizes[float(values["w"]), float(values["l"])] += 1
    links = [{words[1], words[3]} for words in devices]
    lengths = []
    while links:
        node, length = top, 0
        while node != bottom:
            link = next((link for link in links if node in link), None)
            assert link is not None, f"no chain continues from {node}"
            links.remove(link)
            node, length = (link - {node}).pop(), length + 1
        lengths.append(length)
    return (sizes, len(devices), {words[5] for words in devices}, {words[2] for words in devices},
            {words[4] for words in devices}, sorted(lengths))


@pytest.mark.parametrize("deck", ["benches/dc.sp", "tests/cases/dc/compare.sp", "benches/offset.sp", "benches/fi.sp",
                                  "benches/range.sp"])
def test_bench_bias_copy_matches_mt(deck):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        bias = tomllib.load(handle)["bias"]
    lines = [line for line in (ROOT / deck).read_text().splitlines() if line.startswith("XMR")]
    assert series_form(lines) == series_form(bias_copy("MR", "VT", bias))


def test_bias_copy_is_drawn_like_a_stacked_mt():
    bias = {"width_um": 0.42, "length_um": 4.0, "fingers": 2, "stack": 3}
    model = "sky130_fd_pr__pfet_01v8_lvt"
    assert series_form(bias_copy("MR", "VT", bias)) == (Counter({(0.42, 4.0): 6}), 6, {model}, {"VT"}, {"VDD"},
                                                        [3, 3])
    assert bias_copy("MR", "VT", dict(bias, stack=1)) == [f"XMR_{finger} VT VT VDD VDD {model} w=0.42 l=4"
                                                          for finger in range(2)]


@pytest.mark.parametrize("deck", ["benches/section.sp", "benches/tuning.sp", "benches/startup.sp"])
def test_section_bench_bias_copy_matches_mt(deck):
    """The section benches feed their bias copy from VDDB, so that VDD carries only the section."""
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        bias = tomllib.load(handle)["bias"]
    lines = [line.replace(" VDDB", " VDD") for line in (ROOT / deck).read_text().splitlines()
             if line.startswith("XMR")]
    assert series_form(lines) == series_form(bias_copy("MR", "VT", bias))


@pytest.mark.parametrize("deck", ["benches/section.sp", "benches/tuning.sp", "benches/startup.sp"])
def test_section_bench_fuse_source_matches_params(deck):
    assert float(deck_values(deck, ".param ")["va0"]) == section_params()["operating_point"]["va0_v"]


@pytest.mark.parametrize("deck", ["benches/dc.sp", "tests/cases/dc/compare.sp", "benches/offset.sp", "benches/fi.sp",
                                  "benches/range.sp", "benches/section.sp", "benches/tuning.sp", "benches/startup.sp"])
def test_bench_input_level_matches_params(deck):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        vcm = tomllib.load(handle)["operating_point"]["vcm_v"]
    assert float(deck_values(deck, ".param ")["vcm"]) == vcm


# series stacks

def stacked_pair(stack=None):
    extra = {} if stack is None else {"stack": stack}
    return primitives.paired_stripe("MM", "nfet", 1.0, 1.0, 2, ("MA", "MB"), ("DA", "DB"), ("GA", "GB"), "S", "B",
                                    dummy_gate="B", **extra)


def stacked_single(stack=None):
    extra = {} if stack is None else {"stack": stack}
    return primitives.single_stripe("MT", "pfet", 0.42, 4.0, 2, "D", "G", "S", "B", dummy_gate="B",
                                    dummy_length_um=0.5, **extra)


def chain(comp, device, finger, stack, drain):
    """Nets met from the drain through gates k = 0, 1, ... of one finger."""
    gates = {gate.name: gate for gate in comp.devices}
    nets = [drain]
    for k in range(stack):
        ends = [gates[f"{device}_{finger}_{k}"].drain, gates[f"{device}_{finger}_{k}"].source]
        assert nets[-1] in ends
        ends.remove(nets[-1])
        nets.append(ends[0])
    return nets


@pytest.mark.parametrize("stack", [2, 3])
def test_stacked_stripes_draw_every_series_gate(tmp_path, stack):
    write_gds(stacked_pair(stack), tmp_path / "pair.gds")
    write_gds(stacked_single(stack), tmp_path / "single.gds")
    assert drawn_gates(tmp_path / "pair.gds") == Counter({(1000, 1000): 2 * 2 * stack + 2})
    assert drawn_gates(tmp_path / "single.gds") == Counter({(420, 4000): 2 * stack, (420, 500): 2})
    for comp, devices, length in ((stacked_pair(stack), ("MA", "MB"), 1000), (stacked_single(stack), ("MT",), 4000)):
        for device in devices:
            gates = [gate for gate in comp.devices if gate.name.split("_")[0] == device and "dummy" not in gate.name]
            assert Counter(gate.length_nm for gate in gates) == Counter({length: 2 * stack})


@pytest.mark.parametrize("stack", [2, 3])
def test_series_gates_chain_from_drain_to_source(stack):
    for comp, fingers in ((stacked_pair(stack), (("MA", "DA"), ("MB", "DB"))), (stacked_single(stack), (("MT", "D"),))):
        outer = {net for gate in comp.devices for net in (gate.gate, gate.body)} | {"DA", "DB", "S", "D"}
        for device, drain in fingers:
            for finger in range(2):
                nets = chain(comp, device, finger, stack, drain)
                assert nets[-1] == "S"
                inner = nets[1:-1]
                assert inner == [f"{device}_{finger}_n{k}".lower() for k in range(stack - 1)]
                assert not set(inner) & outer
                for net in inner:
                    assert sum((gate.drain, gate.source).count(net) for gate in comp.devices) == 2
        assert {terminal.net for terminal in comp.terminals} <= outer


def test_stack_of_one_keeps_the_device_list():
    assert stacked_pair(1).devices == stacked_pair().devices
    assert stacked_pair(1).shapes == stacked_pair().shapes
    assert [(gate.name, gate.drain, gate.gate, gate.source) for gate in stacked_pair(1).devices] == [
        ("MM_dummy_0", "DA", "B", "DA"), ("MA_0", "S", "GA", "DA"), ("MB_0", "S", "GB", "DB"),
        ("MB_1", "S", "GB", "DB"), ("MA_1", "S", "GA", "DA"), ("MM_dummy_1", "DA", "B", "DA")]
    assert [(gate.name, gate.drain, gate.source) for gate in stacked_single(1).devices] == [
        ("MT_dummy_0", "D", "D"), ("MT_0", "S", "D"), ("MT_1", "S", "D"), ("MT_dummy_1", "D", "D")]


@pytest.mark.parametrize("stack", [0, -1, 1.5, 2.0, "2", True])
def test_stack_must_be_a_whole_number_of_at_least_one(stack):
    with pytest.raises(ValueError, match="stack"):
        stacked_pair(stack)
    with pytest.raises(ValueError, match="stack"):
        stacked_single(stack)


def test_stacked_ota_draws_and_routes(tmp_path):
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    for key in ("output_mirror", "bias", "degeneration"):
        sizes[key]["stack"] = 2
    comp = wlr_ota(sizes)
    write_gds(comp, tmp_path / "ota.gds")
    assert drawn_gates(tmp_path / "ota.gds") == requested(comp)
    names = [gate.name for gate in comp.devices]
    assert {"MT_0_0", "MT_0_1", "MP1_0_1", "MP2_0_0", "MS1_0_1", "MS2_0_0"} <= set(names)
    for device, key in OTA_DEVICES:
        assert active_names(comp, device) == finger_names(device, sizes[key]["fingers"], sizes[key].get("stack", 1))
    text = spice_text(comp, "params/wlr_ota.toml")
    assert " m=" not in text
    assert "XMP2_0_0 " in text and "mp2_0_n0" in text


# mirror ratio

def mirror_letters(comp):
    """A for MIN and B for MOUT of each finger, left to right, one letter per finger however deep the stack."""
    letters = []
    for device in comp.devices:
        finger = device.name.split("_")[:2]
        if finger[0] in ("MIN", "MOUT") and (not letters or letters[-1][1] != finger):
            letters.append(("A" if finger[0] == "MIN" else "B", finger))
    return [letter for letter, _ in letters]


@pytest.mark.parametrize("fingers, ratio, stack", [(2, 2, 1), (2, 3, 1), (4, 2, 1), (6, 3, 2), (2, 4, 2)])
def test_ratio_mirror_has_equal_centroids(fingers, ratio, stack):
    comp = primitives.mirror(kind="nfet", width_um=1.0, length_um=1.0, fingers=fingers, ratio=ratio, stack=stack)
    letters = mirror_letters(comp)
    assert letters == primitives.ratio_order(fingers, ratio)
    spots = {letter: [index for index, mark in enumerate(letters) if mark == letter] for letter in "AB"}
    assert len(spots["A"]) == fingers and len(spots["B"]) == ratio * fingers
    assert sum(spots["A"]) / fingers == sum(spots["B"]) / (ratio * fingers)

    # every inner drain column lies between two fingers of one device
    assert all(letters[index] == letters[index + 1] for index in range(1, len(letters) - 1, 2))
    if stack == 1:
        for device in comp.devices:
            if "dummy" not in device.name:
                drain = "IN" if device.name.startswith("MIN") else "OUT"
                assert {device.drain, device.source} == {drain, "VSS"}, device.name


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_ratio_of_one_keeps_abba(fingers):
    assert primitives.ratio_order(fingers, 1) == primitives.abba(fingers)
    comp = primitives.mirror(kind="pfet", fingers=fingers, ratio=1)

    # the mirror as it was drawn before it had a ratio
    part = primitives.paired_stripe("MM", "pfet", 1.0, 2.0, fingers, ("MIN", "MOUT"), ("IN", "OUT"), ("IN", "IN"),
                                    "VDD", "VDD", dummy_gate="VDD")
    body = group("mirror", [part], body="VDD", tap="ntap")
    old = assemble("mirror_pfet", [[body]], ["IN", "OUT", "VDD", "VSS"])
    assert (comp.shapes, comp.labels, comp.devices, comp.outline) == (old.shapes, old.labels, old.devices,
                                                                      old.outline)


@pytest.mark.parametrize("fingers, ratio", [(1, 2), (3, 2), (3, 4), (5, 3)])
def test_ratio_without_a_centroid_order_is_refused(fingers, ratio):
    with pytest.raises(ValueError, match="no common-centroid order"):
        primitives.mirror(fingers=fingers, ratio=ratio)


@pytest.mark.parametrize("ratio", [0, 1.5, 2.0, "2", True])
def test_ratio_must_be_a_whole_number(ratio):
    with pytest.raises(ValueError, match="ratio"):
        primitives.mirror(ratio=ratio)


def test_drain_column_shared_by_two_devices_is_refused():
    with pytest.raises(ValueError, match="share a drain column"):
        primitives.ordered_stripe("MM", "nfet", 1.0, 1.0, ["A", "B", "A", "B"], ("MA", "MB"), ("DA", "DB"),
                                  ("GA", "GB"), "S", "B", dummy_gate="B")


# guard rings

def region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_vdd_ring_is_n_plus_in_a_well_over_its_pfet(tmp_path):
    comp = primitives.guard_ring(width_um=4.0, height_um=5.0, device_width_um=0.42, device_length_um=0.5, rail="VDD")
    assert comp.ports == ["D", "G", "S", "VDD"]
    assert [(device.kind, device.body) for device in comp.devices] == [("pfet", "VDD")]
    write_gds(comp, tmp_path / "ring.gds")
    tap, diff = region(tmp_path / "ring.gds", "tap"), region(tmp_path / "ring.gds", "diff")
    nwell = region(tmp_path / "ring.gds", "nwell")

    # one closed ring, n+ only, and one well over the ring and the box
    assert tap.count() == 1 and tap[0].holes() == 1
    assert (tap & region(tmp_path / "ring.gds", "psdm")).is_empty()
    assert (tap - region(tmp_path / "ring.gds", "nsdm")).is_empty()
    assert nwell.count() == 1 and nwell[0].holes() == 0
    assert ((tap + diff).sized(180) - nwell).is_empty()


def test_vss_ring_keeps_its_nfet_and_no_well():
    comp = primitives.guard_ring()
    assert comp.ports == ["D", "G", "S", "VSS"]
    assert [(device.kind, device.body) for device in comp.devices] == [("nfet", "VSS")]
    assert not [shape for shape in comp.shapes if shape[0] == "nwell"]


def test_ring_goes_to_a_supply():
    with pytest.raises(ValueError, match="VSS or VDD"):
        primitives.guard_ring(rail="VCC")


# folded devices

def test_folded_device_splits_its_stack_over_the_stripes():
    parts = primitives.folded_device("MP1", "pfet", 1.41, 13.4, 4, 2, "PM", "PM", "VDD", "VDD", dummy_gate="VDD",
                                     dummy_length_um=2.0)
    assert len(parts) == 2
    gates = [[device for device in part.devices if "dummy" not in device.name] for part in parts]
    assert [[device.name for device in row] for row in gates] == [["MP1_0_0", "MP1_0_1"], ["MP1_0_2", "MP1_0_3"]]

    # the chain runs from the drain through the inner nodes to the source across both stripes
    node, seen = "PM", []
    for device in gates[0] + gates[1]:
        ends = {device.drain, device.source}
        assert node in ends
        node = (ends - {node}).pop()
        seen.append(node)
    assert seen == ["mp1_0_n0", "mp1_0_n1", "mp1_0_n2", "VDD"]

    # only the node between the stripes is contacted and routed
    nets = [{terminal.net for terminal in part.terminals} for part in parts]
    assert "mp1_0_n1" in nets[0] and "mp1_0_n1" in nets[1]
    assert not {"mp1_0_n0", "mp1_0_n2"} & (nets[0] | nets[1])


@pytest.mark.parametrize("rows", [3, 0, 2.0])
def test_folded_device_needs_rows_that_divide_the_stack(rows):
    with pytest.raises(ValueError, match="rows"):
        primitives.folded_device("MP1", "pfet", 1.41, 13.4, 4, rows, "PM", "PM", "VDD", "VDD", dummy_gate="VDD")


def test_folded_mirror_takes_one_finger():
    with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    sizes["output_mirror"] = dict(sizes["output_mirror"], fingers=2, rows=2)
    with pytest.raises(ValueError, match="one finger"):
        wlr_ota(sizes)


# MIM array

def capm_tops(path):
    """Top-plate net and centre of every capm rectangle of a GDS, the nets named by their met2 labels."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("capm", "via3", "met4", "met3", "via2", "met2", "via", "met1")}
    labels = l2n.make_text_layer(layout.layer(*LAYERS["met2_label"]), "met2_label")

    # A via3 on a capm reaches the top plate, one beside it the met3 below.
    plate_via = layers["via3"] & layers["capm"]
    sheet_via = layers["via3"] - layers["capm"]
    l2n.register(plate_via, "plate_via")
    l2n.register(sheet_via, "sheet_via")
    for name in ("capm", "met4", "met3", "met2", "met1"):
        l2n.connect(layers[name])
    for lower, upper in ((layers["capm"], plate_via), (plate_via, layers["met4"]), (layers["met4"], sheet_via),
                         (sheet_via, layers["met3"]), (layers["met3"], layers["via2"]),
                         (layers["via2"], layers["met2"]), (layers["met2"], layers["via"]),
                         (layers["via"], layers["met1"]), (layers["met2"], labels)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    tops = []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).each():
        box = polygon.bbox()
        centre = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        net = l2n.probe_net(layers["capm"], centre)
        tops.append((net.expanded_name() if net else None, centre.x, centre.y, box.width(), box.height()))
    return tops


@pytest.mark.parametrize("capacitors", [1, 2])
def test_drawn_capm_equals_capacitor_records(tmp_path, capacitors):
    comp = primitives.mim_array(capacitors=capacitors)
    write_gds(comp, tmp_path / "mim.gds")
    drawn = Counter((width, height) for _, _, _, width, height in capm_tops(tmp_path / "mim.gds"))
    records = [device for device in comp.devices if isinstance(device, Capacitor)]
    assert len(records) == len(comp.devices) == 36
    assert drawn == Counter((device.width_nm, device.length_nm) for device in records)
    assert drawn == Counter({(5400, 5400): 36})


@pytest.mark.parametrize("capacitors", [1, 2])
def test_drawn_top_plates_reach_their_ports(tmp_path, capacitors):
    comp = primitives.mim_array(capacitors=capacitors)
    write_gds(comp, tmp_path / "mim.gds")
    drawn = Counter(net for net, *_ in capm_tops(tmp_path / "mim.gds"))
    assert drawn == Counter(device.top for device in comp.devices)


def test_two_capacitors_share_count_and_centroid(tmp_path):
    comp = primitives.mim_array(capacitors=2)
    write_gds(comp, tmp_path / "mim.gds")
    tops = capm_tops(tmp_path / "mim.gds")
    units = {net: [(x, y) for top, x, y, *_ in tops if top == net] for net in ("T1", "T2")}
    assert len(units["T1"]) == len(units["T2"]) == 8
    centroids = {net: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
                 for net, spots in units.items()}
    assert centroids["T1"] == pytest.approx(centroids["T2"], abs=1e-6)
    names = Counter(device.top for device in comp.devices if device.name.startswith("C"))
    assert names == Counter({"T1": 8, "T2": 8})


def test_dummy_units_have_both_plates_on_the_bottom_net():
    comp = primitives.mim_array(capacitors=2)
    dummies = [device for device in comp.devices if "dummy" in device.name]
    assert len(dummies) == 20
    assert {(device.top, device.bottom) for device in dummies} == {("B", "B")}
    active = [device for device in comp.devices if "dummy" not in device.name]
    assert {device.bottom for device in active} == {"B"}


@pytest.mark.parametrize("columns, rows", [(3, 3), (5, 1)])
def test_two_capacitors_need_an_even_unit_count(columns, rows):
    with pytest.raises(ValueError, match="even count"):
        primitives.mim_array(columns=columns, rows=rows, capacitors=2)


def test_unequal_centroids_are_refused():
    with pytest.raises(ValueError, match="centroids"):
        primitives.mim_array(columns=3, rows=2, capacitors=2)


def test_mim_unit_below_capm_width_fails():
    with pytest.raises(ValueError, match="capm width"):
        primitives.mim_array(unit_um=0.9)
    primitives.mim_array(unit_um=1.0, columns=2, rows=2)


def test_capacitor_line_gives_the_top_plate_first():
    comp = primitives.mim_array(capacitors=2)
    lines = spice_text(comp, "params/primitives.toml").splitlines()
    assert "XC1_0 T1 B sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4" in lines
    assert "XC2_0 T2 B sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4" in lines
    assert "Xmim_dummy_0 B B sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4" in lines


@pytest.mark.parametrize("capacitors, ports", [(1, ["T1", "B", "VSS"]), (2, ["T1", "T2", "B", "VSS"])])
def test_mim_pin_list_names_the_ports(capacitors, ports):
    comp = primitives.mim_array(capacitors=capacitors)
    assert json.loads(pins_text(comp, "params/primitives.toml"))["ports"] == ports
    header = next(line for line in spice_text(comp, "params/primitives.toml").splitlines()
                  if line.startswith(".subckt"))
    assert header.split()[2:] == ports


def test_section_feeds_keep_clear_of_the_mim_arrays(cells):
    comp = cells["fuse_section"][0]
    feeds = [box for layer, box in comp.shapes if layer == "met3" and box[3] - box[1] > 5000
             and box[2] - box[0] == assembly.FEED_WIDTH]
    plates = [box for layer, box in comp.shapes if layer == "capm"]
    assert feeds and plates
    gap = assembly.MIM_CLEAR - 200
    for feed in feeds:
        for plate in plates:
            apart_x = feed[2] + gap <= plate[0] or plate[2] + gap <= feed[0]
            apart_y = feed[3] + gap <= plate[1] or plate[3] + gap <= feed[1]
            assert apart_x or apart_y, (feed, plate)
