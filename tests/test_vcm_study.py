import dataclasses
import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

from poisefilter import dcfit, spice
from poisefilter.build import load
from poisefilter.ota import wlr_ota

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vcm"

_spec = importlib.util.spec_from_file_location("vcm_study", ROOT / "benches" / "studies" / "vcm_study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

Candidate = study.Candidate


def run_folder(tmp_path, dc="dc.dat", leak="leak.dat", follower="follower.dat"):
    for name, target in ((dc, study.DC_FILE), (leak, study.LEAK_FILE), (follower, study.FOLLOWER_FILE)):
        if name is not None:
            shutil.copy(CASES / name, tmp_path / target)
    return tmp_path


def chosen_level(candidates):
    chosen, _ = study.choose(candidates)
    return chosen.vcm_v


# choice rule, limits

@pytest.mark.parametrize("rms, passes", [(0.045, True), (0.0451, False), (math.nan, False)])
def test_fit_margin(rms, passes):
    candidates = [Candidate(0.50, None, 1.0, 80.0, rms), Candidate(0.55, None, 1.0, 80.0, 0.01)]
    chosen, reasons = study.choose(candidates)
    assert (chosen.vcm_v == 0.50) == passes
    assert bool(reasons[0.50]) != passes


@pytest.mark.parametrize("leak_pa, passes", [(8.0, True), (9.0, False), (8.01, False), (-9.0, False), (-8.0, True)])
def test_leakage_limit(leak_pa, passes):
    candidates = [Candidate(0.50, None, leak_pa, 80.0), Candidate(0.55, None, 1.0, 80.0)]
    assert chosen_level(candidates) == (0.50 if passes else 0.55)


@pytest.mark.parametrize("offset_mv, passes", [(100.0, True), (100.01, False), (-100.0, True), (-100.01, False)])
def test_follower_limit_is_a_margin_over_the_least(offset_mv, passes):
    candidates = [Candidate(0.50, None, 1.0, offset_mv), Candidate(0.55, None, 1.0, 80.0)]
    chosen, reasons = study.choose(candidates)
    assert chosen.vcm_v == (0.50 if passes else 0.55)
    assert bool(reasons[0.50]) is not passes


def test_least_offset_counts_its_magnitude():
    # -60 mV is the least magnitude, so the limit is 75 mV and 80 mV fails
    candidates = [Candidate(0.50, None, 1.0, 80.0), Candidate(0.55, None, 1.0, -60.0)]
    assert chosen_level(candidates) == 0.55


# choice rule, order

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_passing_level_in_either_order(order):
    candidates = [Candidate(0.50, None, 2.0, 90.0), Candidate(0.60, None, 1.0, 80.0)][::order]
    assert chosen_level(candidates) == 0.50


@pytest.mark.parametrize("order", [1, -1])
def test_least_offset_found_in_either_order(order):
    candidates = [Candidate(0.50, None, 1.0, 120.0), Candidate(0.55, None, 1.0, 100.0),
                  Candidate(0.60, None, 1.0, 80.0)][::order]
    chosen, reasons = study.choose(candidates)
    assert chosen.vcm_v == 0.55
    assert "above 1.25 x 80.0 mV" in reasons[0.50][0]


# choice rule, refusals

def test_failed_fit_is_never_chosen():
    candidates = [Candidate(0.50, "I_out has no rising zero crossing in the window", 0.1, 50.0),
                  Candidate(0.55, None, 1.0, 60.0)]
    chosen, reasons = study.choose(candidates)
    assert chosen.vcm_v == 0.55
    assert "dc fit refused" in reasons[0.50][0]


def test_failed_fit_everywhere_leaves_no_choice():
    candidates = [Candidate(level, "tanh fit did not converge", 1.0, 80.0) for level in (0.50, 0.55)]
    with pytest.raises(study.NoChoice, match="no V_CM passes"):
        study.choose(candidates)


def test_no_passing_point_raises():
    candidates = [Candidate(0.50, None, 9.0, 80.0), Candidate(0.55, None, 1.0, 120.0)]
    with pytest.raises(study.NoChoice, match=r"0\.50 V: leakage 9\.00 pA.*0\.55 V: follower offset 120\.0 mV"):
        study.choose(candidates)


def test_empty_grid_raises():
    with pytest.raises(study.NoChoice, match="no V_CM"):
        study.choose([])


def test_repeated_level_raises():
    with pytest.raises(study.StudyError, match="repeats"):
        study.choose([Candidate(0.50, None, 1.0, 80.0), Candidate(0.50, None, 2.0, 90.0)])


@pytest.mark.parametrize("field", ["leak_pa", "follower_mv"])
def test_figure_that_is_not_finite_raises(field):
    candidate = dataclasses.replace(Candidate(0.50, None, 1.0, 80.0), **{field: math.nan})
    with pytest.raises(study.StudyError, match="not finite"):
        study.choose([candidate, Candidate(0.55, None, 1.0, 80.0)])


# run folder

def test_run_folder_gives_its_figures(tmp_path):
    figures = study.measure(run_folder(tmp_path), "ff", 85, 0.65)
    assert figures.fit.vl_v == pytest.approx(0.8, rel=0.01)
    assert figures.fit_error is None
    assert figures.leak_pa == pytest.approx(5.0, abs=1e-9)
    assert figures.a1_mv == pytest.approx(-450.0, abs=1e-6)
    assert figures.follower_mv == pytest.approx(92.1, abs=1e-6)
    assert figures.follower_leak_pa == pytest.approx(4.2, abs=1e-9)


def test_leakage_takes_the_larger_magnitude_of_either_well(tmp_path):
    figures = study.measure(run_folder(tmp_path, leak="leak_inp_larger.dat"), "ff", 85, 0.65)
    assert figures.leak_pa == pytest.approx(-6.0, abs=1e-9)


def test_refused_fit_still_gives_the_other_figures(tmp_path):
    figures = study.measure(run_folder(tmp_path, dc="dc_no_crossing.dat"), "ff", 85, 0.65)
    assert figures.fit is None
    assert "does not change sign" in figures.fit_error
    assert figures.leak_pa == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("files, message", [
    ({"leak": None}, r"leak\.dat: no such file"),
    ({"leak": "leak_empty.dat"}, r"leak\.dat: empty file"),
    ({"leak": "leak_garbled.dat"}, r"leak\.dat:31: not a number"),
    ({"leak": "leak_short_row.dat"}, r"leak\.dat:31: 4 columns"),
    ({"leak": "leak_header.dat"}, r"leak\.dat: header is"),
    ({"leak": "leak_other_sweep.dat"}, r"does not follow the sweep of dc\.dat"),
    ({"follower": None}, r"follower\.dat: no such file"),
    ({"follower": "follower_garbled.dat"}, r"follower\.dat:2: not a number"),
    ({"follower": "follower_two_rows.dat"}, r"2 rows"),
    ({"dc": None}, r"dc\.dat: no such file"),
])
def test_missing_or_garbled_file_fails(tmp_path, files, message):
    with pytest.raises(study.StudyError, match=message):
        study.measure(run_folder(tmp_path, **files), "ff", 85, 0.65)


# deck

def instance(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return dict(re.findall(r"(\w+)=(\S+)", lines[0]))


def test_bias_copy_has_the_size_of_mt_from_params():
    sizes = load("wlr_ota")
    deck = study.deck(sizes, "tt", 27, 0.65)
    first = "_0" if sizes["bias"].get("stack", 1) > 1 else ""
    mt = next(device for device in wlr_ota(sizes).devices if device.name == f"MT_0{first}")
    for name in (f"XMR_0{first}", f"XMRF_0{first}", f"XMT_0{first}"):
        size = instance(deck, name)
        assert float(size["w"]) == pytest.approx(sizes["bias"]["width_um"]) == pytest.approx(mt.width_nm / 1000)
        assert float(size["l"]) == pytest.approx(sizes["bias"]["length_um"]) == pytest.approx(mt.length_nm / 1000)


def test_bias_copy_follows_changed_params():
    sizes = load("wlr_ota")
    sizes["bias"] = dict(sizes["bias"], width_um=0.5, length_um=6.0, fingers=2, stack=1)
    deck = study.deck(sizes, "ff", 85, 0.5)
    for name in ("XMR_0", "XMR_1", "XMRF_0", "XMRF_1", "XMT_0", "XMT_1"):
        assert instance(deck, name) == {"w": "0.5", "l": "6"}
    assert "XMR_2" not in deck


def test_deck_holds_both_circuits_at_the_level():
    deck = study.deck(load("wlr_ota"), "ff", 85, 0.55)
    assert ".temp 85" in deck
    assert "vcm=0.55" in deck
    assert "iref=3e-09" in deck and "iref_follower=8e-10" in deck
    assert "xfollower VDD VSS FIN FOUT FOUT FVT FG1 FG2 FPM wlr_ota" in deck
    assert "set num_threads=1" in deck
    assert not [line for line in deck.splitlines() if line.lower().startswith("x") and " m=" in line]


def test_unknown_process_is_refused():
    with pytest.raises(spice.SpiceError, match="unknown process corner 'nokit'"):
        study.deck(load("wlr_ota"), "nokit", 27, 0.65)


# script

def fake_figures(process, temp_c, vcm_v, leak_pa=1.0, follower_mv=80.0):
    fit = dcfit.Fit(vl_v=0.9, vl_small_v=0.95, vos_v=-0.05, gm_s=3e-9, crossing_v=-0.04, swing=1.5, rms=0.01,
                    points=150, inp_low_v=0.1, inp_high_v=1.5)
    return study.Figures(process, temp_c, vcm_v, fit, None, leak_pa, -400.0, follower_mv, 1.0)


def test_script_prints_the_choice(monkeypatch, tmp_path, capsys):
    def run_point(out, sizes, process, temp_c, vcm_v, netlist=None):
        return fake_figures(process, temp_c, vcm_v, leak_pa=9.0 if vcm_v < 0.6 else 1.0)
    monkeypatch.setattr(study, "run_point", run_point)
    assert study.main(["--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "chosen V_CM = 0.60 V" in out
    assert "V_CM = 0.55 V: leakage 9.00 pA above 8 pA" in out


def test_script_fails_when_a_run_fails(monkeypatch, tmp_path, capsys):
    def run_point(out, sizes, process, temp_c, vcm_v, netlist=None):
        if (process, vcm_v) == ("tt", 0.7):
            raise spice.SpiceError("ngspice failed: exit code 1")
        return fake_figures(process, temp_c, vcm_v)
    monkeypatch.setattr(study, "run_point", run_point)
    assert study.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "run failed: tt 27 C, V_CM = 0.70 V" in captured.err
    assert "chosen" not in captured.out


def test_script_fails_when_no_level_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "run_point", lambda out, sizes, process, temp_c, vcm_v, netlist=None:
                        fake_figures(process, temp_c, vcm_v, leak_pa=9.0))
    assert study.main(["--out", str(tmp_path)]) == 1
    assert "no V_CM passes" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "5"])
def test_script_refuses_more_than_four_jobs(jobs):
    with pytest.raises(SystemExit) as stop:
        study.main(["--jobs", jobs])
    assert stop.value.code == 2


# simulation

@pytest.mark.simulation
def test_one_point_runs(tmp_path):
    figures = study.run_point(tmp_path, load("wlr_ota"), "tt", 27, 0.65)
    assert figures.fit_error is None
    assert 0.4 < figures.fit.vl_v < 3.0
    assert all(map(math.isfinite, (figures.leak_pa, figures.a1_mv, figures.follower_mv, figures.follower_leak_pa)))
    assert (tmp_path / "tt_27C" / "vcm_0.65" / "deck.sp").is_file()
