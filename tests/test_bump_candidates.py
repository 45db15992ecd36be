import copy
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest
import sympy

from poisefilter import cubic
from poisefilter.build import load
from poisefilter.cubic import CubicError, eq4, eq4_k, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bump"
SCRIPT = ROOT / "benches" / "studies" / "bump_candidates.py"

spec = importlib.util.spec_from_file_location("bump_candidates", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
Row, RunError, PickError = study.Row, study.RunError, study.PickError

# binary steps, so that window edges land exactly on points
STEP = 1 / 64
GRID = np.arange(-64, 65) * STEP


# eq. (4)

def test_eq4_at_zero_bump_is_tanh():
    x = np.linspace(-2, 2, 41)
    assert eq4(x, 0.0) == pytest.approx(np.tanh(x), abs=1e-15)


@pytest.mark.parametrize("w", [0.0, 1.0, 1.86, 2.0, 3.5])
def test_eq4_cubic_term_matches_its_series(w):
    x = sympy.symbols("x")
    series = sympy.series(sympy.sinh(2 * x) / (1 + sympy.Rational(w) / 2 + sympy.cosh(2 * x)), x, 0, 5).removeO()
    c1, c3 = series.coeff(x, 1), series.coeff(x, 3)
    assert eq4_k(w) == pytest.approx(float(c3 / c1 ** 3), abs=1e-12)


def test_eq4_cubic_term_at_the_ends():
    assert eq4_k(0) == pytest.approx(-1 / 3, abs=1e-15)
    assert eq4_k(2) == 0


# extraction on known curves

def fine_curve(function):
    x = np.linspace(-0.1, 0.1, 201)
    return x, function(x)


def test_eq4_at_w_2_has_no_cubic_term():
    terms = extract(*fine_curve(lambda x: eq4(x, 2.0)), 0.05)
    assert terms.c1 == pytest.approx(2 / 3, rel=1e-6)
    assert abs(terms.c3) <= 1e-6 * terms.c1
    assert abs(terms.k) <= 1e-6


def test_tanh_gives_minus_a_third():
    terms = extract(*fine_curve(np.tanh), 0.05)
    assert terms.c1 == pytest.approx(1.0, rel=1e-6)
    assert terms.k == pytest.approx(-1 / 3, abs=1e-6)


def test_offset_and_scale_do_not_change_k():
    vd = np.linspace(-0.3, 0.3, 601)
    terms = extract(vd, np.tanh((vd - 0.03) / 0.8), 0.04)
    assert terms.crossing_v == pytest.approx(0.03, abs=1e-6)
    assert terms.c1 == pytest.approx(1 / 0.8, rel=1e-5)
    assert terms.k == pytest.approx(-1 / 3, abs=1e-5)


def test_even_part_stays_out_of_the_odd_terms():
    # crossing between two points, so the data alone is not symmetric about it
    vd = np.linspace(-0.5, 0.5, 101) + 0.0037
    odd = extract(vd, np.tanh(vd), 0.2)
    skewed = extract(vd, np.tanh(vd) + 0.3 * vd ** 2 * (1 - np.tanh(vd) ** 2), 0.2)
    assert skewed.k == pytest.approx(odd.k, abs=2e-3)


def test_descending_curve_gives_the_same_terms():
    vd, y = fine_curve(np.tanh)
    forward, backward = extract(vd, y, 0.05), extract(vd[::-1], y[::-1], 0.05)
    assert backward.k == pytest.approx(forward.k, abs=1e-12)


# extraction limits, just past and just inside

@pytest.mark.parametrize("offset, points", [(0.0, 11), (STEP / 2, 10)])
def test_points_in_the_window(offset, points):
    y = np.tanh(GRID - offset)
    if points < cubic.MIN_POINTS:
        with pytest.raises(CubicError, match=f"{points} points in the window"):
            extract(GRID, y, 5 * STEP)
    else:
        assert extract(GRID, y, 5 * STEP).points == points


@pytest.mark.parametrize("half_width, covered", [(1.0, True), (1.0 + STEP, False)])
def test_window_must_be_covered(half_width, covered):
    if covered:
        assert extract(GRID, np.tanh(GRID), half_width).points == len(GRID)
    else:
        with pytest.raises(CubicError, match="does not cover"):
            extract(GRID, np.tanh(GRID), half_width)


# extraction refusals

@pytest.mark.parametrize("vd, y, message", [
    (None, np.tanh(GRID), "no curve"),
    (GRID, None, "no curve"),
    (GRID, ["0.1", "abc"] * 64 + ["0"], "not a number"),
    (GRID, np.where(GRID == 0.5, math.nan, np.tanh(GRID)), "not finite"),
    (GRID, np.tanh(GRID[:-1]), "one length"),
    (np.r_[GRID, 0.5], np.r_[np.tanh(GRID), 0.4], "repeats"),
    (GRID, np.tanh(GRID) + 2, "no rising zero crossing"),
    (GRID, -np.tanh(GRID), "no rising zero crossing"),
    (GRID, np.sin(8 * GRID), "crosses zero 5 times"),
])
def test_bad_curve_fails(vd, y, message):
    with pytest.raises(CubicError, match=message):
        extract(vd, y, 0.2)


@pytest.mark.parametrize("half_width", [0.0, -0.1, math.nan])
def test_bad_window_fails(half_width):
    with pytest.raises(CubicError, match="half-width"):
        extract(GRID, np.tanh(GRID), half_width)


# netlist

@pytest.fixture
def sizes():
    return load("wlr_ota")


def devices(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(f"X{prefix}_")]


@pytest.mark.parametrize("candidate, source", [("1", "vc"), ("2", "a1"), ("3", "a3")])
def test_mb1_source_per_candidate(sizes, candidate, source):
    mb1 = devices(study.core_netlist(sizes, candidate), "MB1")
    assert mb1 and {words[3] for words in mb1} == {source}


def test_core_without_bump_has_no_bump_devices(sizes):
    text = study.core_netlist(sizes, "none")
    assert not devices(text, "MB1") + devices(text, "MB2") + devices(text, "MS3")
    assert "VBUMP" not in text


@pytest.mark.parametrize("candidate", study.CANDIDATES)
def test_deck_has_no_multiplier(sizes, candidate):
    deck = study.bench_deck(sizes, candidate, "tt", 27)
    assert not re.search(r"\bm\s*=", deck, re.IGNORECASE)
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("candidate", ["1", "2", "3"])
def test_probes_sit_on_the_tail_and_the_bump_branch(sizes, candidate):
    lines = study.core_netlist(sizes, candidate).splitlines()
    assert "VMT mt vc 0" in lines
    assert f"VBUMP b2 {study.PROBE_RETURN[candidate]} 0" in lines
    assert {words[1] for words in devices("\n".join(lines), "MB2")} == {"b2"}


def test_sizes_come_from_the_params(sizes):
    changed = copy.deepcopy(sizes)
    changed["bump"].update(width_um=1.5, fingers=3)
    changed["bias"]["length_um"] = 5.0
    changed["operating_point"]["vcm_v"] = 0.7
    deck = study.bench_deck(changed, "3", "tt", 27)
    mb1 = devices(deck, "MB1")
    assert len(mb1) == 3 and {words[6] for words in mb1} == {"w=1.5"}
    assert {words[7] for words in devices(deck, "MT") + devices(deck, "MR")} == {"l=5"}
    assert "vcm=0.7" in deck


def test_total_width_is_width_times_fingers(sizes):
    text = study.core_netlist(sizes, "3")
    for name, group in [("MB1", "bump"), ("MG1", "gate_degeneration"), ("MS3", "bump_diode")]:
        total = sum(float(words[6].removeprefix("w=")) for words in devices(text, name))
        assert total == pytest.approx(sizes[group]["width_um"] * sizes[group]["fingers"])


def test_unknown_candidate_fails(sizes):
    with pytest.raises(ValueError, match="unknown candidate '4'"):
        study.core_netlist(sizes, "4")


# run folders

def test_good_folder_gives_figures():
    row = study.measure(CASES / "good", "3")
    assert not row.failure
    assert row.share == pytest.approx(1 / 3, rel=1e-9)
    assert row.hand_widening == pytest.approx(1.5, rel=1e-9)
    assert row.k == pytest.approx(0.0, abs=5e-3)


@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("empty", "empty file"),
    ("garbled", ":31: not a number"),
    ("short_row", ":31: 10 columns"),
    ("old_header", "header is"),
])
def test_bad_folder_fails(name, message):
    with pytest.raises(RunError, match=message):
        study.measure(CASES / name, "3")


