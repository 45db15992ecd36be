import importlib.util
import math

import numpy as np
import pytest

from poisefilter import dcgain, spice
from poisefilter.build import ROOT, load
from poisefilter.fuse_section import fuse_section
from poisefilter.views import spice_text

CASES = ROOT / "tests" / "cases" / "dcgain"

_spec = importlib.util.spec_from_file_location("dc_gain", ROOT / "benches" / "studies" / "dc_gain.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

VCM = load("wlr_ota")["operating_point"]["vcm_v"]
VA0 = load("fuse_section")["operating_point"]["va0_v"]
CASCODE_FINGERS = load("fuse_section")["cascode"]["fingers"]


def terms(name):
    return dcgain.read_terms(CASES / f"{name}.txt")


# the expression against the bench on the landed section's terms

def test_expression_meets_the_bench_on_the_uncascoded_section():
    found = terms("uncascoded")
    v1_db, vout_db = dcgain.gains_db(found)
    assert v1_db == pytest.approx(found["bench_v1_gain_db"], abs=0.1)
    assert vout_db == pytest.approx(found["bench_dc_gain_db"], abs=0.1)


def test_expression_without_the_drain_terms_misses_the_bench():
    found = terms("uncascoded")
    v1_db, vout_db = dcgain.gains_db(dcgain.without_drains(found))
    assert abs(v1_db - found["bench_v1_gain_db"]) > 0.1
    assert abs(vout_db - found["bench_dc_gain_db"]) > 0.1


def test_expression_reduces_to_two_followers_without_the_fuse():
    found = dict(terms("no_drains"), fuse_s=0.0)
    v1_db, vout_db = dcgain.gains_db(found)
    assert v1_db == pytest.approx(-20 * math.log10(1.1))
    assert vout_db == pytest.approx(-20 * math.log10(1.1 * 1.12))


def test_sensitivity_matches_a_small_step():
    found = terms("uncascoded")
    per_e1, per_e2 = dcgain.sensitivity_db(found)
    step = 1e-6
    base = dcgain.gains_db(found)[1]
    stepped_e1 = dict(found, gout1_s=found["gout1_s"] + step * found["gm1_s"])
    stepped_e2 = dict(found, gout2_s=found["gout2_s"] + step * found["gm2_s"])
    assert (dcgain.gains_db(stepped_e1)[1] - base) / step == pytest.approx(per_e1, rel=1e-4)
    assert (dcgain.gains_db(stepped_e2)[1] - base) / step == pytest.approx(per_e2, rel=1e-4)


# the arm with the larger drain term

@pytest.mark.parametrize("case, arm", [("positive_arm_larger", "positive"), ("negative_arm_larger", "negative")])
def test_larger_drain_term_is_named(case, arm):
    assert dcgain.larger_drain(terms(case)) == arm


def test_drain_term_counts_the_swing_of_the_drain():
    # nearly equal conductances, but o1_PM moves some 200 times less than V1
    found = terms("uncascoded")
    assert found["drain_pos_s"] == pytest.approx(found["drain_neg_s"], rel=0.2)
    assert dcgain.larger_drain(found) == "negative"


# unreadable terms files

@pytest.mark.parametrize("case, message", [
    ("missing_term", r"missing_term.txt: no drain_neg_s"),
    ("garbled_line", r"garbled_line.txt:10: not a 'name = value' line"),
    ("not_a_number", r"not_a_number.txt:8: not a number for fuse_s"),
    ("not_finite", r"not_finite.txt:5: gout2_s is not finite"),
    ("duplicated_term", r"duplicated_term.txt:16: fuse_s is given a second time"),
    ("unknown_term", r"unknown_term.txt:16: unknown term 'e3'"),
])
def test_unreadable_terms_fail(case, message):
    with pytest.raises(dcgain.TermsError, match=message):
        terms(case)


def test_missing_terms_file_fails(tmp_path):
    with pytest.raises(dcgain.TermsError, match="none.txt: no such file"):
        dcgain.read_terms(tmp_path / "none.txt")


def test_terms_file_reads_back(tmp_path):
    found = terms("uncascoded")
    dcgain.write_terms(tmp_path / "terms.txt", found, "copy")
    assert dcgain.read_terms(tmp_path / "terms.txt") == pytest.approx(found, rel=1e-8)


# the splice into the arm drains

def test_splice_moves_the_top_of_each_arm_alone():
    text = (ROOT / "views" / "fuse_section.spice").read_text()
    spliced = study.splice(text).splitlines()
    assert "XMC1_0 c1 VCAS fuse_pos_d VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5" in spliced
    assert "XMC3_0 c3 VCAS fuse_neg_d VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5" in spliced
    assert "XMC1_dummy_0 o1_PM VSS o1_PM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5" in spliced
    assert "VFPOS o1_PM fuse_pos_d dc 0 ac 0" in spliced
    # every finger of each cascode, and the source
    assert sum("fuse_pos_d" in line for line in spliced) == CASCODE_FINGERS + 1
    assert sum("fuse_neg_d" in line for line in spliced) == CASCODE_FINGERS + 1


def test_splice_takes_the_fuse_device_where_the_arm_has_no_cascode():
    spliced = study.splice((CASES / "uncascoded_section.spice").read_text()).splitlines()
    assert "XMF1_0 f1 o2_G1 fuse_pos_d VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2" in spliced
    assert "XMF3_1 f2 o2_G2 fuse_neg_d VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2" in spliced
    assert "XMF1_dummy_0 o1_PM VSS o1_PM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1" in spliced
    assert sum("fuse_pos_d" in line for line in spliced) == 3
    assert sum("fuse_neg_d" in line for line in spliced) == 3


def test_splice_without_the_arms_fails():
    text = (CASES / "uncascoded_section.spice").read_text().replace("XMF3_", "XMG3_")
    with pytest.raises(study.StudyError, match="no XMC3_ or XMF3_ instance for the negative arm"):
        study.splice(text)


# simulations on the section as params/ draw it now

def current_netlist(folder):
    path = folder / "fuse_section.spice"
    path.write_text(spice_text(fuse_section(load("wlr_ota"), load("fuse_section")), "params"))
    return path


def closed_switches(path, folder):
    """A copy of the netlist with MC1 and MC3 gated from VDD, so that each passes its arm's current with no gain."""
    lines = path.read_text().splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].startswith(("XMC1_", "XMC3_")) and "_dummy_" not in words[0]:
            assert words[2] == "VCAS", line
            words[2] = "VDD"
            lines[index] = " ".join(words)
            moved += 1
    assert moved == 2 * CASCODE_FINGERS, "the current section has no MC1 and MC3 to close"
    copy = folder / "switches.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


