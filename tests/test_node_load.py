import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("node_load", ROOT / "benches" / "studies" / "node_load.py")
node_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(node_load)

NETLIST = """* flat test netlist
.subckt cell A B VSS
C1 A VSS 10f
C2 B A 2.5e-15
C3 VSS A 1.5f
X1 A g VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=120.5 pd=800 as=2 ps=9 w=12 l=2
X2 VSS g A VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=3.5 ps=9 w=12 l=2
X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
.ends
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_sums_each_kind_of_load(tmp_path):
    load = node_load.loads(write(tmp_path), ["A"])["A"]
    assert sum(load.wiring_f.values()) == pytest.approx(14e-15)
    assert load.wiring_f["VSS"] == pytest.approx(11.5e-15)
    assert load.wiring_f["B"] == pytest.approx(2.5e-15)
    assert load.diffusion_um2 == pytest.approx(124.0)
    assert load.mim_um2 == pytest.approx(23.04)


def test_neighbour_is_read_from_either_side(tmp_path):
    load = node_load.loads(write(tmp_path), ["B"])["B"]
    assert dict(load.wiring_f) == pytest.approx({"A": 2.5e-15})


@pytest.mark.parametrize("text, unit", [("10f", 1e-14), ("0.01p", 1e-14), ("1e-14", 1e-14), ("2meg", 2e6),
                                        ("3k", 3e3)])
def test_numbers_take_their_suffix(text, unit):
    assert node_load.number(text, "here") == pytest.approx(unit)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("C2 B A 2.5e-15", "C2 B A 2.5x"))
    with pytest.raises(node_load.LoadError, match="cell.spice:4: not a number"):
        node_load.loads(path, ["A"])


def test_net_that_is_not_there_fails(tmp_path):
    with pytest.raises(node_load.LoadError, match="no capacitor, transistor or MIM on Z"):
        node_load.loads(write(tmp_path), ["A", "Z"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(node_load.LoadError, match="no such file"):
        node_load.loads(tmp_path / "none.spice", ["A"])
