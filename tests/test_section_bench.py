import math
import re
import tomllib
from pathlib import Path

import pytest

from poisefilter import spice

from decklog import figures

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "views" / "fuse_section.spice"]
PFET = "msky130_fd_pr__pfet_01v8_lvt"

with open(ROOT / "params" / "fuse_section.toml", "rb") as handle:
    SECTION = tomllib.load(handle)
with open(ROOT / "params" / "wlr_ota.toml", "rb") as handle:
    GATE = tomllib.load(handle)["gate_degeneration"]
VA0 = SECTION["operating_point"]["va0_v"]
THERMAL_V = 0.025865  # at 300.15 K, where V_A = V_A0


def without_tones(text):
    """The section bench up to its operating point: the sine runs are cut, which these tests do not read."""
    start = text.index("    * three tones")
    return text[:start] + text[text.index("  end\nend\n.endc", start):]


def section_deck(text):
    return spice.bench_deck(text, CELLS, "tt", 27)


# an oscillating section must fail the stability row

def va0_for_gain(gain):
    """V_A0 for a fuse gain by the near-balance formula g = exp(-V_A/U_T) w1 w2 (w2 - w1)/(w1 + w2)^2, with w1
    and w2 relative to MG's W/L."""
    return THERMAL_V * math.log(va0_gain_factor() / gain)


def va0_gain_factor():
    """w1 w2 (w2 - w1)/(w1 + w2)^2 with w1 and w2 relative to MG's W/L."""
    fuse = SECTION["fuse"]
    gate = GATE["width_um"] * GATE["fingers"] / (GATE["length_um"] * GATE.get("stack", 1))
    w1, w2 = (fuse[f"fingers_{arm}"] * fuse["width_um"] / fuse["length_um"] / gate for arm in ("w1", "w2"))
    return w1 * w2 * (w2 - w1) / (w1 + w2) ** 2


def test_va0_for_gain_gives_the_drawn_point_back():
    # the formula's g at the drawn V_A0; the cascodes leave the drawn section well below it (fuse section note)
    gain = va0_gain_factor() * math.exp(-VA0 / THERMAL_V)
    assert va0_for_gain(gain) == pytest.approx(VA0, abs=1e-9)
    assert va0_for_gain(gain * math.e) == pytest.approx(VA0 - THERMAL_V)


def unstable_run(folder, gain=3.4):
    """The section bench with V_A0 set for g by the near-balance formula: 0.73 mV at the drawn sizes for 3.4, and
    -2.1 mV for 3.8, a drive below VSS that only this test case uses (the design holds V_A0 at 0 V or above)."""
    text = (ROOT / "benches" / "section.sp").read_text()
    unstable = text.replace(f"va0={VA0:g}\n", f"va0={va0_for_gain(gain):.5f}\n", 1)
    assert unstable != text
    spice.run(folder, section_deck(unstable), [])
    return (folder / "deck.log").read_text()


@pytest.mark.simulation
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: on the floorplan for node load the section at g = 3.4 by the near-balance formula had no -90 "
    "degree crossing at 1 kHz at all instead of leading and then crossing, and on the section drawn after the "
    "second sizing run (MB 1.5 um, V_A0 5.75 mV) it reads a crossing with Q of 26.8, since the cascoded arms give "
    "less g than the formula"))
def test_fuse_gain_past_two_leads_before_its_crossing(tmp_path):
    log = unstable_run(tmp_path)
    # its phase leads on the way and then falls through -90 degrees at 1 kHz, at a gain far below any Q
    lead = re.search(r"section: the phase leads by (\S+) degrees below 1 kHz and its crossing has a gain of (\S+),", log)
    assert lead, log
    assert float(lead[1]) > 90
    assert float(lead[2]) < 1e-2
    assert "q_ss" not in figures(tmp_path)
    assert not list(tmp_path.glob("section_*.dat"))


@pytest.mark.simulation
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: on the section drawn after the second sizing run (MB 1.5 um, V_A0 5.75 mV) g = 3.4 by the "
    "near-balance formula reads a -90 degree crossing with Q of 26.8, so the case no longer plants a section past "
    "g = 2; the case at 3.8 below does"))
def test_fuse_gain_past_two_gives_no_figure(tmp_path):
    log = unstable_run(tmp_path)
    assert re.search(r"section: (no -90 degree crossing at 1 kHz|the phase leads by)", log), log
    assert "q_ss" not in figures(tmp_path)
    assert not list(tmp_path.glob("section_*.dat"))


@pytest.mark.simulation
def test_fuse_gain_further_past_two_gives_no_figure(tmp_path):
    log = unstable_run(tmp_path, 3.8)
    assert re.search(r"section: (no -90 degree crossing at 1 kHz|the phase leads by)", log), log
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


# the latch check of the section bench, just inside and just past its -3 dB

@pytest.mark.simulation
@pytest.mark.parametrize("case, passes", [("buffered_rc_m2p9db", True), ("buffered_rc_m3p1db", False)])
def test_dc_gain_below_3db_is_refused(tmp_path, case, passes):
    text = without_tones((ROOT / "benches" / "section.sp").read_text())
    deck = spice.bench_deck(text, [ROOT / "tests" / "cases" / "section" / f"{case}.spice"], "tt", 27)
    spice.run(tmp_path, deck, [])
    printed = figures(tmp_path)
    log = (tmp_path / "deck.log").read_text()
    assert ("section: VOUT does not follow VIN at the searched bias" in log) == (not passes)
    if passes:
        assert printed["q_ss"] == pytest.approx(10 ** (-2.9 / 20) / 2, rel=0.01)
        assert printed["dc_gain_db"] == pytest.approx(-2.9, abs=0.01)
    else:
        assert "q_ss" not in printed


# why the section benches lower GMIN: its default is as large as g_m at the 100 Hz bias

@pytest.mark.simulation
def test_default_gmin_loads_a_follower_at_30pa_but_not_at_3na(tmp_path):
    text = (ROOT / "tests" / "cases" / "section" / "follower_30pa.sp").read_text()
    cells = [ROOT / "views" / "wlr_ota.spice", ROOT / "views" / "follower_integrator.spice"]
    gains = {}
    for current in ("30p", "3n"):
        biased = text.replace("IREF VT VSS 30p", f"IREF VT VSS {current}", 1)
        for name, deck in (("default", biased), ("lowered", biased.replace("\nVDD VDD", "\n.option gmin=1e-15\nVDD VDD", 1))):
            folder = tmp_path / f"{current}_{name}"
            spice.run(folder, spice.bench_deck(deck, cells, "tt", 27), [])
            gains[current, name] = figures(folder)["gain_db"]
    assert gains["30p", "default"] < -3.0
    assert -1.0 < gains["30p", "lowered"] < -0.3
    assert abs(gains["3n", "default"] - gains["3n", "lowered"]) < 0.1


# the phase-lead check of the section bench, on either side of its 45 degrees

@pytest.mark.simulation
@pytest.mark.parametrize("case, passes", [("phase_lead_43deg", True), ("phase_lead_47deg", False)])
def test_phase_lead_above_45_degrees_is_refused(tmp_path, case, passes):
    text = without_tones((ROOT / "benches" / "section.sp").read_text())
    deck = spice.bench_deck(text, [ROOT / "tests" / "cases" / "section" / f"{case}.spice"], "tt", 27)
    spice.run(tmp_path, deck, [])
    log = (tmp_path / "deck.log").read_text()
    assert ("section: the phase leads by" in log) == (not passes)
    assert ("q_ss" in figures(tmp_path)) == passes
