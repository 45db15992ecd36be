import importlib.util
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from poisefilter import rings
from poisefilter.build import all_cells
from poisefilter.views import spice_text, write_gds

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_layouts", ROOT / "tests" / "cases" / "rings" / "layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)

PAIR = ["M1", "M2"]
OTA_INPUTS = ["MW1", "MB1", "MB2", "MW2"]


def run(gds, spice, names=PAIR):
    return rings.check(gds, spice, names)


def messages(failures):
    return [str(failure) for failure in failures]


# layouts written here

def test_good_pair_passes(tmp_path):
    cell, wells, failures = run(*layouts.good(tmp_path))
    assert (cell, wells, failures) == ("good", 2, [])


def test_ring_with_a_one_unit_gap_fails(tmp_path):
    _, _, failures = run(*layouts.ring_gap(tmp_path))
    assert [failure.device for failure in failures] == ["M1"]
    assert "no ring of its own" in failures[0].message


def test_touching_input_wells_fail(tmp_path):
    _, wells, failures = run(*layouts.touching_wells(tmp_path))
    text = "\n".join(messages(failures))
    assert wells == 1
    assert "joins WELL1 and WELL2" in text
    assert "also holds" in text
    assert "2 separate n-wells" not in text


def test_input_wells_one_unit_apart_are_two_wells(tmp_path):
    # The spacing is the DRC deck's to judge; what is left is M1's well reaching out through its ring.
    _, wells, failures = run(*layouts.touching_wells(tmp_path, gap=1))
    assert wells == 2
    assert [(failure.device, "no ring of its own" in failure.message) for failure in failures] == [("M1", True)]


def test_well_holding_a_second_device_fails(tmp_path):
    _, _, failures = run(*layouts.second_device(tmp_path))
    assert len(failures) == 1
    assert failures[0].device == "M1"
    assert "also holds a pfet of W/L 2/1" in failures[0].message


def test_shorted_pfet_on_a_net_of_its_own_is_a_second_device(tmp_path):
    _, _, failures = run(*layouts.shorted_stranger(tmp_path))
    assert len(failures) == 1
    assert "also holds" in failures[0].message


@pytest.mark.xfail(strict=True, reason="listed miss: a separate shorted pfet on the input device's source net is "
                                       "taken for its dummy, since the check tells dummies by their nets alone")
def test_shorted_pfet_on_the_source_net_is_a_second_device(tmp_path):
    _, _, failures = run(*layouts.shorted_stranger(tmp_path, net="S1"))
    assert len(failures) == 1


def test_deleted_ring_fails_with_a_place(tmp_path):
    _, _, failures = run(*layouts.ring_deleted(tmp_path))
    assert [failure.device for failure in failures] == ["M1"]
    failure = failures[0]
    assert "no ring of its own" in failure.message
    assert str(failure).startswith(f"ring_deleted: M1 at ({failure.x_um:.3f}, {failure.y_um:.3f}) um")


def test_missing_block_ring_fails(tmp_path):
    _, _, failures = run(*layouts.no_block_ring(tmp_path))
    assert [failure.device for failure in failures] == ["block"]


def test_fingers_and_series_gates_are_one_device(tmp_path):
    _, wells, failures = run(*layouts.stacked(tmp_path))
    assert (wells, failures) == (2, [])


# bad inputs

def test_missing_layout_fails(tmp_path):
    _, spice = layouts.good(tmp_path)
    with pytest.raises(rings.RingsError, match="no layout at"):
        run(tmp_path / "absent.gds", spice)


def test_garbled_layout_fails(tmp_path):
    gds, spice = layouts.good(tmp_path)
    gds.write_bytes(b"not a stream file\n" * 10)
    with pytest.raises(rings.RingsError, match="not a readable GDS"):
        run(gds, spice)


def test_truncated_layout_fails(tmp_path):
    gds, spice = layouts.good(tmp_path)
    gds.write_bytes(gds.read_bytes()[:500])
    with pytest.raises(rings.RingsError, match="not a readable GDS"):
        run(gds, spice)


def test_missing_schematic_fails(tmp_path):
    gds, _ = layouts.good(tmp_path)
    with pytest.raises(rings.RingsError, match="no schematic at"):
        run(gds, tmp_path / "absent.spice")


def test_unknown_device_fails(tmp_path):
    with pytest.raises(rings.RingsError, match="no device M9"):
        run(*layouts.good(tmp_path), names=["M1", "M9"])


