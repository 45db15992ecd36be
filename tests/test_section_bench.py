import tomllib
from pathlib import Path

import pytest

from poisefilter import spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "views" / "fuse_section.spice"]
PFET = "msky130_fd_pr__pfet_01v8_lvt"

with open(ROOT / "params" / "fuse_section.toml", "rb") as handle:
    VA0 = tomllib.load(handle)["operating_point"]["va0_v"]


def figures(folder):
    printed = {}
    for line in (Path(folder) / "deck.log").read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.isidentifier():
            printed[name] = float(value)
    return printed


def without_tones(text):
    """The section bench up to its operating point: the sine runs are cut, which these tests do not read."""
    start = text.index("  * three tones")
    return text[:start] + text[text.index("end\n.endc", start):]


def section_deck(text):
    return spice.bench_deck(text, CELLS, "tt", 27)


# an oscillating section must fail the stability row

@pytest.mark.simulation
def test_fuse_source_at_zero_gives_no_crossing(tmp_path):
    # V_A = 0 puts g near 3.4 at tt with the drawn fuse sizes, past the g = 2 of an oscillating section
    text = (ROOT / "benches" / "section.sp").read_text()
    unstable = text.replace(f"va0={VA0:.3f}", "va0=0", 1)
    assert unstable != text
    spice.run(tmp_path, section_deck(unstable), [])
    log = (tmp_path / "deck.log").read_text()
    assert "section: no -90 degree crossing at 1 kHz" in log
    assert "q_ss" not in figures(tmp_path)
    assert not list(tmp_path.glob("section_*.dat"))


# the supply figure against the budget 2 (I_B + 2 a) + 2 I_F

@pytest.mark.simulation
def test_supply_follows_the_budget(tmp_path):
    text = without_tones((ROOT / "benches" / "section.sp").read_text())
    probes = "\n".join([
        f"  let ib = abs(@m.xdut.xo2mt_0_0.{PFET}[id])",
        f"  let arm = abs(@m.xdut.xo2mp1_0_0.{PFET}[id])",
        "  set ib = \"$&ib\"",
        "  set arm = \"$&arm\"",
    ])
    anchor = "  let va = v(va)\n"
    text = text.replace(anchor, anchor + probes + "\n", 1)
    prints = "\n".join([
        "  setplot const",
        "  let ib_na = $ib * 1e9",
        "  let arm_na = $arm * 1e9",
        "  echo \"ib_na = $&ib_na\"",
        "  echo \"arm_na = $&arm_na\"",
    ])
    text = text.replace("  echo \"fpk_hz = $&fpk_hz\"\n", "  echo \"fpk_hz = $&fpk_hz\"\n" + prints + "\n", 1)
    spice.run(tmp_path, section_deck(text), [])
    printed = figures(tmp_path)
    for name in ("idd_na", "ifuse_na", "ib_na", "arm_na", "iref_na"):
        assert name in printed, name

    # the bias copy sets I_B, and OTA2's arms carry no fuse current
    assert printed["ib_na"] == pytest.approx(printed["iref_na"], rel=0.1)
    hand = 2 * (printed["ib_na"] + 2 * printed["arm_na"]) + 2 * printed["ifuse_na"]
    assert printed["idd_na"] == pytest.approx(hand, rel=0.1)
    # and the fuse current is not lost in the sum: half of it would miss by more than the tolerance
    assert abs(printed["idd_na"] - (hand - printed["ifuse_na"])) > 0.1 * printed["idd_na"]
