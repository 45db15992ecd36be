import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from poisefilter.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("well_leakage", ROOT / "benches" / "studies" / "well_leakage.py")
well_leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_leakage)

CARD = {"js": 4e-18, "jsw": 5e-18, "n": 1.0, "eg": 1.1, "xti": 3.0, "tref": 30.0}


def test_reads_the_kit_card():
    values = well_leakage.card(well_leakage.model_path())
    assert set(values) == set(well_leakage.CARD_KEYS)
    assert values["tref"] == 30


def test_card_without_a_key_fails(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(".model d d\n+ js = 4e-18\n+ jsw = 5e-18\n+ n = 1.0\n+ eg = 1.1\n+ xti = 3\n")
    with pytest.raises(well_leakage.StudyError, match="no tref"):
        well_leakage.card(path)


def test_saturation_current_at_its_reference_temperature_is_the_card_value():
    assert well_leakage.saturation_current(CARD, 100, 40, 30.0) == pytest.approx(4e-16 + 2e-16)


def test_saturation_current_rises_with_temperature_by_the_junction_law():
    # T/Tnom = 2 at n = 1 gives 2^XTI exp(EG / (k T))
    nominal = 30.0 + well_leakage.KELVIN
    hot = 2 * nominal - well_leakage.KELVIN
    expected = 8 * math.exp(1.1 / (well_leakage.BOLTZMANN_OVER_CHARGE * 2 * nominal))
    assert well_leakage.saturation_current(CARD, 1, 0, hot) == pytest.approx(4e-18 * expected)


@pytest.mark.parametrize("text, message", [("", "expected 'leak VALUE'"), ("leak 1e-12 A", "expected"),
                                           ("leak x", "not a number"), ("leak -1e-12", "not positive")])
def test_garbled_leak_file_fails(tmp_path, text, message):
    path = tmp_path / "leak.dat"
    path.write_text(text)
    with pytest.raises(well_leakage.StudyError, match=message):
        well_leakage.read_leak(path)


def test_missing_leak_file_fails(tmp_path):
    with pytest.raises(well_leakage.StudyError, match="no such file"):
        well_leakage.read_leak(tmp_path / "leak.dat")


def test_input_wells_are_those_drawn():
    """The MW and MB well sizes of the study are n-well polygons of the drawn OTA, each present twice."""
    path = ROOT / "build" / "gds" / "wlr_ota.gds"
    if not path.is_file():
        pytest.fail("build/gds/wlr_ota.gds is missing; run make first")
    layout = db.Layout()
    layout.read(str(path))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    drawn = [(round(p.area() * layout.dbu ** 2, 1), round(p.perimeter() * layout.dbu, 1)) for p in wells.each()]
    for well in well_leakage.INPUT_WELLS:
        assert drawn.count((well["area_um2"], well["perimeter_um"])) == 2, well


# second simulation: the kit's diode in ngspice against the hand value

@pytest.mark.simulation
def test_hand_value_agrees_with_the_kit_diode(tmp_path):
    values = well_leakage.card(well_leakage.model_path())
    deck = well_leakage.deck(well_leakage.model_path(), temp_c=30.0)
    well_leakage.spice.run(tmp_path / "tref", deck, ["leak.dat"])
    assert well_leakage.read_leak(tmp_path / "tref" / "leak.dat") == pytest.approx(
        well_leakage.node_hand(values, temp_c=30.0), rel=0.02)
    # at 85 C ngspice's temperature law reads 1.32 times the textbook one, well inside a factor of 2
    hot = well_leakage.simulated(tmp_path / "hot")
    assert hot / well_leakage.node_hand(values) == pytest.approx(1.32, abs=0.1)