def test_garbled_schematic_line_fails(tmp_path):
    gds, spice = layouts.good(tmp_path)
    lines = [line.replace(" l=1", "") if line.startswith("XM1_0 ") else line
             for line in spice.read_text().splitlines()]
    spice.write_text("\n".join(lines) + "\n")
    with pytest.raises(rings.RingsError, match="w= and l="):
        run(gds, spice)


def test_schematic_of_another_cell_fails(tmp_path):
    gds, spice = layouts.good(tmp_path)
    spice.write_text(spice.read_text().replace(".subckt good", ".subckt other"))
    with pytest.raises(rings.RingsError, match="holds cell good, the schematic other"):
        run(gds, spice)


def test_no_device_named_fails(tmp_path):
    with pytest.raises(rings.RingsError, match="no input devices"):
        run(*layouts.good(tmp_path), names=[])


def test_command_exit_codes(tmp_path):
    gds, spice = layouts.ring_deleted(tmp_path / "deleted")
    command = [sys.executable, "-m", "poisefilter.rings"]
    failed = subprocess.run(command + [str(gds), str(spice), *PAIR], capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode == 1
    assert "rings: FAIL ring_deleted: M1 at (" in failed.stdout
    broken = subprocess.run(command + [str(tmp_path / "absent.gds"), str(spice), *PAIR], capture_output=True,
                            text=True, cwd=ROOT)
    assert broken.returncode == 2
    assert "rings: error: no layout at" in broken.stderr
    good = subprocess.run(command + [*map(str, layouts.good(tmp_path / "good")), *PAIR], capture_output=True,
                          text=True, cwd=ROOT)
    assert good.returncode == 0
    assert good.stdout.strip().endswith("0 failures, pass")


# choices the check makes

def transistor(x, gate, drain, source, well=0):
    return rings.Transistor(x, 0, well, gate, drain, source, 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_grouping_ignores_order(order):
    fingers = [transistor(1, 10, 1, 2), transistor(2, 10, 2, 1), transistor(3, 10, 1, 2)]
    stack = [transistor(4, 11, 5, 6), transistor(5, 11, 6, 7)]
    dummy = [transistor(6, 2, 1, 1), transistor(7, 2, 7, 7)]
    groups = rings.devices_in_well((fingers + stack + dummy)[::order])
    assert sorted(len(group) for group in groups) == [2, 3]


def test_shorted_pfet_off_the_device_nets_is_a_device():
    groups = rings.devices_in_well([transistor(1, 10, 1, 2), transistor(2, 3, 9, 9)])
    assert sorted(len(group) for group in groups) == [1, 1]


def test_same_gate_without_a_shared_diffusion_is_two_devices():
    groups = rings.devices_in_well([transistor(1, 10, 1, 2), transistor(2, 10, 3, 4)])
    assert len(groups) == 2


def test_shared_diffusion_with_another_gate_is_two_devices():
    groups = rings.devices_in_well([transistor(1, 10, 1, 2), transistor(2, 11, 2, 3)])
    assert len(groups) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_hole_comes_first(order):
    def ring(size):
        outer = db.Polygon(db.Box(-size - 300, -size - 300, size + 300, size + 300))
        outer.insert_hole(db.Box(-size, -size, size, size))
        return outer
    holes = rings._holes(db, [ring(5000), ring(1000)][::order])
    assert [hole.bbox().width() for hole in holes] == [2000, 10000]


# the built blocks, against the generator's own device list

def test_drawn_ota_passes_and_its_input_devices_match_the_schematic(tmp_path):
    comp, source = all_cells()["wlr_ota"]
    gds, spice = tmp_path / "wlr_ota.gds", tmp_path / "wlr_ota.spice"
    write_gds(comp, gds)
    spice.write_text(spice_text(comp, source))
    cell, wells, failures = run(gds, spice, OTA_INPUTS)
    assert (cell, wells, failures) == ("wlr_ota", 4, [])

    _, _, well_list, transistors, _, _ = rings.read_layout(gds)
    inputs = {"INP", "INN"}
    extracted = Counter((t.width_um, t.length_um) for t in transistors if well_list[t.well][1] & inputs)
    drawn = Counter((device.width_nm / 1000, device.length_nm / 1000) for device in comp.devices
                    if device.body in inputs)
    assert extracted == drawn
