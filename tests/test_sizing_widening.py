import tomllib
from pathlib import Path

import pytest

from poisefilter import sizing, spice

from decklog import figures

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "views" / "wlr_ota.spice"

with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
    VCM = tomllib.load(handle)["operating_point"]["vcm_v"]


def gm_deck(cell, offset_v):
    """The dc bench's fixture with an .ac point of I_out over V_d at the crossing that the fit found."""
    text = (ROOT / "benches" / "dc.sp").read_text()
    fixture = text[:text.index(".control")].replace(f"VINP INP 0 {{vcm}}", f"VINP INP 0 dc {{vcm + {offset_v}}} ac 1")
    assert "ac 1" in fixture
    control = "\n".join([".control", "set num_threads=1", "ac lin 1 1 1", "let gm = mag(i(vout))",
                         "set gm = \"$&gm\"", "setplot const", "let gm_ns = $gm * 1e9", "echo \"gm_ns = $&gm_ns\"",
                         ".endc", ".end"])
    return spice.bench_deck(sizing.set_params(fixture + control, vcm=VCM), [cell], "tt", 27)


@pytest.mark.simulation
def test_widening_matches_the_ratio_of_ac_transconductances(tmp_path):
    corners, _ = sizing.limits()
    runner = sizing.Runner(tmp_path, corners, VCM, 0.0)
    widening, with_pair, without_pair = sizing.bump_widening(runner, SCHEMATIC)

    transconductance = {}
    for name, cell, fit in (("with", SCHEMATIC, with_pair), ("without", tmp_path / "wlr_ota_no_bump.spice",
                                                             without_pair)):
        spice.run(tmp_path / f"ac_{name}", gm_deck(cell, fit.crossing_v), [])
        transconductance[name] = figures(tmp_path / f"ac_{name}")["gm_ns"]
        # each .ac point also matches the slope that its own fit read
        assert transconductance[name] * 1e-9 == pytest.approx(fit.gm_s, rel=0.03)

    assert transconductance["without"] / transconductance["with"] == pytest.approx(widening, rel=0.03)