def test_failed_fit_is_kept_with_its_reason(tmp_path):
    # flat I_out, so the dc fit finds no sign change
    lines = (CASES / "good" / "sweep.dat").read_text().splitlines()
    flat = [lines[0]] + [" ".join(words[:3] + ["1.0e-12"] + words[4:]) for words in map(str.split, lines[1:])]
    (tmp_path / "sweep.dat").write_text("\n".join(flat) + "\n")
    row = study.measure(tmp_path, "1")
    assert "does not change sign" in row.failure
    assert row.share == pytest.approx(1 / 3, rel=1e-9)


def test_run_that_cannot_start_fails(tmp_path):
    with pytest.raises(RunError, match="nokit"):
        study.run_all(tmp_path, ["none", "3"], process="nokit")


# pick rule

def fitted(name, widening, k):
    return Row(name, share=0.3, vl_v=widening, k=k, widening=widening)


def test_distance_runs_from_eq4_to_the_core():
    assert fitted("3", 1.5, 0.0).distance == 0
    assert fitted("3", 1.0, -1 / 3).distance == pytest.approx(2.0)
    assert fitted("3", 1.75, 1 / 6).distance == pytest.approx(1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_closer_candidate_is_picked(flip):
    near, far = fitted("3", 1.45, 0.05), fitted("2", 1.2, -0.1)
    rows = [far, near] if flip else [near, far]
    assert study.pick(rows).name == "3"


@pytest.mark.parametrize("flip", [False, True])
def test_failed_candidate_is_never_picked(flip):
    failed = Row("1", share=0.3, vl_v=1.5, k=0.0, widening=1.5, failure="I_out swings 0.060 I_B")
    other = fitted("2", 1.1, -0.3)
    rows = [other, failed] if flip else [failed, other]
    assert study.pick(rows).name == "2"


def test_only_failed_candidates_pick_nothing():
    rows = [fitted("none", 1.0, -0.16), Row("1", share=0.98, failure="I_out swings 0.060 I_B")]
    with pytest.raises(PickError, match="no candidate has a fit"):
        study.pick(rows)


def test_reference_is_never_picked():
    rows = [fitted("none", 1.5, 0.0), fitted("2", 1.1, -0.3)]
    assert study.pick(rows).name == "2"


def test_tie_goes_to_the_first_listed():
    assert study.pick([fitted("2", 1.4, 0.0), fitted("3", 1.6, 0.0)]).name == "2"
    assert study.pick([fitted("3", 1.6, 0.0), fitted("2", 1.4, 0.0)]).name == "3"


def test_distance_that_is_not_finite_fails():
    with pytest.raises(PickError, match="distance"):
        study.pick([fitted("3", math.nan, 0.0), fitted("2", 1.1, -0.3)])


def test_widening_is_over_the_reference():
    rows = study.widen([Row("none", 0.0, vl_v=0.8, k=-0.16), Row("3", 0.32, vl_v=1.2, k=0.3),
                        Row("1", 0.98, failure="swing")])
    assert [row.widening for row in rows[:2]] == pytest.approx([1.0, 1.5])
    assert math.isnan(rows[2].widening) and rows[2].failure == "swing"


def test_reference_without_a_fit_fails():
    with pytest.raises(PickError, match="reference 'none' has no fit"):
        study.widen([Row("none", 0.0, failure="swing"), Row("3", 0.32, vl_v=1.2, k=0.3)])
    with pytest.raises(PickError, match="no run of the reference"):
        study.widen([Row("3", 0.32, vl_v=1.2, k=0.3)])


def test_hand_widening_from_the_share():
    assert Row("3", 1 / 3).hand_widening == pytest.approx(1.5)
    assert Row("1", 1.0).hand_widening == math.inf


# script exit

def test_script_fails_on_a_failed_run(monkeypatch, capsys):
    def broken(*args):
        raise RunError("candidate 2: ngspice failed")

    monkeypatch.setattr(study, "run_all", broken)
    assert study.main(["--out", "unused"]) == 1
    assert capsys.readouterr().out == ""


def test_script_fails_when_nothing_can_be_picked(monkeypatch, capsys):
    rows = [Row("none", 0.0, vl_v=0.8, k=-0.16), Row("1", 0.98, failure="swing"), Row("3", 0.3, failure="swing")]
    monkeypatch.setattr(study, "run_all", lambda *args: rows)
    assert study.main(["--out", "unused"]) == 1
    assert "picked" not in capsys.readouterr().out


def test_script_names_the_pick(monkeypatch, capsys):
    rows = [Row("none", 0.0, vl_v=0.8, k=-0.16), Row("2", 0.0, vl_v=0.56, k=-0.27), Row("3", 0.32, vl_v=1.12, k=0.3)]
    monkeypatch.setattr(study, "run_all", lambda *args: rows)
    assert study.main(["--out", "unused"]) == 0
    assert "picked candidate 3" in capsys.readouterr().out


# simulation

@pytest.mark.simulation
def test_widening_follows_the_measured_share(tmp_path):
    reference, candidate = study.widen(study.run_all(tmp_path, ["none", "3"], "tt", 27.0))
    assert not reference.failure and not candidate.failure
    assert candidate.widening - 1 == pytest.approx(candidate.hand_widening - 1, rel=0.35)