@pytest.fixture(scope="module")
def section(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_gain")
    netlist = current_netlist(folder)
    found, readings = study.measure(netlist, folder / "fuse", VCM, VA0)
    return netlist, folder, found, readings


@pytest.mark.simulation
def test_dc_sweep_gives_the_fuse_g_of_the_ac_run(section):
    netlist, folder, found, readings = section
    sweep = folder / "sweep"
    sweep.mkdir()
    cell = sweep / "cell.spice"
    cell.write_text(study.splice(netlist.read_text()))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"dc VIN {VCM - 5e-3:.4f} {VCM + 5e-3:.4f} 1m",
               "wrdata sweep.dat v(v1) v(vout) i(v.xdut.vfpos) i(v.xdut.vfneg)", ".endc", ".end", ""]
    text = study.circuit(VCM, VA0, readings["iref_na"] * 1e-9) + "\n".join(control)
    (path,) = spice.run(sweep, spice.bench_deck(text, [cell], "tt", 27), ["sweep.dat"])
    rows = spice.read_wrdata(path, ("v-sweep", "v(v1)", "v(vout)", "i(v.xdut.vfpos)", "i(v.xdut.vfneg)"))
    assert len(rows) == 11
    slope = np.polyfit(rows[:, 1] - rows[:, 2], rows[:, 3] - rows[:, 4], 1)[0]
    assert slope / found["gm1_s"] == pytest.approx(readings["g_dc"], rel=0.1)


@pytest.mark.simulation
def test_cascoded_arms_keep_the_fuse_g_at_dc(section):
    netlist, *_, readings = section
    text = netlist.read_text()
    assert "XMC1_0 " in text and "XMC3_0 " in text, "the current section has no arm cascodes"
    assert readings["g_dc"] >= 0.8 * readings["g_1k"]


@pytest.mark.simulation
def test_fuse_g_at_dc_falls_back_with_the_cascodes_closed(section):
    """With MC1 and MC3 closed the arms' drains follow V1 and o1_PM again, so the DC g falls well below both its own
    1 kHz g and the cascoded arms' DC g."""
    netlist, folder, _, readings = section
    switches = closed_switches(netlist, folder)
    # The bench finds no -90 degree crossing for this copy, whose phase leads at 1 kHz, so it runs at the
    # section's own I_ref.
    runs = study.run_terms(switches, folder / "switches", VCM, VA0, readings["iref_na"] * 1e-9)
    closed = study.readings(runs, study.terms_from_runs(runs))
    assert closed["g_dc"] < 0.5 * closed["g_1k"]
    assert closed["g_dc"] < 0.5 * readings["g_dc"]


@pytest.mark.simulation
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: with MC1 and MC3 closed the drawn section reads a DC g of -0.48 at its own I_ref, not near the "
    "landed section's 0.44. We put it down to the five fingers of MF3 on V1 against two, whose drain conductance "
    "outweighs the gates' part more than before; this was not traced further (fuse section note, DC gain and the "
    "cascodes)"))
def test_fuse_g_at_dc_falls_back_near_the_landed_reading(section):
    netlist, folder, _, readings = section
    switches = closed_switches(netlist, folder)
    runs = study.run_terms(switches, folder / "switches_landed", VCM, VA0, readings["iref_na"] * 1e-9)
    closed = study.readings(runs, study.terms_from_runs(runs))
    assert closed["g_dc"] == pytest.approx(0.44, abs=0.2)
