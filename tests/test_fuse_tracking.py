import importlib.util
from pathlib import Path

import pytest

from poisefilter import spice
from poisefilter.build import load

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fuse_tracking", ROOT / "benches" / "studies" / "fuse_tracking.py")
fuse_tracking = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fuse_tracking)

GOOD = "tracking\n0 1e-9\n1 2e-9\n2 4e-9\n"
GATE = load("wlr_ota")["gate_degeneration"]
GATE_RATIO = GATE["width_um"] * GATE["fingers"] / GATE["length_um"]


def write(tmp_path, text):
    path = tmp_path / "tracking.dat"
    path.write_text(text)
    return path


def test_reads_every_length(tmp_path):
    assert fuse_tracking.read_currents(write(tmp_path, GOOD)) == [1e-9, 2e-9, 4e-9]


@pytest.mark.parametrize("text, message", [
    ("", "tracking"),
    (GOOD.replace("2 4e-9\n", ""), "expected 0 to 2"),
    (GOOD.replace("1 2e-9", "1 2e-9 A"), "index and a value"),
    (GOOD.replace("1 2e-9", "1 2e-9x"), "not a number"),
    (GOOD.replace("0 1e-9", "0 0"), "not positive"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(fuse_tracking.StudyError, match=message):
        fuse_tracking.read_currents(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(fuse_tracking.StudyError, match="no such file"):
        fuse_tracking.read_currents(tmp_path / "tracking.dat")


def test_ratio_is_one_at_mg_current_density():
    # MG carries MG_CURRENT at its drawn W/L, so a 12/L finger at the same density carries (12/L)/(W/L of MG) of it
    currents = [fuse_tracking.MG_CURRENT * (12 / length) / GATE_RATIO for length in fuse_tracking.LENGTHS_UM]
    assert fuse_tracking.ratios(currents, GATE, 12) == pytest.approx([1.0] * len(currents))
    assert fuse_tracking.ratios([2 * current for current in currents], GATE, 12) == pytest.approx([2.0] * len(currents))


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_least_and_greatest_in_either_order(order):
    by_corner = dict(list({"tt": [1.0, 2.0], "a": [0.8, 2.4], "b": [1.3, 1.9]}.items())[::order])
    lows, highs = fuse_tracking.spread(by_corner)
    assert lows == pytest.approx([-0.2, -0.05])
    assert highs == pytest.approx([0.3, 0.2])


def test_spread_needs_the_reference_corner():
    with pytest.raises(fuse_tracking.StudyError, match="reference corner tt"):
        fuse_tracking.spread({"ss": [1.0], "ff": [1.1]})


# second simulation: a finger of MG's own size follows MG at its current density

# A 12 um finger at MG's length reads 1.37 at tt against the 2.94 um MG, since the narrow MG carries less current
# per unit W/L (1.03 against the old 10.5 um MG). So the finger takes MG's width as well, which leaves only
# its 0.3 V drain against MG's diode.
@pytest.mark.simulation
def test_finger_of_mg_size_reads_one(tmp_path, monkeypatch):
    monkeypatch.setattr(fuse_tracking, "LENGTHS_UM", (GATE["length_um"],))
    deck = fuse_tracking.deck("tt", 27, GATE, GATE["width_um"])
    (path,) = spice.run(tmp_path, deck, ["tracking.dat"])
    ratios = fuse_tracking.ratios(fuse_tracking.read_currents(path), GATE, GATE["width_um"])
    assert ratios == pytest.approx([1.0], abs=0.03)
